# Crossed corners

The locked corners pair slow transistors with slow passives at 1.08 V and fast ones with fast passives at 1.32 V. `make crossed` (scripts/crossed.py) runs each block deck once, without mismatch, at six pairings that the specification's ranges also allow, and prints each figure against the row that judges it. It is a design sweep outside CI, and the figures below come from schematics. The bootstrap and srlatch benches ran on the design after the later capture, and the others on the design with the boost and the latched dacctl. The VTC, interpolator and boost figures of this section are from the VTC schematics with the tail reservoir, which has since been removed, and have not been run again.

| Crossing | Transistors | Passives | Temperature | VDD |
|---|---|---|---|---|
| ss_cold_high | ss | wcs | -40 C | 1.32 V |
| ff_hot_low | ff | bcs | 85 C | 1.08 V |
| ff_slow_passives | ff | wcs | -40 C | 1.32 V |
| ss_fast_passives | ss | bcs | 85 C | 1.08 V |
| sf, fs | sf, fs | typ | 27 C | 1.20 V |

Every block works at every crossing. Four figures miss their rows, and each of those rows is already open at a locked corner:

| Row | Limit | Crossing | Figure |
|---|---|---|---|
| srlatch_resolve | 200 ps | ff_hot_low | 204 ps |
| srlatch_resolve | 200 ps | ss_fast_passives | 352 ps |
| cmp_decision | 600 ps | ss_fast_passives | 698 ps |
| tdi_interpolation | 0.25 LSB | ss_fast_passives | 0.27 LSB |

ss_fast_passives reads close to ss_hot, where the same three rows are open. The one miss that no locked corner shows is srlatch_resolve at ff_hot_low, 4 ps over its limit, where the latch runs hot at low supply.

The other figures at the crossings (clkgen_track 2.09 to 2.17 ns, vtc_gain 3.82 to 8.20 ps/mV, boost_ratio 1.26 to 1.61, bootstrap_gate 3.0 to 4.7 %, tdi_latches 0, srlatch_first_arrival 0) meet their rows.

## Ramp and trim at every crossing of supply and temperature

The embedded references of vtc_lo and vtc_hi move with supply and temperature, and the 4-bit trim must reach them at every corner (VTC failure notes). `make crossed-ramp` runs the 128-sample ramp with its own trim search at the eight crossings of 1.08 or 1.32 V and -40 or 85 C that neither the locked corners nor the ramp_ff_hot row run, each with its corner's passives (typical, wcs with ss, bcs with ff). The whole converter is simulated with the extracted VTCs and without mismatch. The figures below are from that target on the design without the tail reservoir, and the rows marked CI from the CI run.

| Transistors | VDD | Temperature | Codes lo, mid, hi | Worst error | Missing codes | Capture margin | Run |
|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 27 C | 9, 7, 8 | 1 LSB | 0 | 0.854 ns | CI |
| tt | 1.08 V | -40 C | 5, 7, 11 | 1 LSB | 0 | 0.441 ns | crossed-ramp |
| tt | 1.32 V | -40 C | 7, 8, 10 | 1 LSB | 0 | 1.006 ns | crossed-ramp |
| tt | 1.08 V | 85 C | 11, 7, 6 | 1 LSB | 0 | 0.642 ns | crossed-ramp |
| tt | 1.32 V | 85 C | 12, 8, 6 | 1 LSB | 0 | 1.050 ns | crossed-ramp |
| ss | 1.08 V | -40 C | 3, 6, 11 | 1 LSB | 0 | -0.169 ns | CI (ss_cold) |
| ss | 1.32 V | -40 C | 5, 7, 11 | 1 LSB | 0 | 0.720 ns | crossed-ramp |
| ss | 1.08 V | 85 C | 9, 7, 7 | 1 LSB | 0 | 0.158 ns | CI (ss_hot) |
| ss | 1.32 V | 85 C | 10, 7, 7 | 1 LSB | 0 | 0.769 ns | crossed-ramp |
| ff | 1.08 V | -40 C | 7, 7, 9 | 1 LSB | 0 | 0.890 ns | crossed-ramp |
| ff | 1.32 V | -40 C | 9, 8, 8 | 1 LSB | 0 | 1.262 ns | CI (ff_cold) |
| ff | 1.08 V | 85 C | 11, 7, 5 | 1 LSB | 0 | 1.011 ns | crossed-ramp |
| ff | 1.32 V | 85 C | 13, 8, 5 | 1 LSB | 0 | 1.287 ns | CI (ramp_ff_hot) |

Every code of every ramp lies within 1 LSB of ideal. The searched codes span 3 to 13 for vtc_lo and 5 to 11 for vtc_hi, so at least two codes of range are left at each end without mismatch. The lowest code of vtc_lo and the highest of vtc_hi come at ss_cold, where the search through the calibration implant and the crossing read through the input differ by about 13 mV at the converter input (design review R28), and the highest code of vtc_lo at ff, 1.32 V and 85 C. With mismatch at tt, the 20-sample vtc_offset run used codes 7 to 13, 5 to 12 and 4 to 11. Because the codes move by up to 10 steps over supply and temperature, the trim must be searched again whenever either changes (datasheet, trim procedure).

Before the fix, with a 125 fF reservoir on each VTC tail, vtc_offset without mismatch read searched codes for vtc_lo from 5 (ss_cold) to 15 at three crossings at 1.32 V and 85 C, and vtc_hi reached 0 at ff, 1.32 V and 85 C, where the ramp read 2 LSB with codes 0 and 7 missing.
