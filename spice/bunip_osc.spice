* ============================================================================
* bunip_osc.spice           current-limited Colpitts driver
* ============================================================================

.subckt bunip_osc VDD VSS LC FB VB DET IOSC IBOSC

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBOSC diode, four 0.5 uA units
xpd1 IBOSC IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit 0.5 uA, low Vsg for 1.62 V
xpd2 IBOSC IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpd3 IBOSC IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpd4 IBOSC IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit

* nmos reference, 1 uA
xpn1 nbias IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpn2 nbias IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xnd  nbias nbias VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit 1 uA, Vdsat 0.13 V

cw_ibosc IBOSC VSS 30f   $ wire estimate
cw_nbias nbias VSS 20f   $ wire estimate

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* tail, 3 uA
xnt1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xnt2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xnt3 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit

* input pair
xmfb drive_lc FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ weak inversion for gm/Id, lvt keeps tail above 0.35 V
xmvb drive_vb VB tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ match xmfb

* sources, 1.5 uA a side
xpa1 drive_lc IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpa2 drive_lc IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpa3 drive_lc IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpb1 drive_vb IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpb2 drive_vb IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xpb3 drive_vb IBOSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit

* The loads return to VB, so the switch gates sit at VB and swing by 1.5 uA
* times the load (about 0.4 V). Each source matches half the tail, so VB
* sees only the small mismatch current.
xrla drive_lc load_lc VSS sky130_fd_pr__res_high_po w=0.35 l=270   $ 270 kohm, gain 9
xrlb drive_vb load_vb VSS sky130_fd_pr__res_high_po w=0.35 l=270   $ match xrla

* restart gain while DET is high
* The switches open and the loads grow to 3.24 Mohm, so the loop keeps a few
* mV on the tank at Q 1 instead of letting it decay to the noise floor. The
* switched amplitude does not depend on the gain, so trip and release stay put.
xrba1 load_lc boost_lc1 VSS sky130_fd_pr__res_high_po w=0.35 l=990   $ gain 38 to 43, device output resistance caps it
xrba2 boost_lc1 boost_lc2 VSS sky130_fd_pr__res_high_po w=0.35 l=990
xrba3 boost_lc2 VB VSS sky130_fd_pr__res_high_po w=0.35 l=990
xrbb1 load_vb boost_vb1 VSS sky130_fd_pr__res_high_po w=0.35 l=990   $ match xrba1 to xrba3
xrbb2 boost_vb1 boost_vb2 VSS sky130_fd_pr__res_high_po w=0.35 l=990
xrbb3 boost_vb2 VB VSS sky130_fd_pr__res_high_po w=0.35 l=990
xwa load_lc DET VB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1 to 1.5 kohm on, under 0.6% of the load
xwb load_vb DET VB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ match xwa

cw_drive_lc drive_lc VSS 20f   $ wire estimate
cw_drive_vb drive_vb VSS 20f   $ wire estimate

* ----------------------------------------------------------------------------
* Current switch
* ----------------------------------------------------------------------------

* FB high turns the LC side off, so the current into LC follows the tank voltage.
xslc LC drive_lc IOSC VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ weak inversion at 5 uA, full switch above 40 mV
xsvb VB drive_vb IOSC VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ match xslc

* ----------------------------------------------------------------------------
* Offset servo
* ----------------------------------------------------------------------------

* At gain 40 the preamplifier's offset (2.8 mV sigma at its input) would put
* the switch pair about 115 mV out of balance, where its small-signal gain is
* gone. While DET is high this transconductor nulls the DC difference of the
* drive nodes through FB, whose tank capacitors (25 nF) make the integrator.
* It is off while DET is low, because its clipped 20 kHz current loads the
* tank (0.5% off the undamped amplitude at 50 nA). FB holds its last
* correction for tens of ms through the 2 Mohm bias.
xst  servo_tail nbias servo_on VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 100 nA, slews FB by 4 mV/ms
xsen servo_on DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1  servo_mirror drive_lc servo_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small gate load on the drive nodes
xs2  FB drive_vb servo_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ match xs1
xsm1 servo_mirror servo_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 80 um2 keeps the servo offset near 2.5 mV sigma
xsm2 FB servo_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ match xsm1

* ----------------------------------------------------------------------------
* Feedback tap bias
* ----------------------------------------------------------------------------

xrfb FB VB VSS sky130_fd_pr__res_high_po w=0.35 l=2009   $ 2 Mohm, 8 Mohm at LC

.ends bunip_osc
