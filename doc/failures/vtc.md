# vtc: failures met during design

## Wide single-finger devices

A 40 um mirror PMOS drawn as one finger carried less current than a 4 um one, and a 20 um finger gave about two thirds of the expected current. The sg13_lv model does not scale to such finger widths. Every device wider than about 6 um is now split into fingers with ng.

## Lagging node latched by the boost pair

With the cross-coupled NMOS pair tied to VSS, the leading node kept pulling the lagging node down once both had passed the NMOS threshold. Beyond about 20 mV of input the lagging output never fired, and the interpolator needs that edge for every crossing between two VTCs. A long tail device only moved the stall to larger inputs.

Fix: the boost pair and the linearising diodes share a tail of two series NMOS gated by AP and AM. The boost acts until the leading side trips and then leaves the lagging node on its own ramp, so every lagging edge arrives.

That NMOS pair was later replaced (next two notes). Its gates sat on SP and SM, which rise from 0 V, so it conducted only in the last 80 mV before the trip and added about 8% of gain.

## Boost pair fed from the input tail

A PMOS cross-coupled pair from TAIL, with each gate on the other node, conducts from the start of the ramp. Early in the ramp, though, its gates are near 0 V while the input units sit at 0.35 V, so it took most of the tail current and starved the units until SP and SM had risen. An 8 um pair device asks for 336 uA with its gate at 0 V (DC sweep at tt). We read the gain with the boost tail on and held off in the vtc_boost bench at tt, for pair widths of 1 to 12 um, with the well at TAIL or at VDD and with diodes of 1:4 to 1:13:

- The gain with the boost was only 1.05 to 1.23 times the gain with its tail held off. The best two had the well at VDD, where body effect lowers the pair's share early in the ramp.
- vtc_mid reached 4.1 to 4.6 ps/mV, against 4.56 ps/mV for the old NMOS pair in the same deck, and its delay in the vtc_gain bench grew from 670 to about 710 ps.

## Boost tail added to the input tail

A pair with its own 17.5 to 70 uA mirror on top of the 140 uA input tail lowered the gain of vtc_mid to 0.74 to 0.85 of the gain with its tail held off. The extra current shortened the ramp more than the regeneration added.

Fix: the boost tail is taken out of the current budget instead of added to it. With 105 uA for the units and 35 uA for a 4 um pair, vtc_mid reached 7.9 ps/mV at tt, 1.75 times the old design at the same total current. At ss_cold, however, its delay grew from 1128 to 1353 ps, which we put down to the boost mirror running out of headroom as SB rises with SP and SM. We therefore raised both tails, to 154 uA for the units and 56 uA for the boost, and kept the release: a NAND of FIRE, AP and AM drives a PMOS switch on the supply side of the boost mirror, so that no node charged to VDD in idle meets SB at FIRE. The pair sits in a well at SB, and the diodes are 1:8 of the pair. The vtc_gain and tdi benches on the schematics without mismatch give the figures below. Before is the vtc_gain bench on the previous design and, for the interpolation error, the CI run of 2026-12-21.

| corner | vtc_gain before | vtc_gain after | vtc_mid delay before | after | interpolation error before | after |
|---|---|---|---|---|---|---|
| tt | 4.53 to 5.17 ps/mV | 4.82 to 5.63 ps/mV | 670 ps | 632 ps | 0.14 LSB | 0.13 LSB |
| ss_cold | 10.90 to 12.84 ps/mV | 15.25 to 17.25 ps/mV | 1128 ps | 1088 ps | 0.83 LSB | 0.45 LSB |
| ss_hot | 6.07 to 7.06 ps/mV | 6.83 to 8.05 ps/mV | 961 ps | 899 ps | 0.33 LSB | 0.23 LSB |
| ff_cold | 3.73 to 4.19 ps/mV | 3.83 to 4.47 ps/mV | 495 ps | 469 ps | 0.20 LSB | 0.16 LSB |

The tdi bench reads no wrong latch decision at any corner. The gain with the boost is 1.36 to 1.45 times the gain with its tail held off at tt, 1.30 to 1.42 at ff_cold and 1.66 to 2.08 at ss_cold (vtc_boost bench). With the boost pair cross-wired in vtc_mid, that VTC reads 0.73 at tt and 0.74 at ff_cold. Most of what the boost gives has gone into speed at the tails we chose, so the gain at tt and ff_cold rose by only 3 to 9%. A 4 um pair on 140 + 70 uA gave 6.0 ps/mV at tt but 1186 ps at ss_cold.

The trim step also grew, from 2.88 to 3.31 mV at tt, because the boost regenerates on the trim imbalance as it does on the input. The vtc_offset row has not been run on this design.

On the 16-sample short ramp with its own trim search (schematics, no mismatch), tt reads every sample within 1 LSB with trims 10, 9 and 7, alpha 0.42 and 1.26 ns of capture margin. At ss_cold the search now finds real codes (6, 8 and 10), the capture margin is +0.36 ns and samples 2 to 15 read within 1 LSB, but the first two samples read 6 and 5 LSB high, the warm-up error of the timing notes, and alpha reads 0.10.

## Skew cap with the boost

With the boost, six skew units pulled the crossings of vtc_lo and vtc_hi in to -25.7 and +25.8 mV at tt, because the pair amplifies the skew cap's imbalance together with the input. Nine units moved them further in, and at ss_cold and ff_cold the vtc_gain bench then found both crossings outside their steps. Four units put them at -35.9 and +36.2 mV at tt, against the -34.5 and +34.5 mV of r = -8 and +8 LSB.

## Precharge to an intermediate level failed at ss_cold

To shorten the ramp we reset SP and SM to about 0.35 V from a diode-connected NMOS instead of VSS. At ss_cold that level sat at 0.45 V, the reset NMOS had 0.63 V of gate drive near its own threshold, and the nodes stayed above the output threshold through the whole reset phase. At tt the reset took 1.5 ns because the tail charge also drained into that node.

Fix: SP and SM reset to VSS with full gate drive.

## Crossings pushed outward by kickback

With the three VTCs on floating 1.3 pF top plates, vtc_lo crossed near -46 mV, against about -38.5 mV with ideal inputs. Each input unit couples its drain to its gate, and while vtc_lo decides near its crossing, vtc_mid and vtc_hi have already moved their SM nodes by several hundred millivolts. Neutralising capacitors from SP to INP and SM to INM cancelled the shift only at about twice Cgd, which put up to 90 fF more on SP and SM and slowed every VTC.

Fix: 16 um units instead of 24 um, and a fixed skew of six trim units on SP of vtc_lo and on SM of vtc_hi. The skew scales with the gain over corners in the same way as the trim step.

## Reservoir burst set the reference

A reservoir on the tail larger than about 150 fF drove most of the ramp charge through the input pair in strong inversion. The embedded references then followed the reservoir rather than the mirror, and going from 150 fF to 340 fF moved vtc_lo by 9 mV.

Fix: 125 fF, enough to lift the tail to its operating point, with a 140 uA mirror carrying the ramp.

## Reservoir moved the outer crossings out at 1.32 V and 85 C

With the converter on the drawn VTCs, the trim search at fast transistors, 1.32 V and 85 C ended at codes 15 and 0 for vtc_lo and vtc_hi, and the 128-sample ramp there read 2 LSB of error with codes 0 and 7 missing. Without mismatch, vtc_offset read vtc_lo's untrimmed crossing 46.6 mV outside its nominal place at that crossing, against 0.5 mV at ss_cold and 16.7 mV at tt. Over the twelve crossings of supply and temperature with tt, ss and ff transistors the searched code of vtc_lo spread from 5 to beyond 15, and the high supply alone moved it by up to 18 mV.

The cause was the 125 fF reservoir on TAILS. It was charged to VDD while idle and dumped (VDD - V(TAIL)) x 125 fF into the tail at FIRE, which drove the input pair into strong inversion at the start of the ramp, where the 2:4 and 4:2 ratios give a larger offset. That charge grows with VDD and with temperature, as the PMOS threshold and V(TAIL) fall. At ss_cold the tail sits near VDD and the reservoir gave almost nothing (vtc_mid 43 ps slower and the crossings within 0.3 mV with a 14 fF reservoir).

| TAILS reservoir | ff, 1.32 V, 85 C: vtc_lo and vtc_hi untrimmed | codes lo, mid, hi there | codes at tt |
|---|---|---|---|
| 125 fF (9 um) | -46.6 and +48.8 mV | 15, 8, 0 | 12, 7, 3 |
| about 40 fF (5 um) | -27.7 and +28.1 mV | 14, 8, 3 | not run |
| about 14 fF (3 um) | -23.5 and +23.2 mV | 13, 8, 4 | 10, 8, 7 |
| none | -20.8 and +20.3 mV | 13, 8, 4 | 9, 8, 7 |

Fix: no reservoir, and one more skew unit on SM of vtc_hi (6.6 units), which brought its tt code from 7 to 8. The figures are from `signoff sim signoff/fagtwostepadc.toml vtc_offset --samples 0` on the extracted VTCs, and the codes after the fix at every crossing are in the crossed corners note. Without the reservoir the tail rises only with the mirror current, and vtc_mid takes about 120 ps longer at tt (vtc_gain, 14 fF reservoir against 125 fF), where the capture margin is over 1 ns.

## Trim step too small

The first trim unit (0.35 um by 0.3 um channel, about 1.1 fF) gave 1.2 mV per step at the VTC input against about 2.8 mV. The unit was then made 0.42 um by 0.7 um, for 2.9 mV. Because code 8 holds eight units on each node, the larger unit also raised the node capacitance, which added gain and delay.

## Trim step too large after the boost

With the boost the 0.42 um unit gave 3.5 to 3.8 mV per step at the VTC input at tt (vtc_mid at codes 6 to 9 in a copy of the vtc_gain deck, no mismatch), which is 7 to 10 mV at the converter input. The search keeps the code within half a step, so half a step alone came to 3.5 to 5 mV against the specification's 4.7 mV. Without mismatch at tt the offset bench left vtc_hi at +4.99 mV after trim (13.5 mV untrimmed, code 7), and in the first five mismatch samples vtc_mid of sample 1 went from +3.7 mV at code 8 to -6.0 mV at code 7.

Fix: a 0.3 um by 0.7 um unit and two fixed pads of 0.96 um by 0.7 um, one on SP and one on SM, that hold the node capacitance at code 8 where the 0.42 um unit left it. The same deck then gives 2.5 to 2.75 mV per step and a SEARCH shift of 0.54 step, and vtc_gain gives a trim step of 2.46 mV at tt with a gain of 4.75 ps/mV (`signoff sim ... vtc_gain`, schematic).

| attempt | step at the VTC input, tt | vtc_mid gain, tt |
|---|---|---|
| 0.42 um unit | 3.5 to 3.8 mV | 4.9 ps/mV |
| 0.3 um unit alone | 2.9 to 3.1 mV | 3.9 ps/mV |
| 0.3 um unit and fixed pads | 2.5 to 2.75 mV | 4.8 ps/mV |

Without the pads the gain fell by a fifth, because the trim at code 8 made up about a fifth of the SP and SM capacitance, and the step fell less than the unit.

In the 20-sample vtc_offset run at tt the finer unit left 2 of 60 VTCs beyond 4.7 mV after trim (4.94 and -4.78 mV), against 5.97 mV in the first 5 samples on the 0.42 um unit (bench failure notes). The step at the converter input is about 5 mV for vtc_lo and up to 6.7 mV for vtc_hi, whose SP carries no skew device and so charges faster. The untrimmed spread is 12.3 mV rms over the three VTCs, and vtc_lo needed code 14 in one sample, so a smaller unit would run out of range at the top unless vtc_lo's skew is raised as well.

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
| PMOS boost on its own tail, 154 uA and 56 uA | 15.3 to 17.3 ps/mV | 1088 ps | 4.8 to 5.6 ps/mV |

None of these changes the ratio of ss_cold to tt gain by more than 10%, so the ss_cold gain is a property of a current-integrating VTC at 1.08 V and -40 C rather than of one device. The larger mirror was not kept because it leaves no margin on the 4 ps/mV target at tt.
