* rail-to-rail ccii+ current conveyor

.subckt conveyor vdd vss y xf xs z nb pb

* lvt nmos input pair
xmn1 ft1 xs tn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ 120 um2 for 0.5 mV sigma
xmn2 ft2 y tn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ 120 um2 for 0.5 mV sigma
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail

* short pmos pair in its own well
xmp1 fb1 xs tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmp2 fb2 y tp tp sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=20 ad=162.4 as=162.4 pd=1131.6 ps=1131.6 $ short for overlap at ss_cold
xmpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA tail

* folded cascode summing stage
xmp3 ft1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ 15 uA, pair plus branch
xmp4 ft2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ 15 uA, pair plus branch
xmp5 dl vcp ft1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ cascode
xmp6 drive vcp ft2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ cascode
xmn5 dl vcn fb1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ cascode
xmn6 drive vcn fb2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ cascode
xmn3 fb1 dl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ low-voltage cascode mirror
xmn4 fb2 dl vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ low-voltage cascode mirror
cdrive drive vss 5f $ wire load

* cascode and splitter biases
xmb1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets 0.2 V on the top sources
xmb2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmb3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets 0.25 V on the bottom sinks
xmb4 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmb5 vsplit vsplit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the splitter tail saturated
xmb6 vsplit pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA

* push-pull splitter into replica diodes
xms1 mg drive ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ fast, offset corrected by the loop
xms2 gp vsplit ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ fast, offset corrected by the loop
xmst ts nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 40 uA, twice iq
xmdm mg mg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ fast mirror
xmmm gn mg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ fast mirror
xmdp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32 $ replica of mop, iq ratio 1
cgp gp vss 10f $ wire load
cgn gn vss 10f $ wire load
xmdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ replica of mon, iq ratio 1

* class-ab x output
xmop xf gp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32 $ 100 um2, l=1 matches gds/id of mon
xmon xf gn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ 192 um2, l=4 matches gds/id of mop

* dominant pole
* the cap goes to vss, not to xf, because the splitter stage has a gain near 1 and a miller loop through it rings
xcc drive vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, slow gn node needs the margin

* cascoded z copy
* the copies are 1.4% wider to cancel the channel-length loss of the 0.6 V that the cascodes take
xmzp zp gp vdd vdd sky130_fd_pr__pfet_01v8 w=101.4 l=1 nf=4 ad=29.406 as=29.406 pd=205.12 ps=205.12 $ copy of mop
xmzpc z vzp zp zp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ short, own well, low vsg
xmzn zn gn vss vss sky130_fd_pr__nfet_01v8 w=48.67 l=4 nf=6 ad=14.114 as=14.114 pd=100.82 ps=100.82 $ copy of mon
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

.ends conveyor
