Oscillator tail node too low at the zero crossings
==================================================

With the 4/2 switch pair the IOSC node fell to 0.23 V at the zero crossings at tt, which scales to about 0.11 V at ss and -40 C, under the 0.15 V that the tail sink needs. The lvt 20/1 pair lowers the switch Vgs and lifts the node to 0.42 V at tt.
