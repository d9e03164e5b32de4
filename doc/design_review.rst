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
     - The model will carry the error as a function of amplitude.
     - not built yet (model_agreement is pending)
   * - S1
     - The rectifier error row is specified on the extracted layout, but the
       configuration of kind models judges the schematic, and nothing would
       fail on a DRC or LVS error of the drawn core.
     - serious
     - When bunip_rect is drawn it gets its own configuration of kind
       analog, which runs DRC, LVS and the rect bench on the extracted
       netlist at all four amplitudes and every corner.
     - not built yet (listed in signoff/pending)

2. Changes to the plan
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
