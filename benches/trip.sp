bunip trip: trip and release amplitudes against the level reference
* ============================================================================
* trip.sp                   trip and release ratios
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_rect.spice
.include ../spice/bunip_taps.spice
.include ../spice/bunip_filter.spice
.include ../spice/bunip_comp.spice
.include trip_circuit.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu

.control
set num_threads=1
save v(det) v(env) v(levd)
tran 0.1u 5.4m 0 0.5u uic

meas tran v_level avg v(levd) from=0.5m to=5.4m
meas tran t_trip when v(det)=0.9 rise=1 td=0.9m
meas tran t_release when v(det)=0.9 fall=1 td=3.0m
meas tran a_trip find v(env) at=t_trip
meas tran a_release find v(env) at=t_release
let trip_ratio = a_trip / v_level
let release_ratio = a_release / v_level
let trip_mv = 1000 * a_trip
print trip_ratio release_ratio trip_mv
.endc

.end
