bunip gates: heavy target after blanking, controller as kit transistors
* ============================================================================
* gates.sp                  Q 40 start, then Q 3, logic as gates
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_gates.spice
.include fixture.spice
.param vdd=1.8
* The bench runs at reltol 1e-4, as the sign-off header does, where the
* other fault benches take 1e-3, and a 1 us maximum step. At 1e-3 the
* kit flop that holds ref_meta changed state in one time step while its
* input and RST_N were steady, at 1.16 and 1.21 ms of one run at tt, so
* blanking restarted and never ended; Gear's method and the Sparse solver did
* not cure it (doc/notes/58-gates-flop-flip.rst).
.options reltol=1e-4 rshunt=1e12 klu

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
* the tank reads undamped, 3.31 ms at tt in the run that took this bench to
* reltol 1e-4 (REFOK high from 66 us, reset released at 203 us), so the
* target steps in at 3.8 ms. A start at Q 3 would hold blanking to its
* 384-cycle timeout, a run that the gate netlist cannot afford.
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  pwl(0 0 3.8m 0 3.803m 1)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.xctrl.xgates.blank_done) i(v.xdut.xctrl.vsense)
tran 0.1u 4.6m 0 1u uic

* off through blanking, blanking ended before the step, on after it
* A failed measure leaves its sentinel.
let t_blank = 1
let i_before = 1
let i_step = 0
let i_ctrl = 0
meas tran t_blank when v(xdut.xctrl.xgates.blank_done)=0.9 rise=1
meas tran i_before max i(vloop) from=0.3m to=3.8m
meas tran i_step avg i(vloop) from=4.35m to=4.55m
meas tran i_ctrl avg i(v.xdut.xctrl.vsense) from=4.35m to=4.55m
let step_on = (t_blank lt 3.8m) and (i_before lt 1.2m) and (i_step gt 1.2m)
let ctrl_idd_ua = 1e6 * i_ctrl
print t_blank step_on ctrl_idd_ua
.endc

.end
