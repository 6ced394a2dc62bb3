vtc_boost: gain of each VTC with its boost pair and with the boost tail held off

* SUPPLY AND BIAS
VDD vdd 0 pwl(0 0 0.2n {vdd})
VSS vss 0 0
IB ibias vss pwl(0 0 0.2n 21u)                          $ 7 uA for each VTC
VCM vcm vss pwl(0 0 0.2n 0.35)
.param lsbv=4.3125m                                     $ one LSB at the VTC input for alpha = 0.46

* CLOCKS
* Sampling instants t0 fall every 5 ns from 5 ns, FIRE is high from t0 + 1.1 ns to t0 + 2.9 ns
VTRK trk0 vss pulse(0 {vdd} 2.975n 50p 50p 1.95n 5n)
RTRK trk0 trk 50
VFIRE fire0 vss pulse(0 {vdd} 6.075n 50p 50p 1.75n 5n)
RFIRE fire0 fire 50

* RESIDUE
* Each VTC has its own pair of 1.3 pF top plates, offset by five LSB for vtc_lo and vtc_hi, where
* their crossings lie when no other VTC kicks the plates. One conversion then reads all three VTCs
* near their crossings, one LSB below and one LSB above in turn. The first two conversions are not
* used, because the shared bias node takes two FIRE cycles after power-up to reach its periodic level.
VX xd vss pwl(0 0 0.2n {-lsbv}
+ 17.975n {-lsbv} 18.025n {lsbv}
+ 22.975n {lsbv} 23.025n {-lsbv}
+ 27.975n {-lsbv} 28.025n {lsbv})
BLOP lop0 vss v = v(vcm) + (v(xd) - 5 * lsbv) / 2
BLOM lom0 vss v = v(vcm) - (v(xd) - 5 * lsbv) / 2
BMIP mip0 vss v = v(vcm) + v(xd) / 2
BMIM mim0 vss v = v(vcm) - v(xd) / 2
BHIP hip0 vss v = v(vcm) + (v(xd) + 5 * lsbv) / 2
BHIM him0 vss v = v(vcm) - (v(xd) + 5 * lsbv) / 2
XSLP lop0 trk loinp vss sg13_lv_nmos w=10u l=0.13u
XSLM lom0 trk loinm vss sg13_lv_nmos w=10u l=0.13u
XSMP mip0 trk miinp vss sg13_lv_nmos w=10u l=0.13u
XSMM mim0 trk miinm vss sg13_lv_nmos w=10u l=0.13u
XSHP hip0 trk hiinp vss sg13_lv_nmos w=10u l=0.13u
XSHM him0 trk hiinm vss sg13_lv_nmos w=10u l=0.13u
CLP loinp vss 1.3p
CLM loinm vss 1.3p
CMP miinp vss 1.3p
CMM miinm vss 1.3p
CHP hiinp vss 1.3p
CHM hiinm vss 1.3p

* BOOST HELD OFF
* From the fifth conversion on, a bench switch ties each VTC's RELEASE node to VDD, which keeps the
* boost tail off. The boost pair and its diodes stay in place, so the second pair of conversions reads
* the same VTC with its boost current removed.
VHOLD hold vss pwl(0 0 23.5n 0 23.6n {vdd})
SLO xlo.release vdd hold vss holdsw
SMI xmi.release vdd hold vss holdsw
SHI xhi.release vdd hold vss holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=10 roff=1e12

* FINE STAGE AT TRIM CODE 8
XLO vdd vss loinp loinm fire ibias vss vdd vss vss vss lop lom vtc_lo
XMI vdd vss miinp miinm fire ibias vss vdd vss vss vss mip mim vtc_mid
XHI vdd vss hiinp hiinm fire ibias vss vdd vss vss vss hip him vtc_hi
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
.save v(lop) v(lom) v(mip) v(mim) v(hip) v(him) v(vdd) v(loinp) v(loinm) v(miinp) v(miinm) v(hiinp) v(hiinm)
.tran 1p 32.9n 0 20p

.control
run
rusage time
if time[length(time) - 1] < 32.8n
  echo "vtc_boost: the transient stopped early"
  quit 1
end
linearize
let dt = time[1] - time[0]
let nk = 6
let x = vector(3 * nk)
let d = vector(3 * nk)

* TIME DIFFERENCES AT THE VTC OUTPUTS
* Edge times as in the vtc_gain bench, from the count of samples above half supply with a 0.1 V
* linear band around the threshold. The input is read on each VTC's plates just before FIRE.
let k = 2
while k < nk
  let t0 = 5n * (k + 1)
  let i1 = floor((t0 + 1.0n) / dt)
  let i2 = floor((t0 + 2.85n) / dt)
  let vth = v(vdd)[i1] / 2
  let x[k] = v(loinp)[i1] - v(loinm)[i1]
  let x[nk + k] = v(miinp)[i1] - v(miinm)[i1]
  let x[2 * nk + k] = v(hiinp)[i1] - v(hiinm)[i1]
  let up = (v(lop)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(lom)[i1,i2] - vth) / 0.1 + 0.5
  let d[k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let up = (v(mip)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(mim)[i1,i2] - vth) / 0.1 + 0.5
  let d[nk + k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let up = (v(hip)[i1,i2] - vth) / 0.1 + 0.5
  let um = (v(him)[i1,i2] - vth) / 0.1 + 0.5
  let d[2 * nk + k] = (mean(up * (up gt 0) * (up lt 1) + (up ge 1)) - mean(um * (um gt 0) * (um lt 1) + (um ge 1))) * length(up) * dt
  let k = k + 1
end

* GAINS AND RATIOS
* The gain is the slope between the two steps of each VTC, with the boost (conversions 2 and 3) and
* with its tail held off (conversions 4 and 5). A time difference that does not rise with the input
* stops the bench, because the ratio would then have no meaning.
foreach j 0 1 2
  let k1 = $j * nk + 2
  let k2 = $j * nk + 4
  if d[k1 + 1] le d[k1]
    echo "vtc_boost: VTC $j has no rising time difference with the boost"
    quit 1
  end
  if d[k2 + 1] le d[k2]
    echo "vtc_boost: VTC $j has no rising time difference without the boost"
    quit 1
  end
  let gon = (d[k1 + 1] - d[k1]) / (x[k1 + 1] - x[k1]) * 1e9
  let goff = (d[k2 + 1] - d[k2]) / (x[k2 + 1] - x[k2]) * 1e9
  let ratio = gon / goff
  let xon = (x[k1] - d[k1] / gon * 1e9) * 1e3
  echo "gain_boost_ps_per_mv = $&gon"
  echo "gain_held_ps_per_mv = $&goff"
  echo "boost_ratio = $&ratio"
  echo "crossing_mv = $&xon"
end
.endc
.end
