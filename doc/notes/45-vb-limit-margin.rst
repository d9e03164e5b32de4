VB buffer margin with a current limit
=====================================

The first current limit was a PMOS in series with xout, its gate on pref.
At 11 uA it sat in triode with 55 mV across it and degenerated xout. The VB
phase margin fell from 74.4 to 57.5 degrees at tt, and the inverting
amplifier's margin, which depends on how stiff VB is near 0.5 MHz, fell from
47.8 to 45.9 degrees at ff_hot.

The limiter's gate now comes from its own diode (xplim, 1 uA at low
overdrive), which cuts the drop at 11 uA from 55 to 33 mV for about the same
limit, and the nulling resistor xrz goes from 19 to 90 um so that the zero
follows the lower output-stage gm. The VB margin is then 93.4, 101.5 and
84.5 degrees at tt, ss_cold and ff_hot, and the inverting amplifier is back
at 55.3, 62.5 and 47.9 degrees.
