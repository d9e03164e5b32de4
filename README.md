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

Every power-up and field fault drives the output to one safe state, its on
level, which a damped tank also gives. A coil guard flags an open coil and
LC shorted to either rail. A reference monitor holds blanking until IREF and
LEV are valid and flags either one lost later, and references that never
come end blanking as a fault. A clock monitor after the controller's
register forces the on level when the logic clock stops, and a filter on
RST_N ignores glitches shorter than 0.5 us. Blanking after reset lasts until
the tank has been seen undamped, so a tank that comes up late gives no
false output. While the output reads a target, the oscillator runs at a
higher preamplifier gain, so a tank stopped by a heavy target restarts
within the specification's 40 cycles. With IREF missing neither loop level
can be made, and the loop current falls under 0.1 mA, which a receiving
input reads as a broken wire.

## 1. Block diagram

```
            bench tank (L, C1, C2, Rp, target)
LC ----+-------------------+-------------------+       LEV (VB + 300 mV)
FB --+ |                   |                   |         |
     | |              +----v-----+  +--------+ |     +---v----+ tap select
   +-v-v----+  VB     | bunip_   |  | bunip_ | |     | bunip_ |<---------+
   | bunip_ |<--------+ rect     +->+ filter +-|---->+ comp   +--> det   |
   | osc    |         | main and |  | 2 kHz  | |     | (taps) |----------+
   +--+-----+         | replica  +<-+--------+ |     +--------+   |
      |               +----------+             |                  |
      |                               +--------v----+             |
      |                               | bunip_guard +-- FAULT --+ |
      |                               +-------------+           | |
   +--+-----+  LEV, VB                +-------------+           v v
   | bunip_ +------------------------>+ bunip_refmon+-- REFOK ->+-----------+
   | bias   |  IREF (10 uA),          +-------------+           | bunip_ctrl|
   +--------+  bias currents          +-------------+  CLK      |           |
                                      | bunip_clk   +--+------->+           |
                                      +-------------+  |        +-----------+
                                                       |          ^       |
                  RST_N --> bunip_rstf -- RST_NF ------|----------+       | OUT_REG
                                                       |                  v
                                                       |          +--------------+ OUT_ON +-----------+
                                                       +--------->+ bunip_clkmon +------->+ bunip_out +--> OUT
                                                                  +--------------+        +-----------+
```

Each block is one SPICE subcircuit in `spice/`, and `spice/bunip.spice` only
connects them. The controller is `rtl/bunip_ctrl.sv`. `make ctrl` synthesises
it with Yosys to sky130_fd_sc_hd cells and writes the gate netlist as SPICE.
The gates bench runs the whole channel with that netlist, its kit cells taken
from their extracted layout, and CLK alone passed through an adc and a dac
bridge, because ngspice crosses the self-timed clock's edges in one time step
and the kit's flops then settle either way
(`doc/notes/38-clock-step-control.rst`). The longer whole-channel benches run
the controller's RTL through ngspice's d_cosim, with the kit's buf_2 cell on
out_on and the flops' pin loads on CLK and DET. The run with the logic as
transistors and no bridge stays open in `signoff/pending`, with its reason.

The datasheet is `doc/datasheet.rst`. The real-number model of the channel is
`model/bunip_model.sv`, and the logic's stock OpenROAD flow is in `flow/`.

## 2. Layout

The rectifier and its replica are drawn by one klayout.db script,
`layout/bunip_rect.py`, which writes one GDS a cell under `build/gds/`
(`make gds`): the five leaves, and the parent `bunip_rect`, which places them
as instances and draws the wiring between them. The parent is the drawn cell
that both sign-off configurations list, and its extraction holds that wiring.
Every device size is a parameter at the top of the script. The leaves and
their areas (bounding boxes in the GDS the script writes) are listed below.

| leaf | content | instances | area |
|------|---------|-----------|------|
| bunip_rect_core | six followers in one common-centroid row with dummies, drain switches, eight sink units in one array, one guard ring | 1 | 8,923 um2 |
| bunip_rect_famp | follower amplifier, main and replica, PMOS-lvt pair A B B A A B B A | 2 | 19,132 um2 |
| bunip_rect_iamp | inverting amplifier, NMOS pair A B B A | 1 | 15,189 um2 |
| bunip_rect_cmp  | sign comparator with a dummy beside each input device, break-before-make gates | 1 | 3,436 um2 |
| bunip_rect_res  | R_in and R_f as sixteen interleaved res_high_po strips with a dummy strip at each end, two MIM capacitors, local bias under the strips | 1 | 21,704 um2 |

The six instances take 87,516 um2, and the parent is 291.8 by 351.2 um
(102,452 um2). From bottom to top it holds the resistors, the inverting
amplifier, the main follower amplifier, the core with the sign comparator on
its replica side, and the replica follower amplifier turned by 180 degrees.
ON1 and ON2 run from the comparator to the core as a pair between VSS lines,
and the replica's nets leave the core downwards, so no high-impedance node
crosses them. The extraction of the last sign-off run of `signoff/bunip_rect.toml`
while the parent was drawn couples ON1 and ON2 by
0 aF to SUM, S, S3, SR, S3R, TAP, RECT and REPL, and by 5.3 aF from ON2 to
INV, and the coupling bench of the CI run of section 3 reads 0 aF from ON1
to SUM. Main and replica are mirror-symmetric about the row's centre in the core, so that M3 shares its
centroid with M1 and M2 and M3r with M1r. The pictures are
`doc/bunip_rect.png` and the `doc/bunip_rect_*.png` files of the leaves
(`make layout-png`).

![bunip_rect](doc/bunip_rect.png)

## 3. Results

The tables below give the figures of one `.ci/run` (`make check`) in a clean
clone of commit 06b7d8a beside the project, with an empty HOME, run from
02:35 to 03:42 UTC on 26 December 2026 on 8 cores (67 minutes: the tests
6.7 minutes, `signoff/bunip_refmon.toml` 1.8, `signoff/bunip_rect.toml`
12.4, `signoff/bunip.toml` 66.5 and `signoff/bunip_safe.toml` 66.5, side by
side; the gates bench alone took 57.0 minutes of its 60, against 31 in the
run of 0cfc62e). The gates deck's first 1.5 ms, run outside CI side by side
with the reference monitor before and after its IREF comparator, took 959
and 943 s, so the longer time is this machine's and not the monitor's. `signoff run` ended SIGNOFF PASS on
`signoff/bunip.toml` (29 of 29 rows, all four planted faults caught), on
`signoff/bunip_safe.toml` (24 of 24 rows, the planted clock monitor fault
caught) and on `signoff/bunip_rect.toml` (DRC, LVS and extraction of the
drawn rectifier, the rectifier row at every corner, the coupling row, the
planted layout fault caught), and SIGNOFF OPEN on
`signoff/bunip_refmon.toml` (4 of 5 rows, the fifth listed in
`signoff/pending`). The datasheet (`doc/datasheet.rst`) gives the same figures
with their least, typical and greatest values. In every bench the drawn
rectifier (its five leaves and the wiring between them) is simulated
extracted (capacitance only) and every other block from its schematic with
junction areas and estimated wire loads, so the source column reads "rect
extracted" where the rectifier is in the bench and "schematic" where it is
not. The controller runs as its RTL through d_cosim in every channel bench
but gates, where it runs as extracted kit cells. The limits of
`signoff/bunip.toml` are the specification's; the rows marked "project row"
are the project's own. ss_cold is ss, 1.62 V, -40 C and ff_hot is ff,
1.98 V, 105 C.

| row | limit | tt | tt, ss_cold and ff_hot | bench | source |
|-----|-------|----|------------------------|-------|--------|
| oscillator starts from rest | 1 | 1 | 1 at every corner | osc | rect extracted |
| undamped tank amplitude, Q 40 | 270 to 330 mV | 299.0 mV | 298.5 to 299.0 mV | osc | rect extracted |
| output off, on after Q 13, off after Q 40 (tt) | 1 | 1 | tt only | channel | rect extracted |
| cycles from the Q 13 step to on | 0 to 40 | 8.5 | 7.6 to 9.5 | channel | rect extracted |
| cycles from the Q 40 step to off | 0 to 40 | 21.0 | 20.1 to 22.1 | channel | rect extracted |
| rectifier DC error, 100 to 400 mV peak | -3 to 3 % | 0.07 to 0.23 % | 0.07 to 0.36 % | rect | rect extracted |
| rectifier DC error, whole drawn rectifier extracted | -3 to 3 % | 0.07 to 0.23 % | 0.07 to 0.36 % | rect | rect extracted |
| trip amplitude sigma, 30 samples | at most 2 mV | 1.35 mV | tt only | trip | rect extracted |
| trip ratio | 0.647 to 0.687 | 0.6687 | tt only | trip | rect extracted |
| release ratio | 0.776 to 0.824 | 0.7991 | tt only | trip | rect extracted |
| trip ratio drift (supply, temperature) | -3 to 3 % | | -0.11 to 0.11 % | drift | rect extracted |
| release ratio drift | -3 to 3 % | | -0.14 to 0.08 % | drift | rect extracted |
| trip ratio drift, stretch | -1 to 1 % | | -0.11 to 0.11 % | drift | rect extracted |
| loop current, off, OUT 0.5 to 1.5 V | 0.36 to 0.44 mA | | 0.402 to 0.407 mA | out | schematic |
| loop current, on, OUT 0.5 to 1.5 V | 1.8 to 2.2 mA | | 2.01 to 2.03 mA | out | schematic |
| core supply current | at most 120 uA | 77.7 uA | tt only | idd | rect extracted |
| phase margin, inverting amplifier | at least 45 deg | 65.2 deg | 57.5 to 70.4 deg | stab | rect extracted |
| phase margin, follower | at least 45 deg | 75.9 deg | 59.7 to 94.2 deg | stab | rect extracted |
| phase margin, replica follower | at least 45 deg | 68.6 deg | 52.7 to 86.0 deg | stab | rect extracted |
| phase margin, VB buffer with tank | at least 45 deg | 94.1 deg | 84.5 to 102.6 deg | stab | rect extracted |
| model trip amplitude against the transistors | -2 to 2 % | 0.34 % | 0.22 to 0.56 % | model | model against rect extracted |
| failed checks of the logic bench | 0 | 0 | one run | logic | model and RTL (Icarus) |
| unknown out_on values after reset | 0 | 0 | one run | logic | RTL (Icarus) |
| routing and DRC violations of the logic | 0 | 0 | one run | flow | routed logic |
| setup slack, slow corner, 5% derate | at least 0 ns | 7998.4 ns | one run | flow | routed logic |
| hold slack, slow corner, 5% derate | at least 0 ns | 0.677 ns | one run | flow | routed logic |
| setup slack, fast corner, 5% derate | at least 0 ns | 7999.4 ns | one run | flow | routed logic |
| hold slack, fast corner, 5% derate | at least 0 ns | 0.205 ns | one run | flow | routed logic |
| logic clock (project row) | 25 to 60 kHz | 39.4 kHz | 33.0 to 47.7 kHz | clk | schematic |
| trip ratio at every corner (project row) | 0.647 to 0.687 | 0.6687 | 0.6685 to 0.6689 | trip | rect extracted |
| release ratio at every corner (project row) | 0.776 to 0.824 | 0.7991 | 0.7981 to 0.7991 | trip | rect extracted |
| 5 fF planted from ON1 to SUM against the drawn coupling (project row) | at least 0.1 % | 0.424 % | tt only | coupling | rect extracted |

The three rectifier phase margins are each the least of 22 operating points
a corner, with the tank at rest: LC - VB at -0.4, -0.2, -0.1, -0.05, -0.02,
0, 0.02, 0.05, 0.1, 0.2 and 0.4 V, each with the trip tap and with the
release tap forced. In this run the inverting amplifier and the replica
follower had their least with LC at VB, and the main follower with LC 20 mV
below VB, at all three corners (`doc/notes/67-rect-loop-sweep.rst`).

The rows of `signoff/bunip_safe.toml`, all the project's own, are below.

| row | limit | tt | tt, ss_cold and ff_hot | bench | source |
|-----|-------|----|------------------------|-------|--------|
| output off through blanking and on after a step to Q 3, logic as kit cells | 1 | 1 | tt only | gates | rect extracted, logic as extracted kit cells |
| no output pulse while IREF rises over 20 ms and over 1 ms | 1 | 1 | 1 at every corner | iref_ramp | rect extracted |
| LEV absent from power-up: off through the reference wait, then on | 1 | 1 | 1 at every corner | lev_absent | rect extracted |
| time from power-up to on, LEV absent | at most 40 ms | 24.6 ms | 19.9 to 30.0 ms | lev_absent | rect extracted |
| output on from rest at Q 3 | 1 | 1 | 1 at every corner | damped_rest | rect extracted |
| LC shorted to ground from power-up, output on | 1 | 1 | 1 at every corner | coil_short | rect extracted |
| LC shorted to ground while running, output on | 1 | 1 | 1 at every corner | coil_short | rect extracted |
| LC shorted to VDD while running, output on | 1 | 1 | 1 at every corner | coil_short | rect extracted |
| cycles to off after 1.5 ms of a Q 1 target | 0 to 40 | 25.7 | 25.1 to 26.9 | recovery | rect extracted |
| LEV lost while running: on with no target, off when it returns, on with a target | 1 | 1 | 1 at every corner | lev_loss | rect extracted |
| time from LEV's loss to on, no target | at most 500 us | 162.1 us | 115.8 to 197.3 us | lev_loss | rect extracted |
| output on after a step from Q 40 to Q 3 | 1 | 1 | 1 at every corner | damped_step | rect extracted |
| coil open from power-up, output on | 1 | 1 | 1 at every corner | coil_open | rect extracted |
| logic clock stopped low or high: on within 0.4 ms, and held on with a target | 1 | 1 | 1 at every corner | control | rect extracted |
| RST_N glitches of 5 ns, 50 ns and 0.5 us leave a held on level on | 1 | 1 | 1 at every corner | control | rect extracted |
| a 10 us RST_N pulse resets the controller | 1 | 1 | 1 at every corner | control | rect extracted |
| loop current with IREF lost | at most 100 uA | 5.7 uA | 4.5 to 7.0 uA | control | rect extracted |
| clock held low, on level forced | 100 to 300 us | 178.0 us | 137.5 to 224.5 us | clkmon | schematic |
| clock held high, on level forced | 100 to 300 us | 178.0 us | 137.5 to 224.5 us | clkmon | schematic |
| clock running, on level forced | 0 | 0 | 0 at every corner | clkmon | schematic |
| clock running from an IREF of 1 uA, on level forced | 0 | 0 | 0 at every corner | clkmon | schematic |
| release after the clock's first edge | at most 50 us | 0.33 us | 0.32 to 0.35 us | clkmon | schematic |
| coil guard's least margin from VB, IREF 10 and 5 uA | at least 20 mV | 73.5 and 57.6 mV | 51.5 to 90.0 mV | guard | schematic |
| the same, least of 30 mismatch samples at tt | at least 20 mV | 61.9 and 42.6 mV | tt only | guard | schematic |

The rows of `signoff/bunip_refmon.toml`, also the project's own, run at tt,
ss_cold and ff_hot and at five crossings: ss at -40 C and ff and ss at 105 C,
all at 1.62 V with the passives against the transistors, and ff at 1.98 V and
-40 C with low passives. They are below, from the schematic.

| row | limit | tt | eight corners | bench | source |
|-----|-------|----|---------------|-------|--------|
| IREF read valid, rising, LEV 300 mV above VB | 5.5 to 9 uA | 7.04 uA | 5.79 to 8.74 uA | refmon | schematic |
| IREF read invalid, falling | at least 5 uA | 6.63 uA | 5.43 to 8.25 uA | refmon | schematic |
| LEV read valid, rising, IREF 10 uA | 150 to 250 mV | 203.1 mV | 159.0 to 252.4 mV, over the row at ff, 1.62 V, 105 C, high passives (pending) | refmon | schematic |
| LEV read invalid, falling | at least 120 mV | 181.2 mV | 142.3 to 225.7 mV | refmon | schematic |
| LEV stepped to VB, flagged | at most 20 us | 0.16 us | 0.14 to 0.17 us | refmon | schematic |

The flow's slack is taken against a 10 us clock constraint, while the
fastest clock over the corners and crossings has an 18.3 us period. The
flow's slow corner is the kit's ss Liberty at 100 C and 1.60 V and its fast
corner the ff Liberty at -40 C and 1.95 V, because the kit has no Liberty at
1.62 or 1.98 V.

Other figures printed by the same run are given below.

| figure | tt | ss_cold | ff_hot | bench |
|--------|----|---------|--------|-------|
| LC with the coil open | 64.1 mV | 36.7 mV | 99.0 mV | coil_open |
| VDD current with LC shorted to ground | 103.8 uA | 96.2 uA | 109.1 uA | coil_short |
| on after LC is shorted to ground while running | 136.7 us | 192.6 us | 131.0 us | coil_short |
| on after LC is shorted to VDD while running | 138.9 us | 190.7 us | 109.6 us | coil_short |
| output on after power-up at Q 3 (blanking timeout) | 8.70 ms | 11.37 ms | 7.16 ms | damped_rest |
| cycles from the Q 3 step to on | 5.8 | 6.5 | 4.8 | damped_step |
| tank amplitude held under the Q 1 target | 6.0 mV | 6.6 mV | 3.7 mV | recovery |
| REFOK high while IREF rises over 20 ms, at IREF | 6.91 uA | 6.48 uA | 7.49 uA | iref_ramp |
| on after the logic clock stops low, in the channel | 172.9 us | 216.4 us | 137.4 us | control |
| highest FAULT level after 1 ms, Q 40 and Q 13 | 23 nV | 42 nV | 28 nV | channel |
| end of blanking, logic as kit cells | 3.77 ms | | | gates |
| rectifier DC error at 100 mV with the drawn ON1 to SUM coupling (0 aF) removed, and with 5 fF added | 0.231 %, +0.000 and +0.424 % | | | coupling |

The planted faults and the rows that caught them in that run are listed
below.

| fault | slip | caught by |
|-------|------|-----------|
| vb_miller_to_vss | VB buffer's Miller capacitor returned to VSS | stability_vb, 40.4 deg at ff_hot |
| trip_tap_length | trip tap's bottom resistor 100 um short, k_trip 0.428 to 0.395 | trip_ratio_typical, no trip inside the bench's sweep |
| ctrl_sync_reset | output register of bunip_ctrl reset synchronously | logic_reset, 17,500 unknown points |
| ctrl_blank_minimum | blanking ends at 128 cycles whatever the tank reads | logic_bench, 15 failed checks |
| clkmon_stop_unwired | the clock monitor's output gate takes ON_IN twice, so a stopped clock never forces the on level | clkmon_stuck_low, no on edge at any corner (`signoff/bunip_safe.toml`) |
| parent_sum_via | the via that lands SUM on the inverting amplifier's input left out of the drawn parent | LVS of bunip_rect, SUM split in two |

signoff's own table (`spec/table.md` of the run) calls every figure of
`signoff/bunip.toml` and `signoff/bunip_safe.toml` "met on the schematic",
because each bench also holds blocks that are not drawn. The run decks take
bunip_rect from Magic's extraction. The trip sigma of 30 samples read
1.35 mV in this run, 1.78 mV in the run of c638f24 and 1.52 mV in the run of
c82bcb3. Each change of the netlist moves the devices that the seeds draw
for: the reference monitor, the clock monitor and the reset filter added
devices before the run of c638f24, and the redrawn rectifier of 06b7d8a
extracts its devices in another order (the extracted netlists of the two
layouts compared line by line), so the same seeds draw a different
mismatch. `make mismatch` has not been
run again since the leaves were drawn (`doc/mismatch.rst`: 1.605 mV over 100
samples at tt, 95% upper bound 1.820 mV, and 1.822 mV over 30 samples at
ss_cold, on an earlier netlist).

The trip bench reads trip and release on a ramp of the tank amplitude at
8 mV/ms, and the filter's group delay of about 105 us lags that ramp by about
0.84 mV at the comparator. The ramp therefore reads the trip ratio about 0.4%
low and the release ratio about 0.35% high against their static values, an
estimate from the filter's group delay and not a run. A run at half the ramp
rate moved both figures by less than 0.3%.

The core supply current includes the 10 uA of IREF, which the bench feeds from
VDD, and the output buffer cell and pin loads of the d_cosim stand-in. It
rose from 70.6 uA in the run of c82bcb3 with the reference monitor (2.93 uA
in its own bench at tt), the clock monitor (1.05 uA), the reset filter and
the larger coil guard (3.61 uA), and from 75.1 uA in the run of 0cfc62e to
77.7 uA with the reference monitor's IREF comparator (5.60 uA in its own
bench at tt). The controller's own cells drew 0.042 uA in the gates bench
of the same run (ctrl_idd_ua, tt), not counting the clock pins, which the
clock bridge drives.

The crossings (ss at -40 C and ff and ss at 105 C, all at 1.62 V, with the
passives against the transistors) are recorded in `doc/crossings.rst` from the
schematic, every row met after the clock's charge switch was lengthened. They
were run before the monitors were added and have not been run again; the
clock monitor, reset filter and coil guard have no crossing record. The
reference monitor's rows run in CI at the four crossings and at ff, 1.98 V,
-40 C with low resistors, as corners of `signoff/bunip_refmon.toml`. The
stab bench was also run on commit 06b7d8a at the four crossings with the
rectifier extracted (`signoff sim signoff/crossings/bunip.toml stab --corner C --samples 0 -j 1`
for each crossing C), and its lowest margins were 52.6 deg for the replica
follower and 59.6 deg for the main follower (both ff, 1.62 V, 105 C,
passives low), 56.7 deg for the inverting amplifier (ss, 1.62 V, -40 C,
passives low) and 84.4 deg for the VB buffer (ff, 1.62 V, 105 C, passives
low).

## 4. Set-up

The project runs on a Linux machine that has the tools of section 5 on its
path. The settings below are read from the environment, with the defaults
shown.

| variable | default | used for |
|----------|---------|----------|
| `PDK_ROOT` | `/opt/pdk` | sky130A models, kit cells and Liberty |
| `FLOW_HOME` | `/opt/orfs/flow` | OpenROAD flow scripts (`make flow`) |
| `PYTHON_EXE` | `python3` | a Python with the klayout module, for the layout script |

`.ci/run` installs make, patch, coreutils and g++ from Debian's packages where
they are missing, checks that ngspice, Yosys, Verilator, Icarus, OpenROAD,
KLayout, signoff and Python 3 are on the path, sets `PDK_ROOT`, `FLOW_HOME`,
`TMPDIR` and `HOME` when they are unset, and runs `make clean` and
`make check`. Every target builds what it needs (the controller's netlist and
the rectifier's GDS) in `build/`, so it runs from a fresh clone.

## 5. Use

The whole channel runs at typical and prints its switching sequence (times and
cycle counts of the output edges, and the loop current before and after each
target step) with

    make channel

The controller's self-checking logic bench around the channel model and its
reset test run in Icarus with

    make logic

The project's tests and the sign-off of every configuration in `signoff/` run
with

    make check

This builds the logic netlist and the rectifier's GDS, then runs the unit
tests of the project's own scripts (one of which runs `make channel` and
`make logic` in a fresh clone of the committed tree) and `signoff run` on each
configuration side by side (`scripts/check.sh`), and prints their logs and
`signoff/pending` once all have ended. The cores are split between the
configurations: three for `signoff/bunip.toml`, four for
`signoff/bunip_safe.toml` and one each for `signoff/bunip_rect.toml` and
`signoff/bunip_refmon.toml`, set by
`CHECK_JOBS_BUNIP` and `CHECK_JOBS_SAFE`. The logs stay in `build/check/`. It
is the command that CI (`.ci/run`) runs.

The four configurations are listed below.

| configuration | judges |
|---------------|--------|
| `signoff/bunip.toml` | every row of the specification, the model, the logic and its flow, and the trip and release ratios at every corner |
| `signoff/bunip_safe.toml` | fail-safe behaviour: heavy targets, power-up, coil faults, missing and lost references, clock loss and reset glitches, the coil guard's and the clock monitor's thresholds, and the controller as kit transistors |
| `signoff/bunip_refmon.toml` | the reference monitor's thresholds at the three corners and five crossings |
| `signoff/bunip_rect.toml` | DRC, LVS and extraction of the drawn rectifier, its DC error and its drawn coupling |

The records that are too long for CI are make targets. Each runs one
simulation at a time unless `RECORD_JOBS=N` is given, and the files that it
rewrites are listed below. Files under `doc/` are tracked, so a record target
changes the working tree.

| target | runs | rewrites |
|--------|------|----------|
| `make crossings` | each block's shortest bench at the four crossing corners of `signoff/crossings/bunip.toml` | `doc/crossings.rst` (tracked) |
| `make mismatch` | the trip bench with 100 samples at tt and 30 at ss_cold | `doc/mismatch.rst` (tracked) |
| `make model-records` | the model bench at tt, then the model alone on a slow target approach and on LEV from 200 to 400 mV | `doc/model_records.rst` (tracked) |
| `make plots` | the plot benches of `signoff/plots/bunip.toml` (matplotlib and numpy in a virtual environment under `build/`) | `doc/plot_*.png` (tracked) |
| `make characteristics` | nothing; it reads the values of the last `make check` | `doc/characteristics.rst` (tracked), the datasheet's table |
| `make layout-png` | a picture of each drawn cell from its GDS | `doc/bunip_rect*.png` (tracked) |
| `make clock-steps` | the smallest case of ngspice's step control on the self-timed clock, without and with the clock bridge | `build/cases/` only |
| `make flow` | the stock flow of the controller, outside signoff | `build/flow` only |

## 6. Tools

| tool | use |
|------|-----|
| ngspice 45 | every bench |
| Yosys with read_slang | synthesis of bunip_ctrl |
| Verilator and g++ | bunip_ctrl for d_cosim in the whole-channel benches |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| OpenROAD flow scripts at `$FLOW_HOME`, with OpenROAD and KLayout | place and route of bunip_ctrl on sky130hd |
| Python 3 | netlister, command benches (stab, model, logic, flow) and record scripts |
| matplotlib and numpy (PyPI, in `make plots` only) | datasheet plots |
| KLayout (klayout.db in `$PYTHON_EXE`, `klayout` for pictures) | rectifier layout |
| GNU make, patch | build |
| SKY130A PDK at `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| signoff | the project's sign-off |

`signoff run signoff/bunip.toml` runs every bench at the typical, slow-cold
and fast-hot corners, with 30 fixed-seed mismatch samples for the trip sigma,
and holds each figure to the specification. `signoff run
signoff/bunip_rect.toml` runs DRC (the kit's KLayout deck and Magic), LVS
(Magic and Netgen) and extraction of the drawn rectifier bunip_rect, the
rect bench on it at every corner and four amplitudes, and the coupling bench
at tt. Each run's last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.
