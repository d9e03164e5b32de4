bunip coil_open: whole channel from rest with the coil open
* ============================================================================
* coil_open.sp              broken coil, guard must flag it
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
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

* tank without its coil
* The bench tank of fixture.spice less L and Rp: C1, C2 and the pad
* capacitances stay on the pins.
c1    lc    fb 12.6n
c2    fb    vb 12.6n
cp_lc lc    0  5p
cp_fb fb    0  5p
cp_vb vb    0  5p

* loop
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save v(vdd) v(xdut.fault) v(lc) v(vb) i(vloop)
tran 0.1u 5.6m 0 0.5u uic

* FAULT and the loop current over the last 0.4 ms
* A held fault ends blanking at the 128th clock edge after the references
* read valid, 4.7 ms after reset at the slowest clock of the crossings
* (28.7 kHz), and the output then turns on.
let tend = time[length(time) - 1]
let fault_mean = -1
let i_loop = -1
meas tran fault_mean avg v(xdut.fault) from=5.2m to=5.6m
meas tran vdd_mean avg v(vdd) from=5.2m to=5.6m
meas tran lc_mean avg v(lc) from=5.2m to=5.6m
meas tran vb_mean avg v(vb) from=5.2m to=5.6m
meas tran i_loop avg i(vloop) from=5.2m to=5.6m
if (tend lt 5.5999m) or (fault_mean lt 0) or (i_loop lt 0)
  echo "coil_open: the run did not reach 5.6 ms, no figures"
else
  let fault_v = fault_mean
  let fault_on = fault_mean gt 0.9 * vdd_mean
  let lc_mv = 1000 * lc_mean
  let vb_mv = 1000 * vb_mean
  let i_loop_ma = 1000 * i_loop
  let safe = fault_on and (i_loop gt 1.2m)
  print fault_on fault_v lc_mv vb_mv i_loop_ma safe
end
.endc

.end
