==========================================
bunip inductive proximity sensing channel
==========================================

1. Description
==============

bunip is the sensing channel of a two-wire inductive proximity switch, built
from SKY130 1.8 V devices for a 1.62 to 1.98 V supply and -40 to 105 C. A
current-limited Colpitts driver keeps an external LC tank oscillating at
20 kHz with an amplitude proportional to the tank's parallel resistance Rp. A
precision MOS full-wave rectifier, whose output follower cancels the switch
follower's Vgs, and an on-chip two-pole RC filter turn that amplitude into a
DC level. A matched replica rectifier fed from taps of a 300 mV level
reference sets the threshold, so the trip and release points are ratios to
the reference and hold over supply and temperature. A comparator and a small
synthesised controller, clocked by an on-chip RC oscillator, switch a
mirrored loop current from 0.4 mA to 2 mA when a metal target damps the tank
below two thirds of its undamped amplitude.

The channel needs no external smoothing capacitor and no trim. Every bias is
mirrored from one 10 uA reference current. An open coil, a coil shorted to
either rail, a missing or lost level reference and a stopped logic clock
turn the output on, the channel's safe state, and a reference or tank that
comes up late at power-up gives no false output (section 8).

2. Pins
=======

The channel is the subcircuit ``bunip`` (``spice/bunip.spice``), with the pins
below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - core supply, 1.62 to 1.98 V
   * - VDDO
     - supply
     - supply of the output mirror's 20 uA reference, tied to VDD in use
   * - VSS
     - ground
     - ground of the whole channel
   * - IREF
     - input
     - 10 uA reference current sunk into the chip, read valid above 5.79
       to 8.74 uA over the eight corners of the reference monitor's runs,
       the highest at ss, 1.62 V, -40 C with low resistors and capacitors
       (section 8); the threshold scales with LEV - VB, here 300 mV
   * - LEV
     - input
     - level reference, 300 mV above VB, read valid above 159.0 to
       252.4 mV over the same eight corners at IREF 10 uA, the highest at
       ff, 1.62 V, 105 C with high resistors and capacitors, over its
       250 mV row (sections 8 and 11); the tap divider loads it with about
       1 Mohm to VB
   * - VB
     - output
     - tank cold end and rectifier reference, 0.93 to 1.02 V
   * - LC
     - analog
     - tank top, driven by the oscillator and sensed by the rectifier
   * - FB
     - analog
     - Colpitts tap between the two tank capacitors
   * - RST_N
     - input
     - reset from the chip's power-on reset, active low, through a 2 us
       filter: a low pulse of at least 10 us resets, and one of 0.5 us or
       less is ignored
   * - OUT
     - output
     - loop current sink, 0.4 mA off and 2 mA on, 0.5 to 1.5 V compliance

3. Operating conditions
=======================

The characteristics of section 4 hold over the conditions below. The three
sign-off corners are tt (1.8 V, 27 C), ss_cold (ss devices, high resistors and
capacitors, 1.62 V, -40 C) and ff_hot (ff devices, low resistors and
capacitors, 1.98 V, 105 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Reference current IREF
     -
     - 10 uA
     -
   * - Level reference LEV above VB
     -
     - 300 mV
     -
   * - OUT voltage
     - 0.5 V
     - 1.0 V
     - 1.5 V

4. Electrical characteristics
=============================

The table below gives every row of the specification and of the project's
own sign-off configuration, with its limit and the least, typical and
greatest value over the corners, sweeps and samples of one sign-off run, the
``.ci/run`` (``make check``) in a clean clone of commit 06b7d8a on 26
December 2026. That run ended SIGNOFF PASS on ``signoff/bunip.toml``,
``signoff/bunip_safe.toml`` and ``signoff/bunip_rect.toml``, and SIGNOFF OPEN
on ``signoff/bunip_refmon.toml``, whose LEV threshold at one crossing corner
is listed in section 11. The table is written from the run's figures by
``scripts/characteristics.py``. The reference monitor's rows span the three
sign-off corners and the five crossings of section 8, the other rows the
three sign-off corners. The typical column is the tt value where the row has
exactly one. In every bench the drawn rectifier, its five leaves and the wiring
between them, is simulated from its extracted layout (capacitance only), and every other block from its
schematic with junction areas and estimated wire loads, which the source
column states. The trip sigma row is the sample sigma of 30 fixed-seed
mismatch samples at tt. The ratio rows are read on an 8 mV/ms ramp of the
tank amplitude, which reads the trip ratio about 0.4% low and the release
ratio about 0.35% high against their static values (an estimate from the
filter's group delay of about 105 us, not a run).

The stability rows are phase margins read by double injection where each
loop is cut. The three rectifier rows are each the least of 22 operating
points a corner, with the tank at rest: LC - VB at eleven points from -0.4 to
+0.4 V, LC at VB among them, each with the trip tap and with the release tap
forced. In this run the inverting amplifier and the replica follower had
their least with LC at VB, and the main follower with LC 20 mV below VB, at
all three corners. The same bench at the four 1.62 V crossings of section 8, run on
the same commit with the rectifier extracted (``signoff sim
signoff/crossings/bunip.toml stab``), read at least 56.7 deg for the
inverting amplifier, 59.6 deg for the main follower, 52.6 deg for the
replica follower and 84.4 deg for the VB buffer.

.. include:: characteristics.rst

5. Application circuit
======================

The sign-off benches use the tank below, which also serves as the reference
application. The coil and the capacitors are external.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Part
     - Value
     - Connection
   * - L
     - 10 mH
     - LC to VB
   * - C1
     - 12.6 nF
     - LC to FB
   * - C2
     - 12.6 nF
     - FB to VB
   * - Rp (coil loss, Q 40)
     - 50.4 kohm
     - LC to VB
   * - target at the switching distance (Q 13)
     - 24.3 kohm more in parallel
     - LC to VB
   * - level reference
     - 300 mV through 1 kohm
     - LEV, above VB
   * - reference current
     - 10 uA
     - into IREF

The series capacitance is 6.3 nF, so the tank resonates at 20.05 kHz with a
characteristic impedance of 1.26 kohm. The undamped amplitude is
(2/pi) I_OSC Rp_eff, about 300 mV peak, where Rp_eff is Rp in parallel with the
chip's own load on LC. A target that lowers Rp_eff below about two thirds of
its undamped value turns the output on, and the output turns off again once
Rp_eff is back above about 0.8 of it.

6. Typical characteristics
==========================

The curves below come from ``make plots``, which runs the benches of
``benches/plots/`` under ``signoff/plots/bunip.toml`` outside CI. Wherever the
rectifier is in a bench its five leaves are extracted, and every other block
is simulated from its schematic. Each plot's caption line names its bench,
corners and netlists, and ``doc/plots.rst`` quotes the figures of that run.
The plots were made before the rectifier's parent was drawn and before the
coil guard, the bias changes, the oscillator's restart aid and the fault
watchers of section 8 were added, and ``make plots`` has not been run again
since.

The start-up and switching sequence at tt is shown below. The channel starts
from rest, a Q 13 target steps in at 6 ms and the tank returns to Q 40 at
9 ms.

.. image:: plot_channel.png

The rectifier's DC error against the tank amplitude at the three corners is
shown below.

.. image:: plot_rect_error.png

The trip and release ratios against temperature at three supplies, tt
process, are shown below.

.. image:: plot_trip_temperature.png

The loop current against the OUT voltage, off and on, at the three corners is
shown below.

.. image:: plot_loop_current.png

7. Logic
========

bunip_ctrl (``rtl/bunip_ctrl.sv``) is clocked by the on-chip RC oscillator,
bunip_clk, and reset asynchronously by RST_N through the reset filter
bunip_rstf. Its registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Register
     - Bits
     - Function
   * - det_meta, det_sync
     - 2
     - two-flop synchroniser of the comparator's decision
   * - fault_meta, fault_sync
     - 2
     - two-flop synchroniser of the coil guard's flag
   * - ref_meta, ref_sync
     - 2
     - two-flop synchroniser of the reference monitor's REFOK
   * - hold_count, det_held
     - 3
     - debounce of det, FAULT or a missing reference, a change must hold
       for 4 cycles
   * - fault_count, fault_held
     - 3
     - debounce of FAULT alone, which may end blanking early
   * - blank_count, blank_done
     - 10
     - blanking, at least 128 and at most 384 cycles of valid references
   * - wait_count
     - 10
     - cycles of blanking with a reference invalid, at most 1,024
   * - out_on
     - 1
     - output register, reset asynchronously to off

After reset the output stays off while the references settle and the tank
starts from rest. Blanking counts clock cycles only while REFOK is high, and
restarts when it falls. Once the references have been valid for 128 cycles,
blanking ends at the first clock edge at which the debounced decision reads
undamped or a coil fault has held for 4 cycles, and at the latest after 384
cycles. A tank that comes up late, as it does while IREF is still rising,
therefore gives no output pulse, and a tank that never starts (a heavy
target at power-up) reads as damped when the timeout ends blanking. If the
references are invalid for 1,024 cycles in all, blanking ends and the output
turns on, because a missing reference reads as a damped tank. After
blanking, out_on follows the debounced decision, which is det, FAULT or a
missing reference held for 4 cycles. The clock ran at 39.4 kHz at tt and at
28.7 to 54.7 kHz over the corners and crossings of ``make crossings``
(``doc/crossings.rst``, schematic), so the blanking timeout lies between
7.0 ms and 13.4 ms after the references are valid and the reference wait
between 18.7 and 35.7 ms after reset.

The output register drives bunip_out through the clock monitor bunip_clkmon,
which passes out_on while the clock runs and forces the on level once the
clock has stopped (section 8).

The logic has a self-checking testbench around the real-number model
(blanking, target arrival and departure, det chatter, reset during
operation, a dead oscillator, a tank held at rest past the minimum
blanking, a coil fault from power-up and its clearing, a one-clock FAULT
pulse after the minimum blanking, references valid late, never valid, and
lost and restored with and without a target, at 28.7, 40 and 54.7 kHz) and a
reset test in Icarus that counts unknown values of out_on on a 1 ns grid,
both run by the ``logic`` bench. The kit's stock OpenROAD flow places and
routes it on sky130hd with a 10 us clock constraint, a 5% derate and slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
(``flow/``). The figures of both are rows of section 4.

8. Fault behaviour
==================

Every power-up and field fault must leave the output in a defined state. The
channel's safe state is its on level (2 mA), which a two-wire receiver reads
as "target present", because a switch that reads a failed sensor as a target
stops the machine it guards, while one that reads it as clear does not. A
damped tank gives the same level, so the controller treats every fault as
one. Four watchers feed it, and the table below lists their thresholds.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Watcher
     - Flags
     - Threshold
   * - bunip_guard
     - LC's average (26 Mohm and 7 pF) below or above the guard's own copy
       of the VB reference, with about 10 mV of hysteresis
     - at IREF 10 uA, set 73.5 mV below VB and cleared 62.1 mV below
       (ss_cold 60.7 and 50.6, ff_hot 90.0 and 76.6 mV), set 122.7 mV above
       and cleared 112.5 mV above (ss_cold 132.2 and 123.1, ff_hot 111.7
       and 100.0 mV); at IREF 5 uA the upper threshold falls to 57.6 mV
       (51.5 to 62.8 mV)
   * - bunip_refmon
     - IREF times an on-chip res_high_po strip less than LEV above VB, or
       LEV less than a threshold above VB that an IREF-derived current
       sets across res_high_po, each with hysteresis
     - IREF valid above 7.04 uA and invalid below 6.63 uA (ss_cold 6.59
       and 6.20, ff_hot 7.68 and 7.23 uA); LEV valid 203.1 mV above VB and
       invalid below 181.2 mV (ss_cold 213.0 and 190.6, ff_hot 189.7 and
       169.2 mV); LEV stepped to VB flagged in 0.15 to 0.17 us
   * - bunip_clkmon
     - the logic clock held low or high, from two timer ramps reset by the
       clock's own levels
     - the on level forced 178.0 us after the last clock edge, low or high
       (ss_cold 224.5, ff_hot 137.5 us), and released 0.32 to 0.35 us
       after the clock's first edge
   * - bunip_rstf
     - nothing; it filters RST_N with 2 us and a Schmitt trigger
     - low pulses of 0.5 us or less ignored, 10 us or more reset

FAULT and a missing reference pass the controller's synchroniser and
debounce like det, so they reach the output in 6 to 7 clock cycles. The
clock monitor acts after the controller's register, so it needs no clock.
The coil guard and the reference monitor draw their bias from IREF, and the
guard's lower threshold holds down to the reference monitor's IREF
threshold. While IREF reads invalid the controller ignores FAULT.

The faults that the sign-off benches apply, and what follows at each corner,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 28 16 10 10 10

   * - Fault (bench)
     - Output
     - Receiver reads
     - tt
     - ss_cold
     - ff_hot
   * - IREF rising from 0 to 10 uA over 20 ms, Q 40 (iref_ramp)
     - off, no pulse (largest loop current, mA); REFOK high at IREF (uA)
     - no target
     - 0.404; 6.91
     - 0.403; 6.48
     - 0.406; 7.49
   * - the same over 1 ms (iref_ramp)
     - off, no pulse (largest loop current, mA)
     - no target
     - 0.405
     - 0.403
     - 0.407
   * - LEV absent from power-up (lev_absent)
     - off through the reference wait, then on (ms after power-up)
     - target present
     - 24.6
     - 30.0
     - 19.9
   * - LEV lost while running, no target (lev_loss)
     - on (us after the loss), off again when LEV returns
     - target present
     - 162.1
     - 197.3
     - 115.8
   * - LEV lost while running, target present (lev_loss)
     - stays on
     - target present
     - on
     - on
     - on
   * - coil open from power-up (coil_open)
     - on after the minimum blanking; LC's level (mV)
     - target present
     - 64.1
     - 36.7
     - 99.0
   * - LC shorted to ground from power-up (coil_short)
     - on after the minimum blanking; VDD current (uA)
     - target present
     - 103.8
     - 96.2
     - 109.1
   * - LC shorted to ground while running (coil_short)
     - on (us after the short)
     - target present
     - 136.7
     - 192.6
     - 131.0
   * - LC shorted to VDD while running (coil_short)
     - on (us after the short)
     - target present
     - 138.9
     - 190.7
     - 109.6
   * - logic clock stopped low, no target (control)
     - on (us after the last edge)
     - target present
     - 172.9
     - 216.4
     - 137.4
   * - logic clock stopped high, no target (control)
     - on (us after the last edge)
     - target present
     - 178.0
     - 211.0
     - 130.5
   * - logic clock stopped, target present (control)
     - stays on
     - target present
     - on
     - on
     - on
   * - RST_N low for 5 ns, 50 ns and 0.5 us while on (control)
     - stays on
     - target present
     - on
     - on
     - on
   * - RST_N low for 10 us (control)
     - off, blanking restarts
     - no target until blanking ends
     - reset
     - reset
     - reset
   * - IREF lost while running (control)
     - loop current (uA), read as a broken wire
     - broken wire (under 0.1 mA)
     - 5.7
     - 4.5
     - 7.0
   * - tank at Q 3 from power-up (damped_rest)
     - on at the blanking timeout (ms after power-up)
     - target present
     - 8.70
     - 11.37
     - 7.16
   * - step from Q 40 to Q 3 after blanking (damped_step)
     - on (tank cycles after the step)
     - target present
     - 5.8
     - 6.5
     - 4.8
   * - Q 1 target for 1.5 ms, then Q 40 (recovery)
     - on; tank amplitude held (mV); off (tank cycles after the target
       leaves)
     - target present, then no target
     - 6.0; 25.7
     - 6.6; 26.9
     - 3.7; 25.1

All figures come from the benches of ``signoff/bunip_safe.toml`` in the
sign-off run of section 4, with the rectifier extracted and every other
block from its schematic; the controller runs as its RTL through d_cosim.
The watchers' thresholds in the table above come from their own benches in
the same run, each block from its schematic, the guard's and the clock
monitor's from ``signoff/bunip_safe.toml`` and the reference monitor's from
``signoff/bunip_refmon.toml``. In 30 mismatch samples at tt the guard's
least margin from VB was 61.9 mV at IREF 10 uA and 42.6 mV at 5 uA (row
guard_margin_mismatch, at least 20 mV).

The reference monitor's bench runs in the same run at five more corners,
where resistors and transistors move apart, with the figures below, from the
schematic (LEV 300 mV above VB for
the IREF thresholds, IREF 10 uA for the LEV thresholds). The LEV threshold
at ff_hot_lv_rchigh is over its 250 mV row and is listed in section 11.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 11 11 11 11

   * - Corner
     - Process and resistors
     - VDD, temperature
     - IREF valid (uA)
     - IREF invalid (uA)
     - LEV valid (mV)
     - LEV invalid (mV)
   * - ss_cold_rclow
     - ss, low
     - 1.62 V, -40 C
     - 8.74
     - 8.25
     - 159.0
     - 142.3
   * - ff_hot_lv_rclow
     - ff, low
     - 1.62 V, 105 C
     - 7.71
     - 7.26
     - 188.7
     - 168.7
   * - ff_hot_lv_rchigh
     - ff, high
     - 1.62 V, 105 C
     - 5.79
     - 5.43
     - 252.4
     - 225.7
   * - ss_hot_lv_rchigh
     - ss, high
     - 1.62 V, 105 C
     - 5.93
     - 5.56
     - 240.3
     - 215.3
   * - ff_cold_hv_rclow
     - ff, low
     - 1.98 V, -40 C
     - 8.49
     - 8.00
     - 170.2
     - 151.5

With IREF missing, neither loop level can be made, because both are
mirrored from it, and the loop current falls under 0.1 mA, which a
receiving input reads as a broken wire. The clock stops with it, and so
does the clock monitor, which takes its ramp current from IREF too.

With LC shorted to ground the coil holds VB at ground too. The block biases
are cascoded from the VB buffer's own reference rather than from VB, so the
clock, the comparator, the guard and the output stage keep running, and the
VB buffer's source current is limited to about 50 uA. The reference
monitor's IREF comparator cannot compare LEV with VB held at ground, so it
then reads IREF on a coarse presence flag alone, and REFOK stays high for
the guard's FAULT to act (coil_short bench). With LC shorted to VDD
the coil pulls VB up to VDD, which the guard's upper threshold flags.

A heavy target (Q about 1) can stop the oscillation. While the output reads a
target, the oscillator's preamplifier runs at about four times its normal
gain, with an offset servo, so the tank keeps oscillating at a few
millivolts and restarts from there when the target leaves.

9. Layout
=========

The rectifier and its replica are drawn by ``layout/bunip_rect.py`` as one
cell, ``bunip_rect``, that places its five leaves as instances and draws the
wiring between them. It is DRC and LVS clean in the sign-off run of
``signoff/bunip_rect.toml``, and every bench simulates its extraction. The
leaves and their areas (bounding boxes of the GDS cells) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 45 10 20

   * - Leaf
     - Content
     - Instances
     - Area
   * - bunip_rect_core
     - six followers in one common-centroid row, drain switches, sink array
     - 1
     - 8,923 um2
   * - bunip_rect_famp
     - follower amplifier, main and replica
     - 2
     - 19,132 um2
   * - bunip_rect_iamp
     - inverting amplifier
     - 1
     - 15,189 um2
   * - bunip_rect_cmp
     - sign comparator, dummies beside its input pair
     - 1
     - 3,436 um2
   * - bunip_rect_res
     - input and feedback resistors with end dummies, MIM capacitors, local
       bias
     - 1
     - 21,704 um2

The six instances take 87,516 um2, and the drawn rectifier measures 291.8 by
351.2 um (102,452 um2). ON1 and ON2, the sign comparator's switch drives, run
to the core as a pair between VSS lines, away from the summing node SUM, INV,
TAP and the followers' nodes. The drawn rectifier is shown below.

.. image:: bunip_rect.png

The filter, taps, comparator, coil guard, reference monitor, clock monitor,
reset filter, oscillator, clock, bias and output stage are not drawn.

10. Model
=========

``model/bunip_model.sv`` is a real-number SystemVerilog model of the channel
with bunip_ctrl instanced in it. It follows the tank envelope, the
rectifier's mean with its error at four amplitudes, the two filter poles and
the ripple trough, the replica threshold at the selected tap, the comparator
offset, the clock and the two output levels. Every parameter is an input.
The ``model`` bench extracts them from block simulations at each sign-off
corner, runs the model and the transistor trip on the same amplitude sweep,
and prints the difference of the trip amplitudes as the row model_agreement.
Records too long for CI (a slow target approach over one second, and the
ratios over a level reference of 200 to 400 mV) are in
``doc/model_records.rst``, run on the parameters that an earlier model bench
run took at tt, which that file names. On a slow approach the model turned
the output on at Rp = 33.1 kohm and off again at 39.5 kohm.

11. Open items
==============

The specification is met in the sign-off run of section 4, with one part
open. The whole channel has run with the controller as transistors only in
the gates bench, where the clock passes an adc and a dac bridge with a 1 ns
edge. ngspice crosses each edge of the self-timed clock in one time step, and
the kit's flops then settle either way. The smallest case (``make
clock-steps``, the gate netlist clocked by bunip_clk for 0.6 ms at tt) left
14 of 14 counter steps wrong without the bridge and none of 14 with it, in a
run on the present controller's netlist. The longer whole-channel benches run the
controller's RTL through d_cosim. The row stands in ``signoff/pending`` with
this reason. At reltol 1e-3 the gates bench also saw one of the kit's
flops change state in a single time step while its clock was low
(``doc/notes/58-gates-flop-flip.rst``), so that bench runs at reltol 1e-4;
the other whole-channel benches run at 1e-3 and hold no kit flops.

The reference monitor reads LEV valid at 252.4 mV above VB at ff, 1.62 V,
105 C with high resistors and capacitors, over its 250 mV row, and within
the row at its seven other corners (section 8). Its threshold is an
IREF-derived current across res_high_po, which is highest at that corner,
plus a body-effect term. The row stands in ``signoff/pending``.

The following are estimated rather than simulated:

- the wire loads of every schematic block, and the wiring between the
  channel's blocks, which the top level carries as estimated capacitance;
- wire resistance, because extraction is capacitance only;
- the ramp bias of the trip and release ratios (section 4).

The gates bench, the model's parameters and the logic's flow ran at tt or at
their own corners as section 4 states. The model's oscillator does not hold
the restart aid, and the model holds REFOK high.
