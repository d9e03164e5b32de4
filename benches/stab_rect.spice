* ============================================================================
* stab_rect.spice           operating points for the rectifier loops
* ============================================================================
* The analog path as bunip wires it, with the tank at rest: C1, C2 and Rp
* in place and the coil left out, so that LC sits lc_vb from VB through
* 1 kohm. stab.py sweeps lc_vb over -0.4 to +0.4 V, with LC at VB, where the
* sign comparator changes over, among the points. DET is forced through
* 2 kohm, det_hi 1 for the release tap and 0 for the trip tap, and the
* comparator's own output drives only its pin. IOSC draws the oscillator's
* tail from VB through 0.5 V, the switch pair's Vgs: the pair's two halves
* always sum to the tail and return it to VB.

.param lc_vb=0.2 det_hi=1

vdd   vdd   0    {vdd}
iref  vdd   iref 10u
rref  vdd   iref 10meg
vlev  levs  vb   0.3
rlev  levs  lev  1k
vsig  sig   vb   {lc_vb}
rsig  sig   lc   1k
c1    lc    fb   12.6n
c2    fb    vb   12.6n
rp    lc    vb   50.4k
cp_lc lc    0    5p
cp_fb fb    0    5p
cp_vb vb    0    5p
vtail vb    iosc 0.5
vdet  dets  0    {det_hi*vdd}
rdet  dets  det  2k

xbias   vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xtaps   vdd 0 lev vb det tap bunip_taps
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl detc ibcomp bunip_comp
xguard  vdd 0 lc vb ibguard fault bunip_guard
xrefmon vdd 0 lev vb ibref refok bunip_refmon

* wiring between blocks, as in bunip
cw_lc    lc    0 100f
cw_vb    vb    0 150f
cw_det   det   0 70f
cw_fault fault 0 30f
cw_ref   refok 0 30f
