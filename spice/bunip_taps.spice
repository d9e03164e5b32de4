* ============================================================================
* bunip_taps.spice          level divider, trip and release taps, trim
* ============================================================================

* trim unit strips
* Every trim segment is a string of one unit strip, so each step is a unit
* of the same strip, whatever its head resistance. One unit is 2.07 kohm,
* 1/120 of the fixed divider.
.subckt bunip_taps_u1 A B VSS
xr A B VSS sky130_fd_pr__res_high_po w=2 l=11.53  $ the fixed 120 units are 300 kohm less the reset code's 25
.ends bunip_taps_u1

.subckt bunip_taps_u2 A B VSS
xa A m VSS bunip_taps_u1
xb m B VSS bunip_taps_u1
.ends bunip_taps_u2

.subckt bunip_taps_u4 A B VSS
xa A m VSS bunip_taps_u2
xb m B VSS bunip_taps_u2
.ends bunip_taps_u4

.subckt bunip_taps_u8 A B VSS
xa A m VSS bunip_taps_u4
xb m B VSS bunip_taps_u4
.ends bunip_taps_u8

.subckt bunip_taps_u16 A B VSS
xa A m VSS bunip_taps_u8
xb m B VSS bunip_taps_u8
.ends bunip_taps_u16

.subckt bunip_taps_u32 A B VSS
xa A m VSS bunip_taps_u16
xb m B VSS bunip_taps_u16
.ends bunip_taps_u32

* trim segment bypass
* A set bit turns the bypass on and takes the segment out of the divider.
* The bypass sits at VB + 0.25 to 0.3 V, where only a PMOS conducts, and its
* on resistance adds to the divider. At 60 um it stays near 120 ohm, a
* sixteenth of a unit, at every corner.
.subckt bunip_taps_seg A B VSS VDD BIT
xmbn gate BIT VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp gate BIT VDD VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmsw A    gate B   VDD sky130_fd_pr__pfet_01v8_lvt w=60  l=0.35 ad=17.4  as=17.4  pd=120.58 ps=120.58
.ends bunip_taps_seg

.subckt bunip_taps VDD VSS LEV VB DET TAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* trim section
* Code c leaves 63 - c units in series above the fixed 120, so the taps
* scale as 145 / (183 - c) against the reset code 38. Segments run from the
* largest at LEV down to the smallest.
xs5   LEV n5  VSS bunip_taps_u32
xsw5  LEV n5  VSS VDD TRIM5 bunip_taps_seg
xs4   n5  n4  VSS bunip_taps_u16
xsw4  n5  n4  VSS VDD TRIM4 bunip_taps_seg
xs3   n4  n3  VSS bunip_taps_u8
xsw3  n4  n3  VSS VDD TRIM3 bunip_taps_seg
xs2   n3  n2  VSS bunip_taps_u4
xsw2  n3  n2  VSS VDD TRIM2 bunip_taps_seg
xs1   n2  n1  VSS bunip_taps_u2
xsw1  n2  n1  VSS VDD TRIM1 bunip_taps_seg
xs0   n1  top VSS bunip_taps_u1
xsw0  n1  top VSS VDD TRIM0 bunip_taps_seg

* fixed divider, 46.6 + 11.3 + 62.1 units
* One width and one unit length-to-resistance ratio, so each tap is a length
* ratio of long strips. At the reset code the trip tap sits at 0.4281 and
* the release tap at 0.5063 of LEV over VB.
xrtop top  rel VSS sky130_fd_pr__res_high_po w=2 l=592.0  $ top of the fixed divider to release tap
xrmid rel  trip VSS sky130_fd_pr__res_high_po w=2 l=143.2 $ release to trip tap
xrbot trip VB VSS sky130_fd_pr__res_high_po w=2 l=789.1   $ trip tap, set from the trip bench at tt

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
