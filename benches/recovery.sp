bunip recovery: Q 1 target for 1.5 ms after blanking, then Q 40
* ============================================================================
* recovery.sp               release after a near-short target
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels and edges, not the 0.1% averages of the rect and trip benches.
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

* coil, Q 1 target and loop
* The step comes at 4.5 ms, after blanking has ended at every corner (4.3 ms
* at the slowest clock). With rq = 1.29 kohm the tank resistance is near Z0.
xtank lc fb vb qstep bench_tank rq=1.29k
vq    qstep 0  pwl(0 0 4.5m 0 4.503m 1 6m 1 6.003m 0)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

* tank voltage for the measures
btank tank 0 v = v(lc) - v(vb)
rtank tank 0 1meg

.control
set num_threads=1
save v(tank) i(vloop)
tran 0.1u 8.5m 0 0.5u uic

* tank amplitude over the last three cycles of the target
meas tran tank_max max v(tank) from=5.85m to=6m
meas tran tank_min min v(tank) from=5.85m to=6m
let target_amp_mv = 1000 * (tank_max - tank_min) / 2
print target_amp_mv

* output on through the target
* A failed measure leaves its sentinel.
let i_target = 0
meas tran i_target avg i(vloop) from=5.6m to=6m
let target_on = i_target gt 1.2m
print target_on

* release latency in tank cycles of 20.05 kHz
let t_off = 0
if target_on
  meas tran t_off when i(vloop)=1.2m fall=1 td=6m
end
if t_off gt 6m
  let recovery_cycles = (t_off - 6m) * 20.05k
  print recovery_cycles
else
  echo "recovery: output did not turn off after the target left"
end
.endc

.end
