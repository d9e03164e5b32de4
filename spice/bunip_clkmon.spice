* ============================================================================
* bunip_clkmon.spice        clock-loss monitor forcing the output on
* ============================================================================

.subckt bunip_clkmon VDD VSS CLK ON_IN IBCMON ON_OUT

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* The diode and every source are 1 um wide and 8 to 20 um long, so they share
* one model bin and their ratios hold over the corners. The sources are
* series stacks of 20 um units, 100 nA a unit.
xpd1  IBCMON    IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58 ps=2.58 $ four units take the 1 uA from bunip_bias
xpd2  IBCMON    IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58 ps=2.58
xpd3  IBCMON    IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58 ps=2.58
xpd4  IBCMON    IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Clock phase
* ----------------------------------------------------------------------------

* Every logic PMOS is standard Vt, because lvt gates leak microamps when hot.
xpck  clkb      CLK     VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnck  clkb      CLK     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Stuck-low timer
* ----------------------------------------------------------------------------

* ramp, cleared while CLK is high
xpcl1 cl1       IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 25 nA, four units
xpcl2 cl2       IBCMON  cl1   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpcl3 cl3       IBCMON  cl2   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpcl4 ramp_low  IBCMON  cl3   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58
xnrl  ramp_low  CLK     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42 $ long, low leakage when hot
xcl   ramp_low  VSS                sky130_fd_pr__cap_mim_m3_1  w=60   l=60   $ 7.2 pF, 180 us to trip at tt

* threshold
* The trip point is the Vgs of xntl at its 50 nA load, near 0.58 V at tt. It
* falls only by a subthreshold slope per decade of IREF while the ramp slows
* in proportion, so a low IREF gives a later detection, never an earlier one.
xntl  det_low   ramp_low VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12  as=0.12  pd=1.42 ps=1.42
xpll1 ll1       IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 50 nA, two units
xpll2 det_low   IBCMON  ll1   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58

* speed-up once tripped
* The switch is standard Vt, because an lvt one leaks the full 100 nA into
* the ramp when hot.
xpfl  fl        IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 100 nA
xpsl  ramp_low  det_low fl    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Stuck-high timer
* ----------------------------------------------------------------------------

* ramp, cleared while CLK is low
xpch1 ch1       IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 25 nA, four units
xpch2 ch2       IBCMON  ch1   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpch3 ch3       IBCMON  ch2   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58
xpch4 ramp_high IBCMON  ch3   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58
xnrh  ramp_high clkb    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42
xch   ramp_high VSS                sky130_fd_pr__cap_mim_m3_1  w=60   l=60   $ 7.2 pF

* threshold
xnth  det_high  ramp_high VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12  as=0.12  pd=1.42 ps=1.42
xplh1 lh1       IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 50 nA, two units
xplh2 det_high  IBCMON  lh1   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58

* speed-up once tripped
xpfh  fh        IBCMON  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 100 nA
xpsh  ramp_high det_high fh   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* stop, high once either timer has tripped
xpa1  stop      det_low  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpa2  stop      det_high VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xna1  stop      det_low  nand VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna2  nand      det_high VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ON_IN or stop
xpo1  nor       ON_IN   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpo2  onb       stop    nor   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
xno1  onb       ON_IN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno2  onb       stop    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* driver
xpdr  ON_OUT    onb     VDD   VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.35 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ drives the ON gates of bunip_out
xndr  ON_OUT    onb     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends bunip_clkmon
