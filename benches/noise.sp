input-referred noise from 1 kHz to 5 MHz, estimated from .noise

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0 ac 1

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
noise v(out) vdiff dec 50 1k 5meg
setplot noise2

* vdiff is half of the differential input
let vn_uv = 2e6 * inoise_total
print vn_uv
.endc

.end
