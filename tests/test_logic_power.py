import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_power.py"

spec = importlib.util.spec_from_file_location("logic_power", SCRIPT)
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)

LIBERTY = """library (small) {
  cell (flop) {
    pin (CLK) {
      internal_power () {
        when : "D";
        rise_power (scalar) { values ("1"); }
      }
      internal_power () {
        when : "!D";
        rise_power (scalar) { values ("2"); }
      }
      internal_power () {
        rise_power (scalar) { values ("3"); }
      }
    }
    pin (Q) {
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ("4"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("5"); }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) { values ("6"); }
      }
    }
  }
  cell (inverter) {
    pin (A) {
      internal_power () {
        rise_power (scalar) { values ("7"); }
      }
    }
  }
}
"""


def values(text):
    return [int(value) for value in re.findall(r'values \("(\d)"\)', text)]


def test_only_defaults_beside_when_groups_are_dropped(tmp_path):
    source, destination = tmp_path / "small.lib", tmp_path / "fixed.lib"
    source.write_text(LIBERTY)
    assert logic_power.state_dependent_liberty(source, destination) == 2
    assert values(destination.read_text()) == [1, 2, 4, 6, 7]


def test_tool_failures_raise(tmp_path):
    with pytest.raises(logic_power.ToolError, match="false failed with 1"):
        logic_power.run(["false"], tmp_path / "false.log", tmp_path)
    with pytest.raises(logic_power.ToolError, match="no_such_tool cannot be started"):
        logic_power.run(["no_such_tool"], tmp_path / "missing.log", tmp_path)
    with pytest.raises(logic_power.ToolError, match="cannot read the total power from sta.log"):
        logic_power.parse(r"^Total\s+(\S+)", "Total\n", "the total power", "sta.log")


def test_estimate_runs(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = ([\d.]+)$", run.stdout, re.MULTILINE))
    assert figures["gate_level_errors"] == "0"
    assert int(figures["logic_flops"]) == 30
    assert 0.05 < float(figures["logic_power_mw"]) < float(figures["logic_power_stock_liberty_mw"])
