Oscillator amplitude low at Q 13
================================

The first current switch (nfet_01v8 4/2) ran in moderate inversion and the preamplifier gain was 7.1, so the pair only switched fully beyond +-42 mV of tank voltage. The Q 13 amplitude read 6.5% under (2/pi) I_OSC Rp in the block bench at tt. Both pairs became nfet_01v8_lvt 20/1 and the loads 270 kohm, which gives a gain of 9.0 and an error of 1.4% at Q 13.
