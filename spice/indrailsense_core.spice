* analog core: test matrix, input stage, ddcc, output amplifier, bias

.include input_stage.spice

.subckt indrailsense_core vdd vss inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n

xbias vdd vss pd nb pb bgood pdb bias
xmatrix vdd vss inp inn vcm vref yp yn xp xn atb out bgood en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n test_matrix
xinput vdd vss yp yn zp zn xp xn vref nb pb pd pdb input_stage

* z_n drives y1 and z_p drives y2, so out rises with inp
xddcc vdd vss zn zp vref xd xd sum nb pb pd pdb ddcc

* r3, five units from ddcc x to vref
xr3a xd r3a vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kohm signal unit, 2.85 wide for matching
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr3c r3b r3c vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr3d r3c r3d vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr3e r3d vref vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit

* the output amplifier is held off with the output clamp until bias-good,
* so it never fights the clamp and leaves no saturated node behind at release
xhold_p hold bgood vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xhold_n hold bgood vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, off and leaking in power-down
xopamp vdd vss vref sum out nb pb hold bgood opamp

* r4, twenty units from out to the summing node
xr4a out r4a vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kohm signal unit, 2.85 wide for matching
xr4b r4a r4b vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4c r4b r4c vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4d r4c r4d vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4e r4d r4e vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4f r4e r4f vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4g r4f r4g vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4h r4g r4h vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4i r4h r4i vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4j r4i r4j vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4k r4j r4k vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4l r4k r4l vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4m r4l r4m vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4n r4m r4n vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4o r4n r4o vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4p r4o r4p vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4q r4p r4q vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4r r4q r4r vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4s r4r r4s vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr4t r4s sum vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit

* c4 with r4 sets the last pole, above the front end's at the slow corners
xc4 out sum sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF, pole 11.7 MHz at ss_cold with the units' own capacitance

* wire loads of the long nets
cwzp zp vss 20f
cwzn zn vss 20f
cwvref vref vss 40f
cwsum sum vss 10f
cwout out vss 30f

.ends
