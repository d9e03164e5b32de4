bunip out: loop current levels across the compliance range
* ============================================================================
* out.sp                    output sink levels with out_on forced
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_out.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu
.param vout=1.0

* supplies and reference current
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg

* out_on from a logic driver with a 1 ns edge
von   ons   0  pwl(0 0 400u 0 400.001u {vdd})
ron   ons   on 2k
con   on    0  10f

* loop held at vout
vloop 0 loop {-vout}
rloop loop out 10

* VB loaded as in the channel, other bias outputs left open
xbias vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb   vb 0 20p
rvb   vb 0 1meg
xout  vdd vddo 0 out on ibout bunip_out

.control
set num_threads=1
save i(vloop)
tran 0.2u 700u
meas tran i_off avg i(vloop) from=300u to=380u
meas tran i_on avg i(vloop) from=600u to=700u
let i_off_ma = 1000 * i_off
let i_on_ma = 1000 * i_on
print i_off_ma i_on_ma
.endc

.end
