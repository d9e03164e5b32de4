* ============================================================================
* bunip_filter.spice        two-pole RC smoothing filter
* ============================================================================

.subckt bunip_filter VSS IN OUT

* first section, pole near 2 kHz
xr1  IN  mid  VSS sky130_fd_pr__res_high_po w=0.35 l=2010  $ 2.0 Mohm, light load on the follower amplifier
xc1a mid VSS      sky130_fd_pr__cap_mim_m3_1 w=65 l=66     $ four plates of 8.7 pF give 34.7 pF
xc1b mid VSS      sky130_fd_pr__cap_mim_m3_1 w=65 l=66     $ tau 69 us with r1
xc1c mid VSS      sky130_fd_pr__cap_mim_m3_1 w=65 l=66
xc1d mid VSS      sky130_fd_pr__cap_mim_m3_1 w=65 l=66

* second section, pole near 6.5 kHz
* The second resistor is four times the first, so the two poles can sit
* 3.3x apart without the ladder's loading merging them.
xr2  mid OUT  VSS sky130_fd_pr__res_high_po w=0.35 l=8040  $ 8.0 Mohm
xc2  OUT VSS      sky130_fd_pr__cap_mim_m3_1 w=42 l=42     $ 3.6 pF, tau 28 us with r2

* wiring
cw_in  IN  VSS 40f  $ wire estimate, rectifier to filter
cw_out OUT VSS 30f  $ wire estimate, filter to comparator

.ends bunip_filter
