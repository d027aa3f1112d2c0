input network ratio 2·r1/r2 at full-scale levels

xdut 0 zp zn xp xn vref xm input_network
vref vref 0 {vref}

* each z 87.5 mV from vref, and 35 mV across r2
vzp zp vref dc 0.0875
vzn zn vref dc -0.0875
vxp xp vref dc 0.0175
vxn xn vref dc -0.0175

.control
op
let r1p = -0.0875 / i(vzp)
let r1n = 0.0875 / i(vzn)
let r2 = 0.07 / (i(vxn) - i(vxp))
let ratio = (r1p + r1n) / r2
print r1p r1n r2 ratio
.endc

.end
