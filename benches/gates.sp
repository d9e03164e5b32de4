bunip gates: heavy target from rest, controller as kit transistors
* ============================================================================
* gates.sp                  channel from rest at Q 3, logic as gates
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_gates.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3, as in the damped bench.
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

* coil, Q 3 target from power-up, and loop
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  1
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.clk) v(xdut.out_on) i(v.xdut.xctrl.vsense)
tran 0.1u 5.6m 0 0.5u uic

* output on after blanking
* Blanking ends at the 128th clock edge after reset and the output register
* takes one more. A failed measure leaves its sentinel.
let t_blank = 1
let i_rest = 0
let i_ctrl = 0
meas tran t_blank when v(xdut.clk)=0.9 rise=129 td=202u
let rest_on = 0
if t_blank lt 5.2m
  let window_start = t_blank + 0.1m
  let window_end = t_blank + 0.4m
  meas tran i_rest avg i(vloop) from=$&window_start to=$&window_end
  meas tran i_ctrl avg i(v.xdut.xctrl.vsense) from=$&window_start to=$&window_end
  let rest_on = i_rest gt 1.2m
  let ctrl_idd_ua = 1e6 * i_ctrl
  print t_blank rest_on ctrl_idd_ua
else
  echo "gates: blanking did not end by 5.2 ms"
  print rest_on
end
.endc

.end
