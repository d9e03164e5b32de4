* ============================================================================
* stab_rect.spice           operating point for the rectifier loops
* ============================================================================
* LC held 200 mV over VB, so M1 carries the main rectifier and the
* inverting amplifier sits off its midpoint. IOSC is tied to VB, as in the
* trip bench, so VB carries the oscillator's DC load.

vdd   vdd   0    {vdd}
iref  vdd   iref 10u
rref  vdd   iref 10meg
vlev  levs  vb   0.3
rlev  levs  lev  1k
vsig  sig   vb   0.2
rsig  sig   lc   1k
clc   lc    0    5p

xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xtaps   vdd 0 lev vb det tap bunip_taps
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl det ibcomp bunip_comp
cvb     vb  0  20p
