bunip damped: heavy target from rest and as a step from Q 40
* ============================================================================
* damped.sp                 heavy target, Q 3, output must turn on
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3 to keep its run short. This bench
* reads levels and edges, not the 0.1% averages of the rect and trip benches.
.options reltol=1e-3 rshunt=1e12 klu
.param q3_at_rest=1
.param tstep=4m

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
* The first run has the target present before power-up. The second steps it
* in at tstep, which the first run places after the end of blanking.
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  pwl(0 {q3_at_rest} {tstep} {q3_at_rest} {tstep + 3u} 1)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.clk) v(xdut.fault)

* from rest at Q 3
* The tank never starts, so blanking runs to its timeout of 384 clock
* edges, 14.8 ms at a 26 kHz clock, and the output then turns on. The run
* stops at that edge. The stop waits for 0.3 ms, past the loop current's
* spike at the uic start, which stopped it at once at ff_hot. The
* 129th clock edge is where blanking would end for a tank that had
* started, and the step case below is placed after it. A failed measure
* leaves its sentinel.
let t_blank = 1
let t_on = 1
stop when time > 0.3m when i(vloop) > 1.5m
tran 0.1u 15.5m 0 0.5u uic
delete all
meas tran t_blank when v(xdut.clk)=0.9 rise=129 td=202u
meas tran t_on when i(vloop)=1.2m rise=1 td=0.3m
let rest_on = (t_on gt t_blank) and (t_on lt 15.5m)
let t_on_ms = 1000 * t_on
print t_blank t_on_ms rest_on

* highest FAULT level once VB is up, in this run and the next
let fault_rest = 1e30
meas tran fault_rest max v(xdut.fault) from=1m to=5.6m
set fault_rest = "$&fault_rest"

* step from Q 40 to Q 3 after blanking, on within 40 cycles
* The times go into shell variables, because the second run starts a plot
* that does not hold the first one's vectors.
let step_on = 0
let fault_max_v = 1e30
if t_blank lt 5.2m
  let step_at = t_blank + 0.3m
  let stop_at = step_at + 2m
  let before_start = step_at - 0.25m
  let after_start = step_at + 1.7m
  let after_end = step_at + 1.995m
  set step_at = "$&step_at"
  set stop_at = "$&stop_at"
  set before_start = "$&before_start"
  set after_start = "$&after_start"
  set after_end = "$&after_end"
  alterparam q3_at_rest=0
  alterparam tstep = $step_at
  reset
  tran 0.1u $stop_at 0 0.5u uic
  let i_before = 1
  let i_step = 0
  meas tran i_before avg i(vloop) from=$before_start to=$step_at
  meas tran i_step avg i(vloop) from=$after_start to=$after_end
  let step_on = (i_before lt 1.2m) and (i_step gt 1.2m)
  let fault_step = 1e30
  meas tran fault_step max v(xdut.fault) from=1m to=$stop_at
  let fault_max_v = fault_step
  if $fault_rest gt fault_step
    let fault_max_v = $fault_rest
  end
end
print step_on
if fault_max_v lt 1e29
  print fault_max_v
end
.endc

.end
