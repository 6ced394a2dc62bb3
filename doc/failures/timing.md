# Conversion timing: failures met during design

## Fine stage undecided at CAP at the slow corners

At ss_cold FIRE rises 1.88 ns after the sampling edge, and the VTC outputs cross 1.1 to 1.3 ns later, so the first-arrival latches are still idle at CAP (2.64 ns) and FIRE's reset (2.97 ns) cuts the conversion short. The trim search then reads 0 from every latch and returns code 0 for all three VTCs, and the ramp fails. ss_hot behaves the same way. This was seen in a debug transient of the search deck at ss_cold (one conversion per VTC, trims at 8) and in the ramp bench's search at both slow corners.

The front end takes 0.5 ns more than the timing plan allows at the slow corners (comparator decision 0.68 to 0.72 ns against 0.6 ns, see the cmp_block bench), and the VTCs discharge their output nodes with 7 uA each, which at ss_cold and 1.08 V takes about twice the 0.55 ns planned at tt.

Fix: a later capture, below. The VTC tail current was left as it was.

## A later capture

We took in the lever of design review R22: CAP from an RC tap 1.1 ns (tt) to 1.6 ns (ss_cold) after the CLK rising edge, FIRE held over that edge until CAP and ended 90 to 140 ps after it, and C[1:7] held by a kit latch (sg13g2_dllrq_1) in each dacctl, closed by HOLD 190 ps (tt) to 283 ps (ss_cold) before the comparator reset clears U (clkgen bench, schematic). The benches read C and F at the recorded rising CAP. On the 16-sample list of tests/cases/short_ramp.txt (trims 8, 8, 8, no mismatch) the capture margin became 1.24 ns at tt, 0.52 ns at ss_cold, 0.74 ns at ss_hot and 1.53 ns at ff_cold, and the codes stayed exact at tt and ff_cold. Power rose by about 0.1 mW at tt (3.04 mW in a power run on this change), because the VTC tails run longer.

## Residue still moving at FIRE at the slow corners

With the later capture the residue still moved by 19 to 38 LSB in the 100 ps before FIRE at ss_cold and ss_hot, and alpha read 0.11 to 0.23. We ran six samples across the range at ss_cold with the top plates, every segment's bottom plates and the decisions saved. The up decisions reached their switch lines 0.4 to 0.7 ns after the comparators, between 1.5 and 1.9 ns after sampling, so the bottom plates of segments 1 to 3 were still moving by up to 240 mV when FIRE rose at 1.92 ns. The switches and the join settle within about 0.1 ns, and the slow part was the dacctl gates (cdac_half and dacctl failure notes). A comparator that decided up 70 ps after DL also left its segment latch metastable for 1.4 ns.

Fix: faster set gates in dacctl, with the comparator reset at the deadline. The same six samples at ss_cold then have every decision on its lines by 1.45 ns, and the residue moves by at most 1.3 mV in the 100 ps before FIRE.

On the 16-sample short ramp (trims 8, 8, 8) the figures change as follows (schematic, each run without mismatch):

| corner | worst error | alpha | residue settling | capture margin |
|---|---|---|---|---|
| tt, before | 0 LSB | 0.424 | 1.33 LSB | 1.24 ns |
| tt, after | 0 LSB | 0.458 | 0.44 LSB | 1.33 ns |
| ss_cold, before | 5 LSB | 0.112 | 37.5 LSB | 0.52 ns |
| ss_cold, after | 5 LSB | 0.350 | 0.17 LSB | 0.51 ns |
| ss_hot, after | 4 LSB | 0.436 | 0.29 LSB | 0.78 ns |

The worst errors at the slow corners are the first sample of the list, which comes out of a single warm-up conversion, and at ss_cold its coarse code is one segment high. Without that sample alpha is 0.48 at ss_cold (0.22 before) and 0.49 at ss_hot, and the other samples read within 2 LSB at ss_cold and 1 LSB at ss_hot. At ss_cold the fine stage reads the residue about one step too wide on either side of mid-segment (trims at 8), and comparators 6 and 7 decide one segment low at +164 and +239 mV, which the fine range covers.

At tt the residue still moves by about 0.4 LSB in the 100 ps before FIRE, against the 0.1 LSB row. In the same six-sample run at tt the node that moves most is the shared bottom plate of the four calibration units on each side (10 to 14 mV), which recovers from the join through its 2 um VCM switch, followed by the segment bottom plates (5 to 8 mV). That switch is not part of this change.

## Found on the way

- At ss_cold the first conversion after a single warm-up read comparator 1 wrong by 61 mV. The benches now run two warm-up conversions.
- CAP and the end of FIRE are RC taps that do not scale with the period, so at 300 MS/s FIRE ends after the next sampling edge at ss_cold.
