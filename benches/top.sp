whole macro with its register: power-up, three writes, a 20 mV step at 0.9 V

.include spice/indrailsense.spice

* supply ramps while reset is held
vsupply vdd 0 pwl(0 0 1u {vdd})
.include benches/sources.spice

* shunt at 0.9 V, -10 mV then +10 mV then -10 mV
vshunt common 0 {vref}
vdiff inp_source common pwl(0 -5m 11u -5m 11.001u 5m 13u 5m 13.001u -5m)

* tester pins through two kit inverters each
vreset_in reset_in 0 pwl(0 0 2u 0 2.001u {vdd})
vsclk_in sclk_in 0 pwl(0 0 2550n 0 2551n {vdd} 2600n {vdd} 2601n 0 2650n 0 2651n {vdd} 2700n {vdd} 2701n 0
+ 2750n 0 2751n {vdd} 2800n {vdd} 2801n 0 2850n 0 2851n {vdd} 2900n {vdd} 2901n 0 2950n 0 2951n {vdd} 3000n {vdd}
+ 3001n 0 3050n 0 3051n {vdd} 3100n {vdd} 3101n 0
+ 5050n 0 5051n {vdd} 5100n {vdd} 5101n 0 5150n 0 5151n {vdd} 5200n {vdd} 5201n 0 5250n 0 5251n {vdd} 5300n {vdd}
+ 5301n 0 5350n 0 5351n {vdd} 5400n {vdd} 5401n 0 5450n 0 5451n {vdd} 5500n {vdd} 5501n 0 5550n 0 5551n {vdd}
+ 5600n {vdd} 5601n 0
+ 9050n 0 9051n {vdd} 9100n {vdd} 9101n 0 9150n 0 9151n {vdd} 9200n {vdd} 9201n 0 9250n 0 9251n {vdd} 9300n {vdd}
+ 9301n 0 9350n 0 9351n {vdd} 9400n {vdd} 9401n 0 9450n 0 9451n {vdd} 9500n {vdd} 9501n 0 9550n 0 9551n {vdd}
+ 9600n {vdd} 9601n 0)
vsdi_in sdi_in 0 pwl(0 0 2500n 0 2501n {vdd} 2600n {vdd} 2601n 0 5400n 0 5401n {vdd} 9000n {vdd} 9001n 0)
vload_in load_in 0 pwl(0 0 3010n 0 3011n {vdd} 3120n {vdd} 3121n 0 5510n 0 5511n {vdd} 5620n {vdd} 5621n 0
+ 9510n 0 9511n {vdd} 9620n {vdd} 9621n 0)
xreset1 reset_in 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1
xreset2 reset_b 0 0 vdd vdd reset_n sky130_fd_sc_hd__inv_1
xsclk1 sclk_in 0 0 vdd vdd sclk_b sky130_fd_sc_hd__inv_1
xsclk2 sclk_b 0 0 vdd vdd sclk sky130_fd_sc_hd__inv_1
xsdi1 sdi_in 0 0 vdd vdd sdi_b sky130_fd_sc_hd__inv_1
xsdi2 sdi_b 0 0 vdd vdd sdi sky130_fd_sc_hd__inv_1
xload1 load_in 0 0 vdd vdd load_b sky130_fd_sc_hd__inv_1
xload2 load_b 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

xdut vdd 0 inp inn vref vcm out atb sclk sdi load reset_n sdo indrailsense

* adc sampling load, tester bus and the tester's sdo input
cout out 0 2p
catb atb 0 10p
ratb atb 0 1meg
csdo sdo 0 5f

.option method=gear trtol=1

.control
tran 0.5n 15u 0 2n
meas tran out_low avg v(out) from = 10.8u to = 10.95u
meas tran out_high avg v(out) from = 12.8u to = 12.95u
meas tran supply_current avg i(vsupply) from = 14.0u to = 14.95u
let gain = (out_high - out_low) / 0.02
let idd_ma = -1000 * supply_current
print gain
print idd_ma
let differential = v(inp_source) - v(inn_source)
wrdata top_out.txt v(out) differential
.endc

.end
