input offset and shorted-input readback at 0.9 V

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
dc vdiff -0.0175 0.0175 0.0175
let gain = (v(out)[2] - v(out)[0]) / 0.07
let reference = v(vref_source)[1]
let supply = v(vdd)[1]
set supply_value = "$&supply"
let vos_mv = 1000 * (v(out)[1] - reference) / gain

* tester readback with atb off
* the offset is divided by the gain of the injected steps, as the tester reads it
alter vdiff dc = 0
alter vnormal_in dc = $supply_value
alter vshort_in dc = 0
op
let out_short = v(out)
alter vshort_in dc = $supply_value
alter vinjp_in dc = 0
op
let out_positive = v(out)
alter vinjp_in dc = $supply_value
alter vinjn_in dc = 0
op
let gain_inject = (op2.out_positive - v(out)) / (2 * dc1.reference / 45)
let readback_mv = 1000 * (op1.out_short - dc1.reference) / gain_inject
let readback_error_mv = readback_mv - dc1.vos_mv
let vos_mv = dc1.vos_mv
print vos_mv
print readback_error_mv
.endc

.end
