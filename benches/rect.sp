bunip_rect bench: DC error of the rectifier against the mean of |LC - VB|
* ============================================================================
* rect.sp                   rectifier DC error and replica offset
* ============================================================================

.param vdd=1.8
.param amp_pk=200m
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_rect.spice
.include ../spice/bunip_filter.spice
.include ../spice/bunip_comp.spice

* ============================================================================
* supplies and bench sources
* ============================================================================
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

* ============================================================================
* device and loads
* ============================================================================
* VB and IBRECT come from bunip_bias. IOSC is tied to VB, so the bias block's
* own tail sink draws the oscillator's DC load from the VB buffer.
xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb      0       20p
xdut    vdd 0 lc vb tap rect repl ibrect bunip_rect
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl det ibcomp bunip_comp

.options reltol=1e-4 rshunt=1e12 klu

* Settling is 200 us, then exactly 20 tank cycles (1 ms) are averaged.
.control
set num_threads=1
save v(rect) v(vb) v(lc) v(repl) v(tap)
tran 50n 1.2m 0 50n uic

* Control-mode meas is used because ngspice 45 keeps no vectors from .meas in batch mode and
* rejects v(rect,vb) in avg. A failed meas leaves the sentinel, and a short run would clip the window.
let rect_mean = 1e30
let abs_mean = 1e30
let repl_mean = 1e30
let tap_mean = 1e30
let tend = time[length(time) - 1]
let rect_vb = v(rect) - v(vb)
let abs_lc = abs(v(lc) - v(vb))
meas tran rect_mean avg rect_vb from=200u to=1.2m
meas tran abs_mean avg abs_lc from=200u to=1.2m
meas tran repl_mean avg v(repl) from=200u to=1.2m
meas tran tap_mean avg v(tap) from=200u to=1.2m
if (rect_mean gt 1e29) or (abs_mean gt 1e29) or (repl_mean gt 1e29) or (tap_mean gt 1e29) or (tend lt 1.1999m)
  echo "rect: measurement failed, no figures"
else
  let dc_error_pct = 100 * (rect_mean - abs_mean) / abs_mean
  let repl_offset_mv = 1000 * (repl_mean - tap_mean)
  print dc_error_pct
  print repl_offset_mv
end
.endc
.end
