bunip iref_ramp: IREF rising over 6 ms at Q 40, no output pulse
* ============================================================================
* iref_ramp.sp              slow reference current at power-up
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3, as in the channel bench.
.options reltol=1e-3 rshunt=1e12 klu

* supplies and references
* IREF rises over 6 ms while the clock, which runs from R times C, is at
* full speed from the start, so the tank is still small when the minimum
* blanking ends.
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 6m 10u)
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
save i(vloop) v(tank)
tran 0.1u 8.5m 0 0.5u uic

* The tank reaches its full amplitude by about 7.5 ms, after which blanking
* has ended at every corner, so a pulse would lie inside the run.
let i_max = 1
let tank_max = 0
let tank_min = 0
meas tran i_max max i(vloop) from=0.3m to=8.5m
meas tran tank_max max v(tank) from=8m to=8.5m
meas tran tank_min min v(tank) from=8m to=8.5m
let i_max_ma = 1000 * i_max
let amp_mv = 1000 * (tank_max - tank_min) / 2
let pulse_free = (i_max lt 1.2m) and (amp_mv gt 250)
print i_max_ma amp_mv pulse_free
.endc

.end
