bunip rp: switching resistance of the tank on a slow Rp ramp
* ============================================================================
* rp.sp                     switching Rp on and off, DET latencies
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_bias.spice
.include ../spice/bunip_osc.spice
.include ../spice/bunip_rect.spice
.include ../spice/bunip_taps.spice
.include ../spice/bunip_filter.spice
.include ../spice/bunip_comp.spice
.include ../spice/bunip_guard.spice
.include ../spice/bunip_refmon.spice
.include fixture.spice
.param vdd=1.8
* The oscillator and the signal path run at reltol 1e-3, as the channel
* benches do. The ramp moves Rp by 1.2% a ms, so the switching point is
* read to about 0.1%, well inside the trim step.
.options reltol=1e-3 rshunt=1e12 klu

* bench settings
* The ramps are centred on the switching Rp that the reset code gave at tt
* (33.1 and 40.2 kohm), scaled by the trim law and by IREF and LEV, and run
* 3% either side of it.
.param trim_code=38
.param iref_scale=1
.param lev_scale=1
.param ramp=5m
.param trip_only=0
.param trim_scale={145 / (183 - trim_code)}
.param rp_trip={33.1k * trim_scale * lev_scale / iref_scale}
.param rp_release={40.2k * trim_scale * lev_scale / iref_scale}

* sequence
* Undamped start to 1.4 ms, then Rp ramped down through trip from 2.9 ms,
* stepped below release and ramped up through it, and after 2 ms undamped
* a Q 13 step and its removal for the DET latencies. The start must take the
* tank over the release level, so the highest codes need a longer one.
.param t_start=1.4m
.param t_trip={t_start + 1.5m}
.param t_below={t_trip + ramp + 0.1m}
.param t_release={t_below + 1.4m}
.param t_rest={t_release + ramp}
.param t_step={t_rest + 2m}
.param t_back={t_step + 1m}
.param t_end={t_back + 1.5m}

* A trim search needs the trip ramp alone, and trip_only=1 stops the run
* 0.2 ms after it.
.param t_stop={t_end - trip_only * (t_end - t_trip - ramp - 0.2m)}

* target conductance as QSTEP over 1 kohm
.param g_tank={1 / 50.4k}
.param q_trip_a={1k * (1 / (1.03 * rp_trip) - g_tank)}
.param q_trip_b={1k * (1 / (0.97 * rp_trip) - g_tank)}
.param q_rel_a={1k * (1 / (0.97 * rp_release) - g_tank)}
.param q_rel_b={1k * (1 / (1.03 * rp_release) - g_tank)}
.param q_step={1k / 16.4k}

* supplies and references
vdd   vdd   0  pwl(0 0 100u {vdd})
iref  vdd   iref pwl(0 0 100u {10u * iref_scale})
rref  vdd   iref 10meg
vlev  levs  vb pwl(0 0 100u {0.3 * lev_scale})
rlev  levs  lev 1k

* trim code bits
vt0   t0    0  {vdd * (floor(trim_code) - 2 * floor(trim_code / 2))}
vt1   t1    0  {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2   t2    0  {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3   t3    0  {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4   t4    0  {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vt5   t5    0  {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}

* coil and target
xtank lc fb vb qstep bench_tank rq=1k
vq    qstep 0  pwl(0 0 {t_start} 0 {t_start + 0.1m} {q_trip_a} {t_trip} {q_trip_a} {t_trip + ramp} {q_trip_b}
+              {t_below} {q_rel_a} {t_release} {q_rel_a} {t_rest} {q_rel_b} {t_rest + 0.1m} 0
+              {t_step} 0 {t_step + 3u} {q_step} {t_back} {q_step} {t_back + 3u} 0)

* signal path of the channel, with the top level's wiring
xbias   vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xosc    vdd 0 lc fb vb det iosc ibosc bunip_osc
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xtaps   vdd 0 lev vb det tap t0 t1 t2 t3 t4 t5 bunip_taps
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl det ibcomp bunip_comp
xguard  vdd 0 lc vb ibguard fault bunip_guard
xrefmon vdd 0 lev vb ibref refok bunip_refmon
cw_lc   lc    0  100f
cw_fb   fb    0  60f
cw_vb   vb    0  150f
cw_det  det   0  70f

* times for the control block
.csparam t_trip={t_trip}
.csparam t_release={t_release}
.csparam t_step={t_step}
.csparam t_back={t_back}
.csparam t_stop={t_stop}
.csparam trip_only={trip_only}

* tank's parallel resistance in kohm, and the tank voltage
brp   rpk   0  v = 1e-3 / (v(qstep) / 1k + {g_tank})
rrp   rpk   0  1meg
btank tank  0  v = v(lc) - v(vb)
rtank tank  0  1meg

.control
set num_threads=1
save v(det) v(rpk) v(tank)
tran 0.1u $&t_stop 0 0.5u uic

* A failed measure leaves its sentinel, and then no figure is printed.
let tend = time[length(time) - 1]
let t_on = 0
meas tran det_before_trip find v(det) at=$&t_trip
meas tran t_on when v(det)=0.9 rise=1 td=$&t_trip
if (tend ge t_stop - 1u) and (det_before_trip lt 0.9) and (t_on gt t_trip)
  meas tran rp_on_kohm find v(rpk) at=$&t_on
  print rp_on_kohm
else
  echo "rp: DET did not follow the trip ramp, no figures"
  print tend det_before_trip t_on
end

if trip_only eq 0
  let t_off = 0
  let t_det_on = 0
  let t_det_off = 0
  meas tran det_before_release find v(det) at=$&t_release
  meas tran t_off when v(det)=0.9 fall=1 td=$&t_release
  meas tran t_det_on when v(det)=0.9 rise=1 td=$&t_step
  meas tran t_det_off when v(det)=0.9 fall=1 td=$&t_back
  let t_settled = t_step - 0.5m
  meas tran rest_max max v(tank) from=$&t_settled to=$&t_step
  meas tran rest_min min v(tank) from=$&t_settled to=$&t_step
  if (det_before_release gt 0.9) and (t_off gt t_release)
    meas tran rp_off_kohm find v(rpk) at=$&t_off
    let t_window = t_off - 50u
    meas tran release_max max v(tank) from=$&t_window to=$&t_off
    meas tran release_min min v(tank) from=$&t_window to=$&t_off
    let undamped_mv = 1000 * (rest_max - rest_min) / 2
    let release_mv = 1000 * (release_max - release_min) / 2
    let release_margin_pct = 100 * (undamped_mv / release_mv - 1)
    print rp_off_kohm undamped_mv release_mv release_margin_pct
  else
    echo "rp: DET did not follow the release ramp, no figures"
    print det_before_release t_off
  end

* DET latencies of the Q 13 step, in tank cycles of 20.05 kHz
* At the highest codes the release level lies close to the undamped
* amplitude, so DET may not fall within the run, and then no latency is
* printed.
  if (t_det_on gt t_step) and (t_det_off gt t_back)
    let on_cycles = (t_det_on - t_step) * 20.05k
    let off_cycles = (t_det_off - t_back) * 20.05k
    print on_cycles off_cycles
  else
    echo "rp: DET did not follow the Q 13 step, no latencies"
  end
end
.endc

.end
