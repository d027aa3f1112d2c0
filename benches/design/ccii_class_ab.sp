conveyor class-ab control room at the quiescent current and at ten times it

vdd vdd 0 {vdd}

* bias from ideal references
inb vdd nb 10u
xdn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 10u
xdp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

vy y 0 0.2
vref vref 0 {vref}
xdut vdd 0 y x x 0 z vref nb pb 0 vdd conveyor

* a positive ix pulls current out of x, so mop pushes
ix x 0 dc 0
vz z 0 0.9

* each point prints the gate-to-gate voltage, both output currents and
* vds - vdsat of every control device in mV
.control
foreach level 0.2 1.5
  alter vy dc = $level
  alter ix dc = 0
  op
  let quiescent = abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[id])
  set quiescent_value = "$&quiescent"
  foreach load 0 9 -9
    let push = $load * $quiescent_value
    alter ix dc = $&push
    op
    let gates = v(xdut.drive) - v(xdut.gn)
    let mop_ua = 1e6 * abs(@m.xdut.xmop.msky130_fd_pr__pfet_01v8[id])
    let mon_ua = 1e6 * abs(@m.xdut.xmon.msky130_fd_pr__nfet_01v8[id])
    let x_v = v(x)
    echo "point: x $level V, load $load times the quiescent current, x at $&x_v V"
    echo "gate_to_gate_v = $&gates"
    echo "mop_ua = $&mop_ua"
    echo "mon_ua = $&mon_ua"
    let least = 10
    foreach device xmpr xmts
      let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      let margin_mv = 1000 * margin
      echo "device $device margin_mv $&margin_mv"
      if margin lt least
        let least = margin
      end
    end
    foreach device xmdab xmms xmta
      let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      let margin_mv = 1000 * margin
      echo "device $device margin_mv $&margin_mv"
      if margin lt least
        let least = margin
      end
    end
    foreach device xmc xmtb
      let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let margin_mv = 1000 * margin
      echo "device $device margin_mv $&margin_mv"
      if margin lt least
        let least = margin
      end
    end
    let least_mv = 1000 * least
    echo "class_ab_margin_mv = $&least_mv"
  end
end
.endc

.end
