dc gain at every 20 mV of common mode, full scale

.include spice/indrailsense_core.spice

* supply, reference and bench common mode
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
vcommon vcm_source 0 {vref}
rcommon vcm_source vcm 1k

* shunt through its source impedance, inn mirrors inp about the common mode
vshunt common 0 dc 0.9
vdiff inp_source common dc 0.0175
einn inn_source common inp_source common -1
rinp inp_source inp 50
rinn inn_source inn 50

* normal mode, set by kit inverters
vpd_in pd_in 0 {vdd}
vnormal_in normal_in 0 0
vshort_in short_in 0 {vdd}
vinjp_in injp_in 0 {vdd}
vinjn_in injn_in 0 {vdd}
vatbp_in atbp_in 0 {vdd}
vatbn_in atbn_in 0 {vdd}
xdrvpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xdrvnormal normal_in 0 0 vdd vdd en_normal sky130_fd_sc_hd__inv_1
xdrvshort short_in 0 0 vdd vdd en_short sky130_fd_sc_hd__inv_1
xdrvinjp injp_in 0 0 vdd vdd en_inj_pos sky130_fd_sc_hd__inv_1
xdrvinjn injn_in 0 0 vdd vdd en_inj_neg sky130_fd_sc_hd__inv_1
xdrvatbp atbp_in 0 0 vdd vdd en_atb_p sky130_fd_sc_hd__inv_1
xdrvatbn atbn_in 0 0 vdd vdd en_atb_n sky130_fd_sc_hd__inv_1

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* adc sampling load and tester bus
cout out 0 2p
catb atb 0 10p
ratb atb 0 1meg

.control
op
let top = v(vdd) - 0.2 + 0.001
dc vshunt 0.2 $&top 0.02 vdiff -0.0175 0.0175 0.035
let output = v(out)
let points = length(output) / 2
let k = 0
while k lt points
  let gain = (output[k + points] - output[k]) / 0.07
  print gain
  let k = k + 1
end
.endc

.end
