* ============================================================================
* bunip_bias.spice         bias mirrors, VB reference and VB buffer
* ============================================================================

.subckt bunip_bias VDD VSS IREF VB IOSC IBOSC IBRECT IBCOMP IBCLK IBOUT IBGUARD IBREF IBCMON

* ----------------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------------

* reference diode
* The diode drain is held one resistor drop below its gate, at the middle of the
* IOSC compliance (0.25 to 0.6 V), so that the output conductance error of the
* IOSC row is split evenly between the two ends of that range.
xrlevel   IREF       ref_drain  VSS            sky130_fd_pr__res_high_po w=0.35 l=19 $ about 20 kohm, 0.2 V at 10 uA
xref1     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA a unit, 64 um2 for matching, Vdsat near 0.1 V
xref2     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref3     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref4     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref5     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref6     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref7     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref8     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref9     ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xref10    ref_drain  IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58

* oscillator tail
xosc1     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70 $ 0.945 of a reference unit centres the Q 40 amplitude at 300 mV
xosc2     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc3     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc4     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc5     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc6     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc7     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc8     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc9     IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70
xosc10    IOSC       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=7.56 l=8   ad=2.19 as=2.19 pd=15.70 ps=15.70

* block biases
xbosc1    bosc_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbosc2    bosc_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrect1   brect_c    IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrect2   brect_c    IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrect3   brect_c    IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrect4   brect_c    IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbcomp1   bcomp_c    IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbclk1    bclk_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout1    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout2    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout3    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout4    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout5    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout6    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout7    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout8    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout9    bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout10   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout11   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout12   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout13   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout14   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout15   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout16   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout17   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout18   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout19   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbout20   bout_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbguard1  bguard_c   IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbref1    bref_c     IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xbcmon1   bcmon_c    IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias cascodes
* The consumer diodes hold these ports 0.5 to 0.9 V above the reference drain,
* so each port is cascoded and its unit drains sit within 0.1 V of the
* reference drain. The gates take vref rather than VB, because a coil shorted
* to ground pulls VB down and would turn off every bias with it.
xcbosc    IBOSC      vref       bosc_c    VSS  sky130_fd_pr__nfet_01v8     w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA per square
xcbrect   IBRECT     vref       brect_c   VSS  sky130_fd_pr__nfet_01v8     w=16  l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
xcbcomp   IBCOMP     vref       bcomp_c   VSS  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbclk    IBCLK      vref       bclk_c    VSS  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbout    IBOUT      vref       bout_c    VSS  sky130_fd_pr__nfet_01v8     w=80  l=1   ad=23.2 as=23.2 pd=160.58 ps=160.58
xcbguard  IBGUARD    vref       bguard_c  VSS  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbref    IBREF      vref       bref_c    VSS  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbcmon   IBCMON     vref       bcmon_c   VSS  sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* internal sinks
xsinkp1   pref       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1    tail       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkl1   plim       IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpull1    VB         IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, above the 1 uA tap current
xpull2    VB         IREF       VSS       VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* VB reference and buffer
* ----------------------------------------------------------------------------

* PMOS reference
xpref     pref       pref       VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=16  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA per square, 0.6% current match
xplim     plim       plim       VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA at low overdrive for xlim
xpsrc     vref       pref       VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=16  ad=1.16 as=1.16 pd=8.58 ps=8.58

* VB reference
* The diode runs at 12 uA per square, where the process and temperature shifts
* of Vgs partly cancel. The resistor drop is kept small because res_high_po moves
* the same way as Vgs at both the slow-cold and the fast-hot corner.
xrdrop    vref       vref_gate  VSS            sky130_fd_pr__res_high_po w=0.35 l=79 $ 83 mV at 1 uA, trims VB to 0.97 V
xmref     vref_gate  vref_gate  VSS       VSS  sky130_fd_pr__nfet_01v8     w=1   l=12  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs 0.89 V at 1 uA

* buffer input pair
xinvb     amp_diode  VB         tail      VSS  sky130_fd_pr__nfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 0.8 mV mismatch
xinref    amp_out    vref       tail      VSS  sky130_fd_pr__nfet_01v8     w=8   l=4   ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer load
xloadd    amp_diode  amp_diode  VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, low gm against the pair
xloado    amp_out    amp_diode  VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage and compensation
* xlim caps what VB can source near 50 uA, so a coil shorted to ground cannot
* draw milliamps. It sits in triode at the normal 11 uA and degenerates xout,
* and its gate runs at low overdrive from xplim to keep that small. xrz is
* sized for the degenerated stage and puts the zero near the crossover.
xlim      out_src    plim       VDD       VDD  sky130_fd_pr__pfet_01v8_lvt w=40  l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 times xplim's W/L, 33 mV drop at 11 uA
xout      VB         amp_out    out_src   VDD  sky130_fd_pr__pfet_01v8_lvt w=48  l=1   ad=13.92 as=13.92 pd=96.58 ps=96.58 $ moderate inversion, gm 0.15 mS at 11 uA
xrz       amp_out    comp_mid   VSS            sky130_fd_pr__res_high_po w=0.35 l=90 $ 85 kohm, zero near 0.5 MHz
xcc       comp_mid   VB                        sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ Miller, about 4 pF, crossover near 0.55 MHz

* wiring
cw_iref   IREF       VSS        50f $ wire estimate
cw_vb     VB         VSS        30f $ wire estimate
cw_pref   pref       VSS        20f $ wire estimate

.ends bunip_bias
