Clock monitor ramp current against its diode
============================================

The clock monitor's timer ramps are charged at 25 nA, a fortieth of the
1 uA that its diode takes from bunip_bias. The first cut made that current
with one narrow PMOS much longer than the diode, which falls in another
model bin, and its ratio to the diode moved by about 20% between ss_cold and
ff_hot, so the detection time moved with it.

Each source is now a series stack of units 1 um wide and 20 um long, in the
diode's own bin, and the ratio holds within 1% over the three corners. The
detection time is then 178 us at tt, 225 us at ss_cold and 137 us at
ff_hot (clkmon bench, schematic), inside its 100 to 300 us band.
