# fagtwostepadc datasheet

6-bit, 200 MS/s two-step flash ADC channel, IHP SG13G2, sg13_lv devices. The three VTCs and their trim are drawn. The figures here come from the whole converter with those layouts extracted (capacitance only) and every other block a transistor schematic with estimated wire loads, unless a line says otherwise. The run behind each figure is named beside it.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Sample rate | | 200 | | MS/s |
| Differential input, full scale | -300 | | +300 | mV |
| Input common mode | | 0.35 | | V |
| VRT, VCM, VRB | | 0.30, 0.15, 0.00 | | V |
| VCMV | | 0.35 | | V |
| IBIAS, drawn out of the pin | | 21 | | uA |

One LSB is 9.375 mV. The output code is floor(Vd / LSB) + 32, clipped to 0..63, and appears on D[5:0] one CAP cycle after its sample.

## Conversion timing

The falling edge of CLK samples. Times are from the falling CLK edge at the clkgen input, from the clkgen bench on the schematic (`signoff sim signoff/fagtwostepadc.toml clkgen --corner C`, run on the design of this release).

| Event | tt | ss_cold | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|
| comparators clocked (CMPCLK) | 0.46 | 0.67 | 0.63 | 0.34 | ns |
| dacctl deadline (DL) | 1.00 | 1.29 | 1.27 | 0.80 | ns |
| comparators reset | 1.06 | 1.39 | 1.36 | 0.84 | ns |
| segments joined (JOIN) | 1.08 | 1.49 | 1.42 | 0.85 | ns |
| VTCs fired (FIRE) | 1.37 | 1.91 | 1.83 | 1.04 | ns |
| CAP rises, after the rising CLK edge | 1.10 | 1.59 | 1.45 | 0.86 | ns |
| FIRE ends, after CAP | 90 | 136 | 135 | 64 | ps |
| track phase | 2.13 | 1.99 | 2.03 | 2.20 | ns |

The fine stage runs on the VTC edges alone, so CAP comes late in the track phase and FIRE is held over the rising CLK edge until CAP. The coarse decisions are held in a latch in each dacctl from the rising CLK edge until the next sampling edge.

C[1:7] and F[0:16] are read at the rising CAP. With the VTC schematics, on the 16-sample list of tests/cases/short_ramp.txt (ramp bench, no mismatch), the last of them settled at least 1.35, 0.56, 0.73 and 1.67 ns before CAP at tt, ss_cold, ss_hot and ff_cold, and none changed until at least 1.00, 1.44, 1.50 and 0.70 ns after it. The drawn VTCs are slower, and F settles later at the slow corners, so a window of 0.5 ns before CAP does not hold at ss_cold and ss_hot. On the 128-sample ramps of the CI run of 2026-12-22 (capture margin) the last fine decision came 0.854, 0.158 and 1.262 ns before CAP at tt, ss_hot and ff_cold, and at ss_cold first-arrival latches near a crossing decided up to 0.169 ns after CAP. The hold time after CAP has not been measured with the drawn VTCs.

## Transfer characteristic

![128-sample ramp at tt](ramp_tt.png)

The plot is the ramp bench at tt in the CI run of 2026-12-22, with trim codes 9, 7 and 8 from its own search. All 64 codes appear, and 6 of the 128 samples read one code high, all in the lower half of the range. The same bench reads at most 1 LSB of error with no missing code at ss_cold, ss_hot and ff_cold, at fast transistors with 1.32 V and 85 C, and at the eight other crossings of supply and temperature (README results, doc/crossed_corners.md).

## Power

Power at tt, 200 MS/s, on a full-scale sine over 32 conversions, from the power bench in the CI run of 2026-12-22:

| Supply | Power | Unit |
|---|---|---|
| VDD | 2.638 | mW |
| VRT, VCM, VRB, VCMV | -0.005 (returned) | mW |
| logic (encoder), estimate | 0.569 | mW |
| total | 3.202 | mW |

The logic share is an estimate from synthesis and OpenSTA with the kit's stock Liberty and no wiring (`scripts/logic_power.py`), not a simulation. The total is above the specification's 2.5 mW.

## Trim procedure

The three VTCs each have a 4-bit trim (TRIM_LO, TRIM_MID, TRIM_HI) with code 8 neutral. A larger code moves that VTC's crossing toward a larger residue. The calibration sequencer is not built yet, so a tester drives the pins directly:

1. Hold the converter input at common mode and raise CAL. The sampling switches stay off and segment 4 takes the neutral pattern after the comparator deadline.
2. Implant the reference of the VTC under trim: CALDN high for vtc_lo (r = -8 LSB), neither for vtc_mid (r = 0), CALUP high for vtc_hi (r = +8 LSB). Change CALUP and CALDN only in the track phase.
3. Raise SEARCH, which shifts every crossing by half a trim step toward smaller r.
4. Run a successive approximation from the most significant bit. Set the trial bit, convert, and read the VTC's own latch at the rising CAP (F0 for vtc_lo, F8 for vtc_mid, F16 for vtc_hi). Keep the bit when the latch reads 1. A single conversion per bit is enough without noise. With the budgeted noise of 0.3 LSB rms, each bit must be decided by a majority of at least 31 conversions.
5. Lower SEARCH and CAL and keep the codes.

The codes hold at the supply and temperature at which the search ran. Run the search again whenever either changes: over the specification's ranges the searched codes of vtc_lo and vtc_hi move by up to 10 steps (doc/crossed_corners.md), several times the half step that the search leaves.

The benches run this search at each corner before the ramp, in one transient that stops after each bit to set the next trial (`benches/converter.py`, search_steps).

The trim step and the codes that the search finds without mismatch, from the vtc_gain bench and from the 128-sample ramps of the CI run of 2026-12-22:

| Corner | Trim step at the VTC input | Codes lo, mid, hi |
|---|---|---|
| tt | 1.81 mV | 9, 7, 8 |
| ss_cold | 1.29 mV | 3, 6, 11 |
| ss_hot | 1.72 mV | 9, 7, 7 |
| ff_cold | 1.78 mV | 9, 8, 8 |

The step is that of vtc_mid between codes 8 and 12 on ideal floating plates. At the converter input a step is about 3.6 mV for vtc_lo and 4.1 to 4.2 mV for vtc_mid and vtc_hi at tt, from the untrimmed and trimmed reads of the vtc_offset mismatch run. vtc_lo carries a fixed skew on SP, so its node is heavier and its step smaller.
