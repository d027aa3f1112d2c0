headroom of every block at both ends of the common-mode range and of the output swing

.include spice/indrailsense_core.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9
vdiff inp_source common dc 0

xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

* every device that must stay saturated prints vds - vdsat in mV at each point,
* and each block prints its least margin with the device that sets it. class
* inner devices must keep 50 mV at both slow corners. class rail devices (the
* output pmos at out = 1.6 V, the sink at out = 0.2 V) are judged by the ac
* bench at those output levels, so their margins are printed apart. the
* conveyor's output cascodes xmopc and xmonc are left out, because each runs in
* triode near its rail by design. device parameters need the schematic (signoff
* sim --schematic).
.control
op
let supply = v(vdd)
let upper = supply - 0.2
setplot const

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
  foreach differential -0.0175 0.0175
    alter vshunt dc = $&cm
    alter vdiff dc = $differential
    op
    let cm_v = cm
    let vdiff_mv = 2000 * $differential
    echo "point: common mode $&cm_v V, differential $&vdiff_mv mV"

    * conveyors
    foreach side p n
      let least = 10
      set worst = none
      foreach device xmop xmzp xmzpc xmp3 xmp4 xmp5 xmp6 xmpt xmpr
        let drop = abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__pfet_01v8[vds])
        let saturation = abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
        let current_ua = 1e6 * abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__pfet_01v8[id])
        let margin = drop - saturation
        echo "device conveyor_$side $device vds $&drop vdsat $&saturation id_ua $&current_ua"
        if margin lt least
          let least = margin
          set worst = $device
        end
      end
      foreach device xmon xmzn xmznc xmn3 xmn4 xmn5 xmn6 xmfs xmsm xmnt xmms
        let drop = abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__nfet_01v8[vds])
        let saturation = abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        let current_ua = 1e6 * abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__nfet_01v8[id])
        let margin = drop - saturation
        echo "device conveyor_$side $device vds $&drop vdsat $&saturation id_ua $&current_ua"
        if margin lt least
          let least = margin
          set worst = $device
        end
      end
      foreach device xmc
        let drop = abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds])
        let saturation = abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        let current_ua = 1e6 * abs(@m.xdut.xinput.xconv{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[id])
        let margin = drop - saturation
        echo "device conveyor_$side $device vds $&drop vdsat $&saturation id_ua $&current_ua"
        if margin lt least
          let least = margin
          set worst = $device
        end
      end
      let least_mv = 1000 * least
      let sum_v = v(xdut.xinput.xconv{$side}.sum)
      let x_v = v(xdut.x{$side})
      echo "conveyor_{$side}_margin_mv = $&least_mv"
      echo "conveyor_{$side}_device $worst"
      echo "conveyor_{$side}_sum_v = $&sum_v"
      echo "conveyor_{$side}_x_v = $&x_v"
    end

    * ddcc, every device away from the rails
    let least = 10
    set worst = none
    foreach device xmbp1 xmbp3 xmbp4 xmfa xmfb xmca xmcb xmpx xmpcx xmpz xmpcz
      let drop = abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__pfet_01v8[vds])
      let saturation = abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__pfet_01v8[id])
      let margin = drop - saturation
      echo "device ddcc $device class inner vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    foreach device xmbn2 xmbn5 xmbn6 xmta xmtb xmna xmnb xmma xmmb xmncx xmnx xmncz xmnz
      let drop = abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let saturation = abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__nfet_01v8[id])
      let margin = drop - saturation
      echo "device ddcc $device class inner vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    foreach device xma1 xma2 xmb1 xmb2
      let drop = abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds])
      let saturation = abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xddcc.{$device}.msky130_fd_pr__nfet_01v8_lvt[id])
      let margin = drop - saturation
      echo "device ddcc $device class inner vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    let least_mv = 1000 * least
    let ddcc_x_v = v(xdut.xd)
    echo "ddcc_margin_mv = $&least_mv"
    echo "ddcc_device $worst"
    echo "ddcc_x_v = $&ddcc_x_v"

    * output amplifier, inner devices
    let least = 10
    set worst = none
    foreach device xmbp2 xmbp3 xmfd xmfo xmcd xmco
      let drop = abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__pfet_01v8[vds])
      let saturation = abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__pfet_01v8[id])
      let margin = drop - saturation
      echo "device opamp $device class inner vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    foreach device xmbn1 xmt xmnd xmno xmmd xmmo
      let drop = abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let saturation = abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__nfet_01v8[id])
      let margin = drop - saturation
      echo "device opamp $device class inner vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    foreach device xm1 xm2
      let drop = abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds])
      let saturation = abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xopamp.{$device}.msky130_fd_pr__nfet_01v8_lvt[id])
      let margin = drop - saturation
      echo "device opamp $device class inner vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    let least_mv = 1000 * least
    let out_v = v(out)
    echo "opamp_margin_mv = $&least_mv"
    echo "opamp_device $worst"
    echo "out_v = $&out_v"

    * output devices, judged by the bandwidth at the ends of the swing
    let drop = abs(@m.xdut.xopamp.xmo.msky130_fd_pr__pfet_01v8[vds])
    let saturation = abs(@m.xdut.xopamp.xmo.msky130_fd_pr__pfet_01v8[vdsat])
    let output_pmos_margin_mv = 1000 * (drop - saturation)
    echo "device opamp xmo class rail vds $&drop vdsat $&saturation"
    echo "output_pmos_margin_mv = $&output_pmos_margin_mv"
    let drop = abs(@m.xdut.xopamp.xmsink.msky130_fd_pr__nfet_01v8[vds])
    let saturation = abs(@m.xdut.xopamp.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
    let output_sink_margin_mv = 1000 * (drop - saturation)
    echo "device opamp xmsink class rail vds $&drop vdsat $&saturation"
    echo "output_sink_margin_mv = $&output_sink_margin_mv"

    * bias
    let least = 10
    set worst = none
    foreach device xmp1 xmp2
      let drop = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds])
      let saturation = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8[id])
      let margin = drop - saturation
      echo "device bias $device vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    foreach device xmn1 xmn2
      let drop = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds])
      let saturation = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let current_ua = 1e6 * abs(@m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[id])
      let margin = drop - saturation
      echo "device bias $device vds $&drop vdsat $&saturation id_ua $&current_ua"
      if margin lt least
        let least = margin
        set worst = $device
      end
    end
    let least_mv = 1000 * least
    echo "bias_margin_mv = $&least_mv"
    echo "bias_device $worst"
    setplot const
  end
end
.endc

.end
