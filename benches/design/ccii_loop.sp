conveyor x loops by double injection, beside the closed-loop estimate

.include spice/conveyor.spice
.include spice/input_stage.spice
.include benches/harness.spice

* shunt
vshunt common 0 dc 0.9 ac 0
vdiff inp_source common dc 0 ac 0

xbias vdd 0 pd nb pb bgood pdb bias
xmatrix vdd 0 inp inn vcm vref yp yn drivep driven atb out bgood en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_matrix

* each conveyor is opened at its sense port by a series source and a shunt
* current source, combined so that the gate load stays in the loop. both are
* opened together, in phase for the common-mode loop and in antiphase for the
* differential one. the miller capacitors return to the r2 midpoint, inside
* the opened loop.

* conveyors with the resistor network of the input stage
xconveyorp vdd 0 yp drivep sensep xm zp vref nb pb pd pdb conveyor
xconveyorn vdd 0 yn driven sensen xm zn vref nb pb pd pdb conveyor
vbreakp sensep drivep dc 0 ac 0
iinjectp 0 sensep dc 0 ac 0
vbreakn sensen driven dc 0 ac 0
iinjectn 0 sensen dc 0 ac 0
xnetwork 0 zp zn drivep driven vref xm input_network

* ddcc and r3, closed
xddcc vdd 0 zn zp vref xd xd sum nb pb pd pdb ddcc
xr30 xd r31 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr31 r31 r32 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr32 r32 r33 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr33 r33 r34 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr34 r34 vref 0 sky130_fd_pr__res_high_po w=2.85 l=16.3

* output amplifier, r4 and c4, closed
xopamp vdd 0 vref sum out nb pb pd pdb opamp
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
xr419 r419 sum 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xc4 out sum sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4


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

* common-mode and differential loops
* the closed-loop estimate is that of the stability bench, t = h/(1 - h) with
* h = v(x)/v(y), taken with the breaks shorted
  alter vbreakp acmag = 1
  alter vbreakp acphase = 0
  alter vbreakn acmag = 1
  alter vbreakn acphase = 0
  ac dec 40 1k 2g
  let voltage_ratio = -v(drivep) / v(sensep)
  set voltage_plot = "$curplot"
  alter vbreakp acmag = 0
  alter vbreakn acmag = 0
  alter iinjectp acmag = 1
  alter iinjectp acphase = 0
  alter iinjectn acmag = 1
  alter iinjectn acphase = 0
  ac dec 40 1k 2g
  let current_ratio = i(vbreakp) / (1 - i(vbreakp))
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac phase find loop_phase at = crossover
  let injection_pm_deg = 180 + phase
  print injection_pm_deg
  set injection_value = "$&injection_pm_deg"
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0
  destroy all
  setplot const

  alter vshunt acmag = 1
  ac dec 40 1k 2g
  let follower = v(drivep) / v(yp)
  let loop_gain = follower / (1 - follower)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac unwrapped find loop_phase at = crossover
  let phase = unwrapped - 360 * (floor(unwrapped / 360) + 1)
  let closed_loop_pm_deg = 180 + phase
  print closed_loop_pm_deg
  let difference_deg = closed_loop_pm_deg - $injection_value
  print difference_deg
  alter vshunt acmag = 0
  destroy all
  setplot const

  alter vbreakp acmag = 1
  alter vbreakp acphase = 0
  alter vbreakn acmag = 1
  alter vbreakn acphase = 180
  ac dec 40 1k 2g
  let voltage_ratio = -v(drivep) / v(sensep)
  set voltage_plot = "$curplot"
  alter vbreakp acmag = 0
  alter vbreakn acmag = 0
  alter iinjectp acmag = 1
  alter iinjectp acphase = 0
  alter iinjectn acmag = 1
  alter iinjectn acphase = 180
  ac dec 40 1k 2g
  let current_ratio = i(vbreakp) / (1 - i(vbreakp))
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac phase find loop_phase at = crossover
  let injection_pm_deg = 180 + phase
  print injection_pm_deg
  set injection_value = "$&injection_pm_deg"
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0
  destroy all
  setplot const

  alter vdiff acmag = 1
  ac dec 40 1k 2g
  let follower = v(drivep) / v(yp)
  let loop_gain = follower / (1 - follower)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac unwrapped find loop_phase at = crossover
  let phase = unwrapped - 360 * (floor(unwrapped / 360) + 1)
  let closed_loop_pm_deg = 180 + phase
  print closed_loop_pm_deg
  let difference_deg = closed_loop_pm_deg - $injection_value
  print difference_deg
  alter vdiff acmag = 0
  destroy all
  setplot const

* test bus on x_p
  alter vatbp_in dc = 0
  alter vbreakp acmag = 1
  alter vbreakp acphase = 0
  alter vbreakn acmag = 1
  alter vbreakn acphase = 0
  ac dec 40 1k 2g
  let voltage_ratio = -v(drivep) / v(sensep)
  set voltage_plot = "$curplot"
  alter vbreakp acmag = 0
  alter vbreakn acmag = 0
  alter iinjectp acmag = 1
  alter iinjectp acphase = 0
  alter iinjectn acmag = 1
  alter iinjectn acphase = 0
  ac dec 40 1k 2g
  let current_ratio = i(vbreakp) / (1 - i(vbreakp))
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac phase find loop_phase at = crossover
  let injection_pm_deg = 180 + phase
  print injection_pm_deg
  set injection_value = "$&injection_pm_deg"
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0
  destroy all
  setplot const

  alter vshunt acmag = 1
  ac dec 40 1k 2g
  let follower = v(drivep) / v(yp)
  let loop_gain = follower / (1 - follower)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac unwrapped find loop_phase at = crossover
  let phase = unwrapped - 360 * (floor(unwrapped / 360) + 1)
  let closed_loop_pm_deg = 180 + phase
  print closed_loop_pm_deg
  let difference_deg = closed_loop_pm_deg - $injection_value
  print difference_deg
  alter vshunt acmag = 0
  destroy all
  setplot const

  alter vbreakp acmag = 1
  alter vbreakp acphase = 0
  alter vbreakn acmag = 1
  alter vbreakn acphase = 180
  ac dec 40 1k 2g
  let voltage_ratio = -v(drivep) / v(sensep)
  set voltage_plot = "$curplot"
  alter vbreakp acmag = 0
  alter vbreakn acmag = 0
  alter iinjectp acmag = 1
  alter iinjectp acphase = 0
  alter iinjectn acmag = 1
  alter iinjectn acphase = 180
  ac dec 40 1k 2g
  let current_ratio = i(vbreakp) / (1 - i(vbreakp))
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac phase find loop_phase at = crossover
  let injection_pm_deg = 180 + phase
  print injection_pm_deg
  set injection_value = "$&injection_pm_deg"
  alter iinjectp acmag = 0
  alter iinjectn acmag = 0
  destroy all
  setplot const

  alter vdiff acmag = 1
  ac dec 40 1k 2g
  let follower = v(drivep) / v(yp)
  let loop_gain = follower / (1 - follower)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_magnitude = 1 fall = 1
  meas ac unwrapped find loop_phase at = crossover
  let phase = unwrapped - 360 * (floor(unwrapped / 360) + 1)
  let closed_loop_pm_deg = 180 + phase
  print closed_loop_pm_deg
  let difference_deg = closed_loop_pm_deg - $injection_value
  print difference_deg
  alter vdiff acmag = 0
  destroy all
  setplot const
  alter vatbp_in dc = $supply_value

  let k = k + 1
end
.endc

.end
