bunip lev_loss: level reference lost while running, with and without a target
* ============================================================================
* lev_loss.sp               LEV opened after blanking, safe output
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip.spice
.include ctrl_cosim.spice
.include fixture.spice
.param vdd=1.8
* The whole channel runs at reltol 1e-3, as in the channel bench.
* Its maximum step is 1 us, twice the channel bench's, because it reads
* levels and edges to within a tank cycle.
.options reltol=1e-3 rshunt=1e12 klu

* supplies and reset
vdd   vdd   0  pwl(0 0 100u {vdd})
vddo  vddo  0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u 10u)
rref  vdd   iref 10meg
vrst  rsts  0  pwl(0 0 200u 0 202u {vdd})
rrst  rsts  rst_n 1k

* LEV through 1 kohm, opened twice
* Blanking ends by 4.7 ms at the slowest clock of the crossings. LEV opens
* at 5.0 ms with no target and returns at 5.6 ms, and opens again at 7.2 ms
* with the Q 13 target present since 6.2 ms. The switch's on resistance is
* the source's 1 kohm.
vlev  levs  vb pwl(0 0 100u 0.3)
vlink link  0  pwl(0 1 5m 1 5.000001m 0 5.6m 0 5.600001m 1 7.2m 1 7.200001m 0)
slev  levs  lev link 0 lev_switch
.model lev_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)

* coil, Q 13 target and loop
xtank lc fb vb qstep bench_tank
vq    qstep 0 pwl(0 0 6.2m 0 6.203m 1)
vloop 0 loop -1.0
rloop loop out 10

xdut vdd vddo 0 iref lev vb lc fb rst_n out bunip

.control
set num_threads=1
save i(vloop) v(xdut.refok)
tran 0.1u 7.8m 0 1u uic

* no target: off before the loss, on after it, off once LEV returns
* A failed measure leaves its sentinel.
let tend = time[length(time) - 1]
let i_before = 1
let t_on = 1
let t_off = 1
let t_flag = 1
let i_target = 0
let i_lost = 0
meas tran i_before max i(vloop) from=4.8m to=5m
meas tran t_flag when v(xdut.refok)=0.9 fall=1 td=5m
meas tran t_on when i(vloop)=1.2m rise=1 td=5m
meas tran t_off when i(vloop)=1.2m fall=1 td=5.6m

* target present: on before the loss and held on after it
meas tran i_target avg i(vloop) from=7m to=7.2m
meas tran i_lost min i(vloop) from=7.2m to=7.8m
if tend lt 7.7999m
  echo "lev_loss: the run did not reach 7.8 ms, no figures"
else
  let none_safe = (i_before lt 1.2m) and (t_on gt 5m) and (t_on lt 5.6m) and (t_off gt 5.6m) and (t_off lt 6.2m)
  let target_safe = (i_target gt 1.2m) and (i_lost gt 1.2m)
  let lev_loss_safe = none_safe and target_safe
  print none_safe target_safe lev_loss_safe
  if none_safe
    let lev_loss_on_us = 1e6 * (t_on - 5m)
    let lev_flag_us = 1e6 * (t_flag - 5m)
    print lev_loss_on_us lev_flag_us
  end
end
.endc

.end
