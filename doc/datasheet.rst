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

The channel needs no external smoothing capacitor. A 6-bit production trim
on the tap divider moves the switching point over -21% to +21% of the tank
resistance at which it switches (section 5.2), and its reset code gives the
untrimmed channel. Every bias is mirrored from one 10 uA reference current. An open coil, a coil shorted to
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
     - 10 uA reference current sunk into the chip, read valid above 7.4 uA
       at worst (section 8)
   * - LEV
     - input
     - level reference, 300 mV above VB, read valid above 213 mV at worst
       (section 8); the tap divider loads it with 300 kohm to VB at the
       reset code (250 to 380 kohm over the trim codes)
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
   * - TRIM_CLK
     - input
     - trim shift clock, rising edge, at most 1 MHz; tie to VSS when unused
   * - TRIM_EN
     - input
     - trim shift enable, high while a code is shifted; tie to VSS when
       unused
   * - TRIM_IN
     - input
     - trim serial data, most significant bit first
   * - TRIM_OUT
     - output
     - trim serial read-back, the code's most significant bit, CMOS at VDD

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
``.ci/run`` (``make check``) in a clean clone of commit 0cfc62e on 25 December
2026. That run ended SIGNOFF PASS on all three configurations, and the table is
written from its figures by ``scripts/characteristics.py``. The typical column is the tt value where the row has
exactly one. In every bench the drawn rectifier, its five leaves and the wiring
between them, is simulated from its extracted layout (capacitance only), and every other block from its
schematic with junction areas and estimated wire loads, which the source
column states. The trip sigma row is the sample sigma of 30 fixed-seed
mismatch samples at tt. The ratio rows are read on an 8 mV/ms ramp of the
tank amplitude, which reads the trip ratio about 0.4% low and the release
ratio about 0.35% high against their static values (an estimate from the
filter's group delay of about 105 us, not a run).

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

5.1 Switching resistance
------------------------

The output turns on when the tank's parallel resistance, coil loss and
target together, falls to Rp_on and turns off when it rises again to
Rp_off. Because the undamped amplitude is g (2/pi) I_OSC Rp_eff and the trip
and release amplitudes are fixed fractions of LEV,

    Rp_on = k_trip s(code) V_LEV / (g (2/pi) I_OSC),

and likewise Rp_off with k_release, where I_OSC is mirrored from IREF, g is
the oscillator's gain (1.01 to 1.03 at tt), and s(code) = 145 / (183 - code)
is the trim's scale (section 5.2), 1 at the reset code. A switching distance
is set by choosing the target's Rp at that distance, which for a given coil
and target is a property of the sensing face, not of this chip. With the
tank of the table above the rp bench, which ramps Rp through trip and back
by 1.2% a ms with the real oscillator, read the figures below at tt
(``make rp-records``, ``signoff sim signoff/bunip_trim.toml rp --corner tt``
with the ``--at`` settings named, rectifier extracted, every other block
from its schematic). The corners are rows of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run at tt
     - Rp_on
     - Rp_off
     - Undamped amplitude
   * - IREF 10 uA, LEV 300 mV, reset code
     - 33.22 kohm
     - 40.12 kohm
     - 297.3 mV
   * - ramp at half the rate (``ramp=10m``)
     - 33.34 kohm
     - 39.96 kohm
     - 297.3 mV
   * - IREF 5% low (``iref_scale=0.95``)
     - 35.03 kohm
     - 42.28 kohm
     - 282.8 mV
   * - IREF 5% high (``iref_scale=1.05``)
     - 31.60 kohm
     - 38.16 kohm
     - 311.8 mV
   * - LEV 5% low (``lev_scale=0.95``)
     - 31.56 kohm
     - 38.04 kohm
     - 296.7 mV
   * - LEV 5% high (``lev_scale=1.05``)
     - 34.90 kohm
     - 42.23 kohm
     - 297.8 mV

The bench's ramp reads Rp_on 0.34% low and Rp_off 0.40% high against the
run at half the rate, so against a static reading the bias is about twice
that, by linear extrapolation in the rate. The switching resistance follows
LEV / IREF to within 0.5%: 5% on IREF moves Rp_on by -4.9% and +5.4%, and 5%
on LEV by +5.1% and -5.0%. The rows of section 4 hold at IREF = 10 uA and
LEV = 300 mV exactly, so the user's tolerance on IREF and LEV adds directly
to the switching resistance's spread, or is trimmed out with it. The
undamped amplitude follows IREF alone (+4.9% and -4.9% for 5%), while the
release level follows LEV, so at the reset code IREF may fall by about 20%
before the undamped tank no longer releases the output (19% of margin was
left at IREF 5% low). The ratio of the two switching resistances, which
sets the hysteresis, moves by 0.4% at most between the runs at the bench's
own rate.

5.2 Production trim
-------------------

The trim scales both taps of the level divider together, so the switching
resistance moves and the hysteresis stays a ratio, while the oscillator and
its amplitude are untouched. Above the fixed divider of 120 units (three
long strips whose lengths set the taps) a code c leaves 63 - c unit strips
of 2.07 kohm in series, in six binary-weighted segments that PMOS switches
take out, so both taps scale by s(c) = 145 / (183 - c). Each switch adds
about 120 ohm, a sixteenth of a unit, where it conducts. The figures below
come from the taps bench at tt (``signoff sim signoff/bunip_trim.toml taps
--corner tt``) and the rp bench at tt (``make rp-records``); the corners are
rows of section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Condition
   * - code, reset value
     - 6 bits, 38
     - RST_N low
   * - trip tap at code 0
     - -20.7%
     - against code 38
   * - trip tap at code 63
     - +20.7%
     - against code 38
   * - Rp_on and Rp_off at code 0
     - -20.7% and -21.3%
     - rp bench
   * - Rp_on and Rp_off at code 63
     - +20.8% and +21.6%
     - rp bench, 3 ms start
   * - step between adjacent codes
     - 0.52 to 0.87%
     - rising with the code
   * - largest single switch
     - 0.056 units
     - of 2.07 kohm
   * - spread of the release-to-trip tap ratio
     - 0.0001%
     - over the 64 codes

At code 63 the release level lies 4.6% below the undamped amplitude of
the reference tank (rp bench at tt, code 63 after a 3 ms start), against
25% at the reset code. In the same set of runs the output released at code 63
with IREF 5% low or LEV 5% high only once Rp had passed 51.3 kohm, above the
bench coil's own 50.4 kohm, so it would not have released with that coil. The top codes are therefore meant
for a tank whose undamped Rp lies well above its switching Rp. By the
trim's law from the reset code's run, codes above 55 leave less than 10% of
margin, and such a code must be checked against the application's undamped
amplitude and IREF tolerance.

The code is shifted in through four pins, as below. While TRIM_EN is high
each rising edge of TRIM_CLK shifts TRIM_IN into the code's least
significant bit and the code up by one, so six clocks load a code most
significant bit first, and TRIM_OUT, the code's most significant bit,
gives the old code out in the same order. Shifting a code round reads it
back. While TRIM_EN is low the code holds whatever TRIM_CLK does. The code
changes while it is shifted, so the output should be ignored until the
sixth clock. RST_N low sets the code to 38, so the integrating chip must
store the trimmed code (in fuses or memory) and load it after every reset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Timing
     - Value
     - Condition
   * - TRIM_CLK frequency
     - at most 1 MHz
     - constraint of the logic's flow
   * - TRIM_EN, TRIM_IN set-up and hold to TRIM_CLK rising
     - 200 ns
     - input delay of the flow's constraint
   * - code after reset
     - 38
     - RST_N low at least 10 us

The trim search (the trim bench, ``scripts/trim.py``) finds a code for a
target 10% below the untrimmed Rp_on at each corner. It runs the rp bench at
the reset code, sweeps the divider over all 64 codes, takes the code whose
trip tap lies nearest the target's ratio, runs the rp bench at that code and
corrects by that run's error, at most three ramps in all. Each of its rp
runs stops 0.2 ms after the trip ramp (``trip_only=1``), which is all that
Rp_on needs. Its results at each corner are below, from the ``.ci/run`` in
a clean clone of commit 0d791a7 on 25 December 2026 (rectifier extracted,
every other block from its schematic).

The search took three simulations at every corner, the rp bench at the
reset code, the tap sweep and one ramp at the chosen code.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Untrimmed Rp_on
     - Target
     - Code
     - Trimmed Rp_on
   * - tt
     - 33.221 kohm
     - 29.899 kohm
     - 22
     - 29.918 kohm (+0.07%)
   * - ss_cold
     - 33.274 kohm
     - 29.947 kohm
     - 22
     - 29.950 kohm (+0.01%)
   * - ff_hot
     - 33.304 kohm
     - 29.974 kohm
     - 22
     - 29.995 kohm (+0.07%)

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
   * - trim
     - 6
     - trim code, clocked by TRIM_CLK, reset asynchronously to 38
       (section 5.2)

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
both run by the ``logic`` bench. The bench also loads the trim register
with two codes, reads them back, holds the code while TRIM_EN is low and
returns it to 38 on reset, and its blanking checks fail at any blanking
length other than 128 cycles. The kit's stock OpenROAD flow places and
routes it on sky130hd with a 10 us clock constraint, a 1 MHz TRIM_CLK, a
5% derate and the kit's Liberty nearest the product's slow and fast
corners, ss at -40 C and 1.60 V and ff at 100 C and 1.95 V (``flow/``). Its
setup slack is the period less the output delay and cannot fail, so its
hold slack and violations carry the check. The figures of both are rows of
section 4.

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
     - IREF below its threshold, or LEV less than its threshold above VB,
       each with hysteresis
     - IREF valid above 6.98 uA and invalid below 6.22 uA (ss_cold 7.44
       and 6.62, ff_hot 6.67 and 5.95 uA); LEV valid 203.1 mV above VB and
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
     - 0.404; 6.79
     - 0.403; 7.34
     - 0.406; 6.52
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
     - 30.1
     - 19.8
   * - LEV lost while running, no target (lev_loss)
     - on (us after the loss), off again when LEV returns
     - target present
     - 135.5
     - 171.2
     - 114.1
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
     - 102.4
     - 94.9
     - 107.5
   * - LC shorted to ground while running (coil_short)
     - on (us after the short)
     - target present
     - 139.7
     - 175.7
     - 135.8
   * - LC shorted to VDD while running (coil_short)
     - on (us after the short)
     - target present
     - 159.8
     - 206.7
     - 110.2
   * - logic clock stopped low, no target (control)
     - on (us after the last edge)
     - target present
     - 170.2
     - 224.4
     - 137.4
   * - logic clock stopped high, no target (control)
     - on (us after the last edge)
     - target present
     - 174.7
     - 224.5
     - 137.5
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
     - 8.87
     - 11.50
     - 7.40
   * - step from Q 40 to Q 3 after blanking (damped_step)
     - on (tank cycles after the step)
     - target present
     - 5.5
     - 6.4
     - 5.0
   * - Q 1 target for 1.5 ms, then Q 40 (recovery)
     - on; tank amplitude held (mV); off (tank cycles after the target
       leaves)
     - target present, then no target
     - 6.0; 25.7
     - 6.6; 26.9
     - 3.7; 25.4

All figures come from the benches of ``signoff/bunip_safe.toml`` in the
sign-off run of section 4, with the rectifier extracted and every other
block from its schematic; the controller runs as its RTL through d_cosim.
The watchers' thresholds in the table above come from their own benches
(guard, refmon, clkmon) in the same run, each block from its schematic. In
30 mismatch samples at tt the guard's least margin from VB was 61.9 mV at
IREF 10 uA and 42.6 mV at 5 uA (row guard_margin_mismatch, at least 20 mV).

With IREF missing, neither loop level can be made, because both are
mirrored from it, and the loop current falls under 0.1 mA, which a
receiving input reads as a broken wire. The clock stops with it, and so
does the clock monitor, which takes its ramp current from IREF too.

With LC shorted to ground the coil holds VB at ground too. The block biases
are cascoded from the VB buffer's own reference rather than from VB, so the
clock, the comparator, the guard and the output stage keep running, and the
VB buffer's source current is limited to about 50 uA. With LC shorted to VDD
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
     - 18,782 um2
   * - bunip_rect_iamp
     - inverting amplifier
     - 1
     - 14,814 um2
   * - bunip_rect_cmp
     - sign comparator, dummies beside its input pair
     - 1
     - 3,436 um2
   * - bunip_rect_res
     - input and feedback resistors with end dummies, MIM capacitors, local
       bias
     - 1
     - 21,704 um2

The six instances take 86,441 um2, and the drawn rectifier measures 290.9 by
351.2 um (102,157 um2). ON1 and ON2, the sign comparator's switch drives, run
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
Because that sweep forces the amplitude, the bench also runs the model on
the rp bench's Rp drive with the amplitude free and compares its switching
Rp and its DET latencies after a Q 13 step with the rp bench on transistors
(rows model_rp_on, model_rp_off, model_on_latency and model_off_latency).
For that figure the model fits the oscillator's gain at the trip and
release Rp as well as at Q 40, takes the restart aid's share of the
amplitude while DET is high, the comparator's delay in each direction, the
mean wait for a ripple minimum before DET rises, and the trim code, which
the sweep bench loads through the controller's serial interface.
Records too long for CI (a slow target approach over one second, and the
ratios over a level reference of 200 to 400 mV) are in
``doc/model_records.rst``, run on the parameters that the model bench took at
tt in the sign-off run of section 4. On a slow approach the model turned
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

The following are estimated rather than simulated:

- the wire loads of every schematic block, and the wiring between the
  channel's blocks, which the top level carries as estimated capacitance;
- wire resistance, because extraction is capacitance only;
- the ramp bias of the trip and release ratios (section 4).

The gates bench, the model's parameters and the logic's flow ran at tt or at
their own corners as section 4 states. The model holds REFOK high.

The model's DET latency after a Q 13 step misses its 2% aim at tt and
stands in ``signoff/pending`` (``doc/notes/63-model-latency.rst``). The
flow's 20 ns clock transition and 20 fF out_on load are estimates, and with
that transition the flow reports one maximum-slew violation at the clock
buffer against the kit's 1.5 ns table limit, a figure that no row reads. The
controller's d_cosim and gate stand-ins load CLK with 32 fF, the pins of 18
flops, while the netlist now holds 33 flops on CLK. The trim's switching
rows hold at the reset code at every corner, and the trim search runs at
each corner without mismatch.
