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

TIMING_TABLE

## Transfer characteristic

![128-sample ramp at tt](ramp_tt.png)

RAMP_TEXT

## Power

POWER_TEXT

## Trim procedure

The three VTCs each have a 4-bit trim (TRIM_LO, TRIM_MID, TRIM_HI) with code 8 neutral. A larger code moves that VTC's crossing toward a larger residue. The calibration sequencer is not built yet, so a tester drives the pins directly:

1. Hold the converter input at common mode and raise CAL. The sampling switches stay off and segment 4 takes the neutral pattern after the comparator deadline.
2. Implant the reference of the VTC under trim: CALDN high for vtc_lo (r = -8 LSB), neither for vtc_mid (r = 0), CALUP high for vtc_hi (r = +8 LSB). Change CALUP and CALDN only in the track phase.
3. Raise SEARCH, which shifts every crossing by half a trim step toward smaller r.
4. Run a successive approximation from the most significant bit. Set the trial bit, convert, and read the VTC's own latch at the rising CAP (F0 for vtc_lo, F8 for vtc_mid, F16 for vtc_hi). Keep the bit when the latch reads 1. A single conversion per bit is enough without noise. With the budgeted noise of 0.3 LSB rms, each bit must be decided by a majority of at least 31 conversions.
5. Lower SEARCH and CAL and keep the codes.

The benches run this search at each corner before the ramp (`benches/converter.py`, search_control).
