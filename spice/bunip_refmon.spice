* ============================================================================
* bunip_refmon.spice        IREF and LEV reference monitor
* ============================================================================

.subckt bunip_refmon VDD VSS LEV VB IBREF REFOK

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xpd   IBREF  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ takes the 1 uA from bunip_bias
xps   sense  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ IREF / 20
xpn   nbias  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.25 uA
xnd   nbias  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* IREF detector
* ----------------------------------------------------------------------------

* sense resistor
* xnh shorts the lower piece while IREF is low, so the falling threshold
* sits about 10% under the rising one.
xrs   sense  shunt  VSS         sky130_fd_pr__res_high_po   w=0.35 l=1640 $ 1.64 Mohm, trips at 0.35 uA
xrh   shunt  VSS    VSS         sky130_fd_pr__res_high_po   w=0.35 l=200  $ hysteresis
xnh   shunt  iokb   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* threshold device and its load
* The load is a resistor rather than a mirror, so that detect is high with
* no bias at all. xm1 runs near 0.7 uA a square, where its Vgs spread over
* process and temperature follows that of res_high_po.
xm1   detect sense  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.4  l=4    ad=0.41  as=0.41  pd=3.38  ps=3.38
xrl   VDD    detect VSS         sky130_fd_pr__res_high_po   w=0.35 l=3900 $ 4 Mohm

* ----------------------------------------------------------------------------
* LEV comparator
* ----------------------------------------------------------------------------

* pair and tail
* At balance xro1 and xro2 drop about 170 mV on half the tail current, and
* the body effect of xma adds the rest of the 200 mV threshold. xns shorts
* xro2 while LEV is valid, which gives the falling threshold its hysteresis.
xnt   tail   nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.6 uA
xma   o1     LEV    slev   VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ lvt, tail near 0.4 V at ss, -40 C
xmb   o2     VB     tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xro1  slev   omid   VSS         sky130_fd_pr__res_high_po   w=0.35 l=480  $ 0.48 Mohm
xro2  omid   tail   VSS         sky130_fd_pr__res_high_po   w=0.35 l=55   $ hysteresis
xns   omid   lok    tail   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* mirror load
xp1   o1     o1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xp2   o2     o1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58

* gain stage, y low while LEV is valid
* xpy holds y high while IREF is low, so the stage has a defined state
* when its bias is missing. It is a standard-Vt device because a short lvt
* one leaks 0.3 uA at ff, 105 C, as much as xn3 sinks.
xp3   y      o2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xn3   y      nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.25 uA
xpy   y      iok    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* The pull-ups that are off while REFOK is high (xpi2, xpa1, xpa2) are
* standard-Vt, because short lvt devices leak near 0.5 uA each at ff, 105 C.

* detector inverters
xpi1  iok    detect VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
xni1  iok    detect VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xpi2  iokb   iok    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xni2  iokb   iok    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* comparator inverter
xpl   lok    y      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnl   lok    y      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* output AND
xpa1  okb    iok    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpa2  okb    lok    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xna1  okb    iok    stack  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xna2  stack  lok    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpo   REFOK  okb    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
xno   REFOK  okb    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends bunip_refmon
