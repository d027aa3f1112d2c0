conveyor offsets and z currents at the ends and the handover of the input range

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt, no differential
vshunt common 0 dc 0.9
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* the z currents are read across r1 at its nominal 10 kohm, positive leaving z
.control
op
let high = v(vdd) - 0.2
set high_value = "$&high"
setplot const
compose common_modes values 0.2 0.7 $high_value
set labels = ( low handover high )
let k = 0
foreach label $labels
  let cm = common_modes[k]
  alter vshunt dc = cm
  op
  let offset_p = 1000 * (v(xdut.xp) - v(xdut.yp))
  let offset_n = 1000 * (v(xdut.xn) - v(xdut.yn))
  let current_p = 1e6 * (v(xdut.zp) - v(vref)) / 10k
  let current_n = 1e6 * (v(xdut.zn) - v(vref)) / 10k
  let output = 1000 * (v(out) - v(vref_source))
  echo "offset_p_{$label}_mv = $&offset_p"
  echo "offset_n_{$label}_mv = $&offset_n"
  echo "z_current_p_{$label}_ua = $&current_p"
  echo "z_current_n_{$label}_ua = $&current_n"
  echo "out_{$label}_mv = $&output"
  setplot const
  let k = k + 1
end
.endc

.end
