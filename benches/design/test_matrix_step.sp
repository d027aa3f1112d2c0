inject divider step against vref/45 with its foot switch on

.include spice/test_matrix.spice

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vinp inp 0 {vref}
vinn inn 0 {vref}
vcommon vcm 0 {vref}
vgood bgood 0 {vdd}

* positive step selected by a kit inverter, every other switch open
vinject_in inject_in 0 0
xinject inject_in 0 0 vdd vdd en_inj_pos sky130_fd_sc_hd__inv_1
xdut vdd 0 inp inn vcm vref yp yn xp xn atb out bgood 0 0 en_inj_pos 0 0 0 test_matrix

* conveyor inputs and the test bus load
cyp yp 0 0.5p
cyn yn 0 0.5p
catb atb 0 10p
ratb atb 0 1meg

.control
op
let step_error_pct = 100 * (45 * (v(vref) - v(xdut.tap1)) / v(vref) - 1)
let divider_current_ua = -1e6 * i(vreference)
let foot_mv = 1000 * v(xdut.divider_foot)
print step_error_pct divider_current_ua foot_mv
.endc

.end
