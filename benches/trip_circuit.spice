* ============================================================================
* trip_circuit.spice        detection path under a slow amplitude sweep
* ============================================================================

* supplies and references
vdd   vdd   0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg
vlev  levs  vb pwl(0 0 100u 0.3)
rlev  levs  lev 1k

* tank amplitude envelope
* It settles above release, sweeps down through trip at 8 mV/ms between 1.04
* and 0.96 of 200 mV, then up through release between 0.96 and 1.04 of
* 240 mV. A run at half the rate moved the figures by under 0.3%.
venv  env   0  pwl(0 0.26 0.8m 0.26 0.9m 0.208 2.9m 0.192 3.0m 0.2304 5.4m 0.2496)
rene  env   0  1meg

* tank at 20.05 kHz from a 1 kohm source riding on VB
bsig  sig   vb v = v(env) * sin(2 * pi * 20.05k * time)
rsig  sig   lc 1k
clc   lc    0  5p

* the path, with the oscillator's DC load on VB
* IOSC is tied to VB, so the bias block's own 10 uA tail sink stands in for
* the oscillator pair that normally draws it through the coil.
xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xtaps   vdd 0 lev vb det tap bunip_taps
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl det ibcomp bunip_comp
cvb     vb  0  20p
cdet    det 0  40f

* level reference as measured
blev  levd  0  v = v(lev) - v(vb)
rlevd levd  0  1meg
