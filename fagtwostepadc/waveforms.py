from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be read in full."""


@dataclass
class Waveforms:
    path: Path
    scale: np.ndarray               # time, or the swept variable
    columns: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.columns[name]
        except KeyError:
            raise KeyError(f"{self.path}: no column {name!r} (has {', '.join(self.columns)})") from None

    @property
    def names(self) -> list[str]:
        return list(self.columns)


def _fail(path, line_number, message):
    where = f"{path}:{line_number}" if line_number else str(path)
    raise WaveformError(f"{where}: {message}")


def _numbers(path, line_number, fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        bad = next(field for field in fields if not _is_number(field))
        _fail(path, line_number, f"non-numeric field {bad!r}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_values(path, scale, values, line_numbers):
    finite = np.isfinite(values).all(axis=1) & np.isfinite(scale)
    if not finite.all():
        _fail(path, line_numbers[int(np.argmin(finite))], "holds a value that is not finite")
    backwards = np.flatnonzero(np.diff(scale) < 0)
    if backwards.size:
        _fail(path, line_numbers[backwards[0] + 1], "scale column goes backwards")


def _check_coverage(path, scale, stop_time, expected_rows):
    if expected_rows is not None and len(scale) != expected_rows:
        _fail(path, None, f"{len(scale)} rows where {expected_rows} were expected")
    if stop_time is not None:
        reached = scale[-1] if len(scale) else float("-inf")
        if reached < stop_time * (1 - 1e-9) - 1e-18:
            _fail(path, None, f"ends at {reached:g}, before the stop time {stop_time:g}")


# WRDATA

def read_wrdata(path, names=None, *, stop_time=None, expected_rows=None) -> Waveforms:
    """Read a real-valued wrdata file, paired or written under wr_singlescale.

    Without a wr_vecnames header the caller names the vectors. A file that
    stops before stop_time, or holds other than expected_rows rows, is an error.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    if text and not text.endswith("\n"):
        _fail(path, text.count("\n") + 1, "last row is cut short (no line end)")

    rows, lines, header, width = [], [], None, None
    for line_number, line in enumerate(text.split("\n")[:-1], start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None and not rows and not _is_number(fields[0]):
            header = fields
            continue
        if width is None:
            width = len(fields)
        elif len(fields) != width:
            _fail(path, line_number, f"{len(fields)} fields where the rows above have {width}")
        rows.append(_numbers(path, line_number, fields))
        lines.append(line_number)
    if not rows:
        _fail(path, None, "holds no data rows")
    data = np.array(rows)

    # LAYOUT
    if header is not None:
        if len(header) != width:
            _fail(path, lines[0], f"{width} fields under a header of {len(header)} names")
        paired = width % 2 == 0 and header[0::2] == [header[0]] * (width // 2) and width > 2
        vectors = header[1::2] if paired else header[1:]
        if names is not None and list(names) != vectors:
            _fail(path, 1, f"header names {vectors}, not {list(names)}")
        names = vectors
    elif names is None:
        _fail(path, None, "has no header row, so the caller must name its vectors")
    else:
        names = list(names)
        paired = width == 2 * len(names) and len(names) > 1
        if not paired and width != len(names) + 1:
            _fail(path, lines[0], f"{width} fields cannot hold the {len(names)} named vectors")
        if not paired and width > 2 and width % 2 == 0 and all(
                np.array_equal(data[:, column], data[:, 0]) for column in range(2, width, 2)):
            _fail(path, lines[0], f"holds scale and value pairs, so {len(names)} names do not fit")

    if paired:
        scale = data[:, 0]
        for pair in range(1, width // 2):
            if not np.array_equal(data[:, 2 * pair], scale):
                row = int(np.argmax(data[:, 2 * pair] != scale))
                _fail(path, lines[row], f"scale of vector {pair + 1} differs from the first")
        values = data[:, 1::2]
    else:
        scale, values = data[:, 0], data[:, 1:]

    _check_values(path, scale, values, lines)
    _check_coverage(path, scale, stop_time, expected_rows)
    return Waveforms(path, scale, {name: values[:, index] for index, name in enumerate(names)})


# ASCII RAW

def read_raw_ascii(path, *, stop_time=None) -> Waveforms:
    """Read a real-valued raw file written with filetype=ascii."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not text (binary raw files are not read)") from None
    if text and not text.endswith("\n"):
        _fail(path, text.count("\n") + 1, "last line is cut short (no line end)")
    lines = text.split("\n")

    # HEADER
    header, index = {}, 0
    while index < len(lines) and not lines[index].startswith(("Variables:", "Binary:", "Values:")):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        _fail(path, None, "has no Variables section")
    if lines[index].startswith("Binary:"):
        _fail(path, index + 1, "is a binary raw file")
    if "complex" in header.get("Flags", ""):
        _fail(path, None, "holds complex data, which is not read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        _fail(path, None, "header lacks a readable 'No. Variables' or 'No. Points'")

    names = []
    index += 1
    for _ in range(count):
        if index >= len(lines):
            _fail(path, index, "variable list is cut short")
        fields = lines[index].split()
        if len(fields) < 3:
            _fail(path, index + 1, "unreadable variable line")
        names.append(fields[1])
        index += 1
    if index >= len(lines) or not lines[index].startswith("Values:"):
        _fail(path, index + 1, "expected 'Values:'")
    index += 1

    # VALUES
    data = np.empty((points, count))
    point_lines = []
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                _fail(path, index, f"ends inside point {point} of {points}")
            fields = lines[index].split()
            expected = 2 if variable == 0 else 1
            if len(fields) != expected:
                _fail(path, index + 1, f"{len(fields)} fields where {expected} belong")
            if variable == 0:
                if fields[0] != str(point):
                    _fail(path, index + 1, f"point number {fields[0]!r} where {point} belongs")
                point_lines.append(index + 1)
            data[point, variable] = _numbers(path, index + 1, fields[-1:])[0]
            index += 1
    if any(line.strip() for line in lines[index:]):
        extra = index + next(n for n, line in enumerate(lines[index:]) if line.strip())
        _fail(path, extra + 1, f"more data after the {points} points that the header gives")

    scale = data[:, 0]
    _check_values(path, scale, data[:, 1:], point_lines)
    _check_coverage(path, scale, stop_time, None)
    return Waveforms(path, scale, {name: data[:, variable] for variable, name in enumerate(names) if variable})
