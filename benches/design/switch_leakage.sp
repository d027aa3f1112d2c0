off leakage of the normal input switch into inp, shorted mode and power-down

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* vdiff carries exactly the inp pin current, since rinp is its only load.
* positive figures flow into the pin.
.control
op
let supply = v(vdd)
let upper = supply - 0.2
setplot const

foreach mode short powerdown
  strcmp other $mode short
  if $other = 0
    alter vnormal_in dc = $&op1.supply
    alter vshort_in dc = 0
    alter vpd_in dc = $&op1.supply
  else
    alter vnormal_in dc = $&op1.supply
    alter vshort_in dc = $&op1.supply
    alter vpd_in dc = 0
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
    let cm_v = cm
    let yp_v = v(xdut.yp)
    let leakage_na = -1e9 * i(vdiff)
    echo "point: $mode, inp at $&cm_v V"
    print yp_v leakage_na
    setplot const
  end
end
.endc

.end
