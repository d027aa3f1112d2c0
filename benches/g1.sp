input stage gain g1 at 0.9 V common mode

.include spice/bias.spice
.include spice/ddcc.spice
.include spice/input_stage.spice

vsupply vdd 0 {vdd}
.include benches/sources.spice

* bias, powered up through a kit inverter
vpd_in pd_in 0 {vdd}
xdrvpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 pd nb pb bgood pdb bias

* shunt, 50 ohm each side from the sources, then the normal switch at its worst on resistance
vshunt common 0 dc 0.9
vdiff inp_source common dc 0
rswitchp inp yp 1.6k
rswitchn inn yn 1.6k

xdut vdd 0 yp yn zp zn xp xn vref nb pb pd pdb input_stage

* next stage: the ddcc with r3, its z returned to vref through r4
xddcc vdd 0 zn zp vref xd xd sum nb pb pd pdb ddcc
xr3 xd vref 0 sky130_fd_pr__res_high_po w=2.85 l=81.5
xr4 sum vref 0 sky130_fd_pr__res_high_po w=2.85 l=326

* 10 mV differential step
.control
dc vdiff -0.0025 0.0025 0.005
let zd = v(zp) - v(zn)
let yd = v(yp) - v(yn)
let g1 = (zd[1] - zd[0]) / (yd[1] - yd[0])
print g1
.endc

.end
