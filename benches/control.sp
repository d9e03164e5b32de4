bunip control: clock stops and reset glitches around the controller
* ============================================================================
* control.sp                clock loss and reset glitches, safe output
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_refmon.spice
.include ../spice/bunip_taps.spice
.include ../spice/bunip_clk.spice
.include ../spice/bunip_rstf.spice
.include ../spice/bunip_clkmon.spice
.include ../spice/bunip_out.spice
.include ctrl_cosim.spice
.param vdd=1.8
.csparam vdd_level={vdd}

* supplies and references
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
* IREF is lost at 8.7 ms, after the reset, with the target present.
iref  vdd   iref pwl(0 0 100u 10u 8.7m 10u 8.701m 0)
rref  vdd   iref 10meg
vlev  levs  vb pwl(0 0 100u 0.3)
rlev  levs  lev 1k

* reset with 5 ns, 50 ns and 0.5 us glitches, then a 10 us reset
vrst  rsts  0  pwl(0 0 200u 0 202u {vdd}
+                 5.5m {vdd} 5.500001m 0 5.500006m 0 5.500007m {vdd}
+                 5.7m {vdd} 5.700001m 0 5.700051m 0 5.700052m {vdd}
+                 5.8m {vdd} 5.800001m 0 5.800501m 0 5.800502m {vdd}
+                 8.6m {vdd} 8.600001m 0 8.610001m 0 8.610002m {vdd})
rrst  rsts  rst_n 1k

* det from the comparator's place, 1 ns edges
* No target through blanking, a target from 5 ms, none from 6.6 ms, and a
* target again from 8.3 ms.
vdet  dets  0  pwl(0 0 5m 0 5.000001m {vdd} 6.6m {vdd} 6.600001m 0
+                 8.3m 0 8.300001m {vdd})
rdet  dets  det 1k
vflt  fault 0  0

* clock stops
* A wide kit device on CLK overpowers the clock's output inverter: held low
* from 6.0 to 6.5 ms with the target present, and with no target held low
* from 7.0 to 7.4 ms and high from 7.8 to 8.2 ms.
vstl  stoplo 0 pwl(0 0 6m 0 6.000001m {vdd} 6.5m {vdd} 6.500001m 0
+                   7m 0 7.000001m {vdd} 7.4m {vdd} 7.400001m 0)
vsth  stophi 0 pwl(0 {vdd} 7.8m {vdd} 7.800001m 0 8.2m 0 8.200001m {vdd})
xstl  clk stoplo 0   0   sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsth  clk stophi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loop
vloop 0 loop -1.0
rloop loop out 10

* blocks as in the channel, VB loaded with the tank's cold end
xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb  0 20p
xrefmon vdd 0 lev vb ibref refok bunip_refmon
xtaps   vdd 0 lev vb det tap bunip_taps
xclk    vdd 0 clk ibclk bunip_clk
xrstf   vdd 0 rst_n rst_nf bunip_rstf
xctrl   clk rst_nf det fault refok out_reg vdd 0 bunip_ctrl
xclkmon vdd 0 clk out_reg ibcmon out_on bunip_clkmon
xout    vdd vddo 0 out out_on ibout bunip_out
cw_ref  refok   0 30f
cw_reg  out_reg 0 20f
cw_on   out_on  0 30f

.control
set num_threads=1
save i(vloop) v(out_reg) v(rst_nf)
tran 0.1u 8.9m 0 1u uic

* output held on through the glitches and the stopped clock
* A failed measure leaves its sentinel.
let tend = time[length(time) - 1]
let i_target = 0
let i_glitch = 0
let i_stop = 0
let rst_glitch = 0
let t_low = 1
let t_high = 1
let reg_low = 1
let reg_high = 1
let t_reset = 1
meas tran i_target avg i(vloop) from=5.3m to=5.5m
meas tran i_glitch min i(vloop) from=5.5m to=6.0m
meas tran i_stop min i(vloop) from=6.0m to=6.5m
meas tran rst_glitch min v(rst_nf) from=5.5m to=6.0m

* on after the clock stops with no target
meas tran reg_low max v(out_reg) from=6.9m to=7.4m
meas tran reg_high max v(out_reg) from=7.7m to=8.2m
meas tran t_low when i(vloop)=1.2m rise=1 td=7m
meas tran t_high when i(vloop)=1.2m rise=1 td=7.8m

* a reset of 10 us passes
meas tran t_reset when i(vloop)=1.2m fall=1 td=8.6m

* loop current with IREF lost
let i_lost = 1
meas tran i_lost avg i(vloop) from=8.85m to=8.9m

if tend lt 8.8999m
  echo "control: the run did not reach 8.9 ms, no figures"
else
  let target_on = i_target gt 1.2m
  let glitch_held = target_on and (i_glitch gt 1.2m) and (rst_glitch gt 0.5 * vdd_level)
  let stop_held = target_on and (i_stop gt 1.2m)
  let no_target = (reg_low lt 0.5 * vdd_level) and (reg_high lt 0.5 * vdd_level)
  let low_ok = no_target and (t_low gt 7m) and (t_low lt 7.4m)
  let high_ok = no_target and (t_high gt 7.8m) and (t_high lt 8.2m)
  let clock_loss_safe = stop_held and low_ok and high_ok
  let reset_ok = (t_reset gt 8.6m) and (t_reset lt 8.62m)
  let iref_lost_ua = 1e6 * i_lost
  print glitch_held stop_held clock_loss_safe reset_ok iref_lost_ua
  if low_ok and high_ok
    let stuck_low_us = 1e6 * (t_low - 7m)
    let stuck_high_us = 1e6 * (t_high - 7.8m)
    print stuck_low_us stuck_high_us
  end
end
.endc

.end
