common-mode gain and cmrr against frequency at 0.9 V

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9 ac 0
vdiff inp_source common dc 0 ac 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
alter vshunt acmag = 1
ac dec 20 1k 10meg
let common_gain = v(out)
alter vshunt acmag = 0
alter vdiff acmag = 0.5
ac dec 20 1k 10meg
let cm_gain = db(ac1.common_gain)
let rejection = db(v(out) / ac1.common_gain)
wrdata cmrr_frequency.txt cm_gain rejection

foreach frequency 1e3 2e3 5e3 1e4 2e4 5e4 1e5 2e5 5e5 1e6 2e6 5e6
  meas ac cm_point find cm_gain at = $frequency
  meas ac rejection_point find rejection at = $frequency
  let frequency_khz = $frequency / 1000
  echo "frequency_khz = $&frequency_khz"
  echo "cm_gain_db = $&cm_point"
  echo "cmrr_db = $&rejection_point"
end
.endc

.end
