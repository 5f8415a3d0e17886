power_stage and level_shifter oxide through switching cycles

* Each pass holds three cycles at one emf: one opened near zero current, one
* opened early so that a body diode still conducts when m1 turns on, and one
* more near zero current. The sign of emf selects the half cycle.
.param emf=1.0 pos={emf > 0 ? 1 : 0}
.param ton=4.2u dead1=20n dead2=50n
.param ipk={0.93 * abs(emf) * ton / 2.1u / 2}
.param tdis={2.1u * ipk / (vrail - abs(emf) / 2)}
.param t1=0.5u
.param t2={t1 + ton + dead1 + tdis + dead2}
.param t3={t2 + ton + dead1 + 0.7 * tdis + dead2}
.param tend={t3 + ton + dead1 + tdis + 0.5u}

* The control block cannot read a parameter, so tend reaches it as a voltage.
vtend tendx 0 {tend}
rtend tendx 0 1g

* generator, input capacitor, inductor
vemf emf 0 {emf}
rs emf vi 1
cin vi cinx 22u
resr cinx 0 5m
rdcr vi lx 30m tc1=3.9e-3
l1 lx lsense 2.1u
vsense lsense vsw 0

* rails and shunt loads
c1 vp 0 10u
c2 vn 0 10u
c3 vp vn 10u
rshp vp shp 10m
vshp shp 0 {vrail}
rshn vn shn 10m
vshn shn 0 {-vrail}

* control supply
vsup supply 0 {vdd}
rvdd supply vdd 1
cvdd vdd 0 100n

* phases through kit buffers, as the sequencer drives them
vphi1 phi1x 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+ton} {vdd} {t1+ton+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+ton} {vdd} {t2+ton+1n} 0
+ {t3} 0 {t3+1n} {vdd} {t3+ton} {vdd} {t3+ton+1n} 0)
vphi2p en4x 0 pwl(0 0 {t1+ton+dead1} 0 {t1+ton+dead1+1n} {pos*vdd} {t1+ton+dead1+tdis} {pos*vdd} {t1+ton+dead1+tdis+1n} 0
+ {t2+ton+dead1} 0 {t2+ton+dead1+1n} {pos*vdd} {t2+ton+dead1+0.7*tdis} {pos*vdd} {t2+ton+dead1+0.7*tdis+1n} 0
+ {t3+ton+dead1} 0 {t3+ton+dead1+1n} {pos*vdd} {t3+ton+dead1+tdis} {pos*vdd} {t3+ton+dead1+tdis+1n} 0)
vphi2n en5x 0 pwl(0 0 {t1+ton+dead1} 0 {t1+ton+dead1+1n} {(1-pos)*vdd} {t1+ton+dead1+tdis} {(1-pos)*vdd} {t1+ton+dead1+tdis+1n} 0
+ {t2+ton+dead1} 0 {t2+ton+dead1+1n} {(1-pos)*vdd} {t2+ton+dead1+0.7*tdis} {(1-pos)*vdd} {t2+ton+dead1+0.7*tdis+1n} 0
+ {t3+ton+dead1} 0 {t3+ton+dead1+1n} {(1-pos)*vdd} {t3+ton+dead1+tdis} {(1-pos)*vdd} {t3+ton+dead1+tdis+1n} 0)
vpol polx 0 {pos * vdd}
rphi1 phi1x phi1_r 50
ren4 en4x en4_r 50
ren5 en5x en5_r 50
rpol polx pol_r 50
xbphi1 drv1 phi1_r vdd 0 sg13g2_buf_1
xben4 drv4 en4_r vdd 0 sg13g2_buf_1
xben5 drv5 en5_r vdd 0 sg13g2_buf_1
xbpol drvp pol_r vdd 0 sg13g2_buf_1

* drive rails and power stage, as at the top level
xls1 drv1 in1 vdd vp vn 0 level_shifter
xls4 drv4 in4 vdd vp vn 0 level_shifter
xls5 drv5 in5 vdd vp vn 0 level_shifter
xlsp drvp inp vdd vp vn 0 level_shifter
xps vsw vp vn 0 in1 in4 in5 inp power_stage

.ic v(vi)={emf / 2} v(vp)={vrail} v(vn)={-vrail} v(shp)={vrail} v(shn)={-vrail}

* The trapezoidal rule with reltol 1e-3 and a 5 ns step rings on light nodes
* and reads up to 0.1 V of overshoot that is not there.
.option method=gear reltol=1e-4

.control
set noaskquit

* peak of |vg - vs| and |vg - vd| over the run
define ox(gate, source, drain) vecmax((abs(gate - source) + abs(gate - drain) + abs(abs(gate - source) - abs(gate - drain))) / 2)
define mx(first, second) (first + second + abs(first - second)) / 2
define inv(input, output, high, low) mx(ox(input, high, output), ox(input, low, output))
define stage1(input, inverse, upper, lower, top) mx(mx(ox(input, 0, lower), ox(inverse, 0, upper)), mx(ox(upper, top, lower), ox(lower, top, upper)))
define stage2(upper, lower, plus, minus, top, bottom) mx(mx(ox(lower, top, plus), ox(upper, top, minus)), mx(ox(minus, bottom, plus), ox(plus, bottom, minus)))
define clamp(supply, absent, upper, top) mx(mx(ox(supply, top, absent), ox(supply, 0, absent)), ox(absent, 0, upper))

foreach drive 1.0 -1.0 0.05 -0.05
  alterparam emf = $drive
  reset
  op
  let stop = v(tendx)
  tran 0.1n $&stop 0 0.5n
  echo "emf $drive"
  let vp = v(vp)
  let vn = v(vn)

  * switches
  let peak = ox(v(xps.m1g), 0, v(vsw))
  let peak = mx(peak, ox(v(vsw), v(xps.m1b), 0))
  let peak = mx(peak, ox(0, v(xps.m1b), v(vsw)))
  let peak = mx(peak, ox(v(xps.m4g), vp, v(xps.x4)))
  let peak = mx(peak, ox(0, v(xps.x4), v(vsw)))
  let peak = mx(peak, ox(v(xps.m5g), vn, v(xps.x5)))
  let peak = mx(peak, ox(0, v(xps.x5), v(vsw)))
  echo "hv_switches_v = $&peak"

  * m1 gate
  let peak = ox(v(xps.pug), vp, v(xps.pux))
  let peak = mx(peak, ox(0, v(xps.pux), v(xps.m1g)))
  let peak = mx(peak, ox(v(xps.pdg), 0, v(xps.m1g)))
  let peak = mx(peak, ox(v(xps.png), vn, v(xps.m1g)))
  let peak = mx(peak, ox(0, v(xps.m1b), v(xps.m1g)))
  echo "hv_m1_gate_v = $&peak"

  * m1 driver
  let peak = inv(v(in1), v(xps.in1b), vp, vn)
  let peak = mx(peak, inv(v(xps.in1b), v(xps.a), vp, vn))
  let peak = mx(peak, inv(v(xps.a), v(xps.p1), vp, vn))
  let peak = mx(peak, inv(v(xps.p1), v(xps.p2), vp, vn))
  let peak = mx(peak, inv(v(xps.p2), v(xps.pug), vp, vn))
  echo "hv_m1_driver_v = $&peak"

  * pull-down enables
  let peak = inv(v(inp), v(xps.xn), vp, vn)
  let peak = mx(peak, ox(v(xps.a), vp, v(xps.ys1)))
  let peak = mx(peak, ox(v(xps.xn), v(xps.ys1), v(xps.pde)))
  let peak = mx(peak, ox(v(xps.a), vn, v(xps.pde)))
  let peak = mx(peak, ox(v(xps.xn), vn, v(xps.pde)))
  let peak = mx(peak, inv(v(xps.pde), v(xps.pde1), vp, vn))
  let peak = mx(peak, inv(v(xps.pde1), v(xps.pdg), vp, vn))
  let peak = mx(peak, inv(v(xps.dr), v(xps.d1), vp, vn))
  let peak = mx(peak, ox(v(inp), 0, v(xps.q1)))
  let peak = mx(peak, ox(v(xps.a), v(xps.q1), v(xps.q2)))
  let peak = mx(peak, ox(v(xps.d1), v(xps.q2), v(xps.pnx)))
  let peak = mx(peak, ox(v(inp), vn, v(xps.pnx)))
  let peak = mx(peak, ox(v(xps.a), vn, v(xps.pnx)))
  let peak = mx(peak, ox(v(xps.d1), vn, v(xps.pnx)))
  let peak = mx(peak, ox(v(xps.pnx), 0, v(xps.pny)))
  let peak = mx(peak, ox(v(xps.pnx), vn, v(xps.pny)))
  let peak = mx(peak, ox(v(xps.pny), 0, v(xps.png)))
  let peak = mx(peak, ox(v(xps.pny), vn, v(xps.png)))
  echo "hv_pulldown_enable_v = $&peak"

  * m4 driver
  let peak = inv(v(in4), v(xps.f1), vp, vn)
  let peak = mx(peak, ox(v(xps.f1), vp, v(xps.f2p)))
  let peak = mx(peak, ox(v(xps.f2p), v(xps.f2m), v(xps.f2p)))
  let peak = mx(peak, ox(v(xps.f1), vn, v(xps.f2m)))
  let peak = mx(peak, inv(v(xps.f1), v(xps.f2n), vp, vn))
  let peak = mx(peak, ox(v(xps.f2p), vp, v(xps.m4g)))
  let peak = mx(peak, ox(0, v(xps.n4), v(xps.m4g)))
  let peak = mx(peak, ox(v(xps.f2n), vn, v(xps.n4)))
  echo "hv_m4_driver_v = $&peak"

  * m5 driver
  let peak = inv(v(in5), v(xps.g1), vp, vn)
  let peak = mx(peak, inv(v(xps.g1), v(xps.g2), vp, vn))
  let peak = mx(peak, inv(v(xps.g2), v(xps.g3), vp, vn))
  let peak = mx(peak, inv(v(xps.g3), v(xps.d5), vp, vn))
  echo "hv_m5_driver_v = $&peak"

  * level shifters, input inverter on vdd and both stages on the drive rails
  let lv = inv(v(drv1), v(xls1.in_b), v(vdd), 0)
  let lv = mx(lv, inv(v(drv4), v(xls4.in_b), v(vdd), 0))
  let lv = mx(lv, inv(v(drv5), v(xls5.in_b), v(vdd), 0))
  let lv = mx(lv, inv(v(drvp), v(xlsp.in_b), v(vdd), 0))
  let hv = stage1(v(drv1), v(xls1.in_b), v(xls1.up), v(xls1.up_b), vp)
  let hv = mx(hv, clamp(v(vdd), v(xls1.vdd_low), v(xls1.up), vp))
  let hv = mx(hv, stage2(v(xls1.up), v(xls1.up_b), v(xls1.swing), v(xls1.swing_b), vp, vn))
  let hv = mx(hv, inv(v(xls1.swing_b), v(in1), vp, vn))
  let hv = mx(hv, stage1(v(drv4), v(xls4.in_b), v(xls4.up), v(xls4.up_b), vp))
  let hv = mx(hv, clamp(v(vdd), v(xls4.vdd_low), v(xls4.up), vp))
  let hv = mx(hv, stage2(v(xls4.up), v(xls4.up_b), v(xls4.swing), v(xls4.swing_b), vp, vn))
  let hv = mx(hv, inv(v(xls4.swing_b), v(in4), vp, vn))
  let hv = mx(hv, stage1(v(drv5), v(xls5.in_b), v(xls5.up), v(xls5.up_b), vp))
  let hv = mx(hv, clamp(v(vdd), v(xls5.vdd_low), v(xls5.up), vp))
  let hv = mx(hv, stage2(v(xls5.up), v(xls5.up_b), v(xls5.swing), v(xls5.swing_b), vp, vn))
  let hv = mx(hv, inv(v(xls5.swing_b), v(in5), vp, vn))
  let hv = mx(hv, stage1(v(drvp), v(xlsp.in_b), v(xlsp.up), v(xlsp.up_b), vp))
  let hv = mx(hv, clamp(v(vdd), v(xlsp.vdd_low), v(xlsp.up), vp))
  let hv = mx(hv, stage2(v(xlsp.up), v(xlsp.up_b), v(xlsp.swing), v(xlsp.swing_b), vp, vn))
  let hv = mx(hv, inv(v(xlsp.swing_b), v(inp), vp, vn))
  echo "lv_shifter_v = $&lv"
  echo "hv_shifter_v = $&hv"

  * m1 gate drive while a rectifier has more than 0.5 V of its own
  let drive1 = v(xps.m1g) - v(vsw) * (v(vsw) lt 0)
  let rectifier = ((vp - v(xps.m4g)) gt 0.5) + ((v(xps.m5g) - vn) gt 0.5) gt 0
  let both = (drive1 gt 0.5) * rectifier
  let overlap = integ(both)
  let overlap_ns = overlap[length(overlap) - 1] * 1e9
  let m1_drive = vecmax(drive1 * rectifier - 10 * (1 - rectifier))
  echo "overlap_ns = $&overlap_ns"
  echo "m1_drive_v = $&m1_drive"

  * rails and inductor
  let vp_peak = vecmax(vp)
  let vn_peak = vecmin(vn)
  let inductor_peak = vecmax(abs(i(vsense)))
  echo "vp_peak_v = $&vp_peak"
  echo "vn_peak_v = $&vn_peak"
  echo "inductor_peak_a = $&inductor_peak"
end
.endc
.end
