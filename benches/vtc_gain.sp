vtc_gain: gain and crossing of each VTC with its real interpolator and latch load

* SUPPLY AND BIAS
* Every source rises from 0 V over the first 0.2 ns, so the operating point is the trivial one with
* all nodes at 0 V. From a DC start the bias node, a current source into the three mirror diodes,
* converges only by gmin stepping.
VDD vdd 0 pwl(0 0 0.2n {vdd})
VSS vss 0 0
IB ibias vss pwl(0 0 0.2n 21u)                          $ 7 uA for each VTC
VCM vcm vss pwl(0 0 0.2n 0.35)
.param lsbv=4.3125m                                     $ one LSB at the VTC input for alpha = 0.46

* CLOCKS
* Sampling instants t0 fall every 5 ns from 5 ns. Track ends at t0 and restarts at t0 + 3 ns, FIRE is high
* from t0 + 1.1 ns to t0 + 2.9 ns. FIRE first rises after the first sample.
VTRK trk0 vss pulse(0 {vdd} 2.975n 50p 50p 1.95n 5n)
RTRK trk0 trk 50
VFIRE fire0 vss pulse(0 {vdd} 6.075n 50p 50p 1.75n 5n)
RFIRE fire0 fire 50

* RESIDUE ON THE TOP PLATES
* The residue steps at the start of each track phase, in pairs around the crossing of each VTC, and
* vtc_mid is read again at trim code 12. Each plate is 1.3 pF behind an NMOS switch that is open while
* FIRE is high, so VTC kickback acts on floating plates as in the converter. The first two
* conversions repeat the first step and are not used, because the shared bias node takes two FIRE
* cycles after power-up to reach its periodic level. The outer pairs span 6 to 9 LSB, because vtc_lo and
* vtc_hi cross from near 6 LSB (ss_cold) to near 8 LSB (ss_hot), beyond the reach of a 2 LSB pair.
VX xd vss pwl(0 0 0.2n {-9 * lsbv}
+ 17.975n {-9 * lsbv} 18.025n {-6 * lsbv}
+ 22.975n {-6 * lsbv} 23.025n {-1 * lsbv}
+ 27.975n {-1 * lsbv} 28.025n {1 * lsbv}
+ 32.975n {1 * lsbv} 33.025n {1.5 * lsbv}
+ 37.975n {1.5 * lsbv} 38.025n {3.5 * lsbv}
+ 42.975n {3.5 * lsbv} 43.025n {6 * lsbv}
+ 47.975n {6 * lsbv} 48.025n {9 * lsbv})
BP sp vss v = v(vcm) + v(xd) / 2
BM sm vss v = v(vcm) - v(xd) / 2
RSP sp sp1 50
RSM sm sm1 50
XSWP sp1 trk inp vss sg13_lv_nmos w=10u l=0.13u
XSWM sm1 trk inm vss sg13_lv_nmos w=10u l=0.13u
CTP inp vss 1.3p
CTM inm vss 1.3p

* TRIM
* Code 8 everywhere, vtc_mid at code 12 for the conversions at 35 ns and 40 ns
VT2M t2m vss pwl(0 0 32.975n 0 33.025n {vdd} 42.975n {vdd} 43.025n 0)
RT2M t2m t2 1k

* FINE STAGE
XLO vdd vss inp inm fire ibias vss vdd vss vss vss lop lom vtc_lo
XMI vdd vss inp inm fire ibias vss vdd t2 vss vss mip mim vtc_mid
XHI vdd vss inp inm fire ibias vss vdd vss vss vss hip him vtc_hi
CwLOP lop vss 10f                                       $ route to the interpolator, as in adc_fine
CwLOM lom vss 10f
CwMIP mip vss 10f
CwMIM mim vss 10f
CwHIP hip vss 10f
CwHIM him vss 10f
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

.option method=gear reltol=5e-4 trtol=7
.save v(lop) v(lom) v(mip) v(mim) v(hip) v(him) v(vdd) v(inp) v(inm)
.tran 1p 52.9n 0 20p

.control
run
rusage time
if time[length(time) - 1] < 52.8n
  echo "vtc_gain: the transient stopped early"
  quit 1
end
linearize
let dt = time[1] - time[0]
let nk = 10
let lsbv = 4.3125m
let x = vector(nk)
let d = vector(3 * nk)
let tmid = vector(nk)

* TIME DIFFERENCES AT THE VTC OUTPUTS
* A rising edge time is taken from the count of samples above half supply, with a 0.1 V linear band
* around the threshold so that the result resolves well below the 1 ps sample step. The input is read
* on the plates just before FIRE. At ss_cold the plates are still up to 0.5 mV from the source at the
* sampling instant, by an amount that depends on the previous conversion.
let k = 2
while k < nk
  let t0 = 5n * (k + 1)
  let i1 = floor((t0 + 1.0n) / dt)
  let i2 = floor((t0 + 2.85n) / dt)
  let x[k] = v(inp)[i1] - v(inm)[i1]
  let vth = v(vdd)[i1] / 2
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
* Each crossing is interpolated between the two steps of its VTC, and the gain is the slope between
* them, which stands for the chord through the crossing. The fourth pair
* is vtc_mid at code 12. A crossing more than one LSB outside its pair stops the bench, because the
* slope would then no longer be taken at the crossing.
let first = vector(4)
let first[0] = 2
let first[1] = 4
let first[2] = 8
let first[3] = 6
let column = vector(4)
let column[0] = 0
let column[1] = 1
let column[2] = 2
let column[3] = 1
let cross = vector(4)
let gain = vector(4)
foreach j 0 1 2 3
  let k1 = first[$j]
  let x1 = x[k1]
  let x2 = x[k1 + 1]
  let y1 = d[column[$j] * nk + k1]
  let y2 = d[column[$j] * nk + k1 + 1]
  if y2 le y1
    echo "vtc_gain: pair $j has no rising time difference"
    quit 1
  end
  let cross[$j] = x1 - y1 * (x2 - x1) / (y2 - y1)
  let gain[$j] = (y2 - y1) / (x2 - x1) * 1e9
  if cross[$j] < x1 - lsbv
    echo "vtc_gain: the crossing of pair $j lies below its steps"
    quit 1
  end
  if cross[$j] > x2 + lsbv
    echo "vtc_gain: the crossing of pair $j lies above its steps"
    quit 1
  end
end
let glo = gain[0]
let gmid = gain[1]
let ghi = gain[2]
echo "gain_ps_per_mv = $&glo"
echo "gain_ps_per_mv = $&gmid"
echo "gain_ps_per_mv = $&ghi"
let clo = cross[0] * 1e3
let cmid = cross[1] * 1e3
let chi = cross[2] * 1e3
echo "crossing_lo_mv = $&clo"
echo "crossing_mid_mv = $&cmid"
echo "crossing_hi_mv = $&chi"

* Delay of vtc_mid from FIRE to the mean of its two output edges, interpolated to its crossing
let dly = (tmid[4] + (tmid[5] - tmid[4]) * (cross[1] - x[4]) / (x[5] - x[4])) * 1e12
echo "delay_mid_ps = $&dly"

* TRIM STEP
* At code 12 vtc_mid moves its crossing by four trim steps
let step = (cross[3] - cross[1]) / 4 * 1e3
echo "trim_step_mv = $&step"
.endc
.end
