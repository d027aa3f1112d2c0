conveyor z/x current gain at 0.9 V, x loaded like r2

vsupply vdd 0 {vdd}

* bias from ideal references, as in the design bench ccii_zx
inb vdd nb 10u
xdn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 10u
xdp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* force and sense joined at the load, which returns x to vref through r2/2
vref vref 0 {vref}
vy y vref dc 0
xdut vdd 0 y x x vref z vref nb pb 0 vdd conveyor
rload x load 2k
vix load vref 0

* z held at vref, both currents read leaving the pins
vz z vref 0

* half the full-scale input either way
.control
dc vy -0.0175 0.0175 0.035
let zx_gain = (i(vz)[1] - i(vz)[0]) / (i(vix)[1] - i(vix)[0])
print zx_gain
.endc

.end
