* ============================================================================
* bunip_comp.spice          two-stage comparator for the trip decision
* ============================================================================

.subckt bunip_comp VDD VSS INP INN DET IBCOMP

* bias
xmpb IBCOMP IBCOMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the 1 uA from bunip_bias
xmpm nbias  IBCOMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 into the tail diode
xmnb nbias  nbias  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt tail   nbias  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1 uA tail

* input pair
* 256 um2 a device keeps the pair's offset near 0.27 mV.
xmn1 o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion at 0.5 uA
xmn2 o2 INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
* Two devices in series give L = 40 um, so the load's share of the offset
* stays near 0.14 mV at gm_load/gm_in of 0.27.
xmp1a o1  o1 m1  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ strong inversion, 0.25 V overdrive
xmp1b m1  o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2a o2  o1 m2  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2b m2  o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gain stage
* Twice the load's W/L against a 1 uA sink, so it balances where o2 sits at o1.
xmp3 y   o2    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA at balance
xmn3 y   nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the tail

* output inverters, det high while INP is below INN
* The trip and release taps give the hysteresis, so the comparator has none
* of its own.
xmpo out y   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt keeps the edge fast at 1.62 V
xmno out y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpd DET out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd DET out VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bunip_comp
