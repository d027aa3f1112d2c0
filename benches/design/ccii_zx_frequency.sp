conveyor z/x current gain against frequency

vdd vdd 0 {vdd}

* bias from ideal references
inb vdd nb 10u
xdn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 10u
xdp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

vy y 0 0.9 ac 1
vref vref 0 {vref}
xdut vdd 0 y x x 0 z vref nb pb 0 vdd conveyor

* x returns through 4 kohm to a quiet copy of the y level
rload x load 4k
vix load 0 0.9

* z held at 0.9 V, both currents read leaving the pins
vz z 0 0.9

* each x level prints the worst deviation of |i(z)/i(x)| from its 10 Hz value
.control
foreach level 0.3 0.9 1.5
  alter vy dc = $level
  alter vix dc = $level
  ac dec 20 10 30meg
  let ratio = mag(i(vz) / i(vix))
  let deviation = 100 * abs(ratio / ratio[0] - 1)
  meas ac zx_dev_1mhz_pct max deviation from=10 to=1meg
  meas ac zx_dev_30mhz_pct max deviation from=10 to=30meg
  let low = ratio[0]
  echo "point: x $level V, |i(z)/i(x)| at 10 Hz $&low"
  echo "zx_dev_1mhz_pct = $&zx_dev_1mhz_pct"
  echo "zx_dev_30mhz_pct = $&zx_dev_30mhz_pct"
  destroy all
end
.endc

.end
