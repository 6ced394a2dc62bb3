# Converter benches: failures met during design

## First conversion after the operating point

The operating point starts the converter in hold with floating top plates, which ngspice settled near 1.1 V. The first conversion read wrong coarse codes at ss_cold and an early FIRE at tt.

Fix: every transient starts with one warm-up conversion that is not read (converter.Timing).

## Trim search decided on numerical error

The trim search gave 8, 8, 8 in one deck and 10, 5, 7 or 9, 5, 7 in another for the same circuit at tt, and the trimmed offsets of the second reached -19 mV. The two decks differed only in the breakpoints of their input sources. With `reltol=2e-3 trtol=20` the latch-input time differences of one conversion moved by up to 13 ps with the time grid, against 3 to 10 ps of signal in a search step, so decisions near the end of the search were numerical noise. One transient of the search also stopped early on a convergence failure, and the control loop ran on with stale measures.

Fix: the fine-stage benches use `reltol=5e-4 trtol=7`, which stays within 4 ps of a `reltol=1e-4` run on the 17 crossings (about 0.2 LSB). The front-end offset bench and the power bench keep the looser setting (see the comparator offsets below for what it does to a latch). Every transient of a search now checks that it reached its stop time, and the run fails if not.

## Encoder co-simulation tripled the cost of a conversion

With the encoder in d_cosim inside the converter's transient, 24 input bridges switch twice per conversion, and each event makes ngspice cut its time step back. A conversion took 37 s against 11 s without the encoder, at the same tolerances. The encoder drives nothing back into the converter, so the ramp benches now run the converter alone with the encoder's input loads, and then run the encoder in d_cosim on Icarus on the recorded C, F and CAP (`ramp.py --replay`). The threshold case still runs the encoder inside the converter's transient.

## Operating point at ss_cold

The operating point of the search deck failed at ss_cold in gmin stepping, source stepping and the transient operating point, each time at the VRT node, so the search never started there. With every source at 0 V the operating point is trivial, so supplies, references, bias and control pins now rise from 0 V over the first 0.2 ns of each transient, and the warm-up conversion clears whatever states the latches powered up in.

## Convergence failures at the loose tolerance

In the 20-sample comparator offset run, five samples stopped with a time step too small at the VRT node, 20 to 36 ns into a transient. The same sample ran through at `reltol=5e-4 trtol=7`, and also at `reltol=2e-3 trtol=7`. A 50 fF capacitor on each reference node did not help (it failed at 0.4 ns). Decks written at the loose setting are now run once more at the fine setting when a transient fails to converge, and the bench prints that it did.

The first version of that rerun printed the solver's message in the bench's output. signoff read the quoted "Timestep too small" as a failed run and voided three samples that had finished, so the CI run of 2026-12-20 ended in SIGNOFF FAIL. The note now only says that the deck was run again.

## Ramp at 300 MS/s stopped on a missing FIRE

At 300 MS/s and ss_cold FIRE never rose within a conversion's period, and the ramp bench stopped with an index error instead of printing its figures. The bench now counts such conversions (conversions_without_fire), leaves them out of alpha and the residue settling, and gives them a capture margin of minus two periods.

## Every transient paid its own power-up

The trim search ran one transient per bit, and the VTC offset bench one per read, each with its own power-up and warm-up conversion (about 1.75 conversions of cost). A sample of the offset bench took 11.4 min for 24 conversions, and the ramp's search 6 to 8 min for 12.

Fix: the search and the offset reads live in one transient. The trim pins are DC sources that the search alters at `stop when time = T` after each bit, and CAL, SEARCH, CALUP and CALDN follow a schedule fixed before the run, changing in the track phase ahead of each conversion. The offset bench reads each VTC twice untrimmed (slope and offset), searches, and reads each trimmed crossing once at its nominal input with the untrimmed slope. The search alone now takes 4.4 min at tt and a sample of the offset bench 8.5 min, both with other runs sharing the machine.

## Search decisions and the read-back disagree by a millivolt

With the search and the reads in one transient at `reltol=5e-4`, mismatch sample 1 at tt ended with vtc_mid at code 11 (+3.7 mV after trim), where code 10 reads -2.6 mV. The search with every conversion at `reltol=1e-4` kept code 10 for vtc_mid but chose code 5 for vtc_lo (-3.6 mV), where code 6 reads +1.5 mV. So the search decisions differ from the read through the converter input by more than a millivolt at both tolerances, from the calibration path itself (implant, SEARCH half step) as well as from the simulator. A trim step is about 5.2 mV at the converter input.

The search then stayed at `reltol=5e-4`, and only the trimmed reads ran at `reltol=1e-4`, to save cost.

On the finer trim unit (VTC failure notes) a 20-sample run at tt with that split left vtc_hi of sample 11 at +5.30 mV after trim, with the code at 6 where a step is 6.7 mV. The same sample with the whole transient at `reltol=1e-4` chose codes 11, 10 and 5 instead of 10, 9 and 6, and read -0.0, +0.99 and -2.07 mV after trim. So the solver's error in the search decisions, not the calibration path, left sample 11 a step off. Fix: the search runs at `reltol=1e-4` as well, from the end of the untrimmed reads. A sample costs about a third more (723 to 809 s with nine to eleven runs on eight cores).

Not met. The 20-sample run at tt with that search read 4.94 mV for vtc_hi of sample 7 (13.1 mV untrimmed, kept at code 7) and -4.78 mV for vtc_lo of sample 20, 2 of 60 beyond 4.7 mV, against 1 of 60 at 5.30 mV with the search at `reltol=5e-4` on the same trim before the VTC wire estimates were taken out. The search through the implant still keeps codes up to about 1.6 mV beyond half a step from the crossing read through the converter input, and a step of vtc_hi is about 6.7 mV there, so half a step leaves little for it. We keep the finer search, so that the row's figure carries the calibration path and not the solver.

In 3 of about 130 trimmed reads the two latch inputs crossed VDD/2 at the same time to the last digit, so the read came out as exactly zero (vtc_mid of samples 9 and 13 in the run at `reltol=5e-4`, vtc_lo of sample 11 at `reltol=1e-4`). The codes put each of them within about 1.5 mV of zero. We have not found why the two crossing times agree exactly.

## VTC gain bench

The bench's operating point converged only through gmin stepping. The bias node, a current source into the three mirror diodes, has no DC solution that Newton finds from zero. Every source of the bench now rises from 0 V over 0.2 ns, as in the converter benches.

- One warm-up conversion was not enough. The shared bias node carries about 1 pF of mirror gates, the supply ramp leaves it near 0.84 V, and only 21 uA pulls it down, so it was still 8.5 mV above its periodic level at the second FIRE. The first measured conversion read vtc_lo 5.6 ps low. Two warm-up conversions fixed it. The converter benches power up the same way with one warm-up conversion, and whether their first conversion carries the same error was not checked.
- A maximum step of 40 or 100 ps moved the gains by 3 to 7 % at `reltol=1e-4` and `5e-4`, so the bench keeps 20 ps.
- At ss_cold the kickback left on the floating plates depends on the previous conversion, which moved the mid crossing by 0.27 mV. Each input is now read on the plates just before FIRE.

The bench now runs eight measured conversions in one transient, two about each crossing and two for the trim step, in 63 to 82 s of ngspice time per corner against about 345 s before. The gains agree with the 22-step bench within 2.4% at tt, ff_cold and ss_hot, and with a `reltol=1e-4` run within 1.1% at tt.

## Comparator offsets set by the solver's steps

At `reltol=2e-3 trtol=20` the solver crossed each latch regeneration in two or three steps, so the bisection read comparator 7 at +18.5 mV without mismatch, where the same bisection at `reltol=5e-4 trtol=7` reads +9.5 mV, and on mismatch samples comparator 7 was off by -7 to +11 mV. The same coarse steps through the comparator reset left the latch's NP and NM 8 mV apart instead of 1.5 mV, which moved each next threshold by about 1.3 mV. At ss_cold the first conversion after the warm-up left comparator 1's latch 0.28 V away from where it sat one conversion later.

Fix: the offset bench forces breakpoints every 50 ps through each evaluation it reads and every 100 ps through each reset, starts with a conversion that is not read, and reads the latch difference (XP - XM) of two conversions per comparator, the second placed at the estimate from the first. It agrees with the fine-tolerance bisection within 1.5 mV on three mismatch samples and without mismatch, at 16 conversions and about 1.6 core-minutes per sample against 52 conversion-equivalents and 6.4 core-minutes. `.option klu` stopped this bench on a singular matrix and is not used.

## Comparator read from two saturated latches

With the comparators reset at the deadline, cmp_offset ends each read before CMPCLK starts to fall, 0.79 to 0.87 ns after sampling at tt. In a 20-sample run at tt on that design, comparator 1 of sample 4 read +77.8 mV, where the other 139 reads lay within 24.2 mV. Its two latch reads, at the threshold and 0.9 mV above it, were -422 and -417 mV, so the line through them crossed zero far outside the pair.

The placement had read comparator 1 at -3.4 mV where its common mode crossed 0.55 VDD and had put the second input only 0.9 mV higher. Rerun at `reltol=5e-4` with a spacer before each input, the same comparator decided down at +3 mV and up at +8 mV, and its latch differences at 0 and +0.9 mV lay 13 mV apart 0.775 ns after sampling, where the bench had read them within 0.1 mV of each other. Its first conversion followed the unread conversion, which had no breakpoints through its evaluation and through the comparator reset at the deadline, while its second followed the spacer, which had them. We take it that the coarse steps gave comparator 1 a different threshold in each conversion. The other comparators were placed from comparator 1's slope, which put their second inputs up to 45% short of the zero, so a second read on the same side of the zero was common.

Fix:

- Every conversion gets the same breakpoints, every 50 ps from 0.55 to 0.95 ns after sampling, and the unread conversion sits at the spacer's input (40 mV below the first threshold), so both conversions of comparator 1 follow the same decision.
- The solver runs at `trtol=7` from 0.4 to 1.7 ns after each sampling edge, through the evaluation and the comparator reset, and at `trtol=20` elsewhere. The control section switches the option at stops.
- Each comparator's second input comes from its own slope, between its read at the threshold and its read in the conversion before (75 mV lower, or 40 mV for comparator 1), both at the delay where its common mode crosses 0.55 VDD. A first read beyond 0.3 VDD only gives a sign, and the second input then steps 45 mV the other way. The second input is kept at least 2 mV from the threshold, because the zero still moves by up to 4 mV after this read. Without that floor, comparator 6 of sample 6 read -0.1 mV at its threshold, was placed 0.04 mV higher and read +425 and +429 mV in its two conversions, with its zero 3.8 mV below. That sample had stopped early at the loose setting and was run again at `reltol=5e-4`.
- A zero is reported only if the two reads lie on both sides of it, or if it lies beyond the pair by at most three times the pair's spacing and at most 4 mV, which keeps the nearer read below three quarters of the farther one. Any other pair stops the bench with both reads in the message. The misread of sample 4 stops it. A first limit of once the spacing stopped sample 3, whose comparator 3 was placed 1.0 mV above its threshold with its zero 1.4 mV further on.

The table compares the bench with a bisection on the decisions C1 to C7 at `reltol=1e-4` (scripts/cmp_offset_reference.py, 0.25 mV brackets). Every row but the first has the new placement and the unread conversion at the spacer's input. Cost is counted in solver iterations, which took 10 to 14 ms each depending on the load.

| setting | sample 1, largest difference | iterations |
|---|---|---|
| `trtol=20`, breakpoints from 0.4 to 1.3 ns and from 2.9 to 3.8 ns, old placement | 0.64 mV | 12100 |
| `trtol=7` throughout, breakpoints as in the first row | 0.80 mV | 15000 |
| `trtol=7` throughout, breakpoints from 0.55 to 0.95 ns | 1.02 mV | 13400 |
| `trtol=7` throughout, no breakpoints | 3.55 mV | 12200 |
| `trtol=20` throughout, breakpoints from 0.55 to 0.95 ns, `.tran` step 250 ps | 2.70 mV | 9300 |
| `trtol=7` from 0.4 to 1.7 ns, `trtol=20` elsewhere, breakpoints from 0.55 to 0.95 ns | 0.84 mV | 10700 |

On sample 4 the last setting lies within 0.55 mV of the bisection on every comparator, which puts comparator 1 at +3.1 mV. `reltol=5e-3` outside the windows saved nothing and gave a comparator two reads 190 mV apart for inputs 0.1 mV apart. With `.option klu` the first run stopped on a time step too small at VRT, 1.2 ns into the unread conversion, and was run again at `reltol=5e-4`.

In the 20-sample run at tt that followed, with 8 to 15 runnable processes on the 8 cores, a sample took 10700 to 11500 iterations and 126 to 223 s, against 12100 iterations and 138 s for the old bench under a lighter load. Sample 6 stopped on a time step too small at the loose setting and ran again at `reltol=5e-4` (497 s in all), so the convergence failures of the loose setting are still there and still cost a second run. The row was met with 140 values from -23.6 to +23.6 mV.

## A VTC offset sample over its budget

On the design with the boost and the latched dacctl a vtc_offset sample took 12.2 to 13.0 min in the stopped CI run of 2026-12-21, against the 5 min planned. Its 21 conversions and the warm-up ran on the whole converter, although the search and the reads use only the latches F0, F8 and F16.

Fix: the trim search and the offset reads run on a slice that the bench writes from adc_core.spice into its run folder. The other fourteen latches are replaced by 12 fF on each of their inputs, the gate charge that one srlatch input draws over a full swing at tt, so the interpolator and the VTCs keep their load. The ramp bench runs its search on the same slice. Without mismatch at tt, with the same load on the machine, we found:

| deck | time | untrimmed offsets, lo, mid, hi | trimmed offsets |
|---|---|---|---|
| whole converter | 655 s | -15.72, -1.26, +13.48 mV | -1.73, -3.46, +4.99 mV |
| slice | 541 s | -15.53, -1.35, +13.11 mV | -1.88, -3.37, +4.79 mV |
| slice with KLU | 565 s (more load) | -15.53, -1.35, +13.11 mV | -1.88, -3.37, +4.79 mV |
| slice with KLU and a 1 ns step limit | 566 s | -15.63, -1.34, +12.79 mV | -1.78, -3.43, +5.01 mV |

The trim codes were 10, 8 and 7 in every run. KLU took the same 38,423 iterations as Sparse, and the step limit saved nothing (38,474), so only KLU is kept. The last run doubles as the read-back check on another time grid: the trimmed reads moved by at most 0.22 mV at the same codes.

A sample still costs about 10 min with ten to twelve runs sharing eight cores. The 21 conversions are the floor of this method, because the search needs one conversion for each VTC and bit and each crossing must be read through the converter input, so the rest of the saving must come from the cost of a conversion.
