bunip channel: start from rest, Q 13 at 6 ms, Q 40 at 9 ms
* ============================================================================
* channel.sp                whole channel switching sequence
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

* coil, target and loop
xtank lc fb vb qstep bench_tank rq=24.3k
vq    qstep 0  pwl(0 0 6m 0 6.003m 1 9m 1 9.003m 0)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save v(lc) v(vb) i(vloop) v(xdut.det) v(xdut.out_on) v(xdut.filt) v(xdut.repl) v(xdut.fault)
tran 0.1u 11.5m 0 0.5u uic

* off through start-up, on after Q 13, off after Q 40
meas tran i_startup_max max i(vloop) from=0.3m to=6m
meas tran i_target avg i(vloop) from=8.5m to=9m
meas tran i_end avg i(vloop) from=11.2m to=11.5m
let switch_ok = (i_startup_max lt 1.2m) and (i_target gt 1.2m) and (i_end lt 1.2m)

* latency in tank cycles of 20.05 kHz
meas tran t_on when i(vloop)=1.2m rise=1 td=6m
meas tran t_off when i(vloop)=1.2m fall=1 td=9m
let on_cycles = (t_on - 6m) * 20.05k
let off_cycles = (t_off - 9m) * 20.05k
print switch_ok on_cycles off_cycles

* highest FAULT level once VB is up, so that a false flag shows
let fault_max_v = 1e30
meas tran fault_max_v max v(xdut.fault) from=1m to=11.5m
if fault_max_v lt 1e29
  print fault_max_v
end
.endc

.end
