loop gain of every feedback loop at each output level and every 0.1 V of common mode

.include benches/harness.spice

* shunt: common mode on vshunt, half the differential input on vdiff
vshunt common 0 dc 0.9 ac 0
vdiff inp_source common dc 0 ac 0

xbias vdd 0 pd nb pb bgood pdb bias
xmatrix vdd 0 inp inn vcm vref yp yn xp xn atb out bgood en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_matrix

* every loop is opened at its sense gate by a series voltage source and a
* shunt current source, and the two runs are combined, so the gate load stays
* in the loop. with the differential input at full scale the two conveyors sit
* at different operating points, so each is opened alone on its own side. with
* no differential input they sit at the same point and are opened together,
* in phase for the common-mode loop and in antiphase for the differential one,
* with the network between them as drawn.

* conveyors and their network
xconveyorp vdd 0 yp xp sensep xm zp vref nb pb pd pdb conveyor
xconveyorn vdd 0 yn xn sensen xm zn vref nb pb pd pdb conveyor
vbreakp sensep xp dc 0 ac 0
iinjectp 0 sensep dc 0 ac 0
vbreakn sensen xn dc 0 ac 0
iinjectn 0 sensen dc 0 ac 0
xnetwork 0 zp zn xp xn vref xm input_network

* ddcc and r3
xddcc vdd 0 zn zp vref drived sensed driveo nb pb pd pdb ddcc
vbreakd sensed drived dc 0 ac 0
iinjectd 0 sensed dc 0 ac 0
xr30 drived r31 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr31 r31 r32 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr32 r32 r33 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr33 r33 r34 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr34 r34 vref 0 sky130_fd_pr__res_high_po w=2.85 l=16.3

* output amplifier, r4 and c4, held on as in the core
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

* cases
* every 0.1 V of common mode from 0.2 V to vdd - 0.2 V: the conveyors' common-
* mode and differential loops with out at vref. at 0.2 V, 0.9 V and
* vdd - 0.2 V also: every loop with the differential input at -35 mV, 0 and
* +35 mV, which puts out near 0.2 V, vref and 1.6 V, each conveyor on its own
* side at +/-35 mV, then the conveyors' two loops with the test bus on x_p.
* each figure is the least margin over every unity-gain crossing of the loop
* gain from 100 khz to 1 ghz: 180 deg less the distance of the loop phase from
* 0 deg, taken modulo 360 deg, with the phase read by linear interpolation in
* log magnitude between the two points on either side of the crossing. a loop
* that has no crossing, or is still above unity gain at 1 ghz, prints -999.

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
  let full = (k eq 0) | (k eq 7) | (k eq steps)

* pass 0 to 2: differential input -35 mV, 0, +35 mV; pass 3: test bus on x_p
  let pass = 0
  while pass le 3
    let level = pass - 1
    let run_pass = full | (pass eq 1)
    if pass eq 3
      let level = 0
      let run_pass = full
    end
    if run_pass
      let half_input = 0.0175 * level
      alter vdiff dc = half_input
      if pass eq 3
        alter vatbp_in dc = 0
      end
      let input_mv = 2000 * half_input
      let loops = 1
      if full & (pass lt 3)
        let loops = 3
      end
      let j = 0
      while j le loops
        let pair = (level eq 0) & (j le 1)
        let pair_phase = 180 * j
        if j eq 0
          set loop_name = "conveyor p"
          set vbreak = vbreakp
          set iinject = iinjectp
          set sense = sensep
          set drive = xp
        end
        if j eq 1
          set loop_name = "conveyor n"
          set vbreak = vbreakn
          set iinject = iinjectn
          set sense = sensen
          set drive = xn
        end
        if pair
          set loop_name = "conveyors in common mode"
          if j eq 1
            set loop_name = "conveyors in differential mode"
          end
          set vbreak = vbreakp
          set iinject = iinjectp
          set sense = sensep
          set drive = xp
        end
        if j eq 2
          set loop_name = "ddcc"
          set vbreak = vbreakd
          set iinject = iinjectd
          set sense = sensed
          set drive = drived
        end
        if j eq 3
          set loop_name = "output amplifier"
          set vbreak = vbreako
          set iinject = iinjecto
          set sense = senseo
          set drive = driveo
        end
        set bus = "off"
        if pass eq 3
          set bus = "on"
        end
        echo "loop: $loop_name, common mode $&cm V, differential input $&input_mv mV, test bus $bus"

        alter $vbreak acmag = 1
        alter $vbreak acphase = 0
        if pair
          alter vbreakn acmag = 1
          alter vbreakn acphase = $&pair_phase
        end
        ac dec 20 100k 1g
        let voltage_ratio = -v($drive) / v($sense)
        set voltage_plot = "$curplot"
        alter $vbreak acmag = 0
        alter vbreakn acmag = 0
        alter vbreakn acphase = 0
        alter $iinject acmag = 1
        alter $iinject acphase = 0
        if pair
          alter iinjectn acmag = 1
          alter iinjectn acphase = $&pair_phase
        end
        ac dec 20 100k 1g
        let current_ratio = i($vbreak) / (1 - i($vbreak))
        let tv = {$voltage_plot}.voltage_ratio
        let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
        let loop_magnitude = mag(loop_gain)
        let loop_phase = 180 / pi * cph(loop_gain)
        alter $iinject acmag = 0
        alter iinjectn acmag = 0
        alter iinjectn acphase = 0

* least margin over every unity-gain crossing
        let points = length(loop_magnitude)
        let least = 1000
        let crossings = 0
        let n = 0
        while n lt points - 1
          let below = loop_magnitude[n] - 1
          let above = loop_magnitude[n + 1] - 1
          if below * above le 0
            let fraction = ln(loop_magnitude[n]) / (ln(loop_magnitude[n]) - ln(loop_magnitude[n + 1]))
            let crossing_phase = loop_phase[n] + fraction * (loop_phase[n + 1] - loop_phase[n])
            let wrapped = crossing_phase - 360 * floor((crossing_phase + 180) / 360)
            let margin = 180 - abs(wrapped)
            if margin lt least
              let least = margin
            end
            let crossings = crossings + 1
          end
          let n = n + 1
        end
        if (crossings eq 0) | (loop_magnitude[points - 1] ge 1)
          echo "no unity-gain crossing inside 100 khz to 1 ghz"
          let least = -999
        end
        print crossings
        if j le 1
          let ccii_pm_deg = least
          print ccii_pm_deg
        end
        if j eq 2
          let ddcc_pm_deg = least
          print ddcc_pm_deg
        end
        if j eq 3
          let opamp_pm_deg = least
          print opamp_pm_deg
        end
        destroy all
        setplot const
        let j = j + 1
      end
      alter vatbp_in dc = $supply_value
    end
    let pass = pass + 1
  end
  alter vdiff dc = 0
  let k = k + 1
end
.endc

.end
