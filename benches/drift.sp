bunip drift: trip and release ratios against 1.8 V and 27 C
* ============================================================================
* drift.sp                  trip and release ratio drift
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

* at the corner's supply and temperature
tran 0.1u 5.4m 0 0.5u uic
meas tran v_level avg v(levd) from=0.5m to=5.4m
meas tran t_trip when v(det)=0.9 rise=1 td=0.9m
meas tran t_release when v(det)=0.9 fall=1 td=3.0m
meas tran a_trip find v(env) at=t_trip
meas tran a_release find v(env) at=t_release
let trip_corner = a_trip / v_level
let release_corner = a_release / v_level

* same process at 1.8 V and 27 C
* reset reloads the deck's .temp, so the temperature is set after it
alterparam vdd=1.8
reset
option temp=27
tran 0.1u 5.4m 0 0.5u uic
meas tran v_level_nom avg v(levd) from=0.5m to=5.4m
meas tran t_trip_nom when v(det)=0.9 rise=1 td=0.9m
meas tran t_release_nom when v(det)=0.9 fall=1 td=3.0m
meas tran a_trip_nom find v(env) at=t_trip_nom
meas tran a_release_nom find v(env) at=t_release_nom

* the corner's ratios live in the first run's plot
let trip_drift_pct = 100 * (tran1.trip_corner / (a_trip_nom / v_level_nom) - 1)
let release_drift_pct = 100 * (tran1.release_corner / (a_release_nom / v_level_nom) - 1)
print trip_drift_pct release_drift_pct
.endc

.end
