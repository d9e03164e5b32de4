bunip channel waveforms: start from rest, Q 13 at 6 ms, Q 40 at 9 ms
* ============================================================================
* channel_wave.sp           whole channel waveforms for the datasheet
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bunip.spice
.include ../ctrl_cosim.spice
.include ../fixture.spice
.param vdd=1.8
* reltol 1e-3, as in the channel bench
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
set wr_singlescale
set wr_vecnames
save v(lc) v(vb) i(vloop) v(xdut.filt) v(xdut.repl)
tran 0.1u 11.5m 0 0.5u uic

* tank, filtered level and threshold against VB, loop current
let tank = v(lc) - v(vb)
let level = v(xdut.filt) - v(vb)
let threshold = v(xdut.repl) - v(vb)
let loop_current = i(vloop)
wrdata channel_wave.txt tank level threshold loop_current
.endc

.end
