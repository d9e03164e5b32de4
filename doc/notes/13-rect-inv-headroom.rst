INV current source squeezed at 1.62 V
=====================================

The current source at INV had 0.18 V of Vdsat, which left 0.07 V at INV = 1.37 V and VDD = 1.62 V. It now has its own low-overdrive bias line (po).
