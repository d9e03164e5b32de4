Plain NMOS mirror outputs off by 2 to 5%
========================================

The nfet_01v8 output conductance (about 5% per volt, nearly independent of L from 4 to 12 um) put I_OSC 2% low at 0.25 V and the other outputs 5% high. A 20 kohm res_high_po between the reference diode's gate and drain now holds the diode drain at 0.41 V, the middle of the IOSC range, and the other outputs have a cascode with its gate on VB. I_OSC is within 1% from 0.25 to 0.6 V and the others within 0.5% at tt.
