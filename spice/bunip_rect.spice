* ============================================================================
* bunip_rect.spice          precision full-wave rectifier and replica
* ============================================================================

* ============================================================================
* follower amplifier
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
xcc     xb     z                    sky130_fd_pr__cap_mim_m3_1  w=45    l=45 $ 4 pF
.ends bunip_rect_famp

* ============================================================================
* inverting amplifier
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
xcc     yb     z                    sky130_fd_pr__cap_mim_m3_1  w=32    l=32 $ 2 pF
.ends bunip_rect_iamp

* ============================================================================
* sign comparator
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

* ============================================================================
* rectifier
* ============================================================================
.subckt bunip_rect VDD VSS LC VB TAP RECT REPL IBRECT
* bias
xpref   IBRECT IBRECT VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=36    l=8    ad=10.44  as=10.44  pd=72.58  ps=72.58 $ 4 uA, Vov 0.2 V
xpnb    nb     IBRECT VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=18    l=8    ad=5.22   as=5.22   pd=36.58  ps=36.58 $ 2 uA
xnbd1   nb     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ sink unit, 1 uA
xnbd2   nb     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ sink unit, 1 uA
xpnc    nc     IBRECT VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4.5   l=8    ad=1.305  as=1.305  pd=9.58   ps=9.58 $ 0.5 uA
xncd    nc     nc     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.7   l=20   ad=0.203  as=0.203  pd=1.98   ps=1.98 $ fold nodes near 0.34 V
xnpc    pc     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58   ps=5.58 $ 0.5 uA
xpcd    pc     pc     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=3     l=20   ad=0.87   as=0.87   pd=6.58   ps=6.58 $ fold nodes near VDD - 0.35 V
xnpo    po     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58   ps=5.58 $ 0.5 uA
xpod    po     po     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=10    l=4    ad=2.9    as=2.9    pd=20.58  ps=20.58 $ low Vov for the INV source

* input and feedback resistors
* Eight equal segments each, to be interleaved. Equal MIM caps across both keep the loop flat
* against the 2 pF at sum and cut the gain error that this capacitance would cause at 20 kHz.
xri1    LC     ri1    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252 $ 252 kohm, 2 Mohm in all
xri2    ri1    ri2    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri3    ri2    ri3    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri4    ri3    ri4    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri5    ri4    ri5    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri6    ri5    ri6    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri7    ri6    ri7    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri8    ri7    sum    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf1    sum    rf1    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252 $ 252 kohm, 2 Mohm in all
xrf2    rf1    rf2    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf3    rf2    rf3    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf4    rf3    rf4    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf5    rf4    rf5    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf6    rf5    rf6    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf7    rf6    rf7    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf8    rf7    inv    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xcin    sum    LC                   sky130_fd_pr__cap_mim_m3_1  w=55    l=55 $ 6 pF
xcf     sum    inv                  sky130_fd_pr__cap_mim_m3_1  w=55    l=55 $ 6 pF, as xcin

* inverting amplifier
xia     VDD    VSS    VB     sum    inv    IBRECT po     nb     pc     bunip_rect_iamp

* sign comparator
xcp     VDD    VSS    LC     VB     on1    on2    nb     bunip_rect_cmp

* switch followers
xm1     d1     LC     s      VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ 300 um2, 0.25 mV against xm3
xm2     d2     inv    s      VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ 300 um2, 0.25 mV against xm3
xm3     d3     RECT   s3     VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ 300 um2

* drain switches
* NMOS switches hold a closed drain at VDD - Vgs rather than VDD, which halves the charge an
* opened follower dumps into S at each handover.
xw1     VDD    on1    d1     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ lvt for drain headroom
xw2     VDD    on2    d2     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ lvt for drain headroom
xw3     VDD    VDD    d3     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ always closed, drain level as xm1

* follower amplifier
xfa     VDD    VSS    s      s3     RECT   IBRECT nb     nc     bunip_rect_famp

* replica followers
xm1r    d1r    TAP    sr     VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ as xm1
xm2r    d2r    VSS    sr     VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ as xm2, held off
xm3r    d3r    REPL   s3r    VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ as xm3

* replica drain switches
xw1r    VDD    VDD    d1r    VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ as xw1, held closed
xw2r    VDD    VSS    d2r    VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ as xw2, held open
xw3r    VDD    VDD    d3r    VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ as xw3

* replica follower amplifier
xfr     VDD    VSS    sr     s3r    REPL   IBRECT nb     nc     bunip_rect_famp

* follower sinks
* One array of eight 100 um2 units, two a sink, 0.32 % sigma between sinks.
xk1a    s      nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk1b    s      nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3a    s3     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3b    s3     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk1ra   sr     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk1rb   sr     nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3ra   s3r    nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3rb   s3r    nb     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit

* wire estimates
cw_s    s      VSS    30f    $ wire estimate
cw_s3   s3     VSS    30f    $ wire estimate
cw_sr   sr     VSS    30f    $ wire estimate
cw_s3r  s3r    VSS    30f    $ wire estimate
cw_sum  sum    VSS    20f    $ wire estimate
cw_inv  inv    VSS    30f    $ wire estimate
cw_on1  on1    VSS    30f    $ wire estimate
cw_on2  on2    VSS    30f    $ wire estimate
.ends bunip_rect
