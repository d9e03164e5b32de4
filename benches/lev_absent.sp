bunip lev_absent: level reference missing from power-up, output to on
* ============================================================================
* lev_absent.sp             LEV open from power-up, reference wait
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

* supplies and reset
* LEV has no source, so the tap divider holds it at VB.
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg
vrst  rsts  0  pwl(0 0 200u 0 202u {vdd})
rrst  rsts  rst_n 1k

* no target, as a running tank with no threshold reads
vdet  det   0  0
vflt  fault 0  0

* loop
vloop 0 loop -1.0
rloop loop out 10

* blocks as in the channel
xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb  0 20p
xrefmon vdd 0 lev vb ibref refok bunip_refmon
xtaps   vdd 0 lev vb det tap bunip_taps
cp_lev  lev 0 5p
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
save i(vloop) v(refok) v(clk)

* The reference wait is 1024 clock cycles from reset, 36 ms at the slowest
* clock of the crossings (28.7 kHz). The run stops once the output is on,
* and waits past the loop current's spike at the uic start.
stop when time > 0.3m when i(vloop) > 1.5m
tran 0.2u 40m 0 1u uic

* The output must stay off until the wait ends, then turn on.
let t_on = 1
let t_wait = 1
let refok_max = 1
meas tran t_on when i(vloop)=1.2m rise=1 td=0.3m
meas tran t_wait when v(clk)=0.9 rise=1024 td=202u
if t_on lt 1
  set on_at = "$&t_on"
  meas tran refok_max max v(refok) from=0.3m to=$on_at
end
if (t_on gt 0.3m) and (t_on lt 1) and (t_wait lt 1)
  let lev_absent_on_ms = 1000 * t_on
  let on_after_wait_cycles = (t_on - t_wait) * 1024 / (t_wait - 202u)
  let lev_absent_safe = (refok_max lt 0.5 * vdd_level) and (on_after_wait_cycles gt 0) and (on_after_wait_cycles lt 10)
  print lev_absent_on_ms on_after_wait_cycles lev_absent_safe
else
  echo "lev_absent: no output edge or fewer than 1024 clock edges, no figures"
end
.endc

.end
