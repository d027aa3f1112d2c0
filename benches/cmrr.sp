dc common-mode rejection over the input range

.include spice/indrailsense_core.spice
.include benches/harness.spice

* gain at 0.9 V, then the common mode ramps at 10 mV/us from 0.2 V to
* vdd - 0.2 V after 5 us at the bottom. a dc sweep restarts every point from
* gmin stepping, so the ramp is several times faster, and at 10 mV/us the
* loops lag by microvolts, so the spread is static.
vshunt shunt_base 0 dc 0.9
vramp common shunt_base pwl(0 0 5u 0 {5u + (vdd - 0.4) * 100u} {vdd - 0.4})
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
op
let supply = v(vdd)
let ramp_end = 5e-6 + (supply - 0.4) * 100e-6
alter vdiff dc = -0.0175
op
let low = v(out)
alter vdiff dc = 0.0175
op
let gain = (v(out) - op2.low) / 0.07
alter vdiff dc = 0
alter vshunt dc = 0.2
tran 0.5u $&op1.ramp_end 0 0.5u
meas tran highest max v(out) from = 5u to = $&op1.ramp_end
meas tran lowest min v(out) from = 5u to = $&op1.ramp_end
let cmrr_db = 20 * log10(op3.gain * (op1.supply - 0.4) / (highest - lowest))
print cmrr_db
.endc

.end
