bunip iref_ramp: IREF rising slowly at power-up at Q 40, no output pulse
* ============================================================================
* iref_ramp.sp              slow reference current at power-up
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
.csparam vdd_level={vdd}
* The whole channel runs at reltol 1e-3, as in the channel bench.
* Its maximum step is 1 us, twice the channel bench's, because it reads
* levels and edges to within a tank cycle.
.options reltol=1e-3 rshunt=1e12 klu
.param iref_rise=20m
.csparam iref_rise={iref_rise}

* supplies and references
* IREF rises over iref_rise while the clock, which runs from R times C, is
* at full speed from the start. Blanking must wait for the reference
* monitor, or it ends with the tank still small.
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 {iref_rise} 10u)
rref  vdd   iref 10meg
vlev  levs  vb pwl(0 0 100u 0.3)
rlev  levs  lev 1k
vrst  rsts  0  pwl(0 0 200u 0 202u {vdd})
rrst  rsts  rst_n 1k

* coil and loop
xtank lc fb vb 0 bench_tank
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

* tank voltage for the measures
btank tank 0 v = v(lc) - v(vb)
rtank tank 0 1meg

.control
set num_threads=1
save i(vloop) v(tank) v(xdut.out_on) v(xdut.refok)

* The run lasts 2.5 ms past the end of the rise, and at least until 6 ms,
* after blanking has ended at every corner. The output stage's own current
* follows IREF, so the output is judged at its input, OUT_ON.
let stop_at = iref_rise + 2.5m
if stop_at lt 6m
  let stop_at = 6m
end
let window = stop_at - 0.5m
set stop_at = "$&stop_at"
set window = "$&window"
tran 0.1u $stop_at 0 1u uic

let tend = time[length(time) - 1]
let on_max = 1
let i_max = 1
let tank_max = 0
let tank_min = 0
let t_valid = 1
meas tran on_max max v(xdut.out_on) from=0.3m to=$stop_at
meas tran i_max max i(vloop) from=0.3m to=$stop_at
meas tran tank_max max v(tank) from=$window to=$stop_at
meas tran tank_min min v(tank) from=$window to=$stop_at
meas tran t_valid when v(xdut.refok)=0.9 rise=1
if tend lt (stop_at - 1u)
  echo "iref_ramp: the run did not reach its end, no figures"
else
  let i_max_ma = 1000 * i_max
  let amp_mv = 1000 * (tank_max - tank_min) / 2
  let pulse_free = (on_max lt 0.5 * vdd_level) and (i_max lt 1.2m) and (amp_mv gt 250)
  print i_max_ma amp_mv pulse_free
  if t_valid lt 1
    let ref_valid_ms = 1000 * t_valid
    let ref_valid_ua = 10 * t_valid / iref_rise
    print ref_valid_ms ref_valid_ua
  end
end
.endc

.end
