bunip idd: whole channel at Q 40, core supply current
* ============================================================================
* idd.sp                    core supply current at Q 40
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

* coil and loop
xtank lc fb vb 0 bench_tank
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vdd)
tran 0.1u 4m 0 0.5u uic

* VDD alone, IREF included; VDDO feeds the output branch and its reference
meas tran idd avg i(vdd) from=3m to=4m
let idd_ua = -1e6 * idd
print idd_ua
.endc

.end
