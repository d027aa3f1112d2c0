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
xmsu st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sub-microamp pull-up
xmsd st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides pull-up once nb rises
xmsk pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks pb low while loop is dead

* power-down
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmdn nb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb to vss
xmdp pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb to vdd
xmds st pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up off

* bias good
xmgn sense nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit current
xmgp sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sub-microamp threshold
xmbp bgood sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmbn bgood sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* wire load of the bias nets across the macro
cwnb nb vss 50f
cwpb pb vdd 50f

.ends
