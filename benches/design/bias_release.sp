bias-good release of the output clamp after power-up and after power-down

.include spice/indrailsense_core.spice

* supply ramp, then the reference, the bench common mode and the shunt's source impedance
vsupply vdd 0 pwl(0 0 1u {vdd})
.include benches/sources.spice

* shunt at -10 mV and 0.9 V
vshunt common 0 {vref}
vdiff inp_source common -5m

* power-down from 8 us to 14 us, normal switch open meanwhile
vpd_in pd_in 0 pwl(0 0 8u 0 8.001u {vdd} 14u {vdd} 14.001u 0)
xdrvpd1 pd_in 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_1
xdrvpd2 pd_b 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xdrvnormal pd 0 0 vdd vdd en_normal sky130_fd_sc_hd__inv_1
xdrvshort vdd 0 0 vdd vdd en_short sky130_fd_sc_hd__inv_1
xdrvinjp vdd 0 0 vdd vdd en_inj_pos sky130_fd_sc_hd__inv_1
xdrvinjn vdd 0 0 vdd vdd en_inj_neg sky130_fd_sc_hd__inv_1
xdrvatbp vdd 0 0 vdd vdd en_atb_p sky130_fd_sc_hd__inv_1
xdrvatbn vdd 0 0 vdd vdd en_atb_n sky130_fd_sc_hd__inv_1

* the core has its own supply meter, so the inverters stay out of its current
vcore vdd vdd_core 0
xdut vdd_core 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* adc sampling load and tester bus
cout out 0 2p
catb atb 0 10p
ratb atb 0 1meg

.option method=gear
.save v(out) v(vdd) v(xdut.bgood) i(vcore) i(vreference)

.control
tran 1n 24u 0 5n

meas tran release_up when v(xdut.bgood) = 0.8 rise = 1
meas tran release_pd when v(xdut.bgood) = 0.8 rise = 2
meas tran core_off avg i(vcore) from = 11u to = 13.9u
meas tran reference_off avg i(vreference) from = 11u to = 13.9u
meas tran out_off avg v(out) from = 11u to = 13.9u
meas tran peak_up max v(out) from = 1u to = 7.9u
meas tran peak_pd max v(out) from = 14u to = 24u
meas tran final_up find v(out) at = 7.9u
meas tran final_pd find v(out) at = 24u

* wake-up ends where out last leaves 1% of its final value
let output = v(out)
let moment = time
let points = length(moment)
let k = points - 1
while abs(output[k] - final_pd) le 0.01 * abs(final_pd)
  let k = k - 1
end
let wake_pd = moment[k]
while moment[k] gt 7.9u
  let k = k - 1
end
while abs(output[k] - final_up) le 0.01 * abs(final_up)
  let k = k - 1
end
let wake_up = moment[k]

let release_up_us = 1e6 * (release_up - 1u)
let release_pd_us = 1e6 * (release_pd - 14u)
let wake_up_us = 1e6 * (wake_up - 1u)
let wake_pd_us = 1e6 * (wake_pd - 14u)
let out_peak_v = max(peak_up, peak_pd)
let idd_pd_na = 1e9 * core_off
let iref_pd_na = -1e9 * reference_off
let out_pd_mv = 1000 * out_off
print release_up_us release_pd_us wake_up_us wake_pd_us out_peak_v idd_pd_na iref_pd_na out_pd_mv
.endc

.end
