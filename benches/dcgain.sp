dc gain at every 20 mV of common mode, full scale

.include spice/indrailsense_core.spice
.include benches/harness.spice

* common mode ramps at 10 mV/us from 0.2 V to vdd - 0.2 V after 5 us at the bottom
* a dc sweep restarts every point from gmin stepping, so the ramp is about ten
* times faster. at 10 mV/us the loops lag by microvolts, so every sample is static.
vshunt common 0 pwl(0 0.2 5u 0.2 {5u + (vdd - 0.4) * 100u} {vdd - 0.2})
vdiff inp_source common dc -0.0175

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
op
let supply = v(vdd)
let ramp_end = 5e-6 + (supply - 0.4) * 100e-6 + 1e-6
let points = floor((supply - 0.4) / 0.02 + 0.5) + 1
setplot const
let low = vector(op1.points)
let high = vector(op1.points)
tran 0.5u $&op1.ramp_end 0 0.5u
wrdata dcgain_low.txt v(out) v(common)
let k = 0
while k lt op1.points
  let moment = 5e-6 + k * 2e-6
  meas tran level find v(out) at = $&moment
  let const.low[k] = level
  let k = k + 1
end
alter vdiff dc = 0.0175
tran 0.5u $&op1.ramp_end 0 0.5u
wrdata dcgain_high.txt v(out) v(common)
let k = 0
while k lt op1.points
  let moment = 5e-6 + k * 2e-6
  meas tran level find v(out) at = $&moment
  let const.high[k] = level
  let k = k + 1
end
setplot const
let k = 0
while k lt op1.points
  let gain = (high[k] - low[k]) / 0.07
  print gain
  let k = k + 1
end
.endc

.end
