* supply, then the reference, the bench common mode and the shunt's source impedance
vsupply vdd 0 {vdd}
.include benches/sources.spice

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

* adc sampling load and tester bus
cout out 0 2p
catb atb 0 10p
ratb atb 0 1meg
