* ============================================================================
* stab_vb.spice             operating point for the VB buffer loop
* ============================================================================
* The channel's analog blocks at rest with the coil on VB, so the buffer
* sees the tank, the pins and every block that hangs on VB.

.include fixture.spice

vdd   vdd   0    {vdd}
iref  vdd   iref 10u
rref  vdd   iref 10meg
vlev  levs  vb   0.3
rlev  levs  lev  1k

xbias   vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xosc    vdd 0 lc fb vb det iosc ibosc bunip_osc
xtank   lc fb vb 0 bench_tank
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xtaps   vdd 0 lev vb det tap bunip_taps
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl det ibcomp bunip_comp
xguard  vdd 0 lc vb ibguard fault bunip_guard
