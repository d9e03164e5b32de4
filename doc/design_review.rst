===============================
bunip design review findings
===============================

1. Findings
===========

The plan was reviewed before design work by reading and arithmetic, with
nothing simulated. Each finding below is listed with its failing case, its
severity, the fix taken and the run that covers it. Serious findings each have
a run that exists in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M1 and M2 share the sink near a zero crossing, so the output is
       VB + nUT ln(2 cosh(v/nUT)) and reads about 5% high at 100 mV peak
       (8% at ff and 105 C), against the 3% rectifier row.
     - serious
     - A sign comparator (LC against VB) opens the drain switch of the
       follower with the lower gate, so one follower conducts at a time.
       The replica has the same switches, held.
     - rect bench at amp_pk 100 mV, every corner (rect_dc_error); drift
       bench
   * - R2
     - An NMOS source follower cannot hold VB at 0.97 V at ss, 1.62 V and
       -40 C, so VB sags to about 0.72 V and the follower sinks lose their
       headroom.
     - serious
     - VB comes from a unity-gain buffer with a pfet_01v8_lvt common-source
       output stage, its reference an NMOS Vgs plus a small resistor drop.
     - stab bench, VB loop (stability_vb); osc and rect benches at ss_cold
   * - R3
     - The offset budget counted input pairs alone and gave a 30-sample
       sigma over 2 mV in 14% of draws.
     - serious
     - Budget of 1.6 mV at the tank with load mirrors counted, large input
       pairs, loads in strong inversion.
     - trip bench, 30 fixed-seed mismatch samples at tt (trip_offset_sigma)
   * - R4
     - A tank-derived clock stops with the tank under a heavy target, so
       blanking never ends and the output stays off.
     - serious
     - bunip_ctrl is clocked by bunip_clk, an RC relaxation oscillator from
       IREF. A tank that never starts reads as damped.
     - damped bench, rows damped_rest_on and damped_step_on at every corner
   * - R5
     - The supply current table counted I_OSC twice.
     - minor
     - Counted once.
     - idd bench (supply_current)
   * - R6
     - A second filter pole at 8 kHz leaves 0.65% ripple.
     - minor
     - Second pole at 6 to 7 kHz.
     - trip bench (trip and release ratios include the ripple)
   * - R7
     - A model with one constant rectifier error can miss the agreement
       row at ff and 105 C.
     - minor
     - The model carries the error at 100, 200, 300 and 400 mV from the
       rect deck of its own bench, interpolated between them.
     - model bench at every corner (model_agreement)
   * - S1
     - The rectifier error row is specified on the extracted layout, but the
       configuration of kind models judges the schematic, and nothing would
       fail on a DRC or LVS error of the drawn core.
     - serious
     - Every leaf of the rectifier is drawn by layout/bunip_rect.py, and
       signoff/bunip_rect.toml, of kind analog, runs DRC, LVS and the rect
       bench on the extracted netlist at all four amplitudes and every
       corner.
     - rect_dc_error_extracted; the planted layout fault core_tie_contact,
       caught by LVS

2. Findings on the first landing
================================

The first landing of the whole channel and the third revision of the plan
were reviewed in the same way, with a few block runs. The findings that the
rectifier's layout work covers are listed below, each with the run that now
covers it. C5, C6, C8, D2 and D3 concern the logic's gate-level run, the
d_cosim stand-in, the reference monitor and the reset test, which are not
built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - 30 fixed-seed samples at tt read a trip sigma of 1.62 mV, which bounds
       the true sigma only under 2.07 mV at 95% confidence.
     - moderate
     - ``make mismatch`` runs 100 samples at tt and 30 at ss_cold and
       records sigma and its chi-square bound in doc/mismatch.rst.
     - make mismatch before the leaves were drawn (with ``--schematic``):
       1.458 mV over 100 samples at tt, bound 1.653 mV, and 1.524 mV over
       30 at ss_cold. Again with the five leaves extracted
       (doc/mismatch.rst): 1.605 mV at tt, bound 1.820 mV, and 1.822 mV at
       ss_cold. No offset term needed shrinking.
   * - C2
     - Blanking ends at 4.0 to 4.3 ms at ss_cold and ff_hot, so the damped
       bench's step at 4.0 ms fell inside blanking there.
     - moderate
     - The bench counts the channel's own clock to the end of blanking and
       places the rest window and the step after it
       (doc/notes/25-damped-blanking.rst).
     - damped_rest_on and damped_step_on at every corner, and the damped
       bench at the four crossings (doc/crossings.rst)
   * - C3
     - The filter's group delay lags the 8 mV/ms ramp, so trip reads about
       0.4% low and release about 0.35% high against the static ratios.
     - minor
     - The bias is stated with the results in the README.
     - README, section 2
   * - C4
     - The ratio rows run at tt alone, so nothing catches a process shift of
       the trip or release ratio.
     - minor
     - Two rows of the project's own hold both ratios to their typical
       bands at every corner.
     - trip_ratio_corners and release_ratio_corners
   * - C7
     - The clock period depends on supply, and blanking with it.
     - minor
     - The crossings measure the clock. At ff, 1.62 V and 105 C with high
       passives it ran at 20.5 kHz, because the hot charge switch leaked
       into the timing capacitor (doc/notes/26-clk-switch-leakage.rst). The
       switch is now 1 um long, and a row of the project's own holds the
       clock to 25 to 60 kHz.
     - clock_frequency at every corner, and the clk bench at the four
       crossings
   * - D1
     - Drawing only the matched core leaves most of the rectifier schematic
       while its row prints as extracted.
     - serious
     - All five leaves are drawn, and every bench of the channel simulates
       them extracted through their layout keys in signoff/bunip.toml.
     - DRC and LVS of the five leaves in signoff/bunip_rect.toml, and
       rect_dc_error_extracted
   * - D4
     - The repairs, the crossings, the mismatch decision and the layout
       depend on each other.
     - serious
     - The amplitude was centred and the damped bench repaired first, the
       crossings and mismatch ran on the schematic next, and the layout
       script takes every size as a parameter.
     - doc/crossings.rst from the schematic, and doc/mismatch.rst, run on
       the schematic before the leaves were drawn and again after

3. Changes to the plan
======================

The changes below were made while building the channel. Each is a departure
from the plan with its reason. None has had a review of its own yet.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Change
     - Reason
     - Covered by
   * - bunip_comp has no internal hysteresis.
     - Its hysteresis loop kept ngspice from finding the operating point at
       ss, 1.62 V and -40 C (doc/notes/23-comp-operating-point.rst). The tap
       switch gives 25 mV of hysteresis at the filter output within about
       1 us, and the 4-cycle debounce rejects chatter.
     - trip and channel benches
   * - The whole-channel benches run bunip_ctrl through d_cosim (Verilator).
     - The gate netlist loses flop states beside the analog blocks in ngspice
       (doc/notes/22-logic-transistors.rst). The gate netlist is still built.
     - channel, damped, osc and idd benches; the transistor run is listed in
       signoff/pending
   * - The trip and drift benches drive LC from a sine source of 1 kohm riding
       on VB, not a tank driven by a bench current.
     - A driven tank adds its own envelope lag (0.64 ms at Q 40) to the
       filter's, so the sweep would need to be several times slower for the
       same 0.3% rate error.
     - trip and drift benches
   * - bunip_clk compares its capacitor with two taps of a res_high_po string
       instead of using a Schmitt trigger.
     - The current-starved Schmitt trigger had wandering thresholds and made
       every clock edge cost about 400 Newton iterations
       (doc/notes/17-clk-schmitt.rst).
     - channel and damped benches
