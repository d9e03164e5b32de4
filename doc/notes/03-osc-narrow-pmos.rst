Narrow PMOS units cost headroom
===============================

PMOS source units of W = 1 um had 0.73 V of Vsg and 0.26 V of Vdsat at tt because of the narrow-width threshold rise. Units of W/L 2/2 give 0.57 V and 0.15 V.
