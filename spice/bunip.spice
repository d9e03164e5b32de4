* ============================================================================
* bunip.spice               sensing channel top level
* ============================================================================

.include bunip_bias.spice
.include bunip_osc.spice
.include bunip_rect.spice
.include bunip_taps.spice
.include bunip_filter.spice
.include bunip_comp.spice
.include bunip_clk.spice
.include bunip_out.spice
.include bunip_guard.spice
.include bunip_refmon.spice
.include bunip_rstf.spice
.include bunip_clkmon.spice

.subckt bunip VDD VDDO VSS IREF LEV VB LC FB RST_N OUT

xbias   VDD VSS IREF VB IOSC IBOSC IBRECT IBCOMP IBCLK IBOUT IBGUARD IBREF IBCMON bunip_bias
xosc    VDD VSS LC FB VB DET IOSC IBOSC                          bunip_osc
xrect   VDD VSS LC VB TAP RECT REPL IBRECT                       bunip_rect
xtaps   VDD VSS LEV VB DET TAP                                   bunip_taps
xfilter VSS RECT FILT                                            bunip_filter
xcomp   VDD VSS FILT REPL DET IBCOMP                             bunip_comp
xclk    VDD VSS CLK IBCLK                                        bunip_clk
xrstf   VDD VSS RST_N RST_NF                                     bunip_rstf
xctrl   CLK RST_NF DET FAULT REFOK OUT_REG VDD VSS               bunip_ctrl
xclkmon VDD VSS CLK OUT_REG IBCMON OUT_ON                        bunip_clkmon
xout    VDD VDDO VSS OUT OUT_ON IBOUT                            bunip_out
xguard  VDD VSS LC VB IBGUARD FAULT                              bunip_guard
xrefmon VDD VSS LEV VB IBREF REFOK                               bunip_refmon

* wiring between blocks
cw_lc    LC     VSS 100f  $ wire estimate, pad to driver and rectifier
cw_fb    FB     VSS 60f   $ wire estimate, pad to preamplifier
cw_vb    VB     VSS 150f  $ wire estimate, VB spans every analog block
cw_det   DET    VSS 70f   $ wire estimate, comparator to taps, logic and oscillator
cw_reg   OUT_REG VSS 20f  $ wire estimate, logic to clock monitor
cw_on    OUT_ON VSS 30f   $ wire estimate, clock monitor to output stage
cw_fault FAULT  VSS 30f   $ wire estimate, guard to logic
cw_ref   REFOK  VSS 30f   $ wire estimate, reference monitor to logic

.ends bunip
