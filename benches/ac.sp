bandwidth at every 0.1 V of common mode, with OUT near 0.2 V, VREF and 1.6 V

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0 ac 0.5

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* a copy of r4 and c4 alone, so each corner prints its own r4 c4 pole beside
* the bandwidth
irc 0 rc0 dc 0 ac 1
xrc0 rc0 rc1 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc1 rc1 rc2 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc2 rc2 rc3 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc3 rc3 rc4 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc4 rc4 rc5 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc5 rc5 rc6 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc6 rc6 rc7 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc7 rc7 rc8 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc8 rc8 rc9 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc9 rc9 rc10 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc10 rc10 rc11 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc11 rc11 rc12 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc12 rc12 rc13 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc13 rc13 rc14 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc14 rc14 rc15 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc15 rc15 rc16 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc16 rc16 rc17 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc17 rc17 rc18 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc18 rc18 rc19 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xrc19 rc19 0 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xc4 rc0 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

.control
op
let supply = v(vdd)
setplot const
let steps = floor((op1.supply - 0.4) / 0.1 + 0.5)

ac dec 40 100k 1g
let impedance = mag(v(rc0))
let target = impedance[0] / sqrt(2)
meas ac pole when impedance = $&target fall = 1
let rc_pole_mhz = pole / 1e6
print rc_pole_mhz
destroy all
setplot const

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
