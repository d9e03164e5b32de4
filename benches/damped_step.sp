bunip damped_step: heavy target as a step from Q 40 after blanking
* ============================================================================
* damped_step.sp            Q 40 to Q 3, output must turn on
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels and edges, not the 0.1% averages of the rect and trip benches.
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

* coil, Q 3 target and loop
* The step comes at 5 ms, after blanking has ended at the slowest clock of
* the crossings (4.7 ms). Had blanking not ended, the damped tank would
* hold it to its timeout and the output would stay off.
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  pwl(0 0 5m 0 5.003m 1)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.fault)
tran 0.1u 7m 0 1u uic

* off before the step, on within 40 cycles of it
* A failed measure leaves its sentinel.
let tend = time[length(time) - 1]
let i_before = 1
let t_on = 1
let i_step = 0
let fault_max_v = 1e30
meas tran i_before max i(vloop) from=4.5m to=5m
meas tran t_on when i(vloop)=1.2m rise=1 td=5m
meas tran i_step avg i(vloop) from=6.7m to=7m
meas tran fault_max_v max v(xdut.fault) from=1m to=7m
if tend lt 6.9999m
  echo "damped_step: the run did not reach 7 ms, no figures"
else
  let step_on = (i_before lt 1.2m) and (i_step gt 1.2m) and (t_on lt 7m)
  print step_on
  if step_on
    let step_on_cycles = (t_on - 5m) * 20.05k
    print step_on_cycles
  end
  if fault_max_v lt 1e29
    print fault_max_v
  end
end
.endc

.end
