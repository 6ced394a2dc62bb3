import re
import subprocess
import sys
from pathlib import Path

from fagtwostepadc import cosim

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


def test_icarus_testbench():
    run = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "sim"], capture_output=True, text=True)
    found = figures(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert found["checked"] > 900


def build_model():
    build = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "cosim"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr


def test_subcircuit_names_the_model_through_a_link(tmp_path):
    build_model()
    text = cosim.write_subcircuit(tmp_path).read_text()
    assert 'sim_args=["./encoder.vvp"]' in text
    assert "$ROOT" not in text
    assert (tmp_path / "encoder.vvp").resolve() == cosim.MODEL.resolve()


def test_codes_through_d_cosim_in_ngspice():
    build_model()
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "encoder_cosim_check.py")],
                         capture_output=True, text=True, timeout=300)
    found = figures(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert found["codes_checked"] == 10
    assert found["code_errors"] == 0
    assert found["undecided_bits"] == 0
