dc common-mode rejection over the input range

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
op
let supply = v(vdd)
dc vdiff -0.0175 0.0175 0.035
let gain = (v(out)[1] - v(out)[0]) / 0.07
alter vdiff dc = 0
let top = op1.supply - 0.2 + 0.001
dc vshunt 0.2 $&top 0.02
let spread = vecmax(v(out)) - vecmin(v(out))
let cmrr_db = 20 * log10(dc1.gain * (op1.supply - 0.4) / spread)
print cmrr_db
.endc

.end
