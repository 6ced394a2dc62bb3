# vtc: failures met during design

## Wide single-finger devices

A 40 um mirror PMOS drawn as one finger carried less current than a 4 um one, and a 20 um finger gave about two thirds of the expected current. The sg13_lv model does not scale to such finger widths. Every device wider than about 6 um is now split into fingers with ng.

## Lagging node latched by the boost pair

With the cross-coupled NMOS pair tied to VSS, the leading node kept pulling the lagging node down once both had passed the NMOS threshold. Beyond about 20 mV of input the lagging output never fired, and the interpolator needs that edge for every crossing between two VTCs. A long tail device only moved the stall to larger inputs.

Fix: the boost pair and the linearising diodes share a tail of two series NMOS gated by AP and AM. The boost acts until the leading side trips and then leaves the lagging node on its own ramp, so every lagging edge arrives.

## Precharge to an intermediate level failed at ss_cold

To shorten the ramp we reset SP and SM to about 0.35 V from a diode-connected NMOS instead of VSS. At ss_cold that level sat at 0.45 V, the reset NMOS had 0.63 V of gate drive near its own threshold, and the nodes stayed above the output threshold through the whole reset phase. At tt the reset took 1.5 ns because the tail charge also drained into that node.

Fix: SP and SM reset to VSS with full gate drive.

## Crossings pushed outward by kickback

With the three VTCs on floating 1.3 pF top plates, vtc_lo crossed near -46 mV, against about -38.5 mV with ideal inputs. Each input unit couples its drain to its gate, and while vtc_lo decides near its crossing, vtc_mid and vtc_hi have already moved their SM nodes by several hundred millivolts. Neutralising capacitors from SP to INP and SM to INM cancelled the shift only at about twice Cgd, which put up to 90 fF more on SP and SM and slowed every VTC.

Fix: 16 um units instead of 24 um, and a fixed skew of six trim units on SP of vtc_lo and on SM of vtc_hi. The skew scales with the gain over corners in the same way as the trim step.

## Reservoir burst set the reference

A reservoir on the tail larger than about 150 fF drove most of the ramp charge through the input pair in strong inversion. The embedded references then followed the reservoir rather than the mirror, and going from 150 fF to 340 fF moved vtc_lo by 9 mV.

Fix: 125 fF, enough to lift the tail to its operating point, with a 140 uA mirror carrying the ramp.

## Trim step too small

The first trim unit (0.35 um by 0.3 um channel, about 1.1 fF) gave 1.2 mV per step at the VTC input against about 2.8 mV. The unit is now 0.42 um by 0.7 um, for 2.9 mV. Because code 8 holds eight units on each node, the larger unit also raised the node capacitance, which added gain and delay.

## Fine stage late against the timing table (not met)

The timing table (fagtwostepadc architecture, Timing at 200 MS/s) gives the VTC, interpolator and latches 550 ps at tt, with FIRE 1.1 ns after the sampling instant and the fine stage done by 1.7 ns. At tt the last F[i] settles 936 ps after FIRE, that is at 2.04 ns, which is still before CAP.

| attempt | vtc_mid gain | vtc_mid delay after FIRE | last F[i] after FIRE | interpolation error |
|---|---|---|---|---|
| 24 um units, ramp from a 0.35 V precharge | 4.5 ps/mV | 470 ps | not measured | not measured, reset fails at ss_cold |
| 12 um units, 1.1 fF trim unit (step about 1.2 mV) | 4.3 ps/mV | 580 ps | not measured | 0.16 LSB |
| final, 16 um units, 3.5 fF trim unit | 4.5 ps/mV | 668 ps | 936 ps | 0.14 LSB |

The gain is the ramp time times gm/Id of the pair, and gm/Id is fixed near 16/V by the embedded reference, so 4 ps/mV needs a ramp of about 250 ps. The interpolator needs slow output edges (450 ps from 10 to 90 percent in the final sizing), whose midpoint alone adds more than 200 ps, and the trim load raises the ramp time further. We found no sizing that keeps 4 ps/mV, linear interpolation and the trim range inside 550 ps.

## Gain and delay at ss_cold (not met)

At ss_cold the gain is 10.9 to 12.7 ps/mV, 2.4 times tt, and vtc_mid needs 1.13 ns from FIRE to its output edges. The ramp is about 1.5 times longer (the first stage trips near 0.6 V and the mirror runs close to triode at 1.08 V), gm/Id of the pair is higher at -40 C (about 1.3 times by estimate), and the weak output PMOS stretches the edges to about 800 ps. The embedded references move in to about -26.4 and +26.8 mV, 7.2 mV inside their tt positions. The interpolator suffers from the larger spacing (see the tdi notes).

| attempt | ss_cold gain | ss_cold delay | tt gain |
|---|---|---|---|
| final sizing | 10.9 to 12.7 ps/mV | 1126 ps | 4.5 to 5.2 ps/mV |
| first-stage NMOS 10 um instead of 4 um | 12.0 to 13.6 ps/mV | 1142 ps | 4.9 to 5.4 ps/mV |
| 80 um mirror and 40 um tail switch | 9.3 to 10.8 ps/mV | 1115 ps | 4.0 to 4.5 ps/mV |
| static first stage, vtc_mid alone | 2.2 to 2.3 times tt | not compared | 5.5 to 6.0 ps/mV |

None of these changes the ratio of ss_cold to tt gain by more than 10%, so the ss_cold gain is a property of a current-integrating VTC at 1.08 V and -40 C rather than of one device. The larger mirror was not kept because it leaves no margin on the 4 ps/mV target at tt.
