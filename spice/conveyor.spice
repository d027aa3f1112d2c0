* rail-to-rail ccii+ current conveyor

.subckt conveyor vdd vss y xf xs xm z vref nb pb pd pdb

* lvt nmos input pair
xmn1 ft1 xs tn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ 120 um2 for 0.5 mV sigma, weak inversion
xmn2 ft2 y tn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ 120 um2 for 0.5 mV sigma, weak inversion
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeps the pair alive

* short pmos pair in its own well
xmp1 fb1 xs tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmp2 fb2 y tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=8 ad=30.16 as=30.16 pd=212.16 ps=212.16 $ 52 uA, pmos pair gm sets the crossover near the low rail

* tail current switch
* the pmos tail is steered into the lvt tail above about 0.75 V, so the summed
* weak-inversion gm and the loop crossover stay flat over the input range
xmsw sw vsw tp tp sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=8 ad=58 as=58 pd=404.64 ps=404.64 $ as wide as the pair for a sharp handover
xmsd sw sw vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ takes the steered tail
xmsm tn sw vss vss sky130_fd_pr__nfet_01v8 w=10.1 l=2 nf=2 ad=2.93 as=2.93 pd=21.98 ps=21.98 $ 0.72 of it, 38 uA, lvt pair gm near the pmos pair gm
xmvs vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ handover tracks the nmos threshold
xmvb vsw pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* folded cascode summing stage
xmp3 ft1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=2 nf=8 ad=81.2 as=81.2 pd=564.6 ps=564.6 $ 52 uA, long for matching
xmp4 ft2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=2 nf=8 ad=81.2 as=81.2 pd=564.6 ps=564.6 $ 52 uA, long for matching
xmp5 dl vcp ft1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ cascode, low vdsat under a high sum node
xmp6 sum vcp ft2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ cascode, low vdsat under a high sum node
xmn5 dl vcn fb1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
xmn6 sum vcn fb2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
xmn3 fb1 dl vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=5.42 as=8.12 pd=38.7 ps=58.0 $ wide, saturated at 80 uA with 0.3 V
xmn4 fb2 dl vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=5.42 as=8.12 pd=38.7 ps=58.0 $ wide, saturated at 80 uA with 0.3 V

* cascode biases
xmb1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the top source drop
xmb2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xmb3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=2.38 ps=2.38 $ sets 0.25 V on the bottom sinks
xmb4 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* compensation
* the miller capacitor returns to the r2 midpoint, which carries the x common
* mode and no differential signal. a capacitor from x itself would put its
* differential current into the z copy and peak the gain near 10 mhz.
xrz sum cz vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kohm, damps the summing node
xcc cz vss sky130_fd_pr__cap_mim_m3_1 w=41 l=41 $ 3.4 pF, holds the loop gain under 0 dB above the miller range
xrx sum cx vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kohm
xcx cx xm sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, miller in common mode, grounded in differential mode

* follower driving the output gates
* the matched output devices and their copies put about 4 pF on drive, so a
* follower keeps that pole away from the loop crossover
xmf vdd sum drive vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=63.8 as=66.7 pd=508.6 ps=541.4 $ weak inversion, low vgs under the folded cascode
xmfs drive nb vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ 70 uA

* class-ab x output
xmop xf drive vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=12 ad=37.7 as=40.6 pd=263.48 ps=290.56 $ 480 um2, saturated with 0.18 V at 50 uA
xmon xf gn vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ 128 um2, saturated with 0.18 V

* quasi-floating mon gate
* the dc level comes from a diode replica through a long triode device, the
* signal from the summing node, which drive follows, through cq, so mon sinks
* on fast edges
xmrd rb rb vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=2 nf=2 ad=3.71 as=7.42 pd=27.02 ps=54.04 $ 0.4 of mon, iq = 25 uA keeps mop below its knee at 0.18 V
xmrb rb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmrr rb vdd gn vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long triode, gn relaxes in about 3 us at tt; a 1/5 made the step tail larger
xcq sum gn sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF, couples about 0.7 of the sum signal onto 1.3 pF of gates

* cascoded z copy
xmzp zpc drive vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=12 ad=37.7 as=40.6 pd=263.48 ps=290.56 $ copy of mop
xmzpc z vzp zpc vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 10 um fingers like its replica
xmzn znc gn vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ copy of mon
xmznc z vzn znc vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 10 um fingers like its replica

* copy drain levels
* a diode replica of each cascode hangs from x at the cascode's current density,
* so the copy drain sits exactly at x where the output device is near the edge
* of saturation. elsewhere a follower from vref takes over and holds the drain
* about 0.4 V inside z. the replica currents are kept small because they leave
* x and change as the follower takes over.
xmrp vzp vzp xs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vsg of xmzpc at 0.3 uA
xmsq vdd vref vzp vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, floor near vref + 0.3 V at mzp
xmsps vzp nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.3 uA, small so x barely feels the handover
xmrn vzn vzn xs vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ vgs of xmznc at 0.3 uA
xmzl vdd vref zl vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vref minus one gate drop
xmzls zl nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 uA
xmsz vss zl vzn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ceiling near vref - 0.35 V at mzn
xmsns vzn pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ 0.3 uA, small so x barely feels the handover

* power-down
xpds sum pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower off
xpdp drive pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mop off
xpdn gn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mon off

.ends conveyor
