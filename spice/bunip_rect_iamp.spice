* ============================================================================
* bunip_rect_iamp.spice     rectifier inverting amplifier
* ============================================================================

.subckt bunip_rect_iamp vdd vss inp inn out pb po nb pc
* tail
xmt     tail   nb     vss    vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 2 uA

* input pair
xnn1    fa     inn    tail   vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 400 um2 a side, 0.22 mV
xnn2    fa     inn    tail   vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 400 um2 a side, 0.22 mV
xnp1    fb     inp    tail   vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 400 um2 a side, 0.22 mV
xnp2    fb     inp    tail   vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 400 um2 a side, 0.22 mV

* fold sources
* Stacked for L = 40 um, which keeps their offset term near 0.13 mV.
xsa1    ma     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=56    l=20   ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 1.25 uA, upper of stack
xsa2    fa     pb     ma     vdd    sky130_fd_pr__pfet_01v8_lvt w=56    l=20   ad=16.24  as=16.24  pd=112.58 ps=112.58 $ lower of stack
xsb1    mb     pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=56    l=20   ad=16.24  as=16.24  pd=112.58 ps=112.58 $ 1.25 uA, upper of stack
xsb2    fb     pb     mb     vdd    sky130_fd_pr__pfet_01v8_lvt w=56    l=20   ad=16.24  as=16.24  pd=112.58 ps=112.58 $ lower of stack

* cascodes
xca     ya     pc     fa     vdd    sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ 0.25 uA, weak inversion
xcb     yb     pc     fb     vdd    sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ 0.25 uA, weak inversion

* mirror
xba     ya     ya     vss    vss    sky130_fd_pr__nfet_01v8     w=2.4   l=20   ad=0.696  as=0.696  pd=5.38   ps=5.38 $ 0.25 uA, gm/gm_in 0.15
xbb     yb     ya     vss    vss    sky130_fd_pr__nfet_01v8     w=2.4   l=20   ad=0.696  as=0.696  pd=5.38   ps=5.38 $ 0.25 uA, gm/gm_in 0.15

* output stage
xo      out    yb     vss    vss    sky130_fd_pr__nfet_01v8     w=6     l=2    ad=1.74   as=1.74   pd=12.58  ps=12.58 $ out down to 0.15 V
xos     out    po     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=40    l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58 $ 2 uA, Vdsat 0.09 V for INV at 1.42 V

* compensation
* xrz is about four times 1/gm of xo, which moves the nulling zero into the left half-plane.
xrz     out    z      vss           sky130_fd_pr__res_high_po   w=0.35  l=100 $ 100 kohm
xcc     yb     z                    sky130_fd_pr__cap_mim_m3_1  w=38    l=38 $ 2.9 pF, room for the drawn fold nodes at ff_hot
.ends bunip_rect_iamp
