bunip clkmon: clock-loss detection and release
* ============================================================================
* clkmon.sp                 clock stuck low and high, output forced on
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_clk.spice
.include ../spice/bunip_clkmon.spice
.include ../spice/bunip_out.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu
.param iref=10u
.param t_pulse=2m

* supplies and reference current
vdd   vdd   0     pwl(0 0 100u {vdd})
vddo  vddo  0     pwl(0 0 100u {vdd})
iref  vdd   iref  pwl(0 0 100u {iref})
rref  vdd   iref  10meg

* bias, with VB loaded as in the channel
xbias vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb   vb    0     20p
rvb   vb    0     1meg

* clock into the clock pins of the flops
xclk  vdd 0 clk ibclk bunip_clk
cpin  clk   0     30f

* clock stops
* Held low from 500 to 850 us, then held high from 1050 us. Each device is
* several times stronger than the clock's own output inverter.
vgl   gl    0     pwl(0 0 500u 0 500.1u {vdd} 850u {vdd} 850.1u 0)
vgh   gh    0     pwl(0 0 100u {vdd} 1050u {vdd} 1050.1u 0)
xhl   clk   gl    0     0     sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhh   clk   gh    vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* out_on from the controller, low except for a 20 us pulse at t_pulse
von   ons   0     pwl(0 0 {t_pulse} 0 {t_pulse + 1n} {vdd} {t_pulse + 20u} {vdd} {t_pulse + 20.001u} 0)
ron   ons   on_in 1k

* monitor on its own supply branch
vmon  vdd   vdd_mon 0
xmon  vdd_mon 0 clk on_in ibcmon on_out bunip_clkmon
cw_on on_out 0    30f

* loop held at 1 V
vloop 0     loop  -1.0
rloop loop  out   10
xout  vdd vddo 0 out on_out ibout bunip_out

.control
set num_threads=1
save v(clk) v(on_in) v(on_out) i(vloop) i(vmon)

* clock runs, stuck low, runs, stuck high
tran 0.1u 1.45m 0 0.2u uic
let t_start = 1
let t_on_low = 1
let t_edge_low = 1
let t_off_release = 1
let t_on_high = 1
let t_edge_high = 1
let on_max_before = 1e30
let on_max_between = 1e30
let i_on = 1e30
let i_mon = 1e30
meas tran t_start when v(clk)=0.9 rise=1
meas tran t_on_low when v(on_out)=0.9 rise=1 td=500u
meas tran t_off_release when v(on_out)=0.9 fall=1 td=850u
meas tran t_on_high when v(on_out)=0.9 rise=1 td=1050u
meas tran i_mon avg i(vmon) from=300u to=480u

* last clock edge before each detection
if t_on_low lt 1
  meas tran t_edge_low when v(clk)=0.9 fall=last from=400u to=$&t_on_low
  if t_edge_low lt t_on_low
    let stuck_low_us = 1e6 * (t_on_low - t_edge_low)
    print stuck_low_us
  end
end
if t_on_high lt 1
  meas tran t_edge_high when v(clk)=0.9 rise=last from=950u to=$&t_on_high
  if t_edge_high lt t_on_high
    let stuck_high_us = 1e6 * (t_on_high - t_edge_high)
    print stuck_high_us
  end
end
if t_off_release lt 1
  let release_us = 1e6 * (t_off_release - 850u)
  print release_us
end

* no detection while the clock runs
if (t_start lt 400u) and (t_off_release lt 1045u)
  let from_release = t_off_release + 1u
  meas tran on_max_before max v(on_out) from=$&t_start to=495u
  meas tran on_max_between max v(on_out) from=$&from_release to=1045u
  if (on_max_before lt 1e29) and (on_max_between lt 1e29)
    let false_on = (on_max_before gt 0.9) or (on_max_between gt 0.9)
    print false_on
  end
end

* loop current once the clock has stuck low
if t_on_low lt 790u
  let from_on = t_on_low + 40u
  meas tran i_on avg i(vloop) from=$&from_on to=845u
  if i_on lt 1e29
    let i_on_ma = 1000 * i_on
    print i_on_ma
  end
end

* monitor supply current, with the 1 uA of IBCMON
if i_mon lt 1e29
  let idd_clkmon_ua = 1e6 * i_mon
  print idd_clkmon_ua
end

* low reference current, clock running, then an out_on pulse
alterparam iref=1u
alterparam t_pulse=420u
reset
tran 0.1u 480u 0 0.2u uic
let t_start = 1
let on_max = 1e30
let t_in_rise = 1
let t_out_rise = 1
let t_in_fall = 1
let t_out_fall = 1
meas tran t_start when v(clk)=0.9 rise=1
if t_start lt 300u
  meas tran on_max max v(on_out) from=$&t_start to=415u
  if on_max lt 1e29
    let false_low_iref = on_max gt 0.9
    print false_low_iref
  end
end

* out_on edges through the monitor
meas tran t_in_rise when v(on_in)=0.9 rise=1 td=415u
meas tran t_out_rise when v(on_out)=0.9 rise=1 td=415u
meas tran t_in_fall when v(on_in)=0.9 fall=1 td=430u
meas tran t_out_fall when v(on_out)=0.9 fall=1 td=430u
if (t_in_rise lt 1) and (t_out_rise lt 1) and (t_in_fall lt 1) and (t_out_fall lt 1)
  let on_rise_ns = 1e9 * (t_out_rise - t_in_rise)
  let on_fall_ns = 1e9 * (t_out_fall - t_in_fall)
  print on_rise_ns on_fall_ns
end
.endc

.end
