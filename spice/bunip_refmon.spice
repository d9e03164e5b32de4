* ============================================================================
* bunip_refmon.spice        IREF and LEV reference monitor
* ============================================================================

.subckt bunip_refmon VDD VSS LEV VB IBREF REFOK

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xpd   IBREF  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ takes the 1 uA from bunip_bias
xps   sense  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ IREF / 10
xpn   nbias  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.25 uA
xnd   nbias  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58
xpt   tbias  IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ IREF / 10 for the IREF comparator's tail
xnb   tbias  tbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ same size as xnt2, 1:1

* ----------------------------------------------------------------------------
* IREF presence
* ----------------------------------------------------------------------------

* sense resistor
* xnh shorts xrh while IREF reads low, for hysteresis.
xrs   sense  shunt  VSS         sky130_fd_pr__res_high_po   w=0.35 l=2460 $ 2.46 Mohm, trips near IREF 2.5 uA
xrh   shunt  VSS    VSS         sky130_fd_pr__res_high_po   w=0.35 l=300  $ hysteresis
xnh   shunt  iokb   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* threshold device and its load
* The load is a resistor rather than a mirror, so that detect is high with
* no bias at all, which holds the whole monitor invalid without IREF. This
* threshold follows xm1's Vgs and spreads from about 2 to 3.6 uA, so the
* IREF comparator below sets the valid range.
xm1   detect sense  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.4  l=4    ad=0.41  as=0.41  pd=3.38  ps=3.38
xrl   VDD    detect VSS         sky130_fd_pr__res_high_po   w=0.35 l=3900 $ 4 Mohm

* ----------------------------------------------------------------------------
* IREF comparator
* ----------------------------------------------------------------------------

* pair and tail
* IREF reads valid once half the tail current drops more across xri1 and
* xri2 than LEV stands above VB. The trip is a ratio of IREF x R to the
* 300 mV of LEV - VB, so it spreads with res_high_po's sheet alone, which no
* Vgs can follow across resistor and transistor corners. The strips are
* 1 um wide, where poly CD adds least. xni shorts xri2 while IREF reads
* low, for hysteresis.
* xmc and xmd each sit in an isolated p-well over deep n-well, tied to its
* source, because the 0.3 V between their sources would otherwise add a
* body-effect term with its own temperature and process drift.
xnt2  tail2  tbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 1 uA
xmc   o3     LEV    slev2  slev2 sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ standard Vt, room for xp4 at ss, -40 C
xmd   o4     VB     tail2  tail2 sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xri1  slev2  imid   VSS         sky130_fd_pr__res_high_po   w=1    l=2660 $ 0.86 Mohm, trips at IREF 7 uA
xri2  imid   tail2  VSS         sky130_fd_pr__res_high_po   w=1    l=155  $ hysteresis
xni   imid   iokb   tail2  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* mirror load
* Wide and short, so that its Vsg leaves xmc in saturation at 1.62 V.
xp4   o3     o3     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xp5   o4     o3     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* gain stage, z high while IREF is valid
xp6   z      o4     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xn6   z      nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.25 uA

* VB held low
* A coil shorted to ground holds VB, and LEV with it, near ground, under the
* pair's input range. vbl then rises and pulls o4 low, so that IREF reads
* on the presence flag alone and the controller still takes the guard's
* FAULT. VB is above 0.54 V once IREF passes 0.5 uA, so the override is
* gone long before the presence flag can rise.
xpv   vbl    IBREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.25 uA
xnv   vbl    VB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ lvt, trips at VB 0.33 to 0.50 V
xnf   o4     vbl    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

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

* The pull-ups that are off while REFOK is high (xpi3, xpi4, xpa1, xpa2)
* are standard-Vt, because short lvt devices leak near 0.5 uA each at ff,
* 105 C.

* presence inverter and IREF NAND
xpi1  pok    detect VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
xni1  pok    detect VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xpi3  iokb   pok    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpi4  iokb   z      VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xni3  iokb   pok    istack VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xni4  istack z      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpi2  iok    iokb   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
xni2  iok    iokb   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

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
