#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "encoder.sv"
BENCH = ROOT / "scripts" / "logic_power_tb.sv"
LIBERTY_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"
PERIOD_NS = 5.0
INPUT_SLEW_NS = 0.05
OUTPUT_LOAD_PF = 0.005


class ToolError(RuntimeError):
    pass


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"{command[0]} cannot be started: {error.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().split("\n")[-15:])
        raise ToolError(f"{command[0]} failed with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def parse(pattern, text, what, source):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise ToolError(f"cannot read {what} from {source}")
    return match


def kit_liberty():
    if "PDK_ROOT" not in os.environ:
        raise ToolError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY_NAME
    if not path.exists():
        raise ToolError(f"{path} is missing")
    return path


# LIBERTY WITHOUT DOUBLE-COUNTED INTERNAL POWER

def _block_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ToolError("unbalanced braces in the Liberty file")


def state_dependent_liberty(source, destination):
    """Copy the Liberty without the default internal_power group of any pin that also has `when` groups.

    OpenSTA adds the default group to the state-dependent ones instead of
    using it only for states that no `when` covers. With the kit's Liberty
    this doubles the clock-pin energy of every flop. Returns the groups dropped.
    """
    text = source.read_text()
    pieces, position, dropped = [], 0, 0
    for pin in re.finditer(r"\bpin\s*\([^)]*\)\s*\{", text):
        if pin.start() < position:
            continue
        end = _block_end(text, pin.start())
        body = text[pin.start():end]
        groups = []
        for group in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", body):
            group_end = _block_end(body, group.start())
            content = body[group.start():group_end]
            related = re.search(r'related_pin\s*:\s*"([^"]*)"', content)
            groups.append((group.start(), group_end, related and related[1], "when" in content))
        conditioned = {related for _, _, related, when in groups if when}
        for start, stop, related, when in reversed(groups):
            if not when and related in conditioned:
                body = body[:start] + body[stop:]
                dropped += 1
        pieces += [text[position:pin.start()], body]
        position = end
    pieces.append(text[position:])
    destination.write_text("".join(pieces))
    return dropped


# SYNTHESIS

def synthesise(folder, liberty):
    netlist = folder / "encoder_synth.v"
    script = "; ".join([
        f"read_slang {RTL} --top encoder",
        "synth -top encoder",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"tee -q -o {folder / 'stat.json'} stat -json -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    run(["yosys", "-q", "-p", script], folder / "yosys.log", folder)
    try:
        stat = json.loads((folder / "stat.json").read_text())
        module = stat["modules"]["\\encoder"]
        cells = int(module["num_cells"])
        by_type = module["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise ToolError(f"cannot read the cell count from {folder / 'stat.json'}: {error}") from None
    flops = sum(count for name, count in by_type.items() if re.match(r"sg13g2_s?dfr", name))
    return netlist, cells, flops


def cell_models(folder, liberty):
    # The kit's Verilog cell models use specify constructs that Icarus rejects,
    # so the simulation models are built from the Liberty functions instead.
    models = folder / "cells.v"
    run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {liberty}; write_verilog -noattr {models}"],
        folder / "cells.log", folder)
    return models


# ACTIVITY

def simulate(folder, netlist, models):
    program = folder / "activity.vvp"
    vcd = folder / "activity.vcd"
    run(["iverilog", "-g2012", "-s", "logic_power_tb", "-o", str(program), str(BENCH), str(netlist), str(models)],
        folder / "iverilog.log", folder)
    output = run(["vvp", "-n", str(program), f"+vcd={vcd}"], folder / "vvp.log", folder)
    errors = int(parse(r"^gate_level_errors = (\d+)$", output, "gate_level_errors", folder / "vvp.log")[1])
    return vcd, errors


# POWER

def report_power(folder, name, liberty, netlist, vcd):
    script = folder / f"{name}.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design encoder",
        f"create_clock -name cap -period {PERIOD_NS} [get_ports cap]",
        f"set_input_transition {INPUT_SLEW_NS} [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        f"read_vcd -scope logic_power_tb/dut {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
        "",
    ]))
    log = folder / f"{name}.log"
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, folder)
    unannotated = int(parse(r"^unannotated\s+(\d+)", output, "the activity annotation", log)[1])
    if unannotated:
        raise ToolError(f"{unannotated} pins have no activity from the VCD (log {log})")
    total = parse(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", output, "the total power", log)
    try:
        return float(total[4])
    except ValueError:
        raise ToolError(f"total power {total[4]!r} in {log} is not a number") from None


def main():
    parser = argparse.ArgumentParser(description="Estimate the encoder's power from synthesis and OpenSTA.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "logic_power")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    liberty = kit_liberty()
    corrected = args.folder / LIBERTY_NAME.replace(".lib", "_state_dependent.lib")
    dropped = state_dependent_liberty(liberty, corrected)
    netlist, cells, flops = synthesise(args.folder, liberty)
    models = cell_models(args.folder, liberty)
    vcd, errors = simulate(args.folder, netlist, models)
    power = report_power(args.folder, "power", corrected, netlist, vcd)
    stock = report_power(args.folder, "power_stock", liberty, netlist, vcd)

    print(f"logic_cells = {cells}")
    print(f"logic_flops = {flops}")
    print(f"gate_level_errors = {errors}")
    print(f"logic_power_mw = {power * 1e3:.4f}")
    print(f"logic_power_stock_liberty_mw = {stock * 1e3:.4f}")
    print(f"seconds = {time.monotonic() - start:.1f}")
    print(f"note: estimate of the encoder alone, without wiring, clock tree or the CAP net, "
          f"from the {LIBERTY_NAME} Liberty at {1e3 / PERIOD_NS:.0f} MHz")
    print("note: activity from a zero-delay gate-level Icarus run of 1024 conversions of a 97 MHz "
          "full-scale sine, with C and F low between captures, so glitches are not counted")
    print(f"note: logic_power_mw drops {dropped} default internal_power groups that OpenSTA would add "
          "to the state-dependent ones, and logic_power_stock_liberty_mw keeps them")
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ToolError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        sys.exit(2)
