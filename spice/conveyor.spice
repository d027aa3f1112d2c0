* rail-to-rail ccii+ current conveyor

.subckt conveyor vdd vss y xf xs z nb pb pd pdb

* lvt nmos input pair
xmn1 ft1 xs tn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ 120 um2 for 0.5 mV sigma, weak inversion
xmn2 ft2 y tn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=8 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ 120 um2 for 0.5 mV sigma, weak inversion
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeps the pair alive

* short pmos pair in its own well
xmp1 fb1 xs tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmp2 fb2 y tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32 $ 30 uA shared by both pairs

* tail current switch
* the pmos tail is steered into the lvt tail above about 0.75 V, so the summed
* weak-inversion gm and the loop crossover stay flat over the input range
xmsw sw vsw tp tp sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=8 ad=58 as=58 pd=404.64 ps=404.64 $ as wide as the pair for a sharp handover
xmsd sw sw vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unity mirror
xmsm tn sw vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unity mirror
xmvs vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ handover tracks the nmos threshold
xmvb vsw pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* folded cascode summing stage
xmp3 ft1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=46.4 as=46.4 pd=322.32 ps=322.32 $ 30 uA, long for matching
xmp4 ft2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=46.4 as=46.4 pd=322.32 ps=322.32 $ 30 uA, long for matching
xmp5 dl vcp ft1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ cascode
xmp6 drive vcp ft2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ cascode
xmn5 dl vcn fb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode
xmn6 drive vcn fb2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode
xmn3 fb1 dl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ small, a longer mirror pole costs 15 deg
xmn4 fb2 dl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ small, a longer mirror pole costs 15 deg

* cascode biases
xmb1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the top source drop
xmb2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xmb3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=2.38 ps=2.38 $ sets 0.25 V on the bottom sinks
xmb4 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

* class-ab x output
* mop is driven straight from the summing node, whose own capacitance is
* the dominant pole, so no intermediate node sits in the fast path
xmop xf drive vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32 $ 100 um2, 10 uA near weak inversion
xmon xf gn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ l=2 balances the gds/id of mop

* mon gate from a half replica of mop subtracted from 30 uA
xmpr rep drive vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16 $ half of mop
xmnd rep rep vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, fast
xmnf gn rep vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ twice the replica current
xmib gn pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=2 ad=17.4 as=17.4 pd=121.16 ps=121.16 $ 30 uA sets iq to 10 uA
xmdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ twice mon for a faster gn node
cgn gn vss 5f $ wire load

* dominant pole
* a miller cap from xf was tried and oscillates, because the common-mode
* crossover it sets sits above the gate pole of mop
xcc drive vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF beside 1 pF of gates
cdrive drive vss 5f $ wire load

* cascoded z copy
* the copies are 1.35% wider to centre the z/x gain over the x range
xmzp zp drive vdd vdd sky130_fd_pr__pfet_01v8 w=101.35 l=1 nf=4 ad=29.39 as=29.39 pd=205.02 ps=205.02 $ copy of mop
xmzpc z vzp zp zp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ short, own well, low vsg
xmzn zn gn vss vss sky130_fd_pr__nfet_01v8 w=40.54 l=2 nf=4 ad=11.76 as=11.76 pd=83.4 ps=83.4 $ copy of mon
xmznc z vzn zn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ lvt for low drop

* copy drain bias
xmb7 vzp vzp zpset zpset sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ replica of pmos cascode
xmb8 vzp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmb9 zpset pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 20 uA
xmb10 zpset zpset zpmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ zpset near 1.2 V
xmb11 zpmid zpmid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ zpset near 1.2 V
xmb12 vzn pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmb13 vzn vzn znset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of nmos cascode
xmb14 znset znset vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy drain near 0.6 V

* power-down
xpdp drive pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mop off
xpdn gn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mon off

.ends conveyor
