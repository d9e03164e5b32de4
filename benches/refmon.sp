bunip refmon: IREF and LEV thresholds of the reference monitor
* ============================================================================
* refmon.sp                 reference monitor thresholds and LEV loss
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_taps.spice
.include ../spice/bunip_refmon.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu

* ramps
* The first run sweeps IREF up to 12 uA and back, the second holds it at
* 10 uA and sweeps LEV down to VB and back, then steps it to VB at 3 ms.
.param iref_start=0 iref_peak=12u iref_end=0
.param lev_low=0.3 lev_step=0.3

* supplies and reference current
* viref reads the whole current into the bias block, rref's share included.
vdd   vdd   0     pwl(0 0 100u {vdd})
iref  vdd   irefs pwl(0 0 100u {iref_start} 200u {iref_start} 2.2m {iref_peak} 4.2m {iref_end})
rref  vdd   irefs 10meg
viref irefs iref  0

* bias, with VB loaded as in the channel
xbias vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb   vb    0     20p

* level reference on top of VB, divider as its load
vlev  levs  vb    pwl(0 0 100u 0.3 600u 0.3 1.6m {lev_low} 1.8m {lev_low} 2.8m 0.3 3m 0.3 3.00001m {lev_step})
rlev  levs  lev   1k
xtaps vdd 0 lev vb 0 tap bunip_taps

* monitor, its supply read through vmon
vmon  vdd   vddm  0
xmon  vddm 0 lev vb ibref refok bunip_refmon
cpin  refok 0     32f

* LEV above VB for the measures
blev  levd  0     v = v(lev) - v(vb)
rlevd levd  0     1meg

.control
set num_threads=1
save v(refok) i(viref) v(levd) i(vmon) v(vb)

* IREF up to 12 uA and back, LEV valid
tran 0.1u 4.3m 0 0.5u uic
let iref_on = 1
let iref_off = 1
meas tran iref_on find i(viref) when v(refok)=0.9 rise=1
meas tran iref_off find i(viref) when v(refok)=0.9 fall=1
if (iref_on lt 0.99) and (iref_off lt 0.99)
  let iref_on_ua = 1e6 * iref_on
  let iref_off_ua = 1e6 * iref_off
  print iref_on_ua iref_off_ua
else
  echo "refmon: REFOK missed an edge of the IREF sweep, no IREF figures"
end

* LEV down to VB and back, then a step to VB, IREF at 10 uA
alterparam iref_start=10u
alterparam iref_peak=10u
alterparam iref_end=10u
alterparam lev_low=0
alterparam lev_step=0
reset
tran 0.1u 3.1m 0 0.5u uic
let lev_off = 1
let lev_on = 1
let t_loss = 1
let idd = 1
let refok_low = 0
meas tran idd avg i(vmon) from=0.4m to=0.6m
meas tran refok_low min v(refok) from=0.4m to=0.6m
meas tran lev_off find v(levd) when v(refok)=0.9 fall=1 td=0.6m
meas tran lev_on find v(levd) when v(refok)=0.9 rise=1 td=1.6m
meas tran t_loss when v(refok)=0.9 fall=1 td=3m
if (lev_off lt 0.99) and (lev_on lt 0.99)
  let lev_off_mv = 1000 * lev_off
  let lev_on_mv = 1000 * lev_on
  print lev_off_mv lev_on_mv
else
  echo "refmon: REFOK missed an edge of the LEV sweep, no LEV figures"
end
if t_loss lt 0.99
  let lev_loss_us = 1e6 * (t_loss - 3m)
  print lev_loss_us
else
  echo "refmon: REFOK did not fall after the LEV step"
end
if (idd lt 0.99) and (refok_low gt 0.9)
  let refmon_idd_ua = 1e6 * idd
  print refmon_idd_ua
else
  echo "refmon: REFOK was not high while the supply current was read"
end
.endc

.end
