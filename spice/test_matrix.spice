* test switch matrix

* gate driver with a delayed turn-on
* both gate phases follow nand(enable, delayed enable). A falling enable opens the switch through
* the nand at once, while a rising one must first pass the slow chain, so every change of mode
* opens the old switch before the new one closes, including one forced by RESET_N.
.subckt test_matrix_driver vdd vss enable ngate pgate

* delay chain
xdelay_p slow enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quick reset
xdelay_n slow enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down sets the delay
xdelay_c vss slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitance
xdelayed_p delayed slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, turn-on path only, low leakage
xdelayed_n delayed slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* gate phases
xnand_p1 pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast turn-off
xnand_p2 pgate delayed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast turn-off
xnand_n1 pgate delayed stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.2 pF
xnand_n2 stack enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.2 pF
xphase_p ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-on only, long for low leakage
xphase_n ngate pgate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast turn-off

.ends test_matrix_driver

.subckt test_matrix vdd vss inp inn vcm vref yp yn xp xn atb out bgood
+ en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n

* drivers
xdrive_normal vdd vss en_normal normal_n normal_p test_matrix_driver
xdrive_short vdd vss en_short short_n short_p test_matrix_driver
xdrive_inj_pos vdd vss en_inj_pos inj_pos_n inj_pos_p test_matrix_driver
xdrive_inj_neg vdd vss en_inj_neg inj_neg_n inj_neg_p test_matrix_driver
xdrive_atb_p vdd vss en_atb_p atb_p_n atb_p_p test_matrix_driver
xdrive_atb_n vdd vss en_atb_n atb_n_n atb_n_p test_matrix_driver

* gate lines run to both inputs
cnormal_n normal_n vss 5f $ wire load
cnormal_p normal_p vss 5f $ wire load
cshort_n short_n vss 5f $ wire load
cshort_p short_p vss 5f $ wire load
cinj_pos_n inj_pos_n vss 5f $ wire load
cinj_pos_p inj_pos_p vss 5f $ wire load
cinj_neg_n inj_neg_n vss 5f $ wire load
cinj_neg_p inj_neg_p vss 5f $ wire load

* normal inputs
xnormal_pn yp normal_n inp vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.35 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ l=0.35 conducts best at the handover
xnormal_pp yp normal_p inp vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ under 2 kohm near 1.0 V at ss_cold
xnormal_nn yn normal_n inn vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.35 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ l=0.35 conducts best at the handover
xnormal_np yn normal_p inn vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ under 2 kohm near 1.0 V at ss_cold

* shorted inputs
xshort_pn yp short_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few kohm at 0.9 V, no dc current
xshort_pp yp short_p vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at fast corners
xshort_nn yn short_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few kohm at 0.9 V, no dc current
xshort_np yn short_p vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at fast corners

* injected step, positive
xinj_pos_pn yp inj_pos_n vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few kohm at 0.9 V, no dc current
xinj_pos_pp yp inj_pos_p vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at fast corners
xinj_pos_nn yn inj_pos_n tap1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few kohm at 0.9 V, no dc current
xinj_pos_np yn inj_pos_p tap1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at fast corners

* injected step, negative
xinj_neg_pn yp inj_neg_n tap1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few kohm at 0.9 V, no dc current
xinj_neg_pp yp inj_neg_p tap1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at fast corners
xinj_neg_nn yn inj_neg_n vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few kohm at 0.9 V, no dc current
xinj_neg_np yn inj_neg_p vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at fast corners

* step divider
* four units in parallel above tap1 and eleven in series below it give exactly
* vref/45 (1/(1 + 4*11)), and average the top unit, so a 15-unit string is as
* accurate as a 45-unit one of three times the unit area. the string draws
* current only while one of the inject enables turns on its foot.
xdivider_top1 vref tap1 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm unit, 0.14% sigma
xdivider_top2 vref tap1 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_top3 vref tap1 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_top4 vref tap1 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_1 tap1 tap2 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_2 tap2 tap3 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_3 tap3 tap4 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_4 tap4 tap5 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_5 tap5 tap6 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_6 tap6 tap7 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_7 tap7 tap8 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_8 tap8 tap9 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_9 tap9 tap10 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_10 tap10 tap11 vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
xdivider_11 tap11 divider_foot vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ same divider unit
ctap1 tap1 vss 10f $ wire load
xfoot_pos divider_foot inj_pos_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=26.58 ps=53.16 $ about 50 ohm, 0.04% of the string
xfoot_neg divider_foot inj_neg_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=26.58 ps=53.16 $ about 50 ohm, 0.04% of the string

* analog test bus
xatb_pn bus atb_p_n xp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ few kohm, small load on x
xatb_pp bus atb_p_p xp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries the upper range
xatb_nn bus atb_n_n xn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ few kohm, small load on x
xatb_np bus atb_n_p xn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries the upper range
catb bus vss 10f $ wire load

* series resistor to the pin
* the tester's 10 pF would otherwise sit on an x node through the switch alone
* and cost the x loop about 15 degrees of margin
xratb bus atb vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm

* output clamp until the bias runs
xclamp_p clamp bgood vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xclamp_n clamp bgood vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, off and leaking in power-down
xclamp out clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage

.ends test_matrix
