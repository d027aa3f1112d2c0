input-referred noise density at 0.9 V, estimated from .noise

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0 ac 1

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* vdiff is half of the differential input, so every figure is doubled
.control
noise v(out) vdiff dec 50 1k 5meg
setplot noise1
let density = 2e9 * inoise_spectrum
foreach index 0 50 100 150
  let frequency_khz = frequency[$index] / 1000
  let density_nv = density[$index]
  echo "frequency_khz = $&frequency_khz"
  echo "density_nv = $&density_nv"
end
setplot noise2
let vn_uv = 2e6 * inoise_total
print vn_uv
.endc

.end
