* ============================================================================
* bunip_rect_cmp.spice      rectifier sign comparator
* ============================================================================

.subckt bunip_rect_cmp vdd vss inp inn gp gn nb
* input stage
xmt     tail   nb     vss    vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 2 uA
xna     xa     inp    tail   vss    sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ 1.1 mV sigma
xnb     xb     inn    tail   vss    sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ 1.1 mV sigma
* The cross-coupled pair is half the diode, so it doubles the gain without hysteresis and the
* swing stays clamped, which keeps the delay near 0.25 us at 100 mV.
xla     xa     xa     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 16 um2, 0.5 mV at the input
xlb     xb     xb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 16 um2, 0.5 mV at the input
xka     xa     xb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ half of xla
xkb     xb     xa     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ half of xlb

* output stage
xoa     ya     xa     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ as xla
xob     y      xb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ as xlb
xma     ya     ya     vss    vss    sky130_fd_pr__nfet_01v8     w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmb     y      ya     vss    vss    sky130_fd_pr__nfet_01v8     w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58

* logic levels
xi1n    p      y      vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=1    ad=0.145  as=0.145  pd=1.58   ps=1.58 $ long, y moves slowly
xi1p    p      y      vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ long, y moves slowly
xi2n    pb     p      vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xi2p    pb     p      vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* break before make
* Each switch gate is a NOR of the opposite sign and the other gate, so a switch closes only
* after the other has opened. Both followers on at once would lift S by up to n UT ln 2.
xgpn1   gp     pb     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xgpn2   gp     gn     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xgpp1   qp     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ series pair
xgpp2   gp     gn     qp     vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ series pair
xgnn1   gn     p      vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xgnn2   gn     gp     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58
xgnp1   qn     p      vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ series pair
xgnp2   gn     gp     qn     vdd    sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ series pair
.ends bunip_rect_cmp
