# bunip

bunip is the sensing channel of a two-wire inductive proximity switch, built
from SKY130 1.8 V devices for a 1.62 to 1.98 V supply and -40 to 105 C. A
current-limited driver keeps an external LC tank oscillating at 20 kHz with an
amplitude proportional to the tank's parallel resistance. A precision MOS
full-wave rectifier, whose follower cancels the switch's Vgs, and an on-chip
two-pole RC filter measure that amplitude. A matched replica rectifier, fed
from taps of a 300 mV level reference, sets the threshold, so trip and release
are ratios to the reference. A hysteretic comparator and a small synthesised
controller, clocked by an on-chip RC oscillator, switch a mirrored loop
current from 0.4 mA to 2 mA when a metal target damps the tank.

## 1. Block diagram

```
            bench tank (L, C1, C2, Rp, target)
LC ----+-------------------+                         LEV (VB + 300 mV)
FB --+ |                   |                           |
     | |              +----v-----+    +--------+   +---v----+ tap select
   +-v-v----+  VB     | bunip_   |    | bunip_ |   | bunip_ |<---------+
   | bunip_ |<--------+ rect     +--->+ filter +-->+ comp   +--> det   |
   | osc    |         | main and |    | 2 kHz  |   |        |----------+
   +--+-----+         | replica  +<---+--------+   +--------+   |
      |               +----^-----+  threshold from taps         v
      |                    |          +-----------+ clk  +-----------+
      |                    |          | bunip_clk +----->| bunip_ctrl|--> out_on
   +--+-----+              |          +-----------+      +-----------+      |
   | bunip_ +--------------+---------(IREF, 10 uA)                          v
   | bias   |  bias currents, I_OSC, VB buffer                +----------+
   +--------+                                                 | bunip_out|--> OUT
                                                              +----------+
```

Each block is one SPICE subcircuit in `spice/`, and `spice/bunip.spice` only
connects them. The controller is `rtl/bunip_ctrl.sv`. `make ctrl` synthesises
it with Yosys to sky130_fd_sc_hd cells and writes the gate netlist as SPICE.
The whole-channel benches run it through ngspice's d_cosim instead, because
the gate netlist loses flop states beside the analog blocks in ngspice
(`doc/notes/22-logic-transistors.rst`). That run stays open in
`signoff/pending`.

## 2. Results

The table below gives the figures of one `make check` run in a clean clone
(`signoff run signoff/bunip.toml`, verdict SIGNOFF OPEN). Every figure comes
from the schematic, since no block is drawn yet. The limits are the
specification's, and ss_cold is ss, 1.62 V, -40 C and ff_hot is ff, 1.98 V,
105 C. The trip sigma comes from 30 fixed-seed mismatch samples at tt. Rows
and parts not yet built are listed in `signoff/pending`.

| row | limit | tt | tt, ss_cold and ff_hot | bench |
|-----|-------|----|------------------------|-------|
| oscillator starts from rest | 1 | 1 | 1 at every corner | osc |
| undamped tank amplitude, Q 40 | 270 to 330 mV | 317.5 mV | 316.5 to 317.8 mV | osc |
| output off, on after Q 13, off after Q 40 (tt) | 1 | 1 | tt only | channel |
| cycles from the Q 13 step to on | 0 to 40 | 9.5 | 9.5 to 10.6 | channel |
| cycles from the Q 40 step to off | 0 to 40 | 18.3 | 18.3 to 19.4 | channel |
| rectifier DC error, 100 to 400 mV peak | -3 to 3 % | 0.14 to 0.31 % | 0.11 to 0.40 % | rect |
| trip amplitude sigma, 30 samples | at most 2 mV | 1.62 mV | tt only | trip |
| trip ratio | 0.647 to 0.687 | 0.6686 | tt only | trip |
| release ratio | 0.776 to 0.824 | 0.7984 | tt only | trip |
| trip ratio drift (supply, temperature) | -3 to 3 % | -0.12 to 0.02 % | -0.12 to 0.11 % | drift |
| release ratio drift | -3 to 3 % | -0.06 to -0.01 % | -0.07 to 0.04 % | drift |
| trip ratio drift, stretch | -1 to 1 % | as above | -0.12 to 0.11 % | drift |
| loop current, off, OUT 0.5 to 1.5 V | 0.36 to 0.44 mA | 0.403 to 0.405 mA | 0.402 to 0.407 mA | out |
| loop current, on, OUT 0.5 to 1.5 V | 1.8 to 2.2 mA | 2.016 to 2.023 mA | 2.009 to 2.033 mA | out |
| core supply current | at most 120 uA | 67.1 uA | tt only | idd |
| phase margin, inverting amplifier | at least 45 deg | 64.5 deg | 57.6 to 74.5 deg | stab |
| phase margin, follower | at least 45 deg | 69.7 deg | 53.7 to 88.2 deg | stab |
| phase margin, replica follower | at least 45 deg | 64.1 deg | 48.3 to 81.4 deg | stab |
| phase margin, VB buffer with tank | at least 45 deg | 76.0 deg | 72.5 to 81.7 deg | stab |
| output on from rest at Q 3 (project row) | 1 | 1 | 1 at every corner | damped |
| output on after a step to Q 3 (project row) | 1 | 1 | 1 at every corner | damped |
| model agreement, logic bench, reset test, flow | | not built | | pending |

The trip bench reads trip and release on a ramp of the tank amplitude at
8 mV/ms, and the filter's group delay of about 105 us lags that ramp by about
0.84 mV at the comparator. The ramp therefore reads the trip ratio about 0.4%
low and the release ratio about 0.35% high against their static values, an
estimate from the filter's group delay and not a run. A run at half the ramp
rate moved both figures by less than 0.3%.

The core supply current includes the 10 uA of IREF, which the bench feeds from
VDD, and leaves out the controller, which runs in d_cosim in that bench (its
sky130_fd_sc_hd cells would add well under 1 uA at 40 kHz, an estimate).

## 3. Use

The whole channel runs at typical and prints its switching sequence (times and
cycle counts of the output edges, and the loop current before and after each
target step) with

    make channel

The project's tests and the sign-off of every configuration in `signoff/` run
with

    make check

This builds the logic netlist, runs the unit tests of the project's own
scripts, runs `signoff run` on each configuration and prints
`signoff/pending`. It is the command that CI (`.ci/run`) runs.

## 4. Tools

| tool | use |
|------|-----|
| ngspice 45 | every bench |
| Yosys with read_slang | synthesis of bunip_ctrl |
| Verilator and g++ | bunip_ctrl for d_cosim in the whole-channel benches |
| Python 3 | logic netlister and stability bench |
| GNU make, patch | build |
| SKY130A PDK at `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| signoff | the project's sign-off |

`signoff run signoff/bunip.toml` runs every bench at the typical, slow-cold
and fast-hot corners, with 30 fixed-seed mismatch samples for the trip sigma,
and holds each figure to the specification. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.
