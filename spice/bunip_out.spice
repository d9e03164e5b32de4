* ============================================================================
* bunip_out.spice           two-level cascoded loop current sink
* ============================================================================

.subckt bunip_out VDD VDDO VSS OUT ON IBOUT

* reference on VDDO
* Long PMOS keeps the copies within 1% although their drains sit 0.4 V apart.
xmpd IBOUT IBOUT VDDO VDDO sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ takes the 20 uA from bunip_bias
xmpr ngate IBOUT VDDO VDDO sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 20 uA into the reference unit
xmpc vcasc IBOUT VDDO VDDO sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 20 uA into the cascode bias

* cascode bias
* A quarter-width diode sets the cascode gate one overdrive above the unit's
* own, so every sink sits just out of triode (wide-swing mirror).
xmnb vcasc vcasc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb  vcasc VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF holds vcasc while the on gates charge

* reference unit
xmnc ngate vcasc nref VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide cascode keeps its Vgs low
xmnr nref  ngate VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit, about 0.2 V overdrive at 20 uA

* output, 20 units always on
xmso sbase ngate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=12 as=12 pd=100 ps=100      $ 20 fingers of the unit
xmco OUT   vcasc sbase VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=20 ad=24 as=24 pd=200 ps=200

* output, 80 units switched
xmss son  ngate VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=80 ad=48 as=48 pd=400 ps=400       $ 80 fingers of the unit
xmcs OUT  von   son VSS sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=80 ad=96 as=96 pd=800 ps=800

* cascode gate switch
xmio onb   ON   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin onb   ON   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn vcasc ON   von VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp vcasc onb  von VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff von  onb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_out OUT VSS 200f  $ wire estimate, sink array to the pad

.ends bunip_out
