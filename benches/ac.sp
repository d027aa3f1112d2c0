bandwidth at every 0.1 V of common mode

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0 ac 0.5

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
op
let supply = v(vdd)
setplot const
let steps = floor((op1.supply - 0.4) / 0.1 + 0.5)
let k = 0
while k le steps
  let cm = 0.2 + 0.1 * k
  alter vshunt dc = cm
  ac dec 40 10k 1g
  let response = mag(v(out))
  wrdata ac_response_{$&k}.txt response
  let target = response[0] / sqrt(2)
  meas ac bandwidth when response = $&target fall = 1
  let bw_mhz = bandwidth / 1e6
  print bw_mhz
  destroy all
  setplot const
  let k = k + 1
end
.endc

.end
