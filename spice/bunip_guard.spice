* ============================================================================
* bunip_guard.spice         open and shorted coil detector
* ============================================================================

.subckt bunip_guard VDD VSS LC VB IBGUARD FAULT

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xpd   IBGUARD  IBGUARD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 1 uA from bunip_bias
xpr   ref      IBGUARD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, as into bunip_bias xmref
xpn   nbias    IBGUARD  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xnd   nbias    nbias    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Reference under VB
* ----------------------------------------------------------------------------

* A copy of the VB reference diode with a shorter drop. It tracks VB over
* process and temperature but does not depend on VB, which a shorted coil
* pulls to ground.
xrr   ref      ref_gate VSS       sky130_fd_pr__res_high_po  w=0.35 l=22 $ 65 mV less drop than bunip_bias xrdrop
xmr   ref_gate ref_gate VSS  VSS  sky130_fd_pr__nfet_01v8     w=1   l=12  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bunip_bias xmref

* ----------------------------------------------------------------------------
* LC average
* ----------------------------------------------------------------------------

* The coil holds LC's average exactly at VB. The capacitor returns to VB, so
* the filtered node rises with VB at power-up and does not flag while it
* charges.
xrf   LC       lcf      VSS       sky130_fd_pr__res_high_po  w=0.35 l=25800 $ 24 Mohm, 0.2% load on the 50 kohm tank
xcf   lcf      VB                 sky130_fd_pr__cap_mim_m3_1 w=65   l=66   $ 8.7 pF, tau 210 us, 15 mV ripple at 450 mV peak

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* pair and tail
xnt   tail     nbias    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xm1   o1       lcf      tail VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, tail near 0.4 V at ss, -40 C
xm2   o2       ref      tail VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
xp1   o1       o1       VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   o2       o1       VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage, y high while lcf is below ref
xp3   y        o2       VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=8   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load's W/L at twice its current
xn3   y        nbias    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA

* output inverters
xpo   yb       y        VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno   yb       y        VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpf   FAULT    yb       VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf   FAULT    yb       VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bunip_guard
