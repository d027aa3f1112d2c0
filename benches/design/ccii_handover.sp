conveyor input pair handover over the common mode

vdd vdd 0 {vdd}

* bias from ideal references
inb vdd nb 10u
xdn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 10u
xdp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

vy y 0 0.9
vref vref 0 {vref}
xdut vdd 0 y x x 0 z vref nb pb 0 vdd conveyor
vz z 0 0.9

* pmos share of the summed input gm in percent and the summed gm in mS
.control
foreach level 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1.0
  alter vy dc = $level
  op
  let pmos = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm]
  let lvt = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let share = 100 * pmos / (pmos + lvt)
  let total = 1e3 * (pmos + lvt)
  echo "point: y $level V, pmos share $&share %, summed gm $&total mS"
  if $level = 0.9
    echo "pmos_share_09_pct = $&share"
  end
  echo "summed_gm_ms = $&total"
end
.endc

.end
