import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import converter  # noqa: E402
from fagtwostepadc import ngspice  # noqa: E402


def subcircuit_ports(text, name):
    for line in converter.logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name}")


def test_slice_keeps_the_own_latches(tmp_path):
    text = converter.slice_netlist(tmp_path).read_text()
    latches = [line.split()[0] for line in text.splitlines() if line.endswith(" srlatch")]
    assert latches == ["XL0", "XL8", "XL16"]
    loads = [line for line in text.splitlines() if line.startswith(("CLA", "CLB"))]
    assert len(loads) == 28
    assert all(line.endswith(converter.LATCH_INPUT) for line in loads)


def test_slice_ports_follow_the_instance(tmp_path):
    text = converter.slice_netlist(tmp_path).read_text()
    assert subcircuit_ports(text, "adc_slice") == converter.slice_ports()
    assert subcircuit_ports(text, "adc_front") == subcircuit_ports(
        (converter.ROOT / "circuit" / "adc_core.spice").read_text(), "adc_front")
    instance = " ".join(converter.core_instance(sliced=True)).replace("+ ", "").split()
    assert instance[1:-1] == converter.slice_ports()
    assert instance[-1] == "adc_slice"


def test_a_latch_the_slice_cannot_find_stops_it(tmp_path, monkeypatch):
    core = (converter.ROOT / "circuit" / "adc_core.spice").read_text()
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "adc_core.spice").write_text(core.replace("XL5 VDD VSS A5 B5 F5 srlatch\n", ""))
    monkeypatch.setattr(converter, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        converter.slice_netlist(tmp_path)
