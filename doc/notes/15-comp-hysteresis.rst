Comparator hysteresis
=====================

A cross-coupled load under a quarter of the diode gave no hysteresis, and a
ratio of 1.05 already gave 3.7 mV, so 1 to 2 mV would need a ratio within about
2% of unity, which mismatch would swamp. A narrow copy of the INP device that
steered its current to the side holding the decision gave 1.7 mV at tt, but
its loop through the output inverters kept ngspice from finding the operating
point at ss, 1.62 V and -40 C (note 23). The comparator now has no hysteresis
of its own. The tap switch gives 25 mV of it at the filter output within about
1 us of a decision, while the filtered signal moves under 0.1 mV in that time,
and the controller's 4-cycle debounce rejects any chatter.
