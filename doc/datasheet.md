# fagtwostepadc datasheet

6-bit, 200 MS/s two-step flash ADC channel, IHP SG13G2, sg13_lv devices. Every figure here comes from transistor schematics with estimated wire loads; no part is drawn or extracted yet. The run behind each figure is named beside it.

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

The falling edge of CLK samples. Times are from the falling CLK edge at the clkgen input, from the clkgen bench (`signoff sim signoff/fagtwostepadc.toml clkgen`).

| Event after the falling CLK edge | tt | ss_cold | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|
| comparators clocked (CMPCLK) | 0.47 | 0.67 | 0.64 | 0.34 | ns |
| dacctl deadline (DL) | 0.96 | 1.28 | 1.27 | 0.74 | ns |
| segments joined (JOIN) | 1.02 | 1.40 | 1.35 | 0.79 | ns |
| VTCs fired (FIRE) | 1.32 | 1.84 | 1.77 | 1.01 | ns |
| CAP rises, after the rising CLK edge | 92 | 134 | 138 | 65 | ps |
| first analog reset after CAP | 0.21 | 0.30 | 0.29 | 0.15 | ns |
| track phase | 2.13 | 1.98 | 2.03 | 2.20 | ns |

At ss_cold and ss_hot the VTCs need 1.1 to 1.3 ns after FIRE, so the fine decisions come after CAP and the converter does not work at 200 MS/s there yet.

## Transfer characteristic

![128-sample ramp at tt](ramp_tt.png)

The plot is the ramp bench at tt in the CI run of 2026-12-21, with trim codes 9, 8 and 7 from its own search (schematic). All 64 codes appear, and 15 of the 128 samples read one code high, all at inputs three quarters of an LSB above a code edge. The code edges there sit more than a quarter LSB low, inside the 1 LSB limit. At ff_cold the same bench gives no missing code and the same worst error of 1 LSB. The slow corners do not convert yet (see Conversion timing).

## Power

Power at tt, 200 MS/s, on a full-scale sine over 32 conversions, from the power bench in the CI run of 2026-12-21 (schematic):

| Supply | Power | Unit |
|---|---|---|
| VDD | 2.387 | mW |
| VRT, VCM, VRB, VCMV | -0.009 (returned) | mW |
| logic (encoder), estimate | 0.569 | mW |
| total | 2.947 | mW |

The logic share is an estimate from synthesis and OpenSTA with the kit's stock Liberty and no wiring (`scripts/logic_power.py`), not a simulation. The total is above the specification's 2.5 mW.

## Trim procedure

The three VTCs each have a 4-bit trim (TRIM_LO, TRIM_MID, TRIM_HI) with code 8 neutral. A larger code moves that VTC's crossing toward a larger residue. The calibration sequencer is not built yet, so a tester drives the pins directly:

1. Hold the converter input at common mode and raise CAL. The sampling switches stay off and segment 4 takes the neutral pattern after the comparator deadline.
2. Implant the reference of the VTC under trim: CALDN high for vtc_lo (r = -8 LSB), neither for vtc_mid (r = 0), CALUP high for vtc_hi (r = +8 LSB). Change CALUP and CALDN only in the track phase.
3. Raise SEARCH, which shifts every crossing by half a trim step toward smaller r.
4. Run a successive approximation from the most significant bit. Set the trial bit, convert, and read the VTC's own latch at the rising CAP (F0 for vtc_lo, F8 for vtc_mid, F16 for vtc_hi). Keep the bit when the latch reads 1. A single conversion per bit is enough without noise. With the budgeted noise of 0.3 LSB rms, each bit must be decided by a majority of at least 31 conversions.
5. Lower SEARCH and CAL and keep the codes.

The benches run this search at each corner before the ramp, in one transient that stops after each bit to set the next trial (`benches/converter.py`, search_steps).
