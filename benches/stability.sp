loop gain of every feedback loop at every 0.1 V of common mode

.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9 ac 0
vdiff inp_source common dc 0 ac 0

xbias vdd 0 pd nb pb bgood pdb bias
xmatrix vdd 0 inp inn vcm vref yp yn xp xn atb out bgood en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_matrix

* every loop is opened at a sense pin by a series source and a shunt current
* source, combined so that the gate load stays in the loop. the two conveyors
* are opened together, in phase for the common-mode loop and in antiphase for
* the differential one, with the network between them as drawn.

* conveyors and their network
xconveyorp vdd 0 yp xp sensep xm zp vref nb pb pd pdb conveyor
xconveyorn vdd 0 yn xn sensen xm zn vref nb pb pd pdb conveyor
vbreakp sensep xp dc 0 ac 0
iinjectp 0 sensep dc 0 ac 0
vbreakn sensen xn dc 0 ac 0
iinjectn 0 sensen dc 0 ac 0
xnetwork 0 zp zn xp xn vref xm input_network

* the ddcc and output loops are opened at their sense gates by a series source
* and a shunt current source, combined so that the gate load stays in the loop

* ddcc and r3
xddcc vdd 0 zn zp vref drived sensed driveo nb pb pd pdb ddcc
vbreakd sensed drived dc 0 ac 0
iinjectd 0 sensed dc 0 ac 0
xr30 drived r31 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr31 r31 r32 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr32 r32 r33 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr33 r33 r34 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr34 r34 vref 0 sky130_fd_pr__res_high_po w=2.85 l=16.3

* output amplifier, r4 and c4
xopamp vdd 0 vref senseo out nb pb pd pdb opamp
vbreako senseo driveo dc 0 ac 0
iinjecto 0 senseo dc 0 ac 0
xr40 out r41 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr41 r41 r42 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr42 r42 r43 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr43 r43 r44 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr44 r44 r45 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr45 r45 r46 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr46 r46 r47 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr47 r47 r48 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr48 r48 r49 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr49 r49 r410 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr410 r410 r411 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr411 r411 r412 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr412 r412 r413 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr413 r413 r414 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr414 r414 r415 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr415 r415 r416 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr416 r416 r417 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr417 r417 r418 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr418 r418 r419 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr419 r419 driveo 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xc4 out driveo sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

.control
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let steps = floor((op1.supply - 0.4) / 0.1 + 0.5)
let k = 0
while k le steps
  let cm = 0.2 + 0.1 * k
  alter vshunt dc = cm

* conveyor loops
  let phase_n = 0
  while phase_n le 180
    alter vbreakp acmag = 1
    alter vbreakp acphase = 0
    alter vbreakn acmag = 1
    alter vbreakn acphase = $&phase_n
    ac dec 20 100k 1g
    let voltage_ratio = -v(xp) / v(sensep)
    set voltage_plot = "$curplot"
    alter vbreakp acmag = 0
    alter vbreakn acmag = 0
    alter iinjectp acmag = 1
    alter iinjectp acphase = 0
    alter iinjectn acmag = 1
    alter iinjectn acphase = $&phase_n
    ac dec 20 100k 1g
    let current_ratio = i(vbreakp) / (1 - i(vbreakp))
    let tv = {$voltage_plot}.voltage_ratio
    let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
    let loop_magnitude = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac crossover when loop_magnitude = 1 fall = 1
    meas ac phase find loop_phase at = crossover
    let ccii_pm_deg = 180 + phase
    print ccii_pm_deg
    alter iinjectp acmag = 0
    alter iinjectn acmag = 0
    destroy all
    setplot const
    let phase_n = phase_n + 180
  end

* ddcc and output amplifier loops
* their inputs sit near vref whatever the input common mode, so they are read
* at both ends of the range and in the middle
  if (k eq 0) | (k eq 7) | (k eq steps)
    alter vbreakd acmag = 1
    alter vbreakd acphase = 0
    ac dec 20 100k 1g
    let voltage_ratio = -v(drived) / v(sensed)
    set voltage_plot = "$curplot"
    alter vbreakd acmag = 0
    alter iinjectd acmag = 1
    alter iinjectd acphase = 0
    ac dec 20 100k 1g
    let current_ratio = i(vbreakd) / (1 - i(vbreakd))
    let tv = {$voltage_plot}.voltage_ratio
    let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
    let loop_magnitude = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac crossover when loop_magnitude = 1 fall = 1
    meas ac phase find loop_phase at = crossover
    let ddcc_pm_deg = 180 + phase
    print ddcc_pm_deg
    alter iinjectd acmag = 0
    destroy all
    setplot const

    alter vbreako acmag = 1
    alter vbreako acphase = 0
    ac dec 20 100k 1g
    let voltage_ratio = -v(driveo) / v(senseo)
    set voltage_plot = "$curplot"
    alter vbreako acmag = 0
    alter iinjecto acmag = 1
    alter iinjecto acphase = 0
    ac dec 20 100k 1g
    let current_ratio = i(vbreako) / (1 - i(vbreako))
    let tv = {$voltage_plot}.voltage_ratio
    let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
    let loop_magnitude = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac crossover when loop_magnitude = 1 fall = 1
    meas ac phase find loop_phase at = crossover
    let opamp_pm_deg = 180 + phase
    print opamp_pm_deg
    alter iinjecto acmag = 0
    destroy all
    setplot const

  end

* conveyor loops with the test bus on x_p
* read at both ends of the range and in the middle
  if (k eq 0) | (k eq 7) | (k eq steps)
    alter vatbp_in dc = 0
    let phase_n = 0
    while phase_n le 180
      alter vbreakp acmag = 1
      alter vbreakp acphase = 0
      alter vbreakn acmag = 1
      alter vbreakn acphase = $&phase_n
      ac dec 20 100k 1g
      let voltage_ratio = -v(xp) / v(sensep)
      set voltage_plot = "$curplot"
      alter vbreakp acmag = 0
      alter vbreakn acmag = 0
      alter iinjectp acmag = 1
      alter iinjectp acphase = 0
      alter iinjectn acmag = 1
      alter iinjectn acphase = $&phase_n
      ac dec 20 100k 1g
      let current_ratio = i(vbreakp) / (1 - i(vbreakp))
      let tv = {$voltage_plot}.voltage_ratio
      let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
      let loop_magnitude = mag(loop_gain)
      let loop_phase = 180 / pi * cph(loop_gain)
      meas ac crossover when loop_magnitude = 1 fall = 1
      meas ac phase find loop_phase at = crossover
      let ccii_pm_deg = 180 + phase
      print ccii_pm_deg
      alter iinjectp acmag = 0
      alter iinjectn acmag = 0
      destroy all
      setplot const
      let phase_n = phase_n + 180
    end
    alter vatbp_in dc = $supply_value
  end

  let k = k + 1
end
.endc

.end
