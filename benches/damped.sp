bunip damped: heavy target from rest and as a step from Q 40
* ============================================================================
* damped.sp                 heavy target, Q 3, output must turn on
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels and edges, not the 0.1% averages of the rect and trip benches.
.options reltol=1e-3 rshunt=1e12 klu
.param q3_at_rest=1

* supplies and references
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg
vlev  levs  vb pwl(0 0 100u 0.3)
rlev  levs  lev 1k
vrst  rsts  0  pwl(0 0 200u 0 202u {vdd})
rrst  rsts  rst_n 1k

* coil, Q 3 target and loop
* The first run has the target present before power-up, the second steps it
* in at 4 ms, after blanking has ended (3.4 ms) with the output off.
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  pwl(0 {q3_at_rest} 4m {q3_at_rest} 4.003m 1)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop)

* from rest at Q 3
tran 0.1u 4.5m 0 0.5u uic
meas tran i_rest avg i(vloop) from=4.2m to=4.5m
let rest_on = i_rest gt 1.2m
print rest_on

* step from Q 40 to Q 3 at 4 ms, on within 40 cycles
alterparam q3_at_rest=0
reset
tran 0.1u 6m 0 0.5u uic
meas tran i_before avg i(vloop) from=3.7m to=4m
meas tran i_step avg i(vloop) from=5.7m to=6m
let step_on = (i_before lt 1.2m) and (i_step gt 1.2m)
print step_on
.endc

.end
