bias start-up with its loads, after a supply ramp and after power-down

.include spice/input_stage.spice

* the bias has its own supply source so its current can be read
vbias vdd_bias 0 pwl(0 0 {tramp} {vdd})
vload vdd 0 pwl(0 0 {tramp} {vdd})
vreference vref_source 0 {vref}
rreference vref_source vref 10

* power-down pulse 20 us after the ramp, through two kit inverters
vpd_in pd_in 0 pwl(0 0 {tramp+20u} 0 {tramp+20.001u} {vdd} {tramp+25u} {vdd} {tramp+25.001u} 0)
xpd1 pd_in 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_1
xpd2 pd_b 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

xbias vdd_bias 0 pd nb pb bgood pdb bias

* every block that hangs on nb and pb
xinput vdd 0 vref vref zp zn xp xn vref nb pb pd pdb input_stage
xddcc vdd 0 zn zp vref xd xd sum nb pb pd pdb ddcc
rddcc xd vref 10k
xopamp vdd 0 vref sum out nb pb pd pdb opamp
rfeedback out sum 40k
cout out 0 2p
cclamp bgood 0 10f

.option method=gear
* a slow ramp needs no fine steps, the edges after it are breakpoints
.tran 2n {tramp+45u} 0 {20n + tramp/10000}

.control
run
let bias_current = -i(vbias)
wrdata startup.txt v(vdd_bias) v(pd) bias_current
.endc

.end
