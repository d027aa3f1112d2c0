whole macro with its register: power-up, three writes, a 20 mV step at 0.9 V

.include spice/indrailsense.spice

* supply ramps while reset is held
vsupply vdd 0 pwl(0 0 1u {vdd})
.include benches/sources.spice

* shunt at 0.9 V, -10 mV then +10 mV then -10 mV
vshunt common 0 {vref}
vdiff inp_source common pwl(0 -5m 8.5u -5m 8.501u 5m 10u 5m 10.001u -5m)

* tester pins through two kit inverters each
vreset_in reset_in 0 pwl(0 0 1.5u 0 1.501u {vdd})
vsclk_in sclk_in 0 pwl(0 0 1550n 0 1551n {vdd} 1600n {vdd} 1601n 0 1650n 0 1651n {vdd} 1700n {vdd} 1701n 0
+ 1750n 0 1751n {vdd} 1800n {vdd} 1801n 0 1850n 0 1851n {vdd} 1900n {vdd} 1901n 0 1950n 0 1951n {vdd} 2000n {vdd}
+ 2001n 0 2050n 0 2051n {vdd} 2100n {vdd} 2101n 0
+ 2550n 0 2551n {vdd} 2600n {vdd} 2601n 0 2650n 0 2651n {vdd} 2700n {vdd} 2701n 0 2750n 0 2751n {vdd} 2800n {vdd}
+ 2801n 0 2850n 0 2851n {vdd} 2900n {vdd} 2901n 0 2950n 0 2951n {vdd} 3000n {vdd} 3001n 0 3050n 0 3051n {vdd}
+ 3100n {vdd} 3101n 0
+ 6550n 0 6551n {vdd} 6600n {vdd} 6601n 0 6650n 0 6651n {vdd} 6700n {vdd} 6701n 0 6750n 0 6751n {vdd} 6800n {vdd}
+ 6801n 0 6850n 0 6851n {vdd} 6900n {vdd} 6901n 0 6950n 0 6951n {vdd} 7000n {vdd} 7001n 0 7050n 0 7051n {vdd}
+ 7100n {vdd} 7101n 0)
vsdi_in sdi_in 0 pwl(0 0 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0 2900n 0 2901n {vdd} 6500n {vdd} 6501n 0)
vload_in load_in 0 pwl(0 0 2010n 0 2011n {vdd} 2120n {vdd} 2121n 0 3010n 0 3011n {vdd} 3120n {vdd} 3121n 0
+ 7010n 0 7011n {vdd} 7120n {vdd} 7121n 0)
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
tran 0.5n 11.5u 0 2n
meas tran out_low avg v(out) from = 8.3u to = 8.45u
meas tran out_high avg v(out) from = 9.8u to = 9.95u
meas tran supply_current avg i(vsupply) from = 11.0u to = 11.45u
let gain = (out_high - out_low) / 0.02
let idd_ma = -1000 * supply_current
print gain
print idd_ma
let differential = v(inp_source) - v(inn_source)
wrdata top_out.txt v(out) differential
.endc

.end
