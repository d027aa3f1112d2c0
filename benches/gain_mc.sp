dc gain at every 0.1 V of common mode, full scale, for the mismatch run

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0.0175

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
op
let top = v(vdd) - 0.2 + 0.001
dc vshunt 0.2 $&top 0.1 vdiff -0.0175 0.0175 0.035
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
