.subckt opamp vdd vss inp inn out nb pb pd pdb

* cascode biases
xmbp1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, fold sources keep 0.3 V
xmbn1 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmbp2 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn2 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 mV more across the mirror at ss

* tail bias
* the tail runs at a fifth of the nb density to keep its vdsat under the pair at ss_hot
xmbp3 nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn3 nt nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low density

* sink bias
* the sink has a leg of its own at a fifth of the nb density, so it stays
* saturated at out = 0.2 V (vdsat 0.13 V at ff_hot, 0.08 V at ss_cold and
* ss_hot), and out at the bottom of its swing reaches no bias that the
* conveyors and the ddcc share. the leg has no power-down device: pb at vdd
* cuts its 10 uA, and the diode pulls the sink gate down to leakage level
xmbp4 ns pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xmbn4 ns ns vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ a fifth of the nb density, sink ratio 20

* input pair
xmt tail nt vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 60 uA, slew of the miller capacitor
xm1 fo inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ moderate inversion, wide linear range for fast steps on sum
xm2 fd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matched to xm1

* folded cascode
xmfd fd pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 40 uA, pair half plus 10 uA
xmfo fo pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to xmfd
xmcd md vcp fd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA branch
xmco o1 vcp fo vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xmcd
xmnd md vcm nd vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-voltage cascode
xmno o1 vcm no vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmnd
xmmd nd md vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, mirror pole near 200 MHz
xmmo no md vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmmd
cwo1 o1 vss 5f $ wire load

* output stage
xmo out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ weak inversion, gain at 0.1 V vsd
xmsink out ns vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 200 uA at tt, falling slew into 2 pF and c4; 400/2 keeps vdsat under 0.2 V
cwout out vss 10f $ wire load

* miller compensation
xrz o1 cz vss sky130_fd_pr__res_high_po w=2.85 l=20 $ 2.4 kohm, cancels the output pole
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, 56 V/us from the tail

* power-down
xpdo o1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output device off
xpdp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the 10 uA sink
xpdn vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the 10 uA source
xpdt nt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off
xpdm md pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off

.ends
