atb reading of each x node with the switch and series resistance

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* the reading is v_x * 1 Mohm / (1 Mohm + r_on + r_series), at both ends of the
* common-mode range and in the middle, with x_p and then x_n on the bus
.control
op
let supply = v(vdd)
let upper = supply - 0.2
setplot const

foreach side p n
  strcmp other $side p
  if $other = 0
    alter vatbp_in dc = 0
    alter vatbn_in dc = $&op1.supply
  else
    alter vatbp_in dc = $&op1.supply
    alter vatbn_in dc = 0
  end
  foreach level 0 1 2
    if $level = 0
      let cm = 0.2
    end
    if $level = 1
      let cm = 0.9
    end
    if $level = 2
      let cm = op1.upper
    end
    alter vshunt dc = $&cm
    op
    let bus_current = v(atb) / 1e6
    let x_v = v(xdut.x{$side})
    let atb_v = v(atb)
    let reading_error_pct = 100 * (v(atb) / v(xdut.x{$side}) - 1)
    let switch_kohm = (v(xdut.x{$side}) - v(xdut.xmatrix.bus)) / bus_current / 1000
    let path_kohm = (v(xdut.x{$side}) - v(atb)) / bus_current / 1000
    let cm_v = cm
    echo "point: x_$side on atb, common mode $&cm_v V"
    print x_v atb_v reading_error_pct switch_kohm path_kohm
    setplot const
  end
end
.endc

.end
