Sign comparator too slow
========================

The first five-transistor sign comparator railed its first stage and took 0.45 to 0.58 us to recover, over the 0.5 us that the 3% error row allows at 100 mV. A clamped diode-loaded first stage with a half-size cross-coupled pair brings the delay to 0.23 to 0.28 us at tt.
