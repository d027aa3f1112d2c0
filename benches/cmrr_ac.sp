small-signal cmrr at 0.9 V and 1 kHz, for the mismatch run

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9 ac 0
vdiff inp_source common dc 0 ac 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
alter vshunt acmag = 1
ac lin 1 1k 1k
let common_gain = v(out)
alter vshunt acmag = 0
alter vdiff acmag = 0.5
ac lin 1 1k 1k
let cmrr_db = db(v(out) / ac1.common_gain)
print cmrr_db
.endc

.end
