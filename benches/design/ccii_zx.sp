conveyor z/x current gain over the x range

vdd vdd 0 {vdd}

* bias from ideal references
inb vdd nb 10u
xdn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 10u
xdp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* y sweeps 0.18 V to vdd-0.18 V as sweep goes 0 to 1
vsweep sweep 0 0
by y 0 v = 0.18 + v(sweep)*(v(vdd)-0.36)

vref vref 0 {vref}
xdut vdd 0 y x x 0 z vref nb pb 0 vdd conveyor

* x load returns 35 mV below then above y
vstep step 0 -35m
bret ret 0 v = v(y) + v(step)
rload x load 4k
vix load ret 0

* z held at 0.9 V, both currents read leaving the pins
vz z 0 0.9

* the first sweep stays in plot dc1 for the difference
.control
dc vsweep 0 1 0.05
let ixminus = i(vix)
let izminus = i(vz)
alter vstep dc = 35m
dc vsweep 0 1 0.05
let gain = (i(vz) - dc1.izminus)/(i(vix) - dc1.ixminus)
let error = abs(gain - 1)*100
let points = length(gain)
let k = 0
while k < points
  let gnow = gain[k]
  echo "zx_gain = $&gnow"
  let k = k + 1
end
let zx_error_pct = vecmax(error)
print zx_error_pct

* spread against the gain at x = 0.9 V, read between the two sweep points around it
let level = 0.18 + v(sweep) * (v(vdd) - 0.36)
let k = 0
while level[k + 1] < 0.9
  let k = k + 1
end
let fraction = (0.9 - level[k]) / (level[k + 1] - level[k])
let centre = gain[k] + fraction * (gain[k + 1] - gain[k])
let spread = 100 * abs(gain / centre - 1)
let zx_spread_pct = vecmax(spread)
print zx_spread_pct
.endc

.end
