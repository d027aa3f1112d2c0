supply, reference and output in power-down after normal mode

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt at full scale, so out sits away from vss before power-down
vshunt common 0 dc 0.9
vdiff inp_source common dc 0.0175

* the register drops the input enable with power-down, as the bench does here

* the core has its own supply meter, so the kit inverters stay out of its current
vcore vdd vdd_core 0
xdut vdd_core 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.option method=gear

.control
op
let supply = v(vdd)
alter @vpd_in[pwl] = [ 0 $&supply 2u $&supply 2.001u 0 ]
alter @vnormal_in[pwl] = [ 0 0 2u 0 2.001u $&supply ]
tran 2n 30u 0 20n

meas tran core_normal avg i(vcore) from = 1.5u to = 1.95u
meas tran core_off avg i(vcore) from = 25u to = 30u
meas tran out_off avg v(out) from = 25u to = 30u
meas tran reference_off avg i(vreference) from = 25u to = 30u
let idd_normal_ma = 1000 * core_normal
let idd_pd_ua = 1e6 * core_off
let out_pd_mv = 1000 * out_off
let iref_pd_ua = -1e6 * reference_off
print idd_normal_ma
print idd_pd_ua
print out_pd_mv
print iref_pd_ua
.endc

.end
