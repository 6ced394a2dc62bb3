# srlatch: failures met during design

## NOR pair too slow with slow inputs

A cross-coupled NOR pair fed directly by the falling interpolator outputs needed 210 to 225 ps from the later input edge to Q at 1 ps of skew, over every sizing we tried. The interpolator output follows a VTC edge of several hundred picoseconds, so both NOR nodes stay pinned near threshold while the inputs pass through it, and the 1 ps head start is mostly lost before regeneration begins. With 100 ps ramps in place of the VTC edges a NOR latch resolved in 73 ps.

Fix: an inverter on each input restores a sharp rising edge, and a NAND pair with the input device next to the output node regenerates faster than the series-PMOS NOR. Resolution at 1 ps of skew is 186 ps at tt with 450 ps VTC edges behind the interpolator. It costs four devices per latch, 68 in all.

## Switching power of the latch inputs (not met)

The power row reads 3.17 mW at tt on the design as built (power bench, schematic): 2.60 mW from VDD and 0.57 mW of logic estimate. We split VDD by block in a copy of the power deck, with a 0 V source in front of each group of devices. The split below is from that deck on the candidate described next, where it agrees with the bench (2.44 mW of VDD in both).

| Block | VDD power, mW |
|---|---|
| clkgen | 0.61 |
| VTCs (tails 0.22, output stages 0.20) | 0.53 |
| comparators | 0.40 |
| interpolator (dummy loads 0.06) | 0.26 |
| dacctl | 0.22 |
| first-arrival latches | 0.22 |
| THR drivers of both C-DAC halves | 0.17 |
| bootstraps | 0.04 |

On the design as built the interpolator and the latches drew 0.64 mW. The supply charge per conversion on each of the 34 interpolator outputs was close to its node capacitance times VDD, so the crowbar current during the slow VTC edges is a small share. Most of that capacitance was the gate of the latch input inverter (2 um NMOS, 4 um PMOS), and the dummy loads on vtc_lo and vtc_hi copied it with 28 fF each.

Only the falling interpolator edge races, so the candidate has a 2.5 um PMOS with a 0.3 um NMOS that only resets AR, a 0.5 um restoring PMOS on each NAND input (XXPA, XYPB) so that it fights the pull-down less, and 13 fF dummy capacitors for the smaller latch input. It reads 3.01 mW at tt (VDD 2.44 mW), and the interpolator and latches draw 0.47 mW. The block rows, from `signoff sim` at each corner (schematic):

| Corner | srlatch_resolve as built, ps | candidate, ps | tdi_interpolation as built, LSB | candidate, LSB | tdi_latches, candidate |
|---|---|---|---|---|---|
| tt | 186 | 176.5 | 0.13 | 0.108 | 0 |
| ss_cold | 462 | 456.5 | 0.45 | 0.351 | 0 |
| ss_hot | 352 | 338.5 | 0.23 | 0.168 | 0 |
| ff_cold | 112 | 105.5 | 0.163 | 0.180 | 0 |

The interpolation error at ff_cold follows the dummy capacitor. With the smaller latch input, 28, 20, 13, 10 and 7 fF read 0.273, 0.228, 0.180, 0.165 and 0.134 LSB there, but 10 and 7 fF let one latch at ss_cold disagree with its time difference (0.378 and 0.422 LSB, one latch error each). No capacitor kept every corner at or below the design as built, so the candidate is not in the design. On the 16-sample list through the ramp bench (schematic, own trim search) the candidate with 13 fF reads every code within 1 LSB at tt, ss_cold, ss_hot and ff_cold, with 1.36, 0.69, 0.74 and 1.67 ns of capture margin.

Even with the candidate the row misses by about 0.5 mW. What remains is switched capacitance with little crowbar (the table above), and the logic estimate is 83% flip-flop internal power of 30 sg13g2_dfrbpq_1 (24 capture, 6 output). C and F are valid only about 1.2 ns around CAP and change every conversion, so no register can be gated. Meeting the row needs fewer nodes switched per conversion, not smaller devices.

The copy of the power deck with the 44 sources read 2.48 mW of VDD on the design as built, against 2.60 mW in the bench, with 0.09 mW less in the comparators. At the bench's `reltol=2e-3` the total can move by about 0.1 mW with the time steps alone.
