# fagtwostepadc

fagtwostepadc is a 6-bit, 200 MS/s two-step flash ADC channel for the I or Q baseband of a wideband receiver, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and -40 to 85 C. A bottom-plate sampled C-DAC serves both steps. Seven StrongARM comparators set a 3-bit coarse code, the C-DAC subtracts it, and three reference-embedded, gain-boosted voltage-to-time converters (VTCs) with eight-fold time interpolation resolve the residue into 17 first-arrival latch decisions. A small SystemVerilog encoder turns the 7 + 17 thermometer bits into the output code one CAP cycle later.

The whole converter exists as first-cut transistor schematics with estimated wire loads. The three VTCs and their trim are drawn by `layout/vtc.py` (doc/vtc_layout.md), but the converter's benches still simulate their schematics, and the real-number model, the calibration sequencer and the logic flow are not built. Two configurations judge it: `signoff/fagtwostepadc.toml` holds the converter's rows, and `signoff/vtc.toml` the three VTCs alone on their extracted layouts. What is open is listed in `signoff/pending`, which CI prints.

```
 INP ─┬─ bootstrap x2 ── sampling switches ─┐   ┌───────────────────────────┐
 INM ─┘                                     ├───┤ cdac_half x2              ├── segment tops ──> cmp x7
 VRT VCM VRB ─── bottom-plate switches ─────┘   │ 7 segments, 2 fixed, 4 cal│                      │
                                                └──── joined top plates ────┘ <── dacctl x7 <──────┘──> C[1:7]
                                                              │ residue at VCMV
                                              vtc_lo 2:4   vtc_mid 3:3   vtc_hi 4:2   (vtc_trim each)
                                                              │ six edges
                                                    tdi (8x) ──> srlatch x17 ──> F[0:16]
 CLK ──> clkgen (TPR, SMP, JOIN, RST, CMPCLK, DL, FIRE, CAP) .......... C, F ──> encoder on CAP ──> D[5:0]
```

## Results

All converter figures below are from schematics (transistors with estimated wire loads, and the VTCs without the wire estimates that their drawing replaced). The VTC configuration judges vtc_gain on the extracted layouts. The run behind each figure is in the notes under the table. Limits marked *own* are rows of the project's configuration, not of the specification.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_typical: missing codes, 128-sample ramp | 0 | 0 (f) | | | | met |
| ramp_every_corner: worst code error | 1 LSB | 1 (f) | 1 (f) | 1 (f) | 1 (f) | met (schematic) |
| vtc_gain: least of the three VTCs, schematic | >= 1.0 ps/mV | 4.46 | 14.22 | 6.38 | 3.53 | met (a) |
| vtc_gain: least of the three VTCs, extracted | >= 1.0 ps/mV | 5.45 | 14.33 | 7.41 | 4.29 | met (a) |
| comparator_offset: worst of 7 x 20 samples | ±25 mV | -23.6 (b) | | | | met |
| vtc_offset_trimmed: worst of 3 x 20 samples | ±4.7 mV | 4.94 (c) | | | | open |
| power, with the logic estimate | <= 2.5 mW | 3.06 (d) | | | | open |
| model_dnl, model_agreement, logic and flow rows | | | | | | not built |
| *own* threshold_samples: worst code error | 1 LSB | 1 (e) | | | | met |
| *own* overrange_codes: error at ±337.5 and ±400 mV | 0 LSB | 0 | 0 | 0 | 0 | met (e) |
| *own* residue_settling: movement in the 100 ps before FIRE | 0.1 LSB | 0.318 (f) | 0.305 (f) | 1.126 (f) | 0.480 (f) | open |
| *own* capture_margin: last fine decision to CAP | >= 0 ns | 1.301 (f) | 0.438 (f) | 0.626 (f) | 1.683 (f) | met |
| *own* dacctl_hold: wrong held decisions | 0 | 0 | 0 | 0 | 0 | met |
| *own* boost_ratio: gain with the boost over gain without | >= 1.15 | 1.33 | | | 1.28 | met (a) |
| *own* srlatch_first_arrival: wrong decisions at 1 ps | 0 | 0 | 0 | 0 | 0 | met |
| *own* srlatch_resolve: 1 ps of skew | 200 ps | 186 | 462 | 352 | 112 | open |
| *own* tdi_interpolation: worst crossing error | 0.25 LSB | 0.10 | 0.47 | 0.21 | 0.18 | open (a) |
| *own* tdi_latches: wrong latch decisions | 0 | 0 | 0 | 0 | 0 | met (a) |
| *own* bootstrap_gate: gate shortfall over 0.18 to 0.52 V | 5 % | 3.78 | 4.20 | 4.25 | 3.44 | met |
| *own* cmp_decision: 1 mV at the comparator | 600 ps | 404 | 742 | | | open |
| *own* clkgen_track: track phase | >= 2.0 ns | 2.13 | 1.99 | 2.03 | 2.20 | open |
| ramp_300msps (stretch), worst code error | 1 LSB | 1 (f) | 45 (f) | 45 (f) | 1 (f) | stretch |

Notes on the table:

- (a) `signoff sim` of the block bench at each corner on this design. The extracted vtc_gain comes from `signoff sim signoff/vtc.toml vtc_gain`, and `signoff run signoff/vtc.toml` passes DRC, LVS, extraction and the planted layout fault on the same layouts (doc/vtc_layout.md). Blank cells are corners the row does not judge or that were not run.
- (b) `signoff sim ... cmp_offset --samples 20` at tt: 140 offsets from -23.61 mV (comparator 1, sample 14) to +23.57 mV (comparator 7, sample 13). Comparator 1 averages -15.4 mV and comparator 7 +10.0 mV, the systematic offsets of the design review's R26. The bench agrees within 0.84 mV with a bisection at `reltol=1e-4` on samples 1 and 4 (`make cmp-offset-reference`).
- (c) `signoff sim ... vtc_offset --samples 20` at tt: 2 of 60 trimmed offsets beyond 4.7 mV (4.94 mV for vtc_hi of sample 7, -4.78 mV for vtc_lo of sample 20), untrimmed 12.3 mV rms, trim codes 8 to 14 (lo), 7 to 11 (mid) and 4 to 8 (hi).
- (d) `signoff sim ... power` at tt: VDD 2.49 mW, references -0.01 mW and the logic estimate 0.57 mW. A split by block on the design before the finer trim is in the srlatch failure notes.
- (e) The ramp bench on tests/cases/threshold_samples.txt and tests/cases/overrange.txt at the tt trim codes 11, 8 and 6.
- (f) The 128-sample ramp benches of the CI run on a fresh clone of commit 3501c98 (2026-12-21), each with its own search: codes 11, 8, 6 at tt, 5, 8, 11 at ss_cold, 10, 8, 7 at ss_hot and 11, 8, 6 at ff_cold, alpha 0.460, 0.479, 0.482 and 0.427. ss_hot misses one code (code edges within 1 LSB). At 300 MS/s the slow corners' searches find no codes and their fine stage is late, as before.
- At crossed corners (doc/crossed_corners.md) every block works, and the only new miss is srlatch_resolve at ff, 85 C and 1.08 V (204 ps).

Offsets are referred to the differential input. A VTC offset at the converter input is about 2.2 times its value at the VTC input, because the C-DAC passes the residue with alpha = 0.46 at tt.

## Getting started

The tools come with the machine: ngspice 45, Icarus Verilog, Yosys, OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The Python side needs NumPy and pytest (Matplotlib only for the datasheet plots).

```
make          # the whole converter on a 128-sample ramp at tt (about 1 to 1.5 hours)
make test     # pytest, the encoder's Icarus bench, and signoff run on every configuration
```

`make test` is what `.ci/run` calls after installing the Python packages. It runs every configuration even when one fails, prints the wall and CPU time of each `signoff run`, and ends with the core-minutes of every bench (`make cost` prints them again from the last runs). `make layout` draws the VTCs into build/gds with `$PYTHON_EXE`, which must have the klayout module, and the test and signoff targets draw them first. The longer sweeps are Make targets: `corners`, `ramp300`, `mismatch`, `trim-range` (vtc_offset at ss_cold with mismatch), `cmp-offset-reference` (the comparator offset bench against a bisection), `blocks`, `crossed` (block benches at crossed corners, doc/crossed_corners.md) and `power`.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Every row that fails today stands in `signoff/pending` with its reason, so a run is expected to end in `SIGNOFF OPEN`, as both configurations did in the CI run of 2026-12-21.

## Interface

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INM | input | 600 mV peak-to-peak differential at 0.35 V common mode |
| CLK | input | 200 MHz; the falling edge samples |
| VRT, VCM, VRB | input | references, 0.30, 0.15 and 0.00 V |
| VCMV | input | top-plate and VTC common mode, 0.35 V |
| IBIAS | input | 21 uA drawn out of the pin, 7 uA for each VTC |
| CAL, CALUP, CALDN | input | calibration mode and reference implant (+8 or -8 LSB) |
| SEARCH | input | half a trim step toward smaller residue while a trim search runs |
| TRIM_LO[3:0], TRIM_MID[3:0], TRIM_HI[3:0] | input | VTC trims, code 8 neutral |
| C[1:7] | output | coarse thermometer, valid at the rising CAP |
| F[0:16] | output | fine thermometer, valid at the rising CAP |
| CAP | output | capture clock for the logic, 0.86 ns (ff_cold) to 1.59 ns (ss_cold) after the rising CLK edge |

C and F are stable from 0.5 ns before to 0.7 ns after the rising CAP at every corner (16-sample list through the ramp bench, schematic). The coarse decisions are held in a latch in each dacctl, and the first-arrival latches hold F until the VTC outputs return after FIRE ends. The logic must capture them inside that window.

## Design notes

The plan's references (0.5, 0.35 and 0.2 V) and a VTC common mode of 0.6 to 0.7 V were replaced, because NMOS switches at mid supply do not conduct at ss_cold and transmission gates would have cost the top-plate capacitance that sets alpha. The references now sit at 0.30, 0.15 and 0.00 V, the top plates reset to VCMV = 0.35 V, every switch is NMOS, and the comparators and VTCs have PMOS input pairs. With PMOS pairs the wider half of vtc_lo sits on INM (2:4 INP:INM), and vtc_hi is 4:2.

In calibration, only segment 4 is held at the neutral pattern. The other segments keep the thresholds they were given, because their comparators see inputs far from threshold and decide early.

The unit bottom-plate switches are sized for equal impedance at VRT, VCM and VRB. Unequal impedances turned the comparators' common-mode kickback into differential errors of up to 31.5 mV (doc/failures/cmp.md).

The fine stage runs on the VTC edges alone, so it is given the CLK rising edge and part of the track phase. CAP comes from an RC tap 0.86 to 1.59 ns after the rising CLK edge, FIRE is held until CAP, and each dacctl keeps its coarse decision in a latch until the next sampling edge (doc/failures/timing.md).

dacctl holds both segment decisions while the deadline DL is high, so the comparators reset at the deadline, ahead of the join, and their input channels leave the joined top plates. Its set gates are transistor gates with 3 um NMOS that drive the unit switch lines through inv_4. The kit's nand3_1 and a22oi_1 took 0.4 to 0.7 ns to switch those lines at ss_cold, so the segments switched after the join (doc/failures/cdac.md).

Each VTC has a PMOS cross-coupled boost pair on its own mirrored tail, which is switched off as soon as either output trips, so the lagging edge always arrives. It gives 1.30 to 1.45 times the gain at tt and ff_cold, less than the twofold aimed at (doc/failures/vtc.md).

Each design failure met so far has a short note in `doc/failures/`. The design review table is `doc/design_review.rst`.

## Simulation cost

The table is from the CI run on a fresh clone of commit 3501c98 (2026-12-21, eight cores, empty HOME). It took 6,070 s (101 min) of wall time, and its two `signoff run`s used 755 and 8.6 core-minutes of CPU (user and system time). The per-bench share comes from `scripts/cost.py`, the time from each run's start to its log with one ngspice thread per run and up to eight runs sharing the machine.

| Bench | Runs | Core-minutes | Longest run, min |
|---|---|---|---|
| vtc_offset | 20 | 239.1 | 13.2 |
| ramp (search and 129 conversions) | 4 | 217.1 | 63.0 |
| ramp300 | 4 | 183.7 | 60.4 |
| cmp_offset | 20 | 42.2 | 5.5 |
| power | 1 | 20.6 | 20.6 |
| tdi | 4 | 19.7 | 5.2 |
| overrange | 4 | 16.1 | 5.0 |
| thresholds | 1 | 8.7 | 8.7 |
| vtc_gain, VTC configuration (extracted) | 4 | 7.7 | 2.1 |
| vtc_gain, converter configuration | 4 | 4.4 | 1.4 |
| dacctl, clkgen, vtc_boost, cmp_block, bootstrap, srlatch | 22 | 7.7 | 1.0 |
| all | | 767.0 | |

Both figures miss the targets of 90 min and 650 core-minutes. A conversion of the whole converter cost 19 to 27 s under that load and a trim search 4.1 to 5.8 min. The search and the offset reads run on a slice that keeps only the VTCs' own latches (about 17% less per conversion), and KLU is used at the fine setting. A vtc_offset sample still costs 12 to 13 min against 5, because its 21 conversions are the floor of the method and its search runs at `reltol=1e-4` so that the trimmed figure carries the calibration path rather than the solver (bench failure notes). A cmp_offset sample costs about 2 min at light load and 5.5 min at most here. The power bench ran twice because its loose setting stopped on a time step too small.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and adc_core.spice, which wires them |
| layout/ | the KLayout script that draws the VTCs and their trim into build/gds |
| rtl/ | the encoder, its d_cosim wrapper and its Icarus bench |
| benches/ | ngspice decks and the Python command benches |
| fagtwostepadc/ | measurement code: waveform files, codes, DNL and INL, SNDR, offsets, worst-of |
| tests/ | pytest cases, with test inputs in tests/cases/ |
| scripts/ | logic power estimate, encoder checks, datasheet plots |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | datasheet, design review, failure notes |
