.subckt ddcc vdd vss y1 y2 y3 xf xs z nb pb pd pdb

* cascode biases
xmbp1 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 V under the x and z sinks
xmbn2 vcp nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 10 uA, low vdsat under the low vcp
xmbp2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold cascodes
xmbn6 vcx nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 10 uA
xmbp6 vcx vcx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x and z cascodes, above vcp
xmbp3 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn3 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ more room under the md mirror at ss

* tail and sink bias
xmbp4 nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn4 nt nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ low density for tail headroom

* fold bias
xmbn5 pf nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmbp5 pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=14.14 l=5.66 nf=2 ad=2.05 as=4.1 pd=14.96 ps=29.9 $ two sevenths of a fold device

* tails
xmta ta nt vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 20 uA, twice xmbn4
xmtb tb nt vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 20 uA

* input pairs
* each lvt device sits in its own isolated p-well (deep n-well) with the body tied to its source.
* pair b rides on x while pair a stays at vref, so a grounded body gives a square-law x error near 1%.
xma1 fb y1 sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 48 um2, half the x load of a 96 um2 device
xma2 fa y2 sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to xma1
xmb1 fb y3 sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to xma1
xmb2 fa xs sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to xma1

* degeneration, 10 kohm in each source leg
* the legs share one tail per pair, so a tail mismatch stays common to both sides.
xra1 sa1 ta vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor
xra2 sa2 ta vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor
xrb1 sb1 tb vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor
xrb2 sb2 tb vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor

* source bypass, a zero near 80 MHz in each pair's gm
* it leads the x node pole of r3. both pairs get it, so y and x still see the same gm.
xcsa sa1 sa2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
xcsb sb1 sb2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* folded cascode
xmfa fa pf vdd vdd sky130_fd_pr__pfet_01v8 w=49.5 l=5.66 nf=7 ad=8.2 as=8.2 pd=59.3 ps=59.3 $ 35 uA nominal, 280 um2 because the degenerated pairs refer its mismatch up
xmfb fb pf vdd vdd sky130_fd_pr__pfet_01v8 w=49.5 l=5.66 nf=7 ad=8.2 as=8.2 pd=59.3 ps=59.3 $ matched to xmfa
xmca md vcp fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, keeps 0.35 V across the fold
xmcb go vcp fb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xmca
xmna md vcm na vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low-voltage cascode, low vdsat at 15 uA
xmnb go vcm nbo vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xmna
xmma na md vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=2.83 nf=2 ad=1.64 as=3.28 pd=12.1 ps=24.2 $ 32 um2, a larger mirror slows md and costs x loop margin
xmmb nbo md vss vss sky130_fd_pr__nfet_01v8 w=11.3 l=2.83 nf=2 ad=1.64 as=3.28 pd=12.1 ps=24.2 $ matched to xmma
cwgo go vss 5f $ wire load

* x stage
xmpx px go vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA at x = vref, 19 uA left at x = 0.72 V at ss_cold
xmpcx xf vcx px vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ short, small drain load on x
xmncx xf vcn nx vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, small drain load on x
xmnx nx nt vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 $ 50 uA, five times xmbn4
cwxf xf vss 10f $ wire load

* z copy
xmpz pz go vdd vdd sky130_fd_pr__pfet_01v8 w=80.6 l=2 nf=8 ad=11.69 as=14.61 pd=82.92 ps=103.65 $ copy of xmpx, 0.75% large to centre the gain over the range
xmpcz z vcx pz vdd sky130_fd_pr__pfet_01v8 w=36.27 l=0.5 nf=2 ad=5.26 as=10.52 pd=36.85 ps=73.7 $ copy of xmpcx, same ratio
xmncz z vcn nz vss sky130_fd_pr__nfet_01v8 w=6.045 l=0.5 nf=1 ad=1.75 as=1.75 pd=12.67 ps=12.67 $ copy of xmncx, same ratio
xmnz nz nt vss vss sky130_fd_pr__nfet_01v8 w=161.2 l=4 nf=20 ad=23.37 as=25.71 pd=167 ps=183.7 $ copy of xmnx, same ratio keeps the quiescent z current at zero
cwz z vss 10f $ wire load

* compensation at go
* go is the only high-impedance node of the loop and drives x and z alike, so
* the dominant pole sits here. a capacitor on xf would be copied into z.
xcc go vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF beside 1.6 pF of x and z gates

* power-down
xpdgo go pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x stage and z copy off
xpdcp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdcx vcx pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdpf pf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdcm vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdnt nt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails and sinks off
xpdmd md pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

.ends
