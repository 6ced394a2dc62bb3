vtc_gain: gain and crossing of each VTC with its real interpolator and latch load

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB ibias vss 21u                                        $ 7 uA for each VTC
VCM vcm vss 0.35
.param lsbv=4.3125m r0=-10.5 c2m=0                      $ one LSB at the VTC input for alpha = 0.46

* CLOCKS
* Sampling instants t0 fall every 5 ns from 5 ns. Track ends at t0 and restarts at t0 + 3 ns, FIRE is high
* from t0 + 1.1 ns to t0 + 2.9 ns.
VTRK trk0 vss pulse({vdd} 0 4.975n 50p 50p 2.95n 5n)
RTRK trk0 trk 50
VFIRE fire0 vss pulse(0 {vdd} 1.075n 50p 50p 1.75n 5n)
RFIRE fire0 fire 50

* RESIDUE ON THE TOP PLATES
* The residue steps while the top plates track. Each plate is 1.3 pF behind an NMOS switch that is
* open while FIRE is high, so VTC kickback acts on floating plates as in the converter. The first
* conversion repeats the first step and is not used, so every measured step follows a settled one.
BX xd vss v = lsbv * (r0 + max(floor((time - 3n) / 5n) - 1, 0))
BP sp vss v = v(vcm) + v(xd) / 2
BM sm vss v = v(vcm) - v(xd) / 2
RSP sp sp1 50
RSM sm sm1 50
XSWP sp1 trk inp vss sg13_lv_nmos w=10u l=0.13u
XSWM sm1 trk inm vss sg13_lv_nmos w=10u l=0.13u
CTP inp vss 1.3p
CTM inm vss 1.3p

* TRIM AT CODE 8, VTC_MID AT CODE 12 IN THE SECOND RUN
VT3 t3 vss {vdd}
VT2M t2m vss {c2m * vdd}
VT0 t0 vss 0
VSRCH srch vss 0

* FINE STAGE
XLO vdd vss inp inm fire ibias srch t3 t0 t0 t0 lop lom vtc_lo
XMI vdd vss inp inm fire ibias srch t3 t2m t0 t0 mip mim vtc_mid
XHI vdd vss inp inm fire ibias srch t3 t0 t0 t0 hip him vtc_hi
XTDI vdd vss lop lom mip mim hip him
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 tdi
XL0 vdd vss a0 b0 q0 srlatch
XL1 vdd vss a1 b1 q1 srlatch
XL2 vdd vss a2 b2 q2 srlatch
XL3 vdd vss a3 b3 q3 srlatch
XL4 vdd vss a4 b4 q4 srlatch
XL5 vdd vss a5 b5 q5 srlatch
XL6 vdd vss a6 b6 q6 srlatch
XL7 vdd vss a7 b7 q7 srlatch
XL8 vdd vss a8 b8 q8 srlatch
XL9 vdd vss a9 b9 q9 srlatch
XL10 vdd vss a10 b10 q10 srlatch
XL11 vdd vss a11 b11 q11 srlatch
XL12 vdd vss a12 b12 q12 srlatch
XL13 vdd vss a13 b13 q13 srlatch
XL14 vdd vss a14 b14 q14 srlatch
XL15 vdd vss a15 b15 q15 srlatch
XL16 vdd vss a16 b16 q16 srlatch

* LOGIC LOAD
CQ0 q0 vss 3f
CQ1 q1 vss 3f
CQ2 q2 vss 3f
CQ3 q3 vss 3f
CQ4 q4 vss 3f
CQ5 q5 vss 3f
CQ6 q6 vss 3f
CQ7 q7 vss 3f
CQ8 q8 vss 3f
CQ9 q9 vss 3f
CQ10 q10 vss 3f
CQ11 q11 vss 3f
CQ12 q12 vss 3f
CQ13 q13 vss 3f
CQ14 q14 vss 3f
CQ15 q15 vss 3f
CQ16 q16 vss 3f

.option method=gear reltol=1e-4
.save v(lop) v(lom) v(mip) v(mim) v(hip) v(him) v(vdd)
.tran 1p 120n 0 20p

.control
run
linearize
let dt = time[1] - time[0]
let vth = v(vdd)[0] / 2
let nk = 22
let r0 = -10.5
let lsbv = 4.3125m
let d = vector(3 * nk)
let tmid = vector(nk)

* TIME DIFFERENCES AT THE VTC OUTPUTS
* A rising edge time is taken from the count of samples above half supply, with a 0.1 V linear band
* around the threshold so that the result resolves well below the 1 ps sample step.
let k = 0
while k < nk
  let t0 = 5n * (k + 2)
  let i1 = floor((t0 + 1.0n) / dt)
  let i2 = floor((t0 + 2.85n) / dt)
  let up = (v(lop)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(lom)[i1,i2] - vth) / 0.1 + 0.5
  let d[k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let up = (v(mip)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(mim)[i1,i2] - vth) / 0.1 + 0.5
  let d[nk + k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let tmid[k] = 1.75n - (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) + mean(um * (um gt 0) * (um lt 1) + (um ge 1))) / 2 * length(up) * dt
  let up = (v(hip)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(him)[i1,i2] - vth) / 0.1 + 0.5
  let d[2 * nk + k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let k = k + 1
end

* CROSSINGS AND GAINS
* Steps are one LSB (4.3 mV at the VTC input) apart. The first sign change is interpolated between
* the two steps around it, and the gain is the slope between the interpolated differences one LSB
* below and above the crossing.
let cross = vector(3)
foreach j 0 1 2
  let base = $j * nk
  let cross[$j] = 99
  let found = 0
  let k = 1
  while k < nk
    if found eq 0
      if d[base + k - 1] le 0
        if d[base + k] gt 0
          let cross[$j] = r0 + k - 1 + d[base + k - 1] / (d[base + k - 1] - d[base + k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  let dlh = vector(2)
  let side = 0
  foreach off -1 1
    let r = cross[$j] + $off
    let kk = floor(r - r0)
    if kk < 0
      let kk = 0
    end
    if kk > nk - 2
      let kk = nk - 2
    end
    let fr = r - r0 - kk
    let dlh[side] = d[base + kk] + fr * (d[base + kk + 1] - d[base + kk])
    let side = side + 1
  end
  let g = (dlh[1] - dlh[0]) / (2 * lsbv) * 1e9
  echo "gain_ps_per_mv = $&g"
end
let clo = cross[0] * lsbv * 1e3
let cmid = cross[1] * lsbv * 1e3
let chi = cross[2] * lsbv * 1e3
echo "crossing_lo_mv = $&clo"
echo "crossing_mid_mv = $&cmid"
echo "crossing_hi_mv = $&chi"

* Delay of vtc_mid from FIRE to the mean of its two output edges, at the step next to its crossing
let kc = floor(cross[1] - r0 + 0.5)
let dly = tmid[kc] * 1e12
echo "delay_mid_ps = $&dly"
set cmid8 = "$&cmid"

* TRIM STEP
* vtc_mid at code 12 moves its crossing by four steps toward larger r. Eight conversions from
* r = -1.5 LSB cover it.
alterparam c2m = 1
alterparam r0 = -1.5
reset
tran 1p 50n 0 20p
linearize
let dt = time[1] - time[0]
let nk = 7
let r0 = -1.5
let lsbv = 4.3125m
let vth = v(vdd)[0] / 2
let dm = vector(nk)
let k = 0
while k < nk
  let t0 = 5n * (k + 2)
  let i1 = floor((t0 + 1.0n) / dt)
  let i2 = floor((t0 + 2.85n) / dt)
  let up = (v(mip)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(mim)[i1,i2] - vth) / 0.1 + 0.5
  let dm[k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let k = k + 1
end
let c12 = 99
let found = 0
let k = 1
while k < nk
  if found eq 0
    if dm[k - 1] le 0
      if dm[k] gt 0
        let c12 = r0 + k - 1 + dm[k - 1] / (dm[k - 1] - dm[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
let step = (c12 * lsbv * 1e3 - $cmid8) / 4
echo "trim_step_mv = $&step"
.endc
.end
