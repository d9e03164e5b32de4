* ============================================================================
* bunip_taps.spice          level divider, trip and release taps, trim
* ============================================================================

* unit strips
* Every piece of the divider is a string of one unit strip, so both taps and
* every trim step are ratios of unit counts, whatever the strip's head
* resistance and its temperature coefficient. One unit is 1.03 kohm.
.subckt bunip_taps_u1 A B VSS
xr A B VSS sky130_fd_pr__res_high_po w=2 l=5.15  $ 290 units make the 300 kohm divider of 1 uA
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

.subckt bunip_taps_u64 A B VSS
xa A m VSS bunip_taps_u32
xb m B VSS bunip_taps_u32
.ends bunip_taps_u64

* trim segment
* A set bit turns the bypass on and takes the segment out of the divider.
* The bypass sits at VB + 0.25 to 0.3 V, where only a PMOS conducts, and its
* on resistance adds to the divider. At 120 um it stays near 60 ohm, a
* sixteenth of a unit, at every corner.
.subckt bunip_taps_seg A B VSS VDD BIT
xmbn gate BIT VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp gate BIT VDD VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmsw A    gate B   VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8  as=34.8  pd=240.58 ps=240.58
.ends bunip_taps_seg

.subckt bunip_taps VDD VSS LEV VB DET TAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* trim section
* Code c leaves 127 - c units in series above the fixed 240, so the taps
* scale as 290 / (367 - c) against the reset code 77. Segments run from the
* largest at LEV down to the smallest.
xs6   LEV n6  VSS bunip_taps_u64
xsw6  LEV n6  VSS VDD TRIM6 bunip_taps_seg
xs5   n6  n5  VSS bunip_taps_u32
xsw5  n6  n5  VSS VDD TRIM5 bunip_taps_seg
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

* fixed divider, 93 + 23 + 124 units
* At the reset code the trip tap sits at 124/290 and the release tap at
* 147/290 of LEV over VB.
xa64  top a1  VSS bunip_taps_u64
xa16  a1  a2  VSS bunip_taps_u16
xa8   a2  a3  VSS bunip_taps_u8
xa4   a3  a4  VSS bunip_taps_u4
xa1   a4  rel VSS bunip_taps_u1
xb16  rel b1  VSS bunip_taps_u16
xb4   b1  b2  VSS bunip_taps_u4
xb2   b2  b3  VSS bunip_taps_u2
xb1   b3  trip VSS bunip_taps_u1
xc64  trip c1 VSS bunip_taps_u64
xc32  c1  c2  VSS bunip_taps_u32
xc16  c2  c3  VSS bunip_taps_u16
xc8   c3  c4  VSS bunip_taps_u8
xc4   c4  VB  VSS bunip_taps_u4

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
