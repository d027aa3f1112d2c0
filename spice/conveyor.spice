* rail-to-rail ccii+ current conveyor

.subckt conveyor vdd vss y xf xs xm z vref nb pb pd pdb

* lvt nmos input pair
xmn1 ft1 xs tn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ 240 um2 for 0.35 mV sigma, weak inversion
xmn2 ft2 y tn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ 240 um2 for 0.35 mV sigma, weak inversion
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeps the pair alive

* short pmos pair in its own well
xmp1 fb1 xs tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmp2 fb2 y tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=8 ad=30.16 as=30.16 pd=212.16 ps=212.16 $ 52 uA, pmos pair gm sets the crossover near the low rail

* tail current switch
* the pmos tail is steered into the lvt tail from about 0.6 V to 0.8 V, set by
* an lvt diode, so the handover follows the lvt threshold over the corners
xmsw sw vsw tp tp sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=8 ad=58 as=58 pd=404.64 ps=404.64 $ as wide as the pair for a sharp handover
xmsd sw sw vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ takes the steered tail
xmsm tn sw vss vss sky130_fd_pr__nfet_01v8 w=10.1 l=2 nf=2 ad=2.93 as=2.93 pd=21.98 ps=21.98 $ 0.72 of it, 38 uA, lvt pair gm near the pmos pair gm
xmvs vsw vsw vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ handover near 0.7 V, tracks the lvt threshold
xmvb vsw pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* folded cascode summing stage
xmp3 ft1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=396 l=2.8 nf=8 ad=114.84 as=114.84 pd=796.64 ps=796.64 $ 52 uA, 1100 um2 for matching
xmp4 ft2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=396 l=2.8 nf=8 ad=114.84 as=114.84 pd=796.64 ps=796.64 $ 52 uA, 1100 um2 for matching
xmp5 dl vcp ft1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ cascode, low vdsat under a high sum node
xmp6 sum vcp ft2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ cascode, low vdsat under a high sum node
xmn5 dl vcn fb1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
xmn6 sum vcn fb2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
xmn3 fb1 dl vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=5.42 as=8.12 pd=38.7 ps=58.0 $ wide, saturated at 80 uA with 0.3 V
xmn4 fb2 dl vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=5.42 as=8.12 pd=38.7 ps=58.0 $ wide, saturated at 80 uA with 0.3 V

* cascode biases
xmb1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the top source drop, 50 mV past vdsat at ss_cold
xmb2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xmb3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=2.38 ps=2.38 $ sets 0.25 V on the bottom sinks
xmb4 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* compensation
* the miller capacitor returns to the r2 midpoint, which carries the x common
* mode and no differential signal. its series resistor is kept at 1 kohm,
* because with cascoded outputs the common-mode loop gain flattens at gm1 times
* the resistance seen at sum above the miller range.
xrz sum cz vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kohm, zero near 17 MHz
xcc cz vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, sets the differential crossover
xrx sum cx vss sky130_fd_pr__res_high_po w=2.85 l=8 $ 1 kohm, phase lead for the common-mode loop
xcx cx xm sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pF, miller in common mode, each step copies its current into z

* follower driving the output gates
xmf vdd sum drive vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=63.8 as=66.7 pd=508.6 ps=541.4 $ weak inversion, low vgs under the folded cascode
xmfs drive nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 100 uA, drive pole well above the common-mode crossover

* class-ab output and z copy
* the output devices are cascoded, so their drains pa and na stay away from x
* and the copy drains can be held at exactly pa and na over the whole x range.
* each cascode goes into triode near its own rail.
xmop pa drive vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ 100 um2, its vsg keeps sum inside the fold's headroom when hot
xmopc xf vpc pa vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ cascode, triode at high x
xmzp zp drive vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ copy of mop
xmzpc z vzp zp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ copy drain held at pa
xmon na gn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ 100 um2, standard vt for its lower mismatch
xmonc xf vnc na vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ cascode, triode at low x
xmzn zn gn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ copy of mon
xmznc z vzn zn vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ copy drain held at na

* copy drain replicas
* a diode replica of each copy cascode hangs from the output device's drain at
* the cascode's current density, so the copy drain sits at pa or na. the
* replica currents are constant and leave the same offset in z on both sides.
xmrp vzp vzp pa vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ narrower than density, offsets the dibl of xmzpc at its lower vds
xmrps vzp nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 uA
xmrn vzn vzn na vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.25 nf=1 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ density of xmznc at 2.5 uA
xmrns vzn pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, long so its mismatch moves zn little

* output cascode biases
* pa sits one lvt vgs below vdd and na one lvt vgs above vss, inside the z range
* at every corner. xmcr needs its own isolated p-well with the body at its source.
xmcr vdd vdd cr cr sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body at its source, no body effect
xmcp vpc vpc cr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ density of xmopc
xmcps vpc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xmcn vnc vnc cn vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of xmonc
xmcnd cn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ na one lvt vgs above vss
xmcns vnc pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* class-ab control
* an eighth-size mop copy, mirrored sixteen times, sinks twice the mop current from gn, and
* the lvt follower xmc sets gn one vgs below vab. vab is the vgs of xmta, a
* standard device like mon, plus that of xmtb, an lvt device like xmc, so the vgs
* of xmc and mon add up to those of xmtb and xmta and the product
* of the mop and mon currents is held. the loop is dc coupled, so mon carries
* the same share of the signal at every frequency below its 100 MHz pole.
xmpr dab drive vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 nf=1 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ eighth of mop, small load on drive
xmdab dab dab vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ mirror input
xmms gn dab vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=16 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ sinks twice the mop current
xmc vdd vab gn vss sky130_fd_pr__nfet_01v8_lvt w=108 l=1 nf=12 ad=31.32 as=31.32 pd=222.96 ps=222.96 $ density of xmtb at twice the mop current, gn pole fast under the larger input pair
xmta vta vta vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ type and density of mon
xmtb vab vab vta vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ density of xmc
xmts vab pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ unit current

* decoupling
* the cascode gates and vab come from diodes of tens of kohm, which made the
* sources of xmonc and xmc inductive and the common-mode loop ring near 60 MHz
xcdvpc vpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcdvnc vnc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcdvab vab vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* power-down
xpds sum pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower off
xpdp drive pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mop off
xpdn gn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mon off
xpda vab pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xmc off, its decoupled gate would hold it on for microseconds

.ends conveyor
