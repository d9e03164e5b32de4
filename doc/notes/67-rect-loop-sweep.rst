Rectifier loops with the tank at rest
=====================================

The stab bench held LC 0.2 V above VB, where M1 carries the main rectifier,
and read the replica follower at 47.4 deg at ff_hot. The tank sits at VB
while it is at rest: at power-up, and under a target that stops it. There
the sign comparator changes over, the filter's output falls below REPL, and
the comparator's input device on REPL conducts, so the replica follower,
which drives that input directly, sees more load than the main follower,
whose output goes to the filter's 2 Mohm.

The bench now sweeps LC - VB over -0.4 to +0.4 V, eleven points with LC at
VB among them, at each tap forced through 2 kohm (benches/stab_rect.spice,
scripts/stab.py), with C1, C2 and Rp of the tank in place, IOSC drawing the
oscillator's tail from VB through 0.5 V, the coil guard and the reference
monitor on their nets and the top level's wire estimates. Each row reads the
least margin of its loop over the 22 points. On the rectifier as it was
(Miller capacitors 4 pF in each follower amplifier, 2 pF in the inverting
amplifier), drawn and extracted:

.. list-table::
   :header-rows: 1

   * - Loop
     - ff_hot
     - ff, 1.62 V, 105 C, low passives
   * - inverting amplifier
     - 44.28 deg, LC at VB
     - 44.08 deg, LC at VB
   * - main follower
     - 52.75 deg, LC 20 mV below VB
     - 52.68 deg, LC 20 mV below VB
   * - replica follower
     - 45.14 deg, LC at VB, release tap
     - 45.08 deg, LC at VB, release tap

Runs: ``signoff sim signoff/bunip.toml stab --corner ff_hot`` and
``signoff sim signoff/crossings/bunip.toml stab --corner ff_hot_lv_rclow``
(``--samples 0 -j 1``), rectifier extracted, on the tree before the fix
with the new bench. The tap moves the replica's figure by under 0.1 deg,
and the inverting amplifier's not at all. In a copy of the ff_hot deck with
the comparator's REPL input device fed through 1 Gohm and 1 nF, which keeps
its DC and takes away its load, the replica read 51.78 deg at LC - VB of
-0.4, 0 and +0.1 V alike, against 47.71, 45.14 and 46.05 deg with the load
(scratch runs, not committed).

The sweep also showed the inverting amplifier under its row, which the
single point had read at 47.8 deg. Its schematic reads 54.1 deg at ff_hot
with LC at VB, its extraction without the wiring capacitors 50.3 deg, and
the extraction with them 44.2 deg, 5.5 deg of which goes when the wiring on
the two fold nodes (about 50 fF each, 13.6 fF of it from one fold node to
the first stage's output node) is taken out (copies of the extracted stab
deck with capacitors removed, scratch runs, not committed).

Fix: more Miller capacitance in both amplifiers, so that each loop crosses
over further below its non-dominant poles. Both follower amplifiers take
5 pF (50 um square) in place of 4 pF, so main and replica stay copies of
one cell, and the inverting amplifier takes 2.9 pF (38 um square) in place
of 2 pF. The layout script's two capacitor sizes changed, and the leaves and
the parent were redrawn from it. Scratch runs on copies of the extracted
stab deck at ff_hot with LC at VB, the capacitor sizes edited in place:

.. list-table::
   :header-rows: 1

   * - Miller capacitor
     - Loop
     - Margin, crossover
   * - inverting amplifier 2.9 pF
     - inverting amplifier
     - 56.95 deg, 341 kHz
   * - inverting amplifier 3.5 pF
     - inverting amplifier
     - 64.21 deg, 296 kHz
   * - inverting amplifier 4.6 pF
     - inverting amplifier
     - 73.36 deg, 243 kHz
   * - follower amplifiers 5 pF
     - replica follower
     - 52.33 deg, 205 kHz
   * - follower amplifiers 6 pF
     - replica follower
     - 58.80 deg, 180 kHz

The smallest of these that leaves room was taken, because the rectifier
follows the tank's waveform through these loops. On the redrawn layout, with
the whole sweep, the stab bench reads at ff_hot 57.49 deg (inverting
amplifier), 59.71 deg (main follower) and 52.65 deg (replica follower), and
at ff, 1.62 V, 105 C with low passives 57.35, 59.63 and 52.58 deg (same
commands as above, rectifier extracted). The rect bench of
``signoff/bunip_rect.toml`` then read the DC error at most 0.361% (ff_hot,
100 mV), against 0.30% before, and the trip bench at tt (schematic blocks,
rectifier extracted) a trip ratio of 0.66869 and a release ratio of 0.79908,
as before to the fourth digit. In the clean-clone ``.ci/run`` of commit 06b7d8a
(26 December 2026, rectifier extracted) the rows read, at tt, ss_cold and
ff_hot, 65.2, 70.4 and 57.5 deg (inverting amplifier), 75.9, 94.2 and
59.7 deg (main follower) and 68.6, 86.0 and 52.7 deg (replica follower), the
rectifier DC error 0.07 to 0.36%, and the trip sigma 1.35 mV (1.78 mV in
the run of c638f24: the redrawn layout extracts its devices in another
order, so the same seeds draw another mismatch), and every row was met. At the four crossings of
``signoff/crossings/bunip.toml``, with the whole sweep and the rectifier
extracted on the same commit, the least margins were 56.7 deg (inverting
amplifier, ss_cold_rclow), 59.6 deg (main follower) and 52.6 deg (replica
follower), both at ff_hot_lv_rclow.
