* ============================================================================
* fixture.spice             bench coil, target and pad parts
* ============================================================================

* bench tank
* The target is a conductance rq switched in by QSTEP (0 to 1 V), so its edge
* is as smooth as the control's. Q 13 is 24.3 kohm, Q 3 is 4.09 kohm.
.subckt bench_tank LC FB VB QSTEP rq=24.3k
lcoil LC VB 10m
c1    LC FB 12.6n
c2    FB VB 12.6n
rp    LC VB 50.4k
bq    LC VB i = v(QSTEP) * v(LC, VB) / rq
cp_lc LC 0 5p
cp_fb FB 0 5p
cp_vb VB 0 5p
.ends bench_tank
