# cmp: failures met during design

## Input pair held at the rail had no gain

We first kept the pseudo-differential input pair with its drains at VDD in reset and a PMOS switch between each drain and the latch, so that the input charge would be the same before and after a decision. When the switch closes, the drain node at VDD shares its charge with the latch node at VSS and the latch starts at once. The input pair then works in triode as a resistor, and a 12-sample run gave 17.5 mV offset sigma, with the switch and latch devices contributing more than the pair itself.

Fix: the preamp has a clocked PMOS tail and drains reset to VSS, so the pair integrates in saturation. Both drains end at VDD, which still returns the differential input charge (below 0.3 fC in every mismatch sample).

## Single StrongARM too slow, double-tail latch too early

A PMOS-input StrongARM with the tail at VDD gave 5 mV sigma and 500 ps for 1 mV at tt. Its latch regenerates around a common mode near Vtn with only about 1.1 V across the stack, and the time constant was 50 ps.

A double-tail latch released by PMOS devices on the preamp outputs was fast (350 ps at tt, 570 ps at ss_hot), but the latch fired before the preamp had built its differential, so latch mismatch dominated (14 to 30 mV sigma).

Fix: the preamp outputs drive the NMOS inputs of a StrongARM second stage. The second stage stays off until the preamp outputs reach Vtn, which sets the preamp gain to about 3, and the latch runs from the full supply.

## Losing output rose with the winner

Sizing the second stage for speed alone (wide NMOS, narrow PMOS latch) let both latch nodes fall to 0.4 V before regeneration, and at ss_hot both OU and OD passed 0.75 V. Sizes are now kept only if the losing output stays below 0.3 VDD, and the output inverters trip below VDD/2. The losing output peaks at 0.18 V (tt) and 0.23 V (ff_cold).

## Deadline at ss_hot not met

The comparator decides 1 mV in 392 ps at tt, but in 676 ps at ss_hot against the 600 ps of the timing table (fagtwostepadc architecture, Timing at 200 MS/s). Three attempts were recorded:

| attempt | tt 1 mV | ss_hot 1 mV | offset sigma | losing output |
|---|---|---|---|---|
| double-tail latch released by the preamp | 356 ps | 567 ps | 19 mV (estimate) | below 0.04 V |
| preamp and StrongARM, sized for speed | 371 ps | 636 ps | 3.5 mV (estimate) | 0.18 V |
| preamp and StrongARM, final sizing | 392 ps | 676 ps | 3.56 mV (20 samples) | 0.18 V |

The estimates add the mismatch sensitivity of each device pair, found by shifting one gate by 5 mV and bisecting again, and they came within 10% of the 20-sample runs.

The ss_hot shortfall follows from the latch at 1.08 V, where Vtn and Vtp add up to about 0.9 V. clkgen places DL late enough for this comparator at every corner.

## Common-mode kick at the start of evaluation

The input channels form when the preamp tail rises, and the cmp_block bench read a common-mode kick of 168 mV on the input plates at tt (118 mV at ss_cold). Unequal switch paths behind the two plates of a segment turn part of it into offset. Without mismatch, the offset bench at the fine tolerance read comparators 1 to 7 at -14.5, -9.5, -1.5, -1.5, +2.5, +6.5 and +9.5 mV at tt, and at -30.3, -18.3, -4.3, -0.6, +5.2, +12.7 and +21.8 mV at ss_cold. Wider VRT switches (1.7 times, for equal impedance) were tried with the old bisection bench and made comparator 2 worse at ss_cold, so they were not kept.

Tried: a PMOS dummy channel on each input with its source and drain on CLKB, inverted in reset and emptied as CLKB falls, while the input channel fills. With 7 um by 0.35 um the kick fell to 36 mV at tt and 22 mV at ss_cold, and the decision time for 1 mV fell from 392 to 379 ps at tt and from 721 to 659 ps at ss_cold. Without mismatch the offsets fell to -6.7, -4.4, -0.5, -0.5, +1.2, +1.9 and +4.1 mV at tt and to -19.9, -14.0, -4.0, -0.6, +1.1, +5.4 and +9.5 mV at ss_cold. But the 20-sample run at tt spread by 8.4 mV rms about those values and reached +26.7 mV (comparator 7), beyond the 25 mV limit, because each dummy's own threshold mismatch returns an unequal charge. The dummies also added 10 fF to each input in evaluation, and alpha fell from 0.42 to 0.395.

Not kept. The kick must shrink rather than be cancelled by another mismatched device (a smaller or precharged tail node, design review R26).

## Offsets follow the switch paths

The systematic offsets follow the threshold patterns of each comparator's two plates. Comparator 1 has both units of its INP plate on VRT and comparator 7 both units on VRB, while comparator 4 has the same pattern on both plates. A plate on a slower path lags its partner after the kick, and a lagging INP plate reads as a negative offset. The VRT path is the slow one, with 0.9 V of gate drive at tt and the body effect at 0.30 V. The series VCM path lags VRB less: comparators 3 and 5, whose plates differ only in VCM against VRB, read -1.9 and +1.8 mV with 5 um switches.

We swept the unit switches with the first-cut comparator, each row from cmp_offset without mismatch (16 conversions, 1.3 to 1.7 core-minutes a run):

| VRT unit | VCM units | shared switches | tt, comparators 1 to 7 (mV) | ss_cold (mV) |
|---|---|---|---|---|
| 3 um | 5 um | 80, 40, 80 um | -15.7 -9.6 -1.8 -1.2 +2.3 +6.5 +11.2 | -30.5 -18.5 -4.4 -0.5 +5.6 +12.9 +22.5 |
| 5 um | 5 um | 80, 40, 80 um | -5.9 -4.6 -1.9 -1.3 +1.8 +1.3 +5.6 | |
| 5 um | 5 um | XT 136 um | -6.0 -4.8 -2.2 -1.3 +2.3 +1.5 +6.5 | |
| 6 um | 6 um | 80, 40, 80 um | -4.9 -3.4 -0.2 -1.3 +0.1 -0.1 +2.3 | -21.8 -16.0 -5.9 -2.9 +0.9 +5.2 +12.1 |
| 6 um | 6 um | XT 136 um | -5.0 -3.6 -0.5 -1.3 +0.6 0.0 +3.2 | -23.8 -17.6 -6.9 -2.9 +2.2 +6.3 +15.4 |
| 7 um | 6 um | 80, 40, 80 um | -3.1 -2.6 -0.4 -1.4 0.0 -1.2 +1.3 | -21.9 -17.6 -7.5 -4.0 +0.1 +5.1 +10.7 |
| 7 um | 6 um | XB 136 um | | -28.7 -23.6 -9.9 -4.1 +2.1 +5.9 +16.9 |

Wider shared switches made ss_cold worse, and a 56 um XB switch gained 1 mV there at the cost of the join settling. At ss_cold the unit sizing alone left comparator 1 at -21.9 mV.

With 7 um to VRT and two 6 um switches to VCM, cmp_offset with 20 samples at tt (about 35 core-minutes) reached +15.4 mV at worst, against -23.1 mV for the first cut. The means were -2.4, -3.9, +0.3, +0.9, +0.6, -1.3 and +1.0 mV, and the spread per comparator 8.0, 4.4, 6.5, 6.2, 5.4, 6.1 and 7.7 mV rms (6.4 mV pooled, against 5.6 mV). But the short ramp at tt (16 samples, trims 9, 8 and 7) gave alpha 0.376 and a residue settling of 10.4 LSB, against 0.424 and 1.3 LSB for the first cut on the same list, while its codes stayed exact. The residue still moves at FIRE with the wider switches, and whether their gate load on the dacctl outputs or their capacitance at the shared nodes causes it was not separated. Not kept until the residue settles with them.

## Kick at the comparator

We tried to shrink the kick in the comparator itself. A copy of the cmp_block deck that also saves TA, FP and FM gave the figures below (1 mV input, the kick read about 0.2 ns after the clock edge, plates on ideal capacitors):

| preamp | decision tt | kick tt | decision ss_cold | kick ss_cold |
|---|---|---|---|---|
| first cut: 10 um by 0.35 um pair, 8 um tail | 392 ps | 103 mV | 733 ps | 65 mV |
| 14 um by 0.25 um pair | 356 ps | 114 mV | 676 ps | 74 mV |
| 14 um by 0.25 um pair, 4 um tail | 395 ps | 99 mV | 752 ps | 64 mV |
| 14 um by 0.25 um pair, 3 um tail | 420 ps | 92 mV | 803 ps | 59 mV |
| tail always on, PMOS drain switches on CLKB | 321 ps | -50 mV | 589 ps | -41 mV |
| 14 um by 0.25 um pair, drains released two gate delays after the tail | 376 ps | 111 mV | 713 ps | 68 mV |

In reset the tail node leaks down to 0.49 V through the pair, whose drains are held at VSS, and in evaluation it sits at 1.14 V (tt). Holding TA at its working level through reset would keep the channels formed, but with the drains at VSS the pair would then draw its full current for the whole reset. A weaker tail lowers the overdrive, and with it the channel charge, but a 4 um tail took only 13% off the kick and made the decision 11% slower at tt.

With the tail always on and a PMOS switch between each drain and FP or FM, the drains float up to VDD in reset and the channels stay formed with no current. The kick then reverses and halves, and the decision is the fastest of all. But the channels return to triode as FP and FM rise during the decision, which lifts the plates back by the same amount while the latch regenerates, and the drain charge shared onto FP and FM starts the latch with little preamp gain. With 6 um switches to VRT and VCM, cmp_offset read -10.0 to +6.7 mV at tt and -20.9 to +16.1 mV at ss_cold. Not kept.

## Drains released after the tail

In the first cut the clamps release FP and FM on the same CLKB edge that turns the tail on, so the pair integrates the plates while the kick is at its largest. We drove 1.5 um clamps from CLKB through two small inverters, so that the channels form and the fast part of the kick settles while the clamps take the pair current. A 14 um by 0.25 um pair, with the gate area of the first cut, won back the delay. Without mismatch, and with the 7 um and 6 um switches, cmp_offset read -1.6, -1.5, +0.3, -1.2, -0.6, -1.4 and -0.4 mV at tt and -15.5, -11.8, -4.7, -2.8, -0.3, +3.4 and +6.4 mV at ss_cold. The kick itself did not shrink (183 mV common mode at tt against 168 mV), and the supply charge per decision rose from 147 to 162 fC at tt.

| cmp_block, no mismatch | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| decision for 1 mV, first cut | 392 ps | 721 ps | 676 ps | 243 ps |
| decision for 1 mV, drains released | 376 ps | 703 ps | 649 ps | 234 ps |

Over 20 mismatch samples cmp_block at tt spread 3.38 mV rms against 3.56 mV for the first cut, and 4.32 against 4.37 mV with the input common mode moved to 0.2 V. But cmp_offset with 20 samples at tt (about 42 core-minutes) reached +26.4 mV, beyond the 25 mV limit. The means were -2.2, -1.8, +1.2, -1.6, -0.2, -2.4 and -1.6 mV, and the spread per comparator 8.5, 5.1, 5.1, 6.8, 7.6, 10.1 and 6.7 mV rms (7.3 mV pooled, against 5.6 mV for the first cut). A 10-sample run with the first-cut pair and the delayed release gave nearly the same offsets sample by sample (worst +25.1 mV), so the release and not the pair widens the spread, and it does so only in the converter. The cause was not found. A longer hold (inverters of 0.25 um length, 84 ps from the tail to the drains) flattened tt to -1.4 to -0.2 mV without mismatch, but cost 50 ps of decision time and left comparator 1 at -15.2 mV at ss_cold.

Not kept.

## Other comparators' decisions at ss_cold

Diagnostic runs at ss_cold without mismatch, not kept, show what the switch sizing leaves there:

| ss_cold, comparators 1 to 7 (mV) | first-cut comparator, 6 um switches | drains released, 7 um and 6 um switches |
|---|---|---|
| as built | -21.8 -16.0 -5.9 -2.9 +0.9 +5.2 +12.1 | -15.5 -11.8 -4.7 -2.8 -0.3 +3.4 +6.4 |
| EN low in every dacctl but segment 4 | -13.1 -7.8 -2.2 -0.5 +4.1 +6.4 +12.7 | -7.7 -4.0 -0.9 -0.2 +2.6 +4.2 +7.1 |
| CMPCLK about 130 ps later | | -14.8 -11.3 -7.5 -6.3 -2.0 +2.1 +4.1 |

With EN low no segment switches before the deadline. About 8 mV on comparators 1 and 2 therefore comes from the other segments switching on their own decisions, through the shared reference nodes, while comparator 1 is still regenerating near its threshold. At comparator 7 the same effect is below 1 mV. The later clock changed little, so the threshold settling before the comparators start is not the main cause. This is open. It needs segments that do not switch before the slowest comparator has decided, or a comparator that stops following its input once the latch has started.

## Reset too slow to take the input channels off the plates

With the comparators reset at the deadline, alpha rose only from 0.424 to 0.435 on the short ramp at tt. The reset was still running at FIRE: CLKB rose through a 1.12 um PMOS, and the 0.5 um reset devices on FP and FM had to sink the tail node's charge through the input pair, so the tail node was still 0.85 V at FIRE and reached its reset level near 0.7 V only 0.5 ns after CMPCLK fell.

Fix: a 3 um CLKB pull-up and 1.5 um reset devices on FP and FM. Alpha is then 0.458 at tt. The extra drain on FP and FM costs decision time, 392 to 404 ps at tt and 721 to 742 ps at ss_cold for 1 mV in the cmp_block bench. With 1 um reset devices the cost fell to 399 and 733 ps and alpha at tt was 0.457, but at ss_cold the residue moved by 1.25 LSB in the 100 ps before FIRE instead of 0.1 to 0.2 LSB, so 1.5 um was kept.
