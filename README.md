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

The table below gives the figures of the last runs, all from the schematic
(no block is drawn yet), each with the bench and corner that made it. The
limits are the specification's. Rows that are not met are listed in
`signoff/pending`.

RESULTS_TABLE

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
