bunip osc: whole channel from rest at Q 40, tank amplitude
* ============================================================================
* osc.sp                    oscillator start-up and amplitude
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels and edges, not the 0.1% averages of the rect and trip benches.
.options reltol=1e-3 rshunt=1e12 klu

* supplies and references
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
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
save v(tank)
tran 0.1u 4m 0 0.5u uic

* peak over the last ten cycles
meas tran tank_max max v(tank) from=3.5m to=4m
meas tran tank_min min v(tank) from=3.5m to=4m
let amp_mv = 1000 * (tank_max - tank_min) / 2
let started = amp_mv gt 50
print started amp_mv
.endc

.end
