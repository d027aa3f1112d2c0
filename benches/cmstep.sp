common-mode steps and a core-rail droop with a load step at 0.9 V

.include spice/indrailsense_core.spice
.include benches/harness.spice

* common mode: -100 mV and back, then the droop at 8 us
vshunt common 0 pwl(0 0.9 0.5u 0.9 0.51u 0.8 2u 0.8 2.01u 0.9 8u 0.9 8.01u 0.8)

* differential 17.5 mV, down to 7.5 mV and back up alone at 5 us, then up with the droop
vdiff inp_source common pwl(0 8.75m 3.5u 8.75m 3.51u 3.75m 5u 3.75m 5.01u 8.75m 6.5u 8.75m 6.51u 3.75m
+ 8u 3.75m 8.01u 8.75m)

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.option method=gear

.control
tran 0.5n 9.5u 0 2n
let differential = v(inp_source) - v(inn_source)
wrdata cmstep.txt v(out) v(common) differential v(vref_source)
.endc

.end
