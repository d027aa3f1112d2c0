* beta multiplier reference with start-up, power-down and bias-good

.subckt bias vdd vss pd nb pb bgood pdb

* core loop
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ pb reference, 10 uA
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ matches xmp1
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb reference, 10 uA
xmn2 pb nb src vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ ratio 5
xrs1 src rs1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ sets gm, five signal units
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xrs5 rs4 vss vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit

* start-up
xmsu1 st pd su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sub-microamp pull-up, two l=10 in series
xmsu2 su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a single l=20 has no valid bin at ss
xmsd st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides pull-up once nb rises
xmsk pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks pb low while loop is dead

* power-down
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, off and leaking in power-down
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmdn nb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb to vss
xmdp pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb to vdd
xmds st pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up off

* bias good
xmgn sense nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit current
xmgp1 sense vss gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sub-microamp threshold, two l=10 in series
xmgp2 gp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a single l=20 has no valid bin at ss

* release delay
* bias-good rises only once a small copy of the unit current has charged xcdelay
* to the inverter threshold, so every loop has settled before the output clamp
* opens. 0.8 pF gives 2.6 us at tt and 1.8 us at ff_hot. Retune with the area of
* xcdelay, to which the delay is proportional.
xmdr ramp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp while the bias is dead
xmdc ramp pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.3 uA at tt
xcdelay ramp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xmsnap ramp ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ snaps the ramp to vdd past the threshold, weaker than xmdr
xmrp ready_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits current on the slow ramp
xmrn ready_b ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits current on the slow ramp
xmbp bgood ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, off and leaking in power-down
xmbn bgood ready_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clamp and hold inverters

* wire load of the bias nets across the macro
cwnb nb vss 50f
cwpb pb vdd 50f

.ends
