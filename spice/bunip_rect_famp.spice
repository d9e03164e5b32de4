* ============================================================================
* bunip_rect_famp.spice     rectifier follower amplifier
* ============================================================================

.subckt bunip_rect_famp vdd vss inp inn out pb nb nc
* tail
xmt     tail   pb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=13.5  l=8    ad=3.915  as=3.915  pd=27.58  ps=27.58 $ 1.5 uA from pb

* input pair
* Bodies sit on the common source, so the pair keeps its range up to S = 0.69 V.
xpn1    fa     inn    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=45    l=20   ad=13.05  as=13.05  pd=90.58  ps=90.58 $ 1800 um2 a side, 0.21 mV
xpn2    fa     inn    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=45    l=20   ad=13.05  as=13.05  pd=90.58  ps=90.58 $ 1800 um2 a side, 0.21 mV
xpp1    fb     inp    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=45    l=20   ad=13.05  as=13.05  pd=90.58  ps=90.58 $ 1800 um2 a side, 0.21 mV
xpp2    fb     inp    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=45    l=20   ad=13.05  as=13.05  pd=90.58  ps=90.58 $ 1800 um2 a side, 0.21 mV

* fold sinks
* The fold sinks carry more than the pair, so gm/gm_in is 0.9 here. Two devices in series
* (L = 40 um, 400 um2) hold their offset term to 0.2 mV instead.
xsa1    fa     nb     ma     vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 1 uA, upper of stack
xsa2    ma     nb     vss    vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ lower of stack
xsb1    fb     nb     mb     vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 1 uA, upper of stack
xsb2    mb     nb     vss    vss    sky130_fd_pr__nfet_01v8     w=10    l=20   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ lower of stack

* cascodes
xca     xa     nc     fa     vss    sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ 0.25 uA, weak inversion
xcb     xb     nc     fb     vss    sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ 0.25 uA, weak inversion

* mirror
xta     xa     xa     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=11    l=20   ad=3.19   as=3.19   pd=22.58  ps=22.58 $ 0.25 uA, gm/gm_in 0.24
xtb     xb     xa     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=11    l=20   ad=3.19   as=3.19   pd=22.58  ps=22.58 $ 0.25 uA, gm/gm_in 0.24

* output stage
xo      out    xb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=10    l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58 $ Vdsat 0.13 V, out to VDD - 0.2 V
xos     out    nb     vss    vss    sky130_fd_pr__nfet_01v8     w=7.5   l=20   ad=2.175  as=2.175  pd=15.58  ps=15.58 $ 1.5 uA

* compensation
* xrz is about 2.5 times 1/gm of xo, which puts a left half-plane zero near the loop crossover.
xrz     out    z      vss           sky130_fd_pr__res_high_po   w=0.35  l=120 $ 120 kohm
xcc     xb     z                    sky130_fd_pr__cap_mim_m3_1  w=50    l=50 $ 5 pF, for the replica, which also drives the comparator input
.ends bunip_rect_famp
