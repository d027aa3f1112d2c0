.subckt ddcc vdd vss y1 y2 y3 xf xs z nb pb

* cascode biases
xmbp1 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 V under the x and z sinks
xmbn2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmbp2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 V across the x and z sources
xmbp3 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn3 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lets go fall to 0.3 V

* tail bias
xmbp4 nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn4 nt nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ low density for tail headroom

* split tails
xmta1 sa1 nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA, area for matching
xmta2 sa2 nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA
xmtb1 sb1 nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA
xmtb2 sb2 nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA

* input pairs
* Each lvt device sits in its own isolated p-well (deep n-well) with the body tied to its source.
* Pair b rides on x while pair a stays at vref, so a grounded body gives a square-law x error near 1%.
xma1 fb y1 sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 16 um2 for offset
xma2 fa y2 sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xma1
xmb1 fb y3 sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xma1
xmb2 fa xs sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xma1

* degeneration, 40 kohm a pair
* Tail current times this resistor sets a linear range of about 0.25 V, above the 175 mV full scale.
xra1 sa1 ra1 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xra4 ra3 sa2 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xrb1 sb1 rb1 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=2.85 l=87.6
xrb4 rb3 sb2 vss sky130_fd_pr__res_high_po w=2.85 l=87.6

* folded cascode
xmfa fa pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 15 uA, pairs plus 5 uA
xmfb fb pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ matched to xmfa
xmca md vcp fa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA branch
xmcb go vcp fb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xmca
xmna md vcm na vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-voltage cascode
xmnb go vcm nbo vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmna
xmma na md vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low density, 0.15 V headroom
xmmb nbo md vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmma
cwgo go vss 5f $ wire load

* x stage
xmpx px go vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 uA at x = vref
xmpcx xf vcp px vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ long, holds px for z/x gain
xmncx xf vcn nx vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ long, holds nx for z/x gain
xmnx nx nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 40 uA, x range beyond 25 uA
cwxf xf vss 10f $ wire load

* z copy
xmpz pz go vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of xmpx
xmpcz z vcp pz vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ copy of xmpcx
xmncz z vcn nz vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ copy of xmncx
xmnz nz nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of xmnx
cwz z vss 10f $ wire load

* miller compensation
xcc go xf sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF

.ends
