* ============================================================================
* bunip_guard.spice         open and shorted coil detector
* ============================================================================

.subckt bunip_guard VDD VSS LC VB IBGUARD FAULT

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xpd   IBGUARD  IBGUARD  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8     ad=1.16  as=1.16  pd=8.58 ps=8.58 $ takes the 1 uA from bunip_bias
xpr   vbh      IBGUARD  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8     ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 1 uA, as xpsrc in bunip_bias
xpn   nbias    IBGUARD  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 0.5 uA
xnd   nbias    nbias    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* VB copy and upper reference
* vbc repeats the VB reference of bunip_bias at the same current. It follows
* VB over process, temperature and IREF but does not depend on VB, which a
* shorted coil pulls to either rail. Its 1 uA runs about 3% below that of
* xpsrc in bunip_bias, which leaves vbc 8 mV under VB at tt.
xrh   vbh      vbc      VSS         sky130_fd_pr__res_high_po   w=0.35 l=129   $ 130 mV at 1 uA, upper threshold
xrc   vbc      vbc_gate VSS         sky130_fd_pr__res_high_po   w=0.35 l=79    $ as bunip_bias xrdrop
xmc   vbc_gate vbc_gate VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=12    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as bunip_bias xmref

* ----------------------------------------------------------------------------
* LC average
* ----------------------------------------------------------------------------

* The coil holds LC's average exactly at VB. The capacitor returns to VB, so
* the filtered node rises with VB at power-up and does not flag while it
* charges.
xrf   LC       lcf      VSS         sky130_fd_pr__res_high_po   w=0.35 l=25800 $ 26 Mohm, 0.2% load on the 50 kohm tank
xcf   lcf      VB                   sky130_fd_pr__cap_mim_m3_1  w=59   l=59    $ 7 pF, tau 190 us, 18 mV ripple at 450 mV peak

* ----------------------------------------------------------------------------
* Lower comparator
* ----------------------------------------------------------------------------

* ratioed pair
* The pair runs in weak inversion, where twelve lcf units against two vbc
* units put the trip n kT/q ln(6) below vbc for any tail current. The
* threshold therefore holds while IREF is low. Three lcf units drop out while
* the comparator flags, which moves the release point n kT/q ln(4/3) closer
* to vbc.
xlt   tail_l   nbias    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 0.5 uA
xlr1  o2_l     vbc      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58 $ lvt, tail near 0.5 V at ss, -40 C
xlr2  o2_l     vbc      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla1  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla2  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla3  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla4  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla5  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla6  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla7  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla8  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla9  o1_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla10 sw_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla11 sw_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xla12 sw_l     lcf      tail_l VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xls   o1_l     ok_l     sw_l   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5   ad=0.58  as=0.58  pd=4.58 ps=4.58

* mirror load
xlp1  o1_l     o1_l     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58
xlp2  o2_l     o1_l     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58

* gain stage, y_l high while lcf is low
xlp3  y_l      o2_l     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8     ad=1.16  as=1.16  pd=8.58 ps=8.58 $ twice the load's W/L at twice its current
xln3  y_l      nbias    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 0.5 uA
xlpo  ok_l     y_l      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35  ad=0.29  as=0.29  pd=2.58 ps=2.58
xlno  ok_l     y_l      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Upper comparator
* ----------------------------------------------------------------------------

* balanced pair
* Standard-threshold inputs keep the tail low enough for o2_h to turn xhp3
* fully on when a short pulls lcf and VB up to VDD. One vbh unit drops out
* while the comparator flags, for n kT/q ln(5/4) of hysteresis.
xht   tail_h   nbias    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 0.5 uA
xha1  o2_h     lcf      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xha2  o2_h     lcf      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xha3  o2_h     lcf      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xha4  o2_h     lcf      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xha5  o2_h     lcf      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhr1  o1_h     vbh      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhr2  o1_h     vbh      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhr3  o1_h     vbh      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhr4  o1_h     vbh      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhr5  sw_h     vbh      tail_h VSS  sky130_fd_pr__nfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhs   o1_h     ok_h     sw_h   VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5   ad=0.58  as=0.58  pd=4.58 ps=4.58

* mirror load
xhp1  o1_h     o1_h     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58
xhp2  o2_h     o1_h     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58

* gain stage, y_h high while lcf is high
xhp3  y_h      o2_h     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8     ad=1.16  as=1.16  pd=8.58 ps=8.58
xhn3  y_h      nbias    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=8     ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 0.5 uA
xhpo  ok_h     y_h      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35  ad=0.29  as=0.29  pd=2.58 ps=2.58
xhno  ok_h     y_h      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* NAND of the ok levels
* The pull-ups are standard threshold, because an lvt one leaks 0.65 uA
* at ff, 105 C while it is off.
xfp1  FAULT    ok_l     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.35  ad=0.29  as=0.29  pd=2.58 ps=2.58
xfp2  FAULT    ok_h     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.35  ad=0.29  as=0.29  pd=2.58 ps=2.58
xfn1  FAULT    ok_l     fmid   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xfn2  fmid     ok_h     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends bunip_guard
