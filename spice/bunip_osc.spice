* ============================================================================
* bunip_osc.spice           current-limited Colpitts driver
* ============================================================================

.subckt bunip_osc VDD VSS LC FB VB IOSC IBOSC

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
xrla drive_lc VB VSS sky130_fd_pr__res_high_po w=0.35 l=270   $ 270 kohm, gain 9
xrlb drive_vb VB VSS sky130_fd_pr__res_high_po w=0.35 l=270   $ match xrla

cw_drive_lc drive_lc VSS 20f   $ wire estimate
cw_drive_vb drive_vb VSS 20f   $ wire estimate

* ----------------------------------------------------------------------------
* Current switch
* ----------------------------------------------------------------------------

* FB high turns the LC side off, so the current into LC follows the tank voltage.
xslc LC drive_lc IOSC VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ weak inversion at 5 uA, full switch above 40 mV
xsvb VB drive_vb IOSC VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ match xslc

* ----------------------------------------------------------------------------
* Feedback tap bias
* ----------------------------------------------------------------------------

xrfb FB VB VSS sky130_fd_pr__res_high_po w=0.35 l=2009   $ 2 Mohm, 8 Mohm at LC

.ends bunip_osc
