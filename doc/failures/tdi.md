# tdi: failures met during design

## Interpolated crossings pulled toward the majority VTC

The first interpolator took VTC output edges of about 100 ps, while two VTCs' edges for the same crossing were 100 to 240 ps apart. A weighted inverter only averages its inputs while both are inside its narrow switching region, so the input with the larger weight dominated and crossings 4 to 7 and 9 to 12 bunched toward vtc_mid, with errors up to 1.7 LSB.

Fix: the VTC output stages give rising edges of about 450 ps (10 to 90 percent), and the VTC gain was brought down to 4.5 to 5 ps/mV so that edges of neighbouring VTCs are about 80 ps apart. The error is now 0.14 LSB at tt. An isolated test of one weighted inverter with 80 ps spacing gave 0.14 LSB at 250 ps edges and 0.06 LSB at 350 ps edges.

## Odd finger counts broke the weights

With each weight drawn as one device of k fingers, weights with an odd k came out about 0.1 LSB off in alternate directions. The model computes drain area differently for odd and even finger counts, so the output nodes of odd and even weights saw different loads.

Fix: every unit is two fingers, so a weight of k units has 2k fingers.

## Interpolation error at the slow corners (not met)

The error is 0.14 LSB at tt and 0.20 LSB at ff_cold, but 0.33 LSB at ss_hot and 0.83 LSB at ss_cold. At ss_cold the VTC gain is 2.4 times that at tt and compresses by 30% at 43 mV, so the edges of two neighbouring VTCs are about 150 ps apart and their own delays differ more with input. Every interpolated crossing is then pulled toward vtc_mid. The attempts to lower the ss_cold gain are listed in the vtc notes. At ss_cold one latch also disagreed with a time difference above 1 ps, because the last F[i] settles 1.75 ns after FIRE, at the end of the evaluation window.

## Random error of the interpolated crossings (not met)

The budget is 1.0 ps sigma for the interpolator and latches. Three mismatch samples of the tdi bench at tt put the interpolated crossings 0.19 LSB (sigma) off the line through the measured VTC crossings, after the nominal error is removed, which is about 4 ps at 21 ps per LSB. The interpolator inputs are the slow VTC edges at about 2 mV/ps, and one crossing side (0.48 um2 NMOS, 0.64 um2 PMOS) has about 3 mV of threshold spread, so the interpolator alone accounts for about 2 ps. Halving that needs four times the gate area, about 0.45 pF on each VTC output and, by estimate, 0.6 mW more to keep the edge rate. The smaller interpolator is kept, and the model should carry this random crossing error.
