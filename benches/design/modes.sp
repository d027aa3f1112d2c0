every mode of the macro in turn at 0.9 V, with out and the core supply current

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt at half scale, so out sits away from vref in normal mode
vshunt common 0 dc 0.9
vdiff inp_source common dc 0.00875

* the core has its own supply meter, so the kit inverters stay out of its current
vcore vdd vdd_core 0
xdut vdd_core 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.option method=gear

* each mode lasts 4 us, the enables change through the kit inverters of the
* harness with 1 ns edges: normal, shorted, inject +, inject -, x_p on atb,
* x_n on atb (both with the normal switch on), power-down for 8 us, then
* normal again after the wake-up
.control
op
let s = v(vdd)
alter @vnormal_in[pwl] = [ 0 0 4u 0 4.001u $&s 16u $&s 16.001u 0 24u 0 24.001u $&s 32u $&s 32.001u 0 ]
alter @vshort_in[pwl] = [ 0 $&s 4u $&s 4.001u 0 8u 0 8.001u $&s ]
alter @vinjp_in[pwl] = [ 0 $&s 8u $&s 8.001u 0 12u 0 12.001u $&s ]
alter @vinjn_in[pwl] = [ 0 $&s 12u $&s 12.001u 0 16u 0 16.001u $&s ]
alter @vatbp_in[pwl] = [ 0 $&s 16u $&s 16.001u 0 20u 0 20.001u $&s ]
alter @vatbn_in[pwl] = [ 0 $&s 20u $&s 20.001u 0 24u 0 24.001u $&s ]
alter @vpd_in[pwl] = [ 0 $&s 24u $&s 24.001u 0 32u 0 32.001u $&s ]
tran 2n 44u 0 10n

* out and the core current over the last microsecond of each mode
meas tran out_normal avg v(out) from = 3u to = 4u
meas tran out_short avg v(out) from = 7u to = 8u
meas tran out_inject_pos avg v(out) from = 11u to = 12u
meas tran out_inject_neg avg v(out) from = 15u to = 16u
meas tran out_atb_p avg v(out) from = 19u to = 20u
meas tran out_atb_n avg v(out) from = 23u to = 24u
meas tran out_powerdown avg v(out) from = 31u to = 32u
meas tran out_wake avg v(out) from = 43u to = 44u
meas tran atb_p avg v(atb) from = 19u to = 20u
meas tran atb_n avg v(atb) from = 23u to = 24u
meas tran idd_normal avg i(vcore) from = 3u to = 4u
meas tran idd_short avg i(vcore) from = 7u to = 8u
meas tran idd_inject_pos avg i(vcore) from = 11u to = 12u
meas tran idd_inject_neg avg i(vcore) from = 15u to = 16u
meas tran idd_atb_p avg i(vcore) from = 19u to = 20u
meas tran idd_atb_n avg i(vcore) from = 23u to = 24u
meas tran idd_powerdown avg i(vcore) from = 31u to = 32u
meas tran idd_wake avg i(vcore) from = 43u to = 44u
meas tran out_wake_peak max v(out) from = 32u to = 44u
meas tran out_wake_low min v(out) from = 32u to = 44u
wrdata modes.txt v(out) i(vcore) v(atb)
.endc

.end
