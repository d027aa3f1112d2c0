* input stage resistor network: r1 from each z to vref and r2 between the x nodes

* the midpoints of both r2 strings are joined, because the conveyors' miller
* capacitors return there

.subckt input_network vss zp zn xp xn vref xm

* r1, five units from each z to vref
xr1p1 zp r1p1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kohm signal unit, 2.85 wide for matching
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1p4 r1p3 r1p4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1p5 r1p4 vref vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1n1 zn r1n1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1n4 r1n3 r1n4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr1n5 r1n4 vref vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit

* r2, two strings of four units in parallel
xr2a1 xp r2a1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2a2 r2a1 xm vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2a3 xm r2a3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2a4 r2a3 xn vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2b1 xp r2b1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2b2 r2b1 xm vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2b3 xm r2b3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit
xr2b4 r2b3 xn vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ same signal unit

.ends input_network
