test matrix with the synthesised register: break before make at every mode change and reset

.include spice/test_matrix.spice
.include build/spice/test_control_routed.spice

vsupply vdd 0 {vdd}
.include benches/sources.spice
vshunt common 0 {vref}
vdiff inp_source common 0
vgood bgood 0 {vdd}

* tester pins through two kit inverters each
.include benches/matrix_writes.spice
xreset1 reset_in 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1
xreset2 reset_b 0 0 vdd vdd reset_n sky130_fd_sc_hd__inv_1
xsclk1 sclk_in 0 0 vdd vdd sclk_b sky130_fd_sc_hd__inv_1
xsclk2 sclk_b 0 0 vdd vdd sclk sky130_fd_sc_hd__inv_1
xsdi1 sdi_in 0 0 vdd vdd sdi_b sky130_fd_sc_hd__inv_1
xsdi2 sdi_b 0 0 vdd vdd sdi sky130_fd_sc_hd__inv_1
xload1 load_in 0 0 vdd vdd load_b sky130_fd_sc_hd__inv_1
xload2 load_b 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

xcontrol vdd 0 sclk sdi load reset_n sdo pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_control
xmatrix vdd 0 inp inn vcm vref yp yn xp xn atb out bgood
+ en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_matrix

* control wires across the macro, as in the top level
cwnormal en_normal 0 10f
cwshort en_short 0 10f
cwinjp en_inj_pos 0 10f
cwinjn en_inj_neg 0 10f
cwatbp en_atb_p 0 10f
cwatbn en_atb_n 0 10f

* conveyor inputs, x nodes held by the conveyors, adc and tester loads
cyp yp 0 0.5p
cyn yn 0 0.5p
vxp xp_source 0 0.95
rxp xp_source xp 100
vxn xn_source 0 0.85
rxn xn_source xn 100
cout out 0 2p
catb atb 0 10p
ratb atb 0 1meg
csdo sdo 0 5f

.option method=gear trtol=1

.control
save v(xmatrix.normal_n) v(xmatrix.normal_p) v(xmatrix.short_n) v(xmatrix.short_p)
+ v(xmatrix.inj_pos_n) v(xmatrix.inj_pos_p) v(xmatrix.inj_neg_n) v(xmatrix.inj_neg_p)
+ v(xmatrix.atb_p_n) v(xmatrix.atb_p_p) v(xmatrix.atb_n_n) v(xmatrix.atb_n_p) v(vdd)
tran 0.2n 9.5u 0 1n
wrdata matrix_gates.txt v(vdd) v(xmatrix.normal_n) v(xmatrix.normal_p) v(xmatrix.short_n) v(xmatrix.short_p)
+ v(xmatrix.inj_pos_n) v(xmatrix.inj_pos_p) v(xmatrix.inj_neg_n) v(xmatrix.inj_neg_p)
+ v(xmatrix.atb_p_n) v(xmatrix.atb_p_p) v(xmatrix.atb_n_n) v(xmatrix.atb_n_p)
.endc

.end
