full-scale steps at 0.35 V and 1.4 V common mode

.include spice/indrailsense_core.spice
.include benches/harness.spice

* -35 mV to +35 mV and back, each level held 3 us so a slow tail shows
vshunt common 0 dc 0.35
vdiff inp_source common pwl(0 -17.5m 2u -17.5m 2.001u 17.5m 5u 17.5m 5.001u -17.5m)

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.option method=gear

.control
save v(out) v(inp_source) v(inn_source)
tran 0.5n 8u 0 2n
let differential = v(inp_source) - v(inn_source)
wrdata fullscale_low.txt v(out) differential
destroy all
alter vshunt dc = 1.4
tran 0.5n 8u 0 2n
let differential = v(inp_source) - v(inn_source)
wrdata fullscale_high.txt v(out) differential
.endc

.end
