bunip rect sweep: rectifier DC error from 50 to 450 mV peak
* ============================================================================
* rect_sweep.sp             rectifier DC error against amplitude
* ============================================================================

.param vdd=1.8
.param amp_pk=200m
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bunip_bias.spice
.include ../../spice/bunip_rect.spice
.include ../../spice/bunip_filter.spice
.include ../../spice/bunip_comp.spice
.options reltol=1e-4 rshunt=1e12 klu

* supplies and reference current
vdd     vdd     0       pwl(0 0 50u {vdd})
iref    vdd     iref    pwl(0 0 50u 10u)
rref    vdd     iref    10meg

* tank stand-in riding on VB
vlc     lcsrc   vb      sin(0 {amp_pk} 20k 0 0 0)
rlc     lcsrc   lc      1k
clc     lc      0       5p

* replica tap, divider impedance
vtap    tapsrc  vb      127m
rtap    tapsrc  tap     100k

* bias, rectifier and its loads, as in the rect bench
xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb      0       20p
xdut    vdd 0 lc vb tap rect repl ibrect bunip_rect
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl det ibcomp bunip_comp

.control
set num_threads=1
echo "amp_mv dc_error_pct" > rect_sweep.txt

* one run an amplitude, 20 cycles averaged after 200 us
save v(rect) v(vb) v(lc)
foreach amp_mv 50 100 150 200 250 300 350 400 450
  let amp_pk = $amp_mv / 1000
  alterparam amp_pk = $&amp_pk
  reset
  tran 50n 1.2m 0 50n uic
  let rect_mean = 1e30
  let abs_mean = 1e30
  let rect_vb = v(rect) - v(vb)
  let abs_lc = abs(v(lc) - v(vb))
  meas tran rect_mean avg rect_vb from=200u to=1.2m
  meas tran abs_mean avg abs_lc from=200u to=1.2m
  if (rect_mean gt 1e29) or (abs_mean gt 1e29)
    echo "rect_sweep: measurement failed at $amp_mv mV"
  else
    let dc_error_pct = 100 * (rect_mean - abs_mean) / abs_mean
    echo $amp_mv $&dc_error_pct >> rect_sweep.txt
  end
end
.endc
.end
