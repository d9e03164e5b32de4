bunip guard: lower and upper FAULT thresholds of the coil guard
* ============================================================================
* guard.sp                  coil guard thresholds and hysteresis
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_guard.spice
.param vdd=1.8
.param iref=10u
.options reltol=1e-4 rshunt=1e12 klu

* supplies and reference current
vdd   vdd   0    pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u {iref})
rref  vdd   iref 10meg

* bias, with VB loaded as in the channel
* IOSC is tied to VB, so the bias block's own tail sink loads the VB buffer.
xbias vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb   vb    0    20p

* LC about VB
* The ramp runs at 4 mV/ms, so lcf lags LC by 0.8 mV. Each threshold reads
* that much further from VB, and the hysteresis 1.6 mV wider. The fast
* steps end at least 1 ms before the earliest threshold expected.
vlc   lcs   vb   pwl(0 0 1m 0 1.5m -20m 29m -130m 61.5m 0 62.5m 0 63.5m 40m
+                    123.5m 280m 193.5m 0)
rlc   lcs   lc   1k

* guard, with its own supply source
vidd  vdd   vddg 0
xdut  vddg 0 lc vb ibguard fault bunip_guard
cfault fault 0   30f

.control
set num_threads=1
save v(vdd) v(lc) v(vb) v(fault) i(vidd)
tran 2u 195m 0 20u uic

* FAULT edges
* The lower ramp runs from 1 to 62.5 ms and the upper one from 62.5 ms on.
* FAULT must be clear at 1 ms, with LC at VB.
let tend = time[length(time) - 1]
let half = v(vdd)[length(time) - 1] / 2
let fault_start = 1e30
let t_low_on = 1e30
let t_low_off = 1e30
let t_high_on = 1e30
let t_high_off = 1e30
let idd = 1e30
meas tran fault_start find v(fault) at=1m
meas tran idd avg i(vidd) from=0.8m to=1m
meas tran t_low_on when v(fault)=$&half rise=1 td=1m
meas tran t_low_off when v(fault)=$&half fall=1 td=1m
meas tran t_high_on when v(fault)=$&half rise=1 td=62.5m
meas tran t_high_off when v(fault)=$&half fall=1 td=62.5m

if (tend lt 194.999m) or (fault_start gt half)
  echo "guard: the run stopped early or FAULT was set with LC at VB, no figures"
else
  if idd lt 1e29
    let guard_idd_ua = 1e6 * idd
    print guard_idd_ua
  end
  if t_low_on lt 62.5m
    meas tran lc_low_on find v(lc) at=$&t_low_on
    meas tran vb_low_on find v(vb) at=$&t_low_on
    let low_on_mv = 1000 * (lc_low_on - vb_low_on)
    print low_on_mv
  end
  if (t_low_off gt t_low_on) and (t_low_off lt 62.5m)
    meas tran lc_low_off find v(lc) at=$&t_low_off
    meas tran vb_low_off find v(vb) at=$&t_low_off
    let low_off_mv = 1000 * (lc_low_off - vb_low_off)
    print low_off_mv
  end
  if t_high_on lt 194.999m
    meas tran lc_high_on find v(lc) at=$&t_high_on
    meas tran vb_high_on find v(vb) at=$&t_high_on
    let high_on_mv = 1000 * (lc_high_on - vb_high_on)
    print high_on_mv
  end
  if (t_high_off gt t_high_on) and (t_high_off lt 194.999m)
    meas tran lc_high_off find v(lc) at=$&t_high_off
    meas tran vb_high_off find v(vb) at=$&t_high_off
    let high_off_mv = 1000 * (lc_high_off - vb_high_off)
    print high_off_mv
  end
  if (t_low_on lt 62.5m) and (t_high_on lt 194.999m)
    let margin_mv = -low_on_mv
    if high_on_mv lt margin_mv
      let margin_mv = high_on_mv
    end
    print margin_mv
  end
end
.endc

.end
