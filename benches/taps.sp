bunip taps: trim code sweep of the tap divider
* ============================================================================
* taps.sp                   trim steps, range and switch share
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bunip_taps.spice
.param vdd=1.8
.options reltol=1e-4 rshunt=1e12 klu

* supplies, VB as the bias block holds it, LEV 300 mV over it
vdd  vdd  0    {vdd}
vvb  vb   0    0.97
vlev lev  vb   0.3
vdet det  0    0

* trim bits, set by the control block as 0 or 1 and driven at VDD
vc0  c0   0    0
bt0  t0   0    v = v(vdd) * v(c0)
vc1  c1   0    0
bt1  t1   0    v = v(vdd) * v(c1)
vc2  c2   0    0
bt2  t2   0    v = v(vdd) * v(c2)
vc3  c3   0    0
bt3  t3   0    v = v(vdd) * v(c3)
vc4  c4   0    0
bt4  t4   0    v = v(vdd) * v(c4)
vc5  c5   0    0
bt5  t5   0    v = v(vdd) * v(c5)

xdut vdd 0 lev vb det tap t0 t1 t2 t3 t4 t5 bunip_taps

.control
set num_threads=1

* each code's trip and release taps over VB
let codes = 64
let trip = vector(codes)
let release = vector(codes)
let code = 0
while code lt codes
  let rest = code
  let weight = 32
  let bit = 5
  while bit ge 0
    let level = 0
    if rest ge weight
      let level = 1
      let rest = rest - weight
    end
    alter vc{$&bit} dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  op
  let trip[code] = v(xdut.trip) - v(vb)
  let release[code] = v(xdut.rel) - v(vb)
  destroy op1
  let code = code + 1
end

* steps and range against the reset code 38
* The divider's resistance is 1 / trip up to a scale, and it falls by one
* trim unit from code 1 to code 2, where one bypass is on in each. Against
* code 0, where every bypass is off, code 2^k then gives bypass k's share
* of the divider in units.
let step = vector(codes - 1)
let resistance = 1 / trip
let unit = resistance[1] - resistance[2]
let hysteresis = release / trip
let k = 0
while k lt codes - 1
  let step[k] = 100 * (trip[k + 1] / trip[k] - 1)
  let k = k + 1
end
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let range_low_pct = 100 * (trip[0] / trip[38] - 1)
let range_high_pct = 100 * (trip[63] / trip[38] - 1)
let switch_one_max = 0
let one = 1
while one le 32
  let share = (resistance[one] - resistance[0]) / unit + one
  if share gt switch_one_max
    let switch_one_max = share
  end
  let one = one * 2
end
let switch_units_max = (resistance[63] - resistance[0]) / unit + 63
let hysteresis_spread_pct = 100 * (vecmax(hysteresis) / vecmin(hysteresis) - 1)
let trip_reset_ratio = trip[38] / 0.3
let release_reset_ratio = release[38] / 0.3
print step_min_pct step_max_pct range_low_pct range_high_pct
print switch_one_max switch_units_max hysteresis_spread_pct trip_reset_ratio release_reset_ratio
.endc

.end
