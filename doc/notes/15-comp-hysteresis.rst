Comparator hysteresis from a cross-coupled load
===============================================

A cross-coupled load under a quarter of the diode gave no hysteresis, and a ratio of 1.05 already gave 3.7 mV, so 1 to 2 mV would need a ratio within about 2% of unity, which mismatch would swamp. A narrow copy of the INP device (three 0.42/20 devices in series) now steers its current to the side that holds the decision, which gives 1.7 mV at tt.
