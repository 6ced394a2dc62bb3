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

## Reset too slow to take the input channels off the plates

With the comparators reset at the deadline, alpha rose only from 0.424 to 0.435 on the short ramp at tt. The reset was still running at FIRE: CLKB rose through a 1.12 um PMOS, and the 0.5 um reset devices on FP and FM had to sink the tail node's charge through the input pair, so the tail node was still 0.85 V at FIRE and reached its reset level near 0.7 V only 0.5 ns after CMPCLK fell.

Fix: a 3 um CLKB pull-up and 1.5 um reset devices on FP and FM. Alpha is then 0.458 at tt. The extra drain on FP and FM costs decision time, 392 to 404 ps at tt and 721 to 742 ps at ss_cold for 1 mV in the cmp_block bench. With 1 um reset devices the cost fell to 399 and 733 ps and alpha at tt was 0.457, but at ss_cold the residue moved by 1.25 LSB in the 100 ps before FIRE instead of 0.1 to 0.2 LSB, so 1.5 um was kept.
