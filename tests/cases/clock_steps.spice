* ============================================================================
* clock_steps.spice         bunip_clk and its bias for the counter case
* ============================================================================

.include ../../spice/bunip_bias.spice
.include ../../spice/bunip_clk.spice
.param vdd=1.8
.options reltol=1e-3 rshunt=1e12 klu

* supplies and reference current
vdd   vdd   0    pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg

* bias and clock
xbias vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb   vb    0    20p
xclk  vdd 0 clk ibclk bunip_clk

* reset and det
vrst  rsts  0    pwl(0 0 150u 0 152u {vdd})
rrst  rsts  rst_n 1k
rdet  det   0    1k
