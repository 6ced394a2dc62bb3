srlatch: first arrival at 1 ps of skew in both orders

* SUPPLY
VDD vdd 0 {vdd}
VSS vss 0 0

* INPUT EDGES
* Rising ramps of 450 ps (10 to 90 percent), like the VTC outputs, drive one 8-unit interpolator
* inverter per input, so the latch sees the falling edges of a real crossing. Cycle 1 has A leading
* by 1 ps, cycle 2 has B leading by 1 ps.
.param tr=560p skew=1p
VRA ra 0 pwl(0 0 1n 0 '1n+tr' {vdd} 3n {vdd} '3n+tr' 0 6n 0 '6n+skew' 0 '6n+skew+tr' {vdd} 8n {vdd} '8n+tr' 0)
VRB rb 0 pwl(0 0 '1n+skew' 0 '1n+skew+tr' {vdd} 3n {vdd} '3n+tr' 0 6n 0 '6n+tr' {vdd} 8n {vdd} '8n+tr' 0)
RSA ra ga 50
RSB rb gb 50
XNA a ga vss vss sg13_lv_nmos w=2.4u l=0.2u ng=16
XPA a ga vdd vdd sg13_lv_pmos w=3.2u l=0.2u ng=16
XNB b gb vss vss sg13_lv_nmos w=2.4u l=0.2u ng=16
XPB b gb vdd vdd sg13_lv_pmos w=3.2u l=0.2u ng=16
CWA a vss 2f
CWB b vss 2f

* DEVICE UNDER TEST
XDUT vdd vss a b q srlatch
CQ q vss 3f

.option method=gear reltol=1e-4
.save v(a) v(b) v(q)
.tran 0.5p 10n 0 10p

.control
run
linearize v(a) v(b) v(q)
let dt = time[1] - time[0]
let vth = v(a)[0] / 2
let wrong = 0
let worst = 0

* Cycle 1, A first, Q must end high
let i1 = floor(1.2n / dt)
let i2 = floor(2.9n / dt)
let tb = time[i1] + mean(v(b)[i1,i2] gt vth) * (i2 - i1 + 1) * dt
let out = (v(q)[i1,i2] lt 1.8 * vth)
let tq = vecmax(time[i1,i2] * out)
let res = tq - tb
if res < 0
  let res = 0
end
if v(q)[i2] lt vth
  let wrong = wrong + 1
end
let worst = res

* Cycle 2, B first, Q must end low
let i1 = floor(6.2n / dt)
let i2 = floor(7.9n / dt)
let ta = time[i1] + mean(v(a)[i1,i2] gt vth) * (i2 - i1 + 1) * dt
let out = (v(q)[i1,i2] gt 0.2 * vth)
let tq = vecmax(time[i1,i2] * out)
let res = tq - ta
if res < 0
  let res = 0
end
if v(q)[i2] gt vth
  let wrong = wrong + 1
end
if res > worst
  let worst = res
end

let resolve = worst * 1e12
echo "wrong_decisions = $&wrong"
echo "resolve_ps = $&resolve"
.endc
.end
