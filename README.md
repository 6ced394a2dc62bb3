# fagtwostepadc

fagtwostepadc is a 6-bit, 200 MS/s two-step flash ADC channel for the I or Q baseband of a wideband receiver, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and -40 to 85 C. A bottom-plate sampled C-DAC serves both steps. Seven StrongARM comparators set a 3-bit coarse code, the C-DAC subtracts it, and three reference-embedded, gain-boosted voltage-to-time converters (VTCs) with eight-fold time interpolation resolve the residue into 17 first-arrival latch decisions. A small SystemVerilog encoder turns the 7 + 17 thermometer bits into the output code one CAP cycle later.

The whole converter exists as transistor schematics with estimated wire loads, except the three VTCs and their trim, which are drawn by `layout/vtc.py` (doc/vtc_layout.md) and simulated in every converter bench from their extracted layouts. The real-number model, the calibration sequencer and the logic flow are not built. Two configurations judge the design: `signoff/fagtwostepadc.toml` holds the converter's rows, and `signoff/vtc.toml` the three VTCs alone. What is open is listed in `signoff/pending`, which CI prints.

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

Every converter figure below comes from the whole converter with the VTCs and their trim extracted from their layouts (capacitance only) and every other block a schematic with estimated wire loads, without mismatch unless a row has samples. The run behind each figure is in the notes under the table. Limits marked *own* are rows of the project's configuration, not of the specification.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_typical: missing codes, 128-sample ramp | 0 | 0 (f) | | | | met |
| ramp_every_corner: worst code error | 1 LSB | 1 (f) | 1 (f) | 1 (f) | 1 (f) | met |
| vtc_gain: least of the three VTCs, extracted | >= 1.0 ps/mV | 5.96 | 13.51 | 7.34 | 5.31 | met (a) |
| comparator_offset: worst of 7 x 20 samples | ±25 mV | -23.6 (b) | | | | met |
| vtc_offset_trimmed: worst of 3 x 20 samples | ±4.7 mV | -3.27 (c) | | | | met |
| power, with the logic estimate | <= 2.5 mW | 3.20 (d) | | | | open |
| model_dnl, model_agreement, logic and flow rows | | | | | | not built |
| *own* ramp_ff_hot: worst code error at ff, 1.32 V, 85 C | 1 LSB | | | | 1 (g) | met |
| *own* threshold_samples: worst code error | 1 LSB | 1 (e) | | | | met |
| *own* trip_codes: held inputs across comparator 5's trip point | 1 LSB | | 7 (h) | | | open |
| *own* overrange_codes: error at ±337.5 and ±400 mV | 0 LSB | 0 | 0 | 0 | 0 | met (e) |
| *own* residue_settling: movement in the 100 ps before FIRE | 0.1 LSB | 0.071 (f) | 0.131 (f) | 0.184 (f) | 0.259 (f) | open |
| *own* capture_margin: last fine decision to CAP | >= 0 ns | 0.854 (f) | -0.169 (f) | 0.158 (f) | 1.262 (f) | open |
| *own* dacctl_hold: wrong held decisions | 0 | 0 | 0 | 0 | 0 | met |
| *own* boost_ratio: gain with the boost over gain without | >= 1.15 | 1.33 | | | 1.33 | met (a) |
| *own* srlatch_first_arrival: wrong decisions at 1 ps | 0 | 0 | 0 | 0 | 0 | met |
| *own* srlatch_resolve: 1 ps of skew | 200 ps | 186 | 462 | 352 | 112 | open |
| *own* tdi_interpolation: worst crossing error | 0.25 LSB | 0.21 | 0.77 | 0.31 | 0.33 | open (a) |
| *own* tdi_latches: wrong latch decisions | 0 | 0 | 72 | 0 | 0 | open (a) |
| *own* bootstrap_gate: gate shortfall over 0.18 to 0.52 V | 5 % | 3.78 | 4.20 | 4.25 | 3.44 | met |
| *own* cmp_decision: 1 mV at the comparator | 600 ps | 404 | 742 | | | open |
| *own* clkgen_track: track phase | >= 2.0 ns | 2.13 | 1.99 | 2.03 | 2.20 | open |
| ramp_300msps (stretch), worst code error | 1 LSB | 0 (f) | 49 (f) | 56 (f) | 1 (f) | stretch |

Notes on the table:

- All figures without a letter, and those marked (a), are from the CI run of 2026-12-22 on a fresh clone of commit 3d9e6e4 (`make test`), which read the same figures as the run before it on b446ab2, whose circuits are the same. The srlatch, cmp_block, bootstrap, clkgen and dacctl benches hold no VTC. The extracted vtc_gain is the same in both configurations, and `signoff run signoff/vtc.toml` passes DRC, LVS, extraction and the planted layout fault on the same layouts (doc/vtc_layout.md). Blank cells are corners the row does not judge.
- (b) cmp_offset with 20 samples at tt in the same run: 140 offsets from -23.61 to +23.57 mV. The bench holds no VTC. Comparators 1 and 7 carry the systematic offsets of the design review's R26, and the bench agrees within 0.84 mV with a bisection at `reltol=1e-4` on samples 1 and 4 (`make cmp-offset-reference`, run before the VTCs were extracted into the converter).
- (c) vtc_offset with 20 samples at tt in the same run: 60 trimmed offsets from -3.27 to +2.77 mV, untrimmed sigma 6.6 mV, trim codes 7 to 13 (lo), 5 to 12 (mid) and 4 to 11 (hi). On four draws outside CI's seeds (`--samples 2 --seed 7` and `--seed 11`) the trimmed offsets stayed within -2.38 and +3.23 mV. The same row read 4.94 mV on the VTC schematics with the tail reservoir, and the extracted VTCs without it have a smaller trim step at the converter input.
- (d) power at tt in the same run: VDD 2.638 mW, references -0.005 mW (returned) and the logic estimate 0.569 mW. A split by block on the schematics is in the srlatch failure notes.
- (e) The ramp bench on tests/cases/threshold_samples.txt and tests/cases/overrange.txt at the tt trim codes 9, 7 and 8.
- (f) The 128-sample ramps of the same run, each with its own search: codes 9, 7, 8 at tt, 3, 6, 11 at ss_cold, 9, 7, 7 at ss_hot and 9, 8, 8 at ff_cold, alpha 0.459, 0.477, 0.479 and 0.427. At ss_cold the lagging output of vtc_hi comes 0.14 to 0.30 ns before CAP, and first-arrival latches near a crossing decide up to 0.17 ns after it, with 4 bits undecided at CAP, while every code stays within 1 LSB (design review R31). At 300 MS/s the slow corners' searches find no codes and their fine stage is late, as before. At ss_cold an input within about 20 uV of a comparator's trip point reads up to 7 LSB off (h), so the ramp row holds for these 128 samples, not for every placement of them.
- (g) The ramp_hot bench, the same ramp with its own search at fast transistors and passives, 1.32 V and 85 C: codes 13, 8 and 5, capture margin 1.287 ns. The ramp at the eight other crossings of supply and temperature (`make crossed-ramp`) also reads every code within 1 LSB, with codes 5 to 12 for vtc_lo and 5 to 11 for vtc_hi (doc/crossed_corners.md).
- (h) The trip bench at ss_cold in the same run (trim codes 3, 6 and 11), and the same figures from `signoff sim signoff/fagtwostepadc.toml trip --corner ss_cold` in a copy of the tree before it: 53 conversions in five passes down to 2 uV, comparator 5's trip point at +81.194 mV, and +81.1875 and +81.1934 mV read 34 and 33 for 40. A decision at the dacctl deadline leaves the segment half switched at FIRE (cdac failure notes, design review R6).
- The block benches at crossed corners (doc/crossed_corners.md) ran on the schematics before the tail reservoir was removed. There every block worked, and the only new miss was srlatch_resolve at ff, 85 C and 1.08 V (204 ps).

Offsets are referred to the differential input. A VTC offset at the converter input is about 2.2 times its value at the VTC input, because the C-DAC passes the residue with alpha = 0.46 at tt.

## Getting started

The tools come with the machine: ngspice 45, Icarus Verilog, Yosys, OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The Python side needs NumPy and pytest (Matplotlib only for the datasheet plots).

```
make          # the whole converter on a 128-sample ramp at tt (about half an hour)
make test     # pytest, the encoder's Icarus bench, and signoff run on every configuration
```

`make test` is what `.ci/run` calls after installing the Python packages. It runs every configuration even when one fails, prints the wall and CPU time of each `signoff run`, and ends with the core-minutes of every bench (`make cost` prints them again from the last runs). `make layout` draws the VTCs into build/gds with `$PYTHON_EXE`, which must have the klayout module, and the test and signoff targets draw them first. The longer sweeps are Make targets: `corners`, `ramp300`, `mismatch`, `trim-range` (vtc_offset at ss_cold with mismatch), `cmp-offset-reference` (the comparator offset bench against a bisection), `blocks`, `crossed` (block benches at crossed corners, doc/crossed_corners.md), `crossed-ramp` (the ramp at the eight crossings of supply and temperature outside the locked corners and the ramp_ff_hot row, about 45 minutes on eight cores) and `power`.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Every row that fails today stands in `signoff/pending` with its reason, so the converter's run is expected to end in `SIGNOFF OPEN`, as it did in the CI run of 2026-12-22.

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

The coarse decisions are held in a latch in each dacctl, and the first-arrival latches hold F until the VTC outputs return after FIRE ends. With the VTC schematics, C and F were stable from 0.5 ns before to 0.7 ns after the rising CAP at every corner (16-sample list through the ramp bench). With the drawn VTCs, which the converter now simulates, F settles later at the slow corners, so that window does not hold at ss_cold and ss_hot. On the 128-sample ramps of the CI run the last fine decision came 0.854 ns before CAP at tt, 1.262 ns at ff_cold and only 0.158 ns at ss_hot, and at ss_cold latches near a crossing decided up to 0.169 ns after CAP. The time for which C and F hold after CAP has not been measured on the drawn VTCs.

## Design notes

The plan's references (0.5, 0.35 and 0.2 V) and a VTC common mode of 0.6 to 0.7 V were replaced, because NMOS switches at mid supply do not conduct at ss_cold and transmission gates would have cost the top-plate capacitance that sets alpha. The references now sit at 0.30, 0.15 and 0.00 V, the top plates reset to VCMV = 0.35 V, every switch is NMOS, and the comparators and VTCs have PMOS input pairs. With PMOS pairs the wider half of vtc_lo sits on INM (2:4 INP:INM), and vtc_hi is 4:2.

In calibration, only segment 4 is held at the neutral pattern. The other segments keep the thresholds they were given, because their comparators see inputs far from threshold and decide early.

The unit bottom-plate switches are sized for equal impedance at VRT, VCM and VRB. Unequal impedances turned the comparators' common-mode kickback into differential errors of up to 31.5 mV (doc/failures/cmp.md).

The fine stage runs on the VTC edges alone, so it is given the CLK rising edge and part of the track phase. CAP comes from an RC tap 0.86 to 1.59 ns after the rising CLK edge, FIRE is held until CAP, and each dacctl keeps its coarse decision in a latch until the next sampling edge (doc/failures/timing.md).

dacctl holds both segment decisions while the deadline DL is high, so the comparators reset at the deadline, ahead of the join, and their input channels leave the joined top plates. Its set gates are transistor gates with 3 um NMOS that drive the unit switch lines through inv_4. The kit's nand3_1 and a22oi_1 took 0.4 to 0.7 ns to switch those lines at ss_cold, so the segments switched after the join (doc/failures/cdac.md). A comparator that decides as DL rises sets U while DL forces D, and at ss_cold the latch on the 46 fF lines then takes up to 1.5 ns to resolve, so the segment can still be half switched at FIRE. That is open (trip_codes).

Each VTC has a PMOS cross-coupled boost pair on its own mirrored tail, which is switched off as soon as either output trips, so the lagging edge always arrives. It gives 1.33 to 1.41 times the gain at tt and ff_cold on the extracted VTCs, less than the twofold aimed at (doc/failures/vtc.md).

The VTC tail has no reservoir capacitor. Charged to VDD between conversions, one sped up the start of the ramp but moved the embedded references of vtc_lo and vtc_hi out with supply and temperature, beyond the trim range at 1.32 V and 85 C. Without it the trim search lands between codes 3 and 13 at every crossing of supply and temperature, and the search must be repeated when either changes (doc/crossed_corners.md).

Each design failure met so far has a short note in `doc/failures/`. The design review table is `doc/design_review.rst`.

## Simulation cost

The table is from the CI run on a fresh clone of commit 3d9e6e4 (2026-12-22, eight cores, empty HOME). It took 4,118 s (69 min) of wall time, and its two `signoff run`s used 416 and 2.9 core-minutes of CPU (user and system time). The per-bench share comes from `scripts/cost.py`, the time from each run's start to its log with one ngspice thread per run and up to eight runs sharing the machine.

| Bench | Runs | Core-minutes | Longest run, min |
|---|---|---|---|
| ramp (search and 129 conversions) | 4 | 118.1 | 35.7 |
| vtc_offset | 20 | 117.6 | 6.1 |
| ramp300 | 4 | 94.7 | 28.0 |
| ramp_hot (ff, 1.32 V, 85 C) | 1 | 26.8 | 26.8 |
| cmp_offset | 20 | 17.7 | 2.3 |
| trip (53 conversions at ss_cold) | 1 | 13.5 | 13.5 |
| power | 1 | 9.8 | 9.8 |
| tdi | 4 | 8.2 | 2.4 |
| overrange | 4 | 7.8 | 2.3 |
| thresholds | 1 | 3.7 | 3.7 |
| vtc_gain, VTC configuration | 4 | 2.6 | 0.7 |
| vtc_gain, converter configuration | 4 | 3.2 | 0.9 |
| dacctl, vtc_boost, clkgen, cmp_block, bootstrap, srlatch | 22 | 2.7 | 0.4 |
| all | | 426.3 | |

The wall time meets the target of 90 min and the core-minutes that of 650. This machine ran a conversion of the whole converter in 10 to 16 s under that load, against 19 to 27 s on the machine of an earlier record, so a slower host of the same kind would take longer. signoff starts the runs in the order of the rows, the locked rows first, so the ramp_hot run of the project's own row ramp_ff_hot started 41 min into the run and the trip run a minute later; trip ended after 14 min and ramp_hot ended the run alone, 27 min after its start. The search and the offset reads run on a slice that keeps only the VTCs' own latches, and KLU is used at the fine setting. A vtc_offset sample cost about 7 min, because its 21 conversions are the floor of the method and its search runs at `reltol=1e-4` so that the trimmed figure carries the calibration path rather than the solver (bench failure notes).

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
