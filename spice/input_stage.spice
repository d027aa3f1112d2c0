* input stage: two conveyors with r1 and r2

* each conveyor's force and sense pins meet only here, at r2's terminal
.subckt input_stage vdd vss yp yn zp zn xp xn vref nb pb pd pdb
xconvp vdd vss yp xp xp xm zp vref nb pb pd pdb conveyor
xconvn vdd vss yn xn xn xm zn vref nb pb pd pdb conveyor
xnetwork vss zp zn xp xn vref xm input_network
.ends input_stage
