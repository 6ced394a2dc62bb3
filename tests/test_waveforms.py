from pathlib import Path

import numpy as np
import pytest

from fagtwostepadc.waveforms import WaveformError, read_raw_ascii, read_wrdata

CASES = Path(__file__).parent / "cases"


# GOOD FILES

def test_paired_file_with_names():
    waves = read_wrdata(CASES / "bits_paired.txt", stop_time=4e-9)
    assert waves.names == ["v(d0)", "v(d1)"]
    assert len(waves.scale) == 78
    assert waves.scale[-1] == pytest.approx(4e-9)
    assert np.interp(1.5e-9, waves.scale, waves["v(d0)"]) == pytest.approx(1.2)
    assert np.interp(1.5e-9, waves.scale, waves["v(d1)"]) == pytest.approx(0.0)


def test_single_scale_matches_paired():
    paired = read_wrdata(CASES / "bits_paired.txt")
    single = read_wrdata(CASES / "bits_single.txt")
    assert np.array_equal(paired.scale, single.scale)
    for name in paired.names:
        assert np.array_equal(paired[name], single[name])


def test_file_without_header_takes_caller_names(tmp_path):
    body = (CASES / "bits_paired.txt").read_text().split("\n", 1)[1]
    (tmp_path / "plain.txt").write_text(body)
    waves = read_wrdata(tmp_path / "plain.txt", ["d0", "d1"])
    assert waves.names == ["d0", "d1"]
    assert waves["d1"][-1] == pytest.approx(1.2)
    with pytest.raises(WaveformError, match="plain.txt: has no header row"):
        read_wrdata(tmp_path / "plain.txt")
    with pytest.raises(WaveformError, match=r"plain.txt:1: holds scale and value pairs, so 3 names do not fit"):
        read_wrdata(tmp_path / "plain.txt", ["a", "b", "c"])
    with pytest.raises(WaveformError, match=r"plain.txt:1: 4 fields cannot hold the 4 named vectors"):
        read_wrdata(tmp_path / "plain.txt", ["a", "b", "c", "d"])


def test_raw_matches_wrdata():
    raw = read_raw_ascii(CASES / "bits_raw.txt", stop_time=4e-9)
    paired = read_wrdata(CASES / "bits_paired.txt")
    assert raw.names == paired.names
    assert np.allclose(raw.scale, paired.scale, rtol=1e-7)
    assert np.allclose(raw["v(d0)"], paired["v(d0)"], rtol=1e-7, atol=1e-12)


# BROKEN FILES

def test_truncated_row_fails():
    with pytest.raises(WaveformError, match=r"bits_truncated.txt:41: last row is cut short"):
        read_wrdata(CASES / "bits_truncated.txt")


def test_garbled_field_fails():
    with pytest.raises(WaveformError, match=r"bits_garbled.txt:30: non-numeric field '1.2000O000e\+00'"):
        read_wrdata(CASES / "bits_garbled.txt")


def test_short_row_fails():
    with pytest.raises(WaveformError, match=r"bits_short_row.txt:53: 3 fields where the rows above have 4"):
        read_wrdata(CASES / "bits_short_row.txt")


def test_missing_rows_fail():
    with pytest.raises(WaveformError, match=r"bits_paired.txt: ends at 4e-09, before the stop time 5e-09"):
        read_wrdata(CASES / "bits_paired.txt", stop_time=5e-9)
    with pytest.raises(WaveformError, match=r"bits_paired.txt: 78 rows where 80 were expected"):
        read_wrdata(CASES / "bits_paired.txt", expected_rows=80)


def test_truncated_raw_fails():
    with pytest.raises(WaveformError, match=r"bits_raw_truncated.txt:\d+: ends inside point 40 of 78"):
        read_raw_ascii(CASES / "bits_raw_truncated.txt")


def test_scale_going_backwards_fails(tmp_path):
    lines = (CASES / "bits_single.txt").read_text().split("\n")
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "swapped.txt").write_text("\n".join(lines))
    with pytest.raises(WaveformError, match=r"swapped.txt:7: scale column goes backwards"):
        read_wrdata(tmp_path / "swapped.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match=r"absent.txt: cannot be read"):
        read_wrdata(tmp_path / "absent.txt", ["d0"])


def test_raw_cut_inside_a_number_fails(tmp_path):
    text = (CASES / "bits_raw.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:text.rindex("e-09")])
    with pytest.raises(WaveformError, match=r"cut.txt:\d+: last line is cut short"):
        read_raw_ascii(tmp_path / "cut.txt")


def test_value_that_is_not_finite_fails(tmp_path):
    lines = (CASES / "bits_single.txt").read_text().split("\n")
    fields = lines[9].split()
    lines[9] = " ".join([fields[0], "nan", fields[2]])
    (tmp_path / "nan.txt").write_text("\n".join(lines))
    with pytest.raises(WaveformError, match=r"nan.txt:10: holds a value that is not finite"):
        read_wrdata(tmp_path / "nan.txt")
