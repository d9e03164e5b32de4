bunip clk: logic clock frequency from rest
* ============================================================================
* clk.sp                    clock oscillator frequency and period
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_clk.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu

* supplies and reference current
vdd   vdd   0    pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg

* bias, with VB loaded as in the channel
* IOSC is tied to VB, so the bias block's own tail sink loads the VB buffer.
xbias vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb   vb    0    20p

* clock into the clock pins of the 14 flops
xclk  vdd 0 clk ibclk bunip_clk
cpin  clk   0    25f

.control
set num_threads=1
save v(clk)
tran 20n 1.2m 0 0.1u uic

* ten periods after start-up
* The run is long enough for ten periods down to 10 kHz. A failed meas
* leaves its sentinel, and a short run leaves too few edges.
let t_first = 1e30
let t_last = 1e30
let tend = time[length(time) - 1]
meas tran t_first when v(clk)=0.9 rise=1 td=200u
meas tran t_last when v(clk)=0.9 rise=11 td=200u
if (t_first gt 1e29) or (t_last gt 1e29) or (tend lt 1.1999m)
  echo "clk: fewer than 11 clock edges from 200 us to 1.2 ms, no figures"
else
  let clk_period_us = 1e6 * (t_last - t_first) / 10
  let clk_khz = 1000 / clk_period_us
  print clk_period_us
  print clk_khz
end
.endc

.end
