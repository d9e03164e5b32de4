Chip load from the envelope
===========================

The chip's own load on LC was first derived from the time constant of the
oscillator's start-up at Q 40, as Rp_eff = tau / (2 C_tank). The fitted
time constant was 620 to 629 us at tt, depending on which cycles entered the
fit, which puts the chip load anywhere from 2.1 to 5 Mohm. The likely cause
is that the driver's fundamental still grows with amplitude near the steady
state, so the envelope settles more slowly than 2 Rp_eff C_tank and the fit
cannot separate the chip load from that gain. The bench now takes the chip load from the real part of
the admittance at LC at the tank frequency, with the driver pair balanced and
no tank (876 kohm at tt), and g_osc from the settled amplitude. The fitted
time constant is printed as osc_tau_us beside it.
