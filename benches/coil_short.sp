bunip coil_short: whole channel from rest with LC shorted to ground
* ============================================================================
* coil_short.sp             shorted coil, guard must flag it
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels, not the 0.1% averages of the rect and trip benches.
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

* coil with LC shorted to ground
* The coil then holds VB at ground as well.
xtank  lc fb vb 0 bench_tank
rshort lc 0  1

* loop
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save v(vdd) v(xdut.fault) v(vb) v(xdut.clk) i(vdd) i(vloop)
tran 0.1u 5.6m 0 0.5u uic

* FAULT, supply current, clock and loop current over the last 0.4 ms
* A fault ends blanking at the 128th clock edge, 4.9 ms after reset at a
* 26 kHz clock, and the output then turns on.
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
.endc

.end
