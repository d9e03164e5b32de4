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
       caught by LVS, now parent_sum_via in the drawn parent (E2)

2. Findings on the first landing
================================

The first landing of the whole channel and the third revision of the plan
were reviewed in the same way, with a few block runs. Each finding is listed
below with the run that now covers it. C8, a missing level reference that
leaves the switch blind, belongs to a later mode (the reference monitor) and
has no run yet. D5 asked for the review of the first landing itself, which
is in place.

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
       rect_dc_error_extracted; since E2 the parent that holds them is the
       drawn cell
   * - D4
     - The repairs, the crossings, the mismatch decision and the layout
       depend on each other.
     - serious
     - The amplitude was centred and the damped bench repaired first, the
       crossings and mismatch ran on the schematic next, and the layout
       script takes every size as a parameter.
     - doc/crossings.rst from the schematic, and doc/mismatch.rst, run on
       the schematic before the leaves were drawn and again after
   * - C5
     - With bunip_clk driving the gate netlist, ngspice crosses each clock
       edge in one step of up to 0.5 us and the kit's flops settle either
       way, so the counter steps wrongly.
     - serious
     - Step control was tried and did not serve. The gates bench runs the
       controller as extracted kit cells with CLK alone through an adc and a
       dac bridge with a 1 ns edge, and the pending row
       channel-logic-transistors states ngspice's limit with its smallest
       case (doc/notes/38-clock-step-control.rst).
     - gates bench at tt (gates_step_on since the controller takes the coil
       fault); ``make clock-steps``: 15 of 17 counter steps wrong with the
       direct clock, 0 of 17 through the bridge (tt, kit cell SPICE), 13 of
       16 and 0 of 17 on the controller that took the coil fault, and 14 of
       14 and 0 of 14 on the present one, the bridged case now at ngspice's
       default trtol
   * - C6
     - The d_cosim stand-in drives bunip_out from an ideal bridge and loads
       CLK and DET with nothing.
     - minor
     - The kit's buf_2, as extracted transistors, sits between the bridge and
       out_on, and CLK and DET carry the flops' pin capacitance from the
       typical Liberty (25.0 fF and 2.0 fF).
     - channel, damped, osc and idd benches at every corner; channel at tt
       moved from 8.6 to 8.5 cycles on and 20.8 to 20.9 off, damped unchanged
   * - D2
     - The gate-level plan named a cause that an earlier note contradicted,
       on kit cells with no junction areas.
     - serious
     - The gates bench takes the kit cells from their extracted layout
       (16 cell types and buf_2 as [[cell]] entries with parasitics "c"),
       and takes the netlist that ``make ctrl`` synthesises. Note 38 gives
       the measured cause.
     - gates bench at tt (rest_on 1, controller current 0.016 uA, one run
       while building it)
   * - D3
     - A reset test that starts checking at release cannot see an unknown
       output while reset is held.
     - serious
     - The reset test starts every register unknown, asserts RST_N at 1 ns
       with the clock stopped for 5 us, and checks out_on on a 1 ns grid to
       200 cycles after release.
     - logic_reset; the planted fault ctrl_sync_reset (output register reset
       synchronously) reads 17,500 unknown points

3. Minor findings on the third revision
=======================================

The minor findings of the same review are listed below with their runs.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Fix
     - Covered by
   * - Without the ripple trough, the trip at det and the LEV pin's own
       voltage, the model reads up to 1.3% low at ff_hot.
     - The model takes the trough of the filtered level at twice the tank
       frequency, reads the trip at det on the trip deck's sweep, and uses
       the LEV pin voltage from its own rect deck.
     - model bench at every corner (model_agreement)
   * - The replica's offset differs between the two taps.
     - The model bench measures e_repl with det forced low and high.
     - model bench (e_repl_trip_mv, e_repl_release_mv)
   * - The stab bench names bunip_rect and cuts nets inside it.
     - It takes the parent's own subcircuit text and the leaves from
       signoff's netlist.
     - stab bench at every corner
   * - A command bench can silently simulate a schematic copy of a drawn
       cell.
     - The model bench takes only bunip_rect's own subcircuit and fails on a
       redefinition in any of its logs.
     - model bench at every corner
   * - The gate-level bench might take another bench's output.
     - It includes build/ctrl/bunip_ctrl_gates.spice, written by
       ``make ctrl`` from the one synthesis.
     - gates bench
   * - ngspice forces trtol to 1 when XSPICE devices are present.
     - The direct smallest case holds no XSPICE device, so its count is
       taken under ngspice's own step control. The bridged case and the
       gates bench run with trtol forced to 1.
     - ``make clock-steps``
   * - No crossing run measured the clock.
     - The crossings print the clock frequency.
     - doc/crossings.rst (28.7 to 54.7 kHz)
   * - Sign-off could run before the GDS is built.
     - ``make signoff`` and ``make test`` depend on ``make gds``.
     - CI (``make check``)
   * - The logic's current is absent from the idd figure.
     - The idd bench now holds the output buffer and the pin loads. The
       gates bench prints the controller's current.
     - idd bench; gates bench (ctrl_idd_ua)

4. Changes to the plan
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
   * - The whole-channel benches run bunip_ctrl through d_cosim (Verilator),
       and the gates bench bridges CLK.
     - ngspice crosses the self-timed clock's edges in one step and the
       kit's flops settle either way (doc/notes/38-clock-step-control.rst,
       which replaces the cause given in note 22).
     - channel, damped, osc and idd benches; gates bench; the open row is
       channel-logic-transistors in signoff/pending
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
   * - The controller's blanking ends once the tank reads undamped (at least
       128 and at most 384 clock cycles), and the controller takes a FAULT
       input from the coil guard.
     - A fixed 128-cycle blanking let a tank that came up late read as a
       target (E10, doc/notes/51-blanking-late-tank.rst). A tank that never
       starts now reads as damped only at the timeout, 7.0 to 13.4 ms after
       reset over the clock's range.
     - iref_ramp and damped benches at every corner; logic bench
   * - bunip_guard (new) compares LC's average with a copy of the VB
       reference 65 mV below VB and flags a coil fault. Its comparators were
       rebuilt later (row on the guard's upper threshold below).
     - An open coil read as no target and a shorted coil stopped the channel
       (E9, doc/notes/43-coil-short-bias.rst and
       44-coil-open-no-target.rst). The guard loads the tank with 24 Mohm.
     - coil_open and coil_short benches at every corner; FAULT stays low in
       the channel and damped benches (fault_max_v)
   * - The bias cascodes of bunip_bias take their gate from vref, the VB
       buffer's input, rather than from VB, and the VB buffer's source current
       is limited to about 50 uA.
     - With LC shorted to ground VB falls to 0 V, and every cascoded bias
       turned off with it while the buffer drew 2.9 mA
       (doc/notes/43-coil-short-bias.rst and 45-vb-limit-margin.rst).
     - coil_short bench (supply current); stab bench (stability_vb)
   * - bunip_osc takes DET. While DET is high its preamplifier loads rise
       from 270 kohm to 3.24 Mohm and a 100 nA servo holds the drive nodes'
       offset.
     - A target that stopped the oscillation left it to restart from the
       noise floor, 41.5 to 48.7 cycles (E11,
       doc/notes/47-osc-restart-from-noise.rst and 48-osc-boost-offset.rst).
     - recovery bench at every corner (recovery_latency); osc bench
       (osc_amplitude) with DET low
   * - The gates bench starts at Q 40 and steps to Q 3 after blanking, where
       it started at Q 3.
     - From rest at Q 3 the output now waits for the 384-cycle timeout, a run
       that the gate netlist cannot afford in CI. The step case ends blanking
       by the undamped path and turns the output on. The timeout path is run
       at every corner by the damped bench with the controller's RTL.
     - gates bench (gates_step_on)
   * - The rectifier's parent bunip_rect is drawn and is the listed drawn
       cell. Its leaves are placed in it as instances.
     - Its wiring was estimated and hid an offset that the replica does not
       share (E2). The extraction now holds it, and the stab and model
       benches cut the rectifier's loops in the flat extraction
       (doc/notes/39-layout-parent-loop-cut.rst).
     - signoff/bunip_rect.toml (DRC, LVS, rect_dc_error_extracted,
       coupling_on1_sum, parent_sum_via)
   * - bunip_refmon (new) reads IREF valid above about 7 uA and LEV valid
       above about 200 mV over VB, each with hysteresis, and drives REFOK
       into the controller. Blanking counts only while REFOK is high, and
       1,024 clock cycles of invalid references end it as a fault.
     - The blanking timeout ran out during a 20 ms IREF rise, and a missing
       LEV left the channel blind (F1, E7,
       doc/notes/56-blanking-reference-wait.rst).
     - refmon, iref_ramp, lev_absent and lev_loss benches at every corner;
       logic bench
   * - bunip_clkmon (new) sits between the controller's output register and
       bunip_out and forces the on level once the clock has stopped low or
       high for about 180 us. bunip_rstf (new) filters RST_N with 2 us and
       a Schmitt trigger.
     - A stopped clock froze the output, and a 5 ns reset glitch dropped a
       held output for 3.2 ms (E7).
     - clkmon and control benches at every corner; the planted fault
       clkmon_stop_unwired
   * - bunip_guard has an upper threshold, hysteresis and a lower threshold
       that holds while IREF is low.
     - LC shorted to VDD went unflagged, and the threshold collapsed with
       IREF (F2, F3, doc/notes/55-guard-threshold-iref.rst).
     - guard bench at every corner and with 30 mismatch samples;
       coil_short bench (shorts while running)
   * - The rows of the project's own that judge fail-safe behaviour, and the
       gates bench, are in a second configuration, signoff/bunip_safe.toml,
       with the specification's three corners. CI runs it, the tests and the
       other configurations side by side.
     - signoff starts its runs in row order, and the locked rows come first,
       so the long project benches started last (F8,
       doc/notes/57-monitor-run-time.rst).
     - make check (scripts/check.sh)

5. Review of the signed-off channel
===================================

The signed-off channel was reviewed by running the README's commands from a
fresh clone, measuring the layout and running copies of the decks on the
cases below. The findings that this landing covers are listed with the runs
that now cover them. E3 to E8, E12, E13, E15 and E16 are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In a fresh clone ``make channel`` stopped on a missing
       build/gds/bunip_rect_res.gds and ``make logic`` could not open its vvp
       image. The README had no set-up section, and its area counted five
       leaves where six instances are placed.
     - minor
     - ``make channel`` builds the controller and the GDS first, and the
       logic script runs vvp on an absolute image path. The README has a
       set-up section, record targets run one job unless told otherwise and
       name the tracked files that they rewrite, and the area is given by
       instance.
     - tests/test_readme.py runs ``make channel`` and ``make logic``, as the
       README gives them, in a fresh clone of the committed tree (make test)
   * - E2
     - The parent bunip_rect was undrawn, its wiring eight capacitors to
       ground. 3 fF from ON1 to SUM moved the DC error at 100 mV from 0.22%
       to 0.48%, an offset that the replica does not share. The resistor
       leaf's end strips had no dummy neighbours.
     - serious
     - The parent is drawn by layout/bunip_rect.py with ON1 and ON2 run
       between VSS lines away from SUM, INV, TAP and the followers' nodes, and
       is the listed drawn cell in both configurations. The resistor leaf has
       a dummy strip at each end, the sign comparator's pair has dummies, and
       the parent's wire estimates are gone.
     - signoff/bunip_rect.toml: DRC, LVS and rect_dc_error_extracted on the
       whole drawn rectifier at every corner; coupling_on1_sum (the drawn
       ON1 to SUM coupling against 5 fF planted); the layout fault
       parent_sum_via, caught by LVS
   * - E9
     - With the coil open LC fell to 65 mV, det stayed low and OUT stayed at
       its off level. With LC shorted to ground VB fell to 0 V and the biases
       cascoded from it turned off.
     - serious
     - bunip_guard flags LC's average below VB, the controller reads the
       flag as a damped tank and ends blanking at 128 cycles, and the biases
       no longer depend on VB. The output turns on (2 mA), the channel's safe
       state.
     - coil_open_safe and coil_short_safe at every corner
   * - E10
     - IREF rising over 6 ms at Q 40 gave OUT at 2 mA from 3.67 to 5.95 ms,
       because blanking ended on a cycle count while the tank was still small.
     - serious
     - Blanking ends once the debounced decision reads undamped, after at
       least 128 cycles, with a 384-cycle timeout for a tank that never
       starts.
     - iref_ramp_pulse_free at every corner; the logic bench's late-tank
       check at three clocks; the planted logic fault ctrl_blank_minimum,
       caught by logic_bench
   * - E11
     - After 1.5 ms of a Q 1 target the oscillation decayed to about 1 uV,
       and OUT turned off 41.1 cycles (tt) and 48.3 cycles (ff_hot) after
       the target left.
     - serious
     - While DET is high the oscillator's preamplifier gain rises about
       fourfold, with an offset servo, so a heavily damped tank keeps
       oscillating at a few millivolts and restarts from there.
     - recovery_latency (at most 40 cycles) at every corner
   * - E14
     - LC held at VB + 0.2 V only; at VB, ff_hot, the inverter read
       44.3 deg, the replica 45.1.
     - moderate
     - Miller capacitors 5 pF (followers), 2.9 pF (inverter); note 67.
     - stability rows, LC - VB +-0.4 V, both taps

The covering rows of E1, E2 and E9 to E11 all passed in the ``.ci/run`` of
commit c82bcb3 (clean clone, 24 December 2026, rectifier extracted). Over tt, ss_cold and ff_hot
the recovery took 25.2 to 26.5 cycles (41.5, 37.5 and 48.7 before the
restart aid, recovery bench runs while building it), the coil benches turned
the output on with FAULT high at every corner, the shorted coil drew 91 to
103 uA from VDD, and the IREF ramp gave no output pulse (loop current at
most 0.406 mA). The coupling bench read 0 aF of drawn ON1 to SUM coupling,
so its shift was 0.000%, against +0.426% at 100 mV for 5 fF planted. The
fresh-clone test of E1 passed in the same run.

6. Review of the drawn rectifier and the fail-safe blocks
=========================================================

The review of the landing that drew the rectifier whole and added the coil
guard, the restart aid and the blanking timeout found the power-up and field
faults below still ending in a false or undefined output, and a sign-off run
of 53 minutes. The findings that this landing covers are listed with the
runs that now cover them. F4 to F7 are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - IREF rising over 20 ms at Q 40 (tt): the 384-cycle timeout ended
       blanking with the tank at about 165 mV, and the output was on from
       10.92 to 17.02 ms.
     - serious
     - bunip_refmon reads IREF and LEV valid, each with hysteresis, and the
       controller counts blanking and its timeout only while both are
       valid. References invalid for 1,024 cycles end blanking as a fault
       (doc/notes/56-blanking-reference-wait.rst).
     - iref_ramp_pulse_free at iref_rise 20 ms and 1 ms, every corner;
       refmon rows; the logic bench's late and missing reference checks
   * - F2
     - LC shorted to VDD while running was never flagged. The output read
       on only through the debounce at tt and ss_cold and through two
       rail-pinned nodes at ff_hot.
     - serious
     - bunip_guard has an upper comparator against its own copy of the VB
       reference, 130 mV above it at 10 uA
       (doc/notes/55-guard-threshold-iref.rst).
     - coil_vdd_running_safe and coil_vss_running_safe at every corner;
       guard_margin
   * - F3
     - The guard's threshold was IREF times a resistor difference (13 mV at
       1 uA, 3 of 30 samples left FAULT set with LC at VB), it had no
       hysteresis, and one clock of raw FAULT after 128 cycles ended
       blanking.
     - moderate
     - A ratioed lower pair in weak inversion whose threshold does not scale
       with IREF, about 10 mV of hysteresis on both comparators, FAULT
       ignored while IREF reads invalid, and blanking ended only by a FAULT
       held for 4 cycles.
     - guard_margin at every corner and guard_margin_mismatch (30 samples at
       tt) at IREF 10 and 5 uA; the logic bench's one-clock FAULT pulse
       check
   * - F8
     - CI took 53 minutes on 8 cores: the tests ran before sign-off, the
       configurations one after the other, the damped bench waited for the
       384-cycle timeout, and the long benches started last.
     - moderate
     - make check runs the tests and every configuration side by side with
       the cores split between them; the rows of the project's own that need
       long benches are in signoff/bunip_safe.toml, longest first; the
       damped bench is split into damped_rest and damped_step; the stand-ins
       of the controller keep ngspice's default trtol
       (doc/notes/57-monitor-run-time.rst).
     - the closing .ci/run (README, section 3)
   * - E7
     - With the logic clock stopped a target never turned the output on; a
       5 ns reset glitch dropped a held output for 3.2 ms; a missing LEV
       left the channel blind.
     - serious
     - bunip_clkmon forces the on level after the controller's register
       once the clock has stopped low or high; bunip_rstf filters RST_N;
       bunip_refmon flags a missing or lost LEV.
     - clkmon rows and the planted fault clkmon_stop_unwired; clock_loss_safe,
       reset_glitch_held and reset_pulse (control bench); lev_absent and
       lev_loss rows, every corner

The covering rows of F1, F2, F3 and E7 passed at tt, ss_cold and ff_hot in
the ``.ci/run`` named in section 3 of the README (clean clone, rectifier
extracted, every other block from its schematic), and the planted fault
clkmon_stop_unwired was caught by clkmon_stuck_low there. In that run REFOK
rose at 6.91 uA of a 20 ms IREF ramp at tt (6.48 to 7.52 uA over the
corners) with the loop current at most 0.406 mA; a lost LEV turned the
output on within 133 to 151 us; LC shorted to VSS or VDD while running
turned it on within 101 to 194 us; a stopped clock forced the on level
within 137 to 225 us; the guard's least margin from VB was 51.5 mV over the
corners and 42.6 mV over 30 samples at tt, both at IREF 5 uA. The reference
monitor's rows also run at five crossing corners (section 7), where its LEV
threshold misses its row at one, listed in signoff/pending.

Two clean-clone runs of this landing (commits bf55f8b and 6efdd7a) failed
gates_step_on at tt: blanking ended after the target step, at 3.89 and
4.52 ms. Runs
of the bench's deck with the controller's nets saved showed a kit flop
changing state in one time step at reltol 1e-3, where the time points that
ngspice accepted were not settled solutions of the kit's cells; the Sparse
solver did not cure it, and the bench now runs at reltol 1e-4
(doc/notes/58-gates-flop-flip.rst).

7. Crossing runs of the reference monitor
=========================================

The monitor's own bench at the crossing corners found the fault below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - IREF read valid at 10.19 uA (ss, 1.62 V, -40 C, low resistors) and
       4.65 uA (ff, 1.62 V, 105 C, high).
     - moderate
     - IREF times res_high_po compared with LEV - VB
       (doc/notes/66-refmon-iref-crossing.rst).
     - signoff/bunip_refmon.toml, eight corners
