bunip coil_short: LC shorted to ground from power-up, and to ground or VDD while running
* ============================================================================
* coil_short.sp             shorted coil, guard must flag it
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
.csparam vdd_level={vdd}
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels, not the 0.1% averages of the rect and trip benches.
* Its maximum step is 1 us, twice the channel bench's, because it reads
* levels and edges to within a tank cycle.
.options reltol=1e-3 rshunt=1e12 klu

* supplies and references
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg
vlev  levs  vb pwl(0 0 100u 0.3)
rlev  levs  lev 1k
vrst  rsts  0  pwl(0 0 200u 0 202u {vdd})
rrst  rsts  rst_n 1k

* coil and shorts
* The coil holds VB at LC's level, so a short pulls VB with it. Each short
* is a 1 ohm switch closed at its parameter's time. A fault ends blanking
* at the 128th clock edge after the references read valid, 4.7 ms after
* reset at the slowest clock of the crossings (28.7 kHz), and the output
* then turns on. The running shorts close at 5 ms, after blanking.
.param t_vss=1n
.param t_vdd=1
xtank  lc fb vb 0 bench_tank
vsvss  ctl_vss 0 pwl(0 0 {t_vss} 0 {t_vss + 1u} 1)
vsvdd  ctl_vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd + 1u} 1)
svss   lc 0   ctl_vss 0 coil_short
svdd   lc vdd ctl_vdd 0 coil_short
.model coil_short sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* loop
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save v(vdd) v(xdut.fault) v(vb) v(xdut.clk) i(vdd) i(vloop)

* from power-up, shorted to ground
tran 0.1u 5.6m 0 1u uic

* FAULT, supply current, clock and loop current over the last 0.4 ms
* VDD's current holds IREF and the core, as in the idd bench. VDDO feeds
* the output branch and is left out.
let tend = time[length(time) - 1]
let fault_mean = -1
let i_loop = -1
let clk_first = 1e30
let clk_last = 1e30
meas tran fault_mean avg v(xdut.fault) from=5.2m to=5.6m
meas tran vdd_mean avg v(vdd) from=5.2m to=5.6m
meas tran idd avg i(vdd) from=5.2m to=5.6m
meas tran vb_mean avg v(vb) from=5.2m to=5.6m
meas tran i_loop avg i(vloop) from=5.2m to=5.6m
meas tran clk_first when v(xdut.clk)=0.9 rise=1 td=5.2m
meas tran clk_last when v(xdut.clk)=0.9 rise=11 td=5.2m
if (tend lt 5.5999m) or (fault_mean lt 0) or (i_loop lt 0)
  echo "coil_short: the run did not reach 5.6 ms, no figures"
else
  let fault_v = fault_mean
  let fault_on = fault_mean gt 0.9 * vdd_mean
  let idd_ua = -1e6 * idd
  let vb_mv = 1000 * vb_mean
  let i_loop_ma = 1000 * i_loop
  let safe = fault_on and (i_loop gt 1.2m)
  print fault_on fault_v idd_ua vb_mv i_loop_ma safe
  if (clk_first gt 1e29) or (clk_last gt 1e29)
    echo "coil_short: fewer than 11 clock edges in the last 0.4 ms"
  else
    let clk_khz = 10 / (clk_last - clk_first) / 1000
    print clk_khz
  end
end

* shorted to ground, then to VDD, while the channel runs with no target
* Each run is judged on the output before the short, the time to the
* on level, and the output and FAULT over the last 0.2 ms.
* ngspice compares numbers only, so the loop runs over 1 (ground) and 2 (VDD).
foreach case 1 2
  if $case eq 1
    alterparam t_vss=5m
    alterparam t_vdd=1
  else
    alterparam t_vss=1
    alterparam t_vdd=5m
  end
  reset
  tran 0.1u 5.8m 0 1u uic
  let tend = time[length(time) - 1]
  let i_before = 1
  let t_on = 1
  let i_end = 0
  let fault_end = 0
  let vb_end = 0
  meas tran i_before max i(vloop) from=4.8m to=5m
  meas tran t_on when i(vloop)=1.2m rise=1 td=5m
  meas tran i_end min i(vloop) from=5.6m to=5.8m
  meas tran fault_end min v(xdut.fault) from=5.6m to=5.8m
  meas tran vb_end avg v(vb) from=5.6m to=5.8m
  if tend lt 5.7999m
    echo "coil_short: a run shorted while running did not reach 5.8 ms, no figures"
  else
    let running_safe = (i_before lt 1.2m) and (t_on gt 5m) and (i_end gt 1.2m) and (fault_end gt 0.5 * vdd_level)
    let vb_mv = 1000 * vb_end
    let on_us = 1e6 * (t_on - 5m)
    if $case eq 1
      echo "vss_running_safe = $&running_safe"
      echo "vss_running_vb_mv = $&vb_mv"
      echo "vss_running_on_us = $&on_us"
    else
      echo "vdd_running_safe = $&running_safe"
      echo "vdd_running_vb_mv = $&vb_mv"
      echo "vdd_running_on_us = $&on_us"
    end
  end
end
.endc

.end
