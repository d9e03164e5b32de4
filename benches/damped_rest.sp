bunip damped_rest: heavy target from rest, output on at the blanking timeout
* ============================================================================
* damped_rest.sp            Q 3 from rest, output must turn on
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

* coil with the Q 3 target present before power-up, and loop
xtank lc fb vb qstep bench_tank rq=4.09k
vq    qstep 0  1
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.clk) v(xdut.fault)

* The tank never starts, so blanking runs to its timeout of 384 clock
* edges after the references read valid, 13.6 ms at the slowest clock of
* the crossings (28.7 kHz), and the output then turns on. The run stops at
* that edge. The stop waits for 0.3 ms, past the loop current's spike at
* the uic start. The 129th clock edge is where blanking would end for a
* tank that had started. A failed measure leaves its sentinel.
let t_blank = 1
let t_on = 1
stop when time > 0.3m when i(vloop) > 1.5m
tran 0.1u 15.5m 0 1u uic
meas tran t_blank when v(xdut.clk)=0.9 rise=129 td=202u
meas tran t_on when i(vloop)=1.2m rise=1 td=0.3m
let rest_on = (t_on gt t_blank) and (t_on lt 15.5m)
let t_on_ms = 1000 * t_on
print t_blank t_on_ms rest_on

* highest FAULT level once VB is up
let fault_max_v = 1e30
meas tran fault_max_v max v(xdut.fault) from=1m to=5.6m
if fault_max_v lt 1e29
  print fault_max_v
end
.endc

.end
