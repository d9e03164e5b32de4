* ============================================================================
* bunip_rstf.spice          reset glitch filter
* ============================================================================

.subckt bunip_rstf VDD VSS RST_N RST_NF

* ----------------------------------------------------------------------------
* RC low-pass
* ----------------------------------------------------------------------------

* 2 us, so a low pulse must last about 2.2 us to cross the Schmitt's lower
* threshold, and pulses of a few hundred nanoseconds move it by under 0.3 V.
xr   RST_N rc  VSS sky130_fd_pr__res_high_po w=0.35 l=978  $ 1 Mohm
xc   rc    VSS     sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ 2 pF

* ----------------------------------------------------------------------------
* Schmitt trigger
* ----------------------------------------------------------------------------

* The feedback pair moves the thresholds apart by about a third of VDD, so
* the slow RC edge gives one clean output edge.
xp1  pmid  rc    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp2  sout  rc    pmid VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp3  pmid  sout  VSS  VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ feedback
xn1  nmid  rc    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2  sout  rc    nmid VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3  nmid  sout  VDD  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* drives the RESET_B pins of every flop
xpo  RST_NF sout VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno  RST_NF sout VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_rc  rc     VSS 10f  $ wire estimate
cw_out RST_NF VSS 40f  $ wire estimate, to the logic

.ends bunip_rstf
