bandwidth at every 0.1 V of common mode, with OUT near 0.2 V, VREF and 1.6 V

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

* output levels
* vdiff is half the differential input, so 17.5 mV is full scale and puts
* out near 0.2 V and 1.6 V
let levels = vector(3)
let levels[0] = 0
let levels[1] = -0.0175
let levels[2] = 0.0175
let level = 0
while level lt 3
  let vd = levels[level]
  alter vdiff dc = vd
  let k = 0
  while k le steps
    let cm = 0.2 + 0.1 * k
    alter vshunt dc = cm
    ac dec 30 100k 1g
    let response = mag(v(out))
    if level eq 0
      wrdata ac_response_{$&k}.txt response
    end
    let target = response[0] / sqrt(2)
    meas ac bandwidth when response = $&target fall = 1
    let bw_mhz = bandwidth / 1e6
    print bw_mhz
    destroy all
    setplot const
    let k = k + 1
  end
  let level = level + 1
end
.endc

.end
