# Conversion timing: failures met during design

## Fine stage undecided at CAP at the slow corners

At ss_cold FIRE rises 1.88 ns after the sampling edge, and the VTC outputs cross 1.1 to 1.3 ns later, so the first-arrival latches are still idle at CAP (2.64 ns) and FIRE's reset (2.97 ns) cuts the conversion short. The trim search then reads 0 from every latch and returns code 0 for all three VTCs, and the ramp fails. ss_hot behaves the same way. This was seen in a debug transient of the search deck at ss_cold (one conversion per VTC, trims at 8) and in the ramp bench's search at both slow corners.

The front end takes 0.5 ns more than the timing plan allows at the slow corners (comparator decision 0.68 to 0.72 ns against 0.6 ns, see the cmp_block bench), and the VTCs discharge their output nodes with 7 uA each, which at ss_cold and 1.08 V takes about twice the 0.55 ns planned at tt.

Fix: a later capture, below. The VTC tail current was left as it was.

## A later capture

We took in the lever of design review R22: CAP from an RC tap 1.1 ns (tt) to 1.6 ns (ss_cold) after the CLK rising edge, FIRE held over that edge until CAP and ended 90 to 140 ps after it, and C[1:7] held by a kit latch (sg13g2_dllrq_1) in each dacctl, closed by HOLD 190 ps (tt) to 283 ps (ss_cold) before the comparator reset clears U (clkgen bench, schematic). The benches read C and F at the recorded rising CAP. On the 16-sample list of tests/cases/short_ramp.txt (trims 8, 8, 8, no mismatch) the capture margin became 1.24 ns at tt, 0.52 ns at ss_cold, 0.74 ns at ss_hot and 1.53 ns at ff_cold, and the codes stayed exact at tt and ff_cold. Power rose by about 0.1 mW at tt (3.04 mW in a power run on this change), because the VTC tails run longer.

What it left open at the slow corners was the residue itself, which moved by 14 to 38 LSB in the 100 ps before FIRE, with alpha reading 0.11 to 0.30. The cause was the dacctl switch drive (C-DAC failure notes). With that fixed, the same list with the bench's own trim search read at most 1 LSB of error at ss_cold (trims 5, 8, 10) and at ss_hot (trims 9, 8, 8), alpha 0.43 at both, and residue settling 0.20 and 0.23 LSB against 0.024 LSB at tt.

Two more things were found on the way:

- At ss_cold the first conversion after a single warm-up read comparator 1 wrong by 61 mV. The benches now run two warm-up conversions.
- CAP and the end of FIRE are RC taps that do not scale with the period, so at 300 MS/s FIRE ends after the next sampling edge at ss_cold.
