bunip gates: heavy target after blanking, controller as kit transistors
* ============================================================================
* gates.sp                  Q 40 start, then Q 3, logic as gates
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_gates.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 and a 1 us maximum step, as in the
* damped_step bench, because the bench reads levels and edges.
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

* coil, Q 3 target after blanking, and loop
* Blanking ends once the references have been valid for 128 clock edges and
* the tank reads undamped, 3.89 ms at tt in one run, so the target steps in
* at 4.5 ms. A start at Q 3 would hold blanking to its 384-cycle timeout, a
* run that the gate netlist cannot afford.
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  pwl(0 0 4.5m 0 4.503m 1)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.xctrl.xgates.blank_done) i(v.xdut.xctrl.vsense)
tran 0.1u 5.5m 0 1u uic

* off through blanking, blanking ended before the step, on after it
* A failed measure leaves its sentinel.
let t_blank = 1
let i_before = 1
let i_step = 0
let i_ctrl = 0
meas tran t_blank when v(xdut.xctrl.xgates.blank_done)=0.9 rise=1
meas tran i_before max i(vloop) from=0.3m to=4.5m
meas tran i_step avg i(vloop) from=5.2m to=5.45m
meas tran i_ctrl avg i(v.xdut.xctrl.vsense) from=5.2m to=5.45m
let step_on = (t_blank lt 4.5m) and (i_before lt 1.2m) and (i_step gt 1.2m)
let ctrl_idd_ua = 1e6 * i_ctrl
print t_blank step_on ctrl_idd_ua
.endc

.end
