conveyor x loops by double injection, common and differential mode

.include spice/conveyor.spice
.include spice/input_network.spice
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
xc4 out sum sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* common modes: pmos pair alone, both pairs, lvt pair alone, top of the range.
* the differential mode drives the n side in antiphase.
.control
op
let supply = v(vdd)
setplot const
let upper = op1.supply - 0.2

foreach level 0 1 2 3
  if $level = 0
    let cm = 0.2
  end
  if $level = 1
    let cm = 0.7
  end
  if $level = 2
    let cm = 0.9
  end
  if $level = 3
    let cm = upper
  end
  alter vshunt dc = $&cm

  foreach phase_n 0 180
    if $phase_n = 0
      set mode = cm
    else
      set mode = dm
    end

    alter vbreakp acmag = 1
    alter vbreakn acmag = 1
    alter vbreakn acphase = $phase_n
    ac dec 20 10k 2g
    let voltage_ratio = -v(drivep) / v(sensep)
    set voltage_plot = "$curplot"
    alter vbreakp acmag = 0
    alter vbreakn acmag = 0

    alter iinjectp acmag = 1
    alter iinjectn acmag = 1
    alter iinjectn acphase = $phase_n
    ac dec 20 10k 2g
    let current_ratio = i(vbreakp) / (1 - i(vbreakp))
    let tv = {$voltage_plot}.voltage_ratio
    let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
    let loop_magnitude = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac crossover_hz when loop_magnitude = 1 fall = 1
    meas ac loop_phase_deg find loop_phase at = crossover_hz
    let crossover_mhz = crossover_hz / 1e6
    let margin_deg = 180 + loop_phase_deg
    let cm_v = const.cm
    echo "point: common mode $&cm_v V, $mode loop"
    echo "{$mode}_crossover_mhz = $&crossover_mhz"
    echo "{$mode}_pm_deg = $&margin_deg"

* a loop gain that rises back to 0 dB above the crossover is a second crossing
* that the margin misses, so the highest gain above 2.5 times the crossover is
* printed as well
    let late_start = 2.5 * crossover_hz
    let loop_db = 20 * log10(loop_magnitude)
    meas ac late_db max loop_db from = $&late_start to = 1g
    echo "{$mode}_late_gain_db = $&late_db"
    alter iinjectp acmag = 0
    alter iinjectn acmag = 0
    destroy all
    setplot const
  end
end
.endc

.end
