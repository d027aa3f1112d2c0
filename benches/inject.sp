gain from the injected divider step against the normal-mode gain

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc {vref*89/90}
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
dc vdiff -0.01 0.01 0.02
let gain_normal = (v(out)[1] - v(out)[0]) / 0.04
let step = v(vref_source)[0] / 45
let supply = v(vdd)[0]
set supply_value = "$&supply"
alter vdiff dc = 0
alter vnormal_in dc = $supply_value
alter vinjp_in dc = 0
op
let out_pos = v(out)
alter vinjp_in dc = $supply_value
alter vinjn_in dc = 0
op
let gain_inject = (op1.out_pos - v(out)) / (2 * dc1.step)
let gain_error_pct = 100 * (gain_inject / dc1.gain_normal - 1)
print gain_error_pct
.endc

.end
