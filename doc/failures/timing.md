# Conversion timing: failures met during design

## Fine stage undecided at CAP at the slow corners

At ss_cold FIRE rises 1.88 ns after the sampling edge, and the VTC outputs cross 1.1 to 1.3 ns later, so the first-arrival latches are still idle at CAP (2.64 ns) and FIRE's reset (2.97 ns) cuts the conversion short. The trim search then reads 0 from every latch and returns code 0 for all three VTCs, and the ramp fails. ss_hot behaves the same way. This was seen in a debug transient of the search deck at ss_cold (one conversion per VTC, trims at 8) and in the ramp bench's search at both slow corners.

The front end takes 0.5 ns more than the timing plan allows at the slow corners (comparator decision 0.68 to 0.72 ns against 0.6 ns, see the cmp_block bench), and the VTCs discharge their output nodes with 7 uA each, which at ss_cold and 1.08 V takes about twice the 0.55 ns planned at tt.

Not fixed yet. The two levers are a shorter front end (comparator and dacctl delay, join) and a larger VTC tail current, which trades VTC gain (12 ps/mV at ss_cold against the 1.0 ps/mV floor) for speed. The ramp and capture-margin rows stay open at ss_cold and ss_hot until then.
