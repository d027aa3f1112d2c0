.subckt ddcc vdd vss y1 y2 y3 xf xs z nb pb pd pdb

* cascode biases
xmbp1 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 V under the x and z sinks
xmbn2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmbp2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 V across the x and z sources
xmbp3 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn3 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 V under the md mirror

* tail and sink bias
xmbp4 nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn4 nt nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ low density for tail headroom

* fold bias
xmbn5 pf nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmbp5 pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ two fifths of a fold device

* tails
xmta ta nt vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 20 uA, twice xmbn4
xmtb tb nt vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 20 uA

* input pairs
* each lvt device sits in its own isolated p-well (deep n-well) with the body tied to its source.
* pair b rides on x while pair a stays at vref, so a grounded body gives a square-law x error near 1%.
xma1 fb y1 sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 96 um2, offset against the pair pole
xma2 fa y2 sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matched to xma1
xmb1 fb y3 sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matched to xma1
xmb2 fa xs sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matched to xma1

* degeneration, 10 kohm in each source leg
* the legs share one tail per pair, so a tail mismatch stays common to both sides.
xra1 sa1 ta vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor
xra2 sa2 ta vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor
xrb1 sb1 tb vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor
xrb2 sb2 tb vss sky130_fd_pr__res_high_po w=2.85 l=87.6 $ 10 kohm, gm set by the resistor

* folded cascode
xmfa fa pf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=8 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 25 uA, long for matching
xmfb fb pf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=8 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ matched to xmfa
xmca md vcp fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, keeps 0.35 V across the fold
xmcb go vcp fb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xmca
xmna md vcm na vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-voltage cascode
xmnb go vcm nbo vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmna
xmma na md vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matching against the md pole
xmmb nbo md vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmma
cwgo go vss 5f $ wire load

* x stage
xmpx px go vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 30 uA at x = vref
xmpcx xf vcp px vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ long, holds px for z/x gain
xmncx xf vcn nx vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ long, holds nx for z/x gain
xmnx nx nt vss vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 30 uA, area for z copy matching
cwxf xf vss 10f $ wire load

* z copy
xmpz pz go vdd vdd sky130_fd_pr__pfet_01v8 w=40.3 l=2 nf=4 ad=5.84 as=8.77 pd=41.46 ps=62.19 $ copy of xmpx, 0.75% large to centre the gain over the range
xmpcz z vcp pz vdd sky130_fd_pr__pfet_01v8 w=120.9 l=1.5 nf=12 ad=17.53 as=20.45 pd=124.4 ps=145.1 $ copy of xmpcx, same ratio
xmncz z vcn nz vss sky130_fd_pr__nfet_01v8 w=32.24 l=2 nf=4 ad=4.67 as=7.01 pd=33.4 ps=50.1 $ copy of xmncx, same ratio
xmnz nz nt vss vss sky130_fd_pr__nfet_01v8 w=96.72 l=4 nf=12 ad=14.02 as=16.36 pd=100.2 ps=116.9 $ copy of xmnx, same ratio keeps the quiescent z current at zero
cwz z vss 10f $ wire load

* miller compensation
* the series resistor puts a zero under the x stage pole, which the doubled pair gm brings inside the loop band.
xrz go cz vss sky130_fd_pr__res_high_po w=2.85 l=220 $ 25 kohm
xcc cz xf sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, 64 deg at tt

* power-down
xpdgo go pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x stage and z copy off
xpdcp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdpf pf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdcm vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xpdnt nt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails and sinks off
xpdmd md pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

.ends
