* ============================================================================
* bunip_clk.spice           RC relaxation oscillator for the logic clock
* ============================================================================

.subckt bunip_clk VDD VSS CLK IBCLK

* bias, 0.25 uA units
xmpb1 IBCLK IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units take the 1 uA from bunip_bias
xmpb2 IBCLK IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3 IBCLK IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb4 IBCLK IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn  nbias IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit feeds the NMOS diode
xmnb  nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thresholds
* One unit through 2.6 Mohm puts the thresholds at 0.30 V and 0.65 V. Both
* scale with the sheet resistance, as does nothing else in the period, so
* the period follows R times C.
xmpr  vh    IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrth  vh    vl    VSS sky130_fd_pr__res_high_po w=0.35 l=1400  $ 1.4 Mohm, the hysteresis
xrtl  vl    VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=1200  $ 1.2 Mohm, the low threshold
xmtl  vth   dis   vl  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmth  vth   disb  vh  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timing capacitor and its currents
* 8.9 pF with 0.25 uA each way over 0.35 V gives 40 kHz.
xct   vc    VSS sky130_fd_pr__cap_mim_m3_1 w=66 l=67
xmpc  pc    IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA in
xmps  vc    dis   pc  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, so it leaks little when hot and fast
xmns  vc    dis   nc  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc  nc    nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 0.25 uA out

* comparator, vc against the selected threshold
* PMOS input, because vc never rises above 0.65 V.
xmpt  ct    IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two units, 0.5 uA tail
xmpt2 ct    IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc1 ca    vth   ct  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2 cb    vc    ct  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnl1 ca    ca    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnl2 cb    ca    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
* cb swings only up to the tail node, so a common-source stage restores
* the full logic level before the inverters.
xmng  cg    cb    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg  cg    IBCLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA load

* drive, dis high while vc discharges
xmpi1 disb  cg    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni1 disb  cg    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpi2 dis   disb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni2 dis   disb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpi3 CLK   disb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 18 flop clock pins
xmni3 CLK   disb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_clk CLK VSS 50f  $ wire estimate, clock to the logic

.ends bunip_clk
