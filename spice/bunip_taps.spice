* ============================================================================
* bunip_taps.spice          level divider with trip and release taps
* ============================================================================

.subckt bunip_taps VDD VSS LEV VB DET TAP

* divider from LEV down to VB
* One width and one unit length-to-resistance ratio for all three pieces, so
* each tap is a length ratio. About 1 uA flows, which the VB buffer sinks.
xrtop LEV rel VSS sky130_fd_pr__res_high_po w=2 l=909  $ LEV to release tap
xrmid rel trip VSS sky130_fd_pr__res_high_po w=2 l=143 $ release to trip tap
xrbot trip VB VSS sky130_fd_pr__res_high_po w=2 l=788  $ trip tap, set from the trip bench at tt

* tap select inverter
xmip detb DET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt keeps the edge fast at 1.62 V
xmin detb DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* transmission gates
* det low selects the trip tap, det high the release tap.
xmtp trip DET  TAP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the gate at VB + 0.13 V
xmtn trip detb TAP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ helps only at high VDD
xmrp rel  detb TAP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn rel  DET  TAP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_tap TAP VSS 30f  $ wire estimate, taps to replica gate

.ends bunip_taps
