ddcc z/x current gain over the x range
.include spice/ddcc.spice

vsup vdd 0 {vdd}
vref ref 0 {vref}

* bias
ibn vdd nb 10u
xmrn nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp pb 0 10u
xmrp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* y1 and y2 split about vref, y3 at vref
vdiff d 0 dc 0 ac 0
ey1 y1 0 vol='v(ref) + v(d)/2'
ey2 y2 0 vol='v(ref) - v(d)/2'

xdut vdd 0 y1 y2 ref xf xs z nb pb 0 vdd ddcc

* r3, five units from x to vref
vix xf xs 0
xr31 xs r1 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr32 r1 r2 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr33 r2 r3 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr34 r3 r4 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
xr35 r4 ref 0 sky130_fd_pr__res_high_po w=2.85 l=16.3

* z held at vref
vz z ref dc 0 ac 0

.control
dc vdiff -0.18 0.18 0.02
let ix = i(vix)
let iz = i(vz)
let vx = v(xs) - v(ref)
let points = length(ix)
let mid = floor(points/2)
let worst = 0
let xworst = 0
let k = 0

* gains are taken from the zero point, so the z offset current stays out of them
while k < points
  if k ne mid
    let zx_gain = (iz[k] - iz[mid])/(ix[k] - ix[mid])
    let x_gain = (vx[k] - vx[mid])/v(d)[k]
    echo "zx_gain = $&zx_gain"
    if abs(zx_gain - 1) > worst
      let worst = abs(zx_gain - 1)
    end
    if abs(x_gain - 1) > xworst
      let xworst = abs(x_gain - 1)
    end
  end
  let k = k + 1
end

let zx_error_pct = 100*worst
let x_error_pct = 100*xworst
* the bow of x is even in the input, so it cancels in a full-scale gain
let last = points - 1
let x_gain_error_pct = 100*((vx[last] - vx[0])/(v(d)[last] - v(d)[0]) - 1)
let x_bow_mv = 1000*((vx[last] + vx[0])/2 - vx[mid])
let zx_offset_na = 1e9*(iz[mid] - ix[mid])
let ix_max_ua = 1e6*maximum(ix)
let ix_min_ua = 1e6*minimum(ix)
echo "zx_error_pct = $&zx_error_pct"
echo "x_error_pct = $&x_error_pct"
echo "x_gain_error_pct = $&x_gain_error_pct"
echo "x_bow_mv = $&x_bow_mv"
echo "zx_offset_na = $&zx_offset_na"
echo "ix_max_ua = $&ix_max_ua"
echo "ix_min_ua = $&ix_min_ua"

* z/x against frequency at both ends of the x range and at vref
alter vdiff acmag = 1
foreach level -0.18 0 0.18
  alter vdiff dc = $level
  ac dec 20 100k 30meg
  let zx_ac = mag(i(vz) / i(vix))
  let zx_ac_pct = 100 * (zx_ac / zx_ac[0] - 1)
  let zx_flat_pct = maximum(abs(zx_ac_pct))
  meas ac zx_30mhz_pct find zx_ac_pct at = 30meg
  echo "zx_flat_pct = $&zx_flat_pct"
  destroy all
end
.endc
.end
