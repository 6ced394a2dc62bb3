# Measurement package

The command benches turn ngspice output into figures with this package. It needs Python 3.11 and numpy, and its tests need pytest (`python3 -m pytest` from the project root). A bench started as `python3 benches/NAME.py` must put the project root on its path first (`sys.path.insert(0, str(Path(__file__).resolve().parents[1]))`), or the package must be installed with `pip install -e .`.

| module | contents |
|---|---|
| waveforms | `read_wrdata`, `read_raw_ascii` and `WaveformError` |
| codes | `LSB`, `ideal_code`, `sample_bits`, `sample_codes` |
| linearity | `ramp_figures`, `from_histogram`, `from_transitions` |
| spectrum | `sndr`, `coherent_tone`, `one_sided_power` |
| offset | `zero_crossing`, `bisection_crossing` |
| worst | `worst_of`, `worst_item` |
| ngspice | `run`, `read_figures`, `require` |
| cosim | `write_subcircuit`, `fill_root`, `check_model` for the encoder's d_cosim model |

## Waveform files

`read_wrdata` reads real data in both wrdata layouts: scale and value pairs (the default) and one scale column followed by the values (`set wr_singlescale`). A header written under `set wr_vecnames` names the vectors. Without one the caller names them. `read_raw_ascii` reads a real raw file written with `set filetype=ascii`, and its point count is binding.

Every defect raises `WaveformError` with the file and line: a last line without a line end, a row with the wrong number of fields, a field that is not a number, a value that is not finite, a scale that goes backwards or differs between pairs, and a raw file that ends inside its points. A file cut at a line end cannot be told from a short run by its rows alone, so a bench should pass `stop_time` (the `.tran` stop time) or `expected_rows`. Complex and binary files are refused.

## Codes

The ideal code of a differential input Vd is floor(Vd / LSB) + 32, clipped to 0..63, with LSB = 600 mV / 64 = 9.375 mV. An input exactly on a transition takes the upper code. `sample_bits` interpolates each bit waveform at the sampling times and compares it with vdd/2. A bit within 0.25 vdd of vdd/2 raises `UndecidedBitError`, because a marginal bit would otherwise pass as a valid code. `sample_codes` assembles bits given LSB first.

`ramp_figures` counts the codes of 0..63 that never appear and finds the largest |code - ideal code| over the samples.

## DNL and INL

We work from the 63 transition levels T(k), where the code changes from k-1 to k.

- Endpoint: LSB = (T(63) - T(1)) / 62, and the reference line runs through T(1) and T(63).
- Best fit: a least-squares line through T(k) against k gives the LSB and the reference line.
- DNL of code k (1 to 62) is (T(k+1) - T(k)) / LSB - 1. A missing code has a DNL of -1.
- INL at transition k is (T(k) - line(k)) / LSB.

`from_histogram` takes the codes of a slow linear ramp that overdrives both ends. Codes 0 and 63 hold the overrange and carry no width, so both must appear. The counts of codes 1 to 62 are the code widths in samples. Non-monotonic transition levels raise `LinearityError`.

## SNDR

`sndr` takes a coherently sampled sine. The power spectrum is one-sided and normalised by the window's power, so a tone of amplitude A has A²/2 and white noise keeps its variance. The signal is the tone bin with the main lobe of the window on each side (0, 1 and 3 bins for rectangular, hann and blackmanharris). The DC lobe is dropped. Everything else up to Nyquist is noise and distortion. Without a given bin, the largest bin above the DC lobe is the tone. `coherent_tone` picks an odd cycle count near the target that shares no factor with the record length.

## Offsets and worst cases

`zero_crossing` sorts the record by input and interpolates linearly between the two points that bracket the sign change. A record with no crossing or with more than one raises `OffsetError`. `bisection_crossing` takes (input, decision) pairs, where decision 1 means the input is above the crossing (or below it with `rising=False`), and returns the middle of the last bracket with its width. Decisions that overlap raise `OffsetError`.

`worst_of` returns the value of largest magnitude with its sign, the first one on a tie. `worst_item` does the same for a dict and returns the key too. Both reject an empty input and NaN.

## Tests

| file | cases |
|---|---|
| test_waveforms.py | the ngspice-written files in tests/cases (paired, single scale, raw) agree. A truncated, a garbled and a short-row file, raw files cut inside a point and inside a number, a NaN value, a backwards scale, a missing file and a run that stops early all fail with the file and line. |
| test_codes.py | ideal codes at known inputs (including -28 LSB, where plain floor division lands one code low). Codes from a waveform file, an undecided bit on an edge. |
| test_linearity.py | a ramp with four chosen code widths gives DNL of +0.5, -0.5, -1 and +1 and the matching INL to 1e-6, from the histogram and from transition levels. Best fit of a pure gain and offset error, and of a parabolic bow. Ramp figures with two missing codes and one sample off by 2. |
| test_spectrum.py | a third harmonic at -40 dBc gives 40.00 dB with each window, and doubling it gives 33.98 dB. White noise of known variance. An ideal 6-bit quantiser gives 37.9 dB ±0.2 dB. |
| test_offset.py | crossings of rising and falling records with known answers, a bisection of a known threshold, and records that must fail. |
| test_worst.py | [1, -3, 2] and [2, -3, 1] give -3, [1, 3, -2] and [-2, 3, 1] give 3, the same for dicts in both orders. |
| test_ngspice.py | figures read from a log, a missing figure, and the `$ROOT` token. |
| test_encoder.py | the Icarus testbench and the d_cosim check deck. |
| test_logic_power.py | the Liberty correction on a small library, tool failures, and a full estimate. |

No case is marked as an expected failure.
