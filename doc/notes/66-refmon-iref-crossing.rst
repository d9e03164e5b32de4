Reference monitor IREF threshold at the crossing corners
========================================================

The first monitor read IREF valid where IREF/20, through a 1.64 Mohm
res_high_po strip, reached the Vgs of an NMOS loaded by 4 Mohm. That holds
while the resistors follow the transistors, as at ss_cold and ff_hot, but
the two corners move independently. The refmon bench of that monitor
(``signoff sim signoff/crossings/bunip_safe.toml refmon``, schematic) at
ss, 1.62 V, -40 C with low resistors (ss_cold_rclow) read IREF valid only at
10.19 uA, so on its LEV sweep at 10 uA REFOK never rose, and at ff, 1.62 V,
105 C with high resistors (ff_hot_lv_rchigh) it read valid at 4.65 uA and
invalid at 4.13 uA, against 5.5 to 9 uA and at least 5 uA. A DC sweep of
IREF over twelve combinations of process, supply, temperature and resistor
corner (a scratch deck of bunip_bias, bunip_taps and bunip_refmon from their
schematics, outside the project and not committed) spread the rising
threshold over 4.64 to 10.33 uA.

Over the same twelve combinations a 1 um res_high_po strip spreads 1.47 to
1 and a 0.35 um one 1.54 to 1, against 1.64 to 1 for the whole rising row.
Any threshold built from a Vgs adds the transistor corner on top of that.

Three designs were tried, each on the same DC sweep:

1. A threshold device at about 28 uA a square with a mirror load, where Vgs
   at a fixed current follows the sheet's temperature drift best (1.46 to 1
   spread at fixed current). The load scales with IREF, so the trip's own
   current moves the Vgs it is compared with, and the spread grew to 5.70
   to 9.65 uA, with one combination not converging.
2. A pair that compares half of an IREF-derived tail current across
   res_high_po with LEV - VB, the first monitor kept beside it as a presence
   flag at about 2.5 uA. With a shared body and the tail mirrored from a
   1 um diode into a 4 um device, the threshold read 3.71 to 6.08 uA. The
   0.3 V between the pair's sources added a body-effect term, and the
   narrow-width shift of the 1 um diode moved the tail ratio by 14% over
   temperature.
3. The same pair in isolated p-wells tied to their sources, the tail
   mirrored 1:1 at 4 um, standard-Vt pair devices and a wide PMOS load, so
   that the LEV-side device keeps its drain-source voltage at ss, 1.62 V,
   -40 C. With lvt devices its drain sat 20 mV above its source there,
   and the trip read 10% lower at 1.62 V than at 1.98 V. The rising threshold then spread
   1.51 to 1, the sheet's spread and 3% of tail mirror, and with the strip
   set to 0.86 Mohm the sweep read 5.74 to 8.72 uA rising and at least
   5.43 uA falling.

The first clean-clone CI run of the third design (commit ea5a6ed) failed
coil_short_safe at tt, ss_cold and ff_hot. With LC shorted to ground from
power-up, VB and LEV sit near ground, under the pair's input range, so the
comparator read IREF invalid, REFOK stayed low and the controller ignored
the guard's FAULT (loop current 0.404 mA at tt, FAULT high). The old
detector never looked at VB. An lvt NMOS on VB against 0.25 uA now pulls
the pair's output low while VB is under 0.33 to 0.50 V, so IREF then reads
on the presence flag alone. VB is above 0.54 V once IREF passes 0.5 uA, so
the override is gone long before the presence flag can rise at power-up
(both from DC runs of the same scratch deck over the twelve combinations).

The third design, with that override, is the monitor now. The junctions
of the two isolated p-wells to their deep n-well are not in the schematic. Its trip is a ratio of IREF times
res_high_po to LEV - VB, so the IREF threshold scales with LEV, and a LEV
far above 300 mV raises it. The refmon bench at the eight corners of
signoff/bunip_refmon.toml read IREF valid at 5.79 to 8.74 uA and invalid at
5.43 to 8.25 uA (runs of signoff sim at each corner while building it,
schematic), and its LEV thresholds at tt, ss_cold and ff_hot did not move.

The same runs showed the unchanged LEV comparator reading LEV valid at
252.4 mV above VB at ff_hot_lv_rchigh, over its 250 mV row, and the first
monitor read the same figure there. That row is listed in signoff/pending.
