bunip trip temperature: trip and release ratios from -40 to 105 C
* ============================================================================
* trip_temp.sp              trip and release ratios against temperature
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bunip_bias.spice
.include ../../spice/bunip_rect.spice
.include ../../spice/bunip_taps.spice
.include ../../spice/bunip_filter.spice
.include ../../spice/bunip_comp.spice
.include ../trip_circuit.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu

.control
set num_threads=1
echo "temp_c trip_ratio release_ratio" > trip_temp.txt

* one run a temperature at the corner's supply
* reset reloads the deck's .temp, so the temperature is set after it
save v(det) v(env) v(levd)
foreach temp_c -40 0 27 65 105
  reset
  option temp=$temp_c
  tran 0.1u 5.4m 0 0.5u uic
  let v_level = 1e30
  let t_trip = 1e30
  let t_release = 1e30
  meas tran v_level avg v(levd) from=0.5m to=5.4m
  meas tran t_trip when v(det)=0.9 rise=1 td=0.9m
  meas tran t_release when v(det)=0.9 fall=1 td=3.0m
  if (v_level gt 1e29) or (t_trip gt 1e29) or (t_release gt 1e29)
    echo "trip_temp: no trip or release at $temp_c C"
  else
    meas tran a_trip find v(env) at=t_trip
    meas tran a_release find v(env) at=t_release
    let trip_ratio = a_trip / v_level
    let release_ratio = a_release / v_level
    echo $temp_c $&trip_ratio $&release_ratio >> trip_temp.txt
  end
end
.endc

.end
