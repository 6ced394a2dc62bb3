tdi: seventeen interpolated crossings from the real VTCs, interpolator and latches

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB ibias vss 21u                                        $ 7 uA for each VTC
VCM vcm vss 0.35
.param lsbv=4.3125m r0=-10.5                            $ one LSB at the VTC input for alpha = 0.46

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

* TRIM AT CODE 8
VT3 t3 vss {vdd}
VT0 t0 vss 0
VSRCH srch vss 0

* FINE STAGE
XLO vdd vss inp inm fire ibias srch t3 t0 t0 t0 lop lom vtc_lo
XMI vdd vss inp inm fire ibias srch t3 t0 t0 t0 mip mim vtc_mid
XHI vdd vss inp inm fire ibias srch t3 t0 t0 t0 hip him vtc_hi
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

.option method=gear reltol=1e-4
.save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14) v(a15) v(a16)
.save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
.save v(vdd)
.tran 1p 120n 0 20p

.control
run
linearize
let dt = time[1] - time[0]
let vth = v(vdd)[0] / 2
let nk = 22
let r0 = -10.5
let d = vector(17 * nk)
let wrong = 0
let done = 0

* TIME DIFFERENCES AT THE LATCH INPUTS
* Each falling edge time is taken from the count of samples above half supply, with a 0.1 V linear
* band around the threshold so that the result resolves well below the 1 ps sample step.
let k = 0
while k < nk
  let t0 = 5n * (k + 2)
  let i1 = floor((t0 + 1.0n) / dt)
  let i2 = floor((t0 + 2.85n) / dt)
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let ua = (v(a$i)[i1,i2] - vth) / 0.1 + 0.5
    let ub = (v(b$i)[i1,i2] - vth) / 0.1 + 0.5
    let ca = ua * (ua gt 0) * (ua lt 1) + (ua ge 1)
    let cb = ub * (ub gt 0) * (ub lt 1) + (ub ge 1)
    let tba = (mean(cb) - mean(ca)) * length(ca) * dt
    let idx = $i * nk + k
    let d[idx] = tba

* F[i] must be high exactly when the A edge came first. Differences below 1 ps lie inside the
* resolution of the latch and are not counted. done_ps is the latest time after FIRE at which any
* F[i] is still more than 10% away from its final rail.
    let qi = v(q$i)[i2] gt vth
    let qout = abs(v(q$i)[i1,i2] - 2 * vth * qi) gt 0.2 * vth
    let tset = vecmax(time[i1,i2] * qout) - t0 - 1.1n
    if tset > done
      let done = tset
    end
    if abs(tba) > 1p
      if qi ne (tba gt 0)
        let wrong = wrong + 1
      end
    end
  end
  let k = k + 1
end

* CROSSING POSITIONS
* The first sign change of each difference is interpolated linearly between the two steps around it.
let pos = vector(17)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let pos[$i] = 99
  let found = 0
  let k = 1
  while k < nk
    let j0 = $i * nk + k - 1
    let j1 = j0 + 1
    if found eq 0
      if d[j0] le 0
        if d[j1] gt 0
          let pos[$i] = r0 + k - 1 + d[j0] / (d[j0] - d[j1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
end

* NORMALISATION AND INTERPOLATION ERROR
* Positions are scaled so that the measured crossings of vtc_lo and vtc_hi lie 16 LSB apart, which
* removes their own reference errors. Each interpolated crossing is compared with the straight line
* between the measured crossings of its two VTCs.
let span = pos[16] - pos[0]
let lsb = -8 + 16 * (pos - pos[0]) / span
let worst = 0
foreach i 1 2 3 4 5 6 7 9 10 11 12 13 14 15
  let ii = $i
  let ia = 8 * floor(ii / 8)
  let n = ii - ia
  let ideal = lsb[ia] + (lsb[ia + 8] - lsb[ia]) * n / 8
  let err = abs(lsb[ii] - ideal)
  if err > worst
    let worst = err
  end
end

foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let x = lsb[$i]
  echo "crossing_lsb = $&x"
end
echo "interp_error_lsb = $&worst"
echo "latch_errors = $&wrong"
let done = done * 1e12
echo "done_ps = $&done"
.endc
.end
