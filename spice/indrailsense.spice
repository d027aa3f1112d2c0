* macro top: analog core and the test register as routed by the OpenROAD flow

.include indrailsense_core.spice
.include build/spice/test_control_routed.spice

.subckt indrailsense vdd vss inp inn vref vcm out atb sclk sdi load reset_n sdo

xcore vdd vss inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core
xcontrol vdd vss sclk sdi load reset_n sdo pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_control

* wire loads of the control nets crossing the macro
cwpd pd vss 10f
cwnormal en_normal vss 10f
cwshort en_short vss 10f
cwinjp en_inj_pos vss 10f
cwinjn en_inj_neg vss 10f
cwatbp en_atb_p vss 10f
cwatbn en_atb_n vss 10f

.ends
