Straps from two rows shorted on shared tracks
=============================================

In the first drawing of the inverting amplifier, LVS found yb merged into
vdd. A strap rising from the NMOS row to the yb track and a strap falling
from the PMOS row to the vdd track lay 0.17 um apart and overlapped where
both crossed the track region. The tracks of a region between two rows are
now ordered with the nets of the lower row at the bottom and those of the
upper row at the top, so that only straps of shared nets can meet, and the
layout script stops with the two net names when two straps would touch.
