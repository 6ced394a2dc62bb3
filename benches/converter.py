import os
import sys
import time

import numpy as np
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fagtwostepadc import cosim, ngspice  # noqa: E402
from fagtwostepadc.codes import LSB  # noqa: E402

# BENCH CONDITIONS
VCM_INPUT = 0.35
REFERENCES = {"VRT": 0.30, "VCM": 0.15, "VRB": 0.00, "VCMV": 0.35}
IBIAS = 21e-6          # pulled out of the IBIAS pin, 7 uA for each VTC
THRESHOLDS = [(j - 4) * 0.075 for j in range(1, 8)]
VTCS = ("lo", "mid", "hi")
OWN_LATCH = {"lo": 0, "mid": 8, "hi": 16}
IMPLANT = {"lo": (0, 1), "mid": (0, 0), "hi": (1, 0)}   # (CALUP, CALDN) for r = -8, 0, +8 LSB
TRIM_PINS = {"lo": "TRIM_LO", "mid": "TRIM_MID", "hi": "TRIM_HI"}
# The fine stage resolves a few ps at its latches. With reltol=2e-3 and trtol=20 the
# latch-input time differences moved by up to 13 ps between runs of the same circuit
# with other breakpoints, which flipped trim decisions; 5e-4 and 7 stay within 4 ps
# of reltol=1e-4 (doc/failures/benches.md). Benches of the coarse decisions alone
# and of average power keep the looser, three times cheaper setting. KLU gave the same
# codes and iterations as Sparse at OPTIONS and saves about 6 percent, but it stopped the
# comparator offset bench on a singular matrix at COARSE_OPTIONS.
OPTIONS = ".option method=gear reltol=5e-4 trtol=7 klu"
COARSE_OPTIONS = ".option method=gear reltol=2e-3 trtol=20"
RERUN_OPTIONS = ".option method=gear reltol=5e-4 trtol=7"
FINE_LOAD = {"top": "300f", "fire": "45f"}   # three VTC inputs and FIRE gates with wiring

# Supplies, references, bias and control pins rise from 0 V at the start of every
# transient. The operating point of the whole converter with its supplies up failed at
# ss_cold in gmin and source stepping; with every source at 0 V it is trivial, and two
# warm-up conversions clear the power-up states.
POWER_UP = 0.2e-9


@dataclass
class Setting:
    """Corner and files handed over by signoff."""

    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                       folder=Path(os.environ["SIGNOFF_DIR"]), header=Path(os.environ["SIGNOFF_HEADER"]),
                       netlist=Path(os.environ["SIGNOFF_NETLIST"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


@dataclass
class Timing:
    """Bench clock: hold from t = 0, then two warm-up conversions before sampling(0).
    At ss_cold and ss_hot the first conversion after a single warm-up was still off by
    up to 5 LSB, so the converter takes two conversions after power-up to be valid."""

    rate: float = 200e6
    edge: float = 50e-12
    # CAP is a tap in clkgen, 0.9 ns (ff_cold) to 1.6 ns (ss_cold) after the CLK rising
    # edge in the clkgen bench. Stops and windows that must follow it use this bound; reads
    # of C and F use the recorded CAP edges.
    capture_delay: float = 1.8e-9

    @property
    def period(self):
        return 1.0 / self.rate

    @property
    def first_fall(self):
        return 0.5e-9 + 3 * self.period

    def sampling(self, n):
        return self.first_fall + n * self.period

    def track(self, n):
        """CLK rising edge that ends conversion n."""
        return self.sampling(n) + self.period / 2

    def capture(self, n):
        """Latest CAP of conversion n at any corner."""
        return self.track(n) + self.capture_delay

    def clock(self, vdd):
        high = self.period / 2 - self.edge
        return [f"VCLKS CLKS 0 PULSE(0 {vdd} {0.5e-9 + self.period / 2:.4e} {self.edge:.3e} {self.edge:.3e} "
                f"{high:.4e} {self.period:.4e})", "RCLK CLKS CLK 50"]


@dataclass
class Controls:
    cal: int = 0
    calup: int = 0
    caldn: int = 0
    search: int = 0
    trims: dict = field(default_factory=lambda: {"lo": 8, "mid": 8, "hi": 8})

    def levels(self):
        values = {"CAL": self.cal, "CALUP": self.calup, "CALDN": self.caldn, "SEARCH": self.search}
        for vtc, pin in TRIM_PINS.items():
            for bit in (3, 2, 1, 0):
                values[f"{pin}{bit}"] = (self.trims[vtc] >> bit) & 1
        return values


# DECK PIECES

def core_ports():
    ports = "VDD VSS INP INM CLK VRT VCM VRB VCMV IBIAS CAL CALUP CALDN SEARCH".split()
    for name in TRIM_PINS.values():
        ports += [f"{name}{bit}" for bit in (3, 2, 1, 0)]
    return ports + ["CAP"] + [f"C{j}" for j in range(1, 8)] + [f"F{i}" for i in range(17)]


def core_instance(sliced=False):
    ports = slice_ports() if sliced else core_ports()
    lines = ["XDUT " + " ".join(ports[:14])]
    for start in range(14, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines[-1] += " adc_slice" if sliced else " adc_core"
    return lines


# TRIM SLICE
# The trim search and the VTC offset reads use only the VTCs' own latches (F0, F8 and F16).
# Their slice is adc_core with the other fourteen latches taken out and each of their inputs
# replaced by the gate charge it draws over a full swing (12 fF at tt, from a transient of
# one srlatch), so the interpolator and the VTCs carry the load of the whole converter.
LATCH_INPUT = "12f"
SLICE_LATCHES = sorted(OWN_LATCH.values())


def slice_ports():
    return [port for port in core_ports() if not port.startswith("F") or int(port[1:]) in SLICE_LATCHES]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def slice_netlist(folder):
    """Writes adc_core.spice as the slice (adc_slice, adc_fine_slice and the unchanged
    adc_front) into folder and returns its path."""
    dropped = {f"F{i}" for i in range(17)} - {f"F{i}" for i in SLICE_LATCHES}
    out, replaced = [], 0
    for line in logical_lines((ROOT / "circuit" / "adc_core.spice").read_text()):
        words = line.split()
        if words[:2] in ([".subckt", "adc_core"], [".subckt", "adc_fine"]) or words[:1] == ["XFINE"]:
            words = [word for word in words if word not in dropped]
            words = [{"adc_core": "adc_slice", "adc_fine": "adc_fine_slice"}.get(word, word) for word in words]
            line = " ".join(words)
        elif words[:1] == [".ends"] and words[1:] in (["adc_core"], ["adc_fine"]):
            line = ".ends"
        elif words and words[0].startswith("XL") and words[-1] == "srlatch" and words[5] in dropped:
            index = words[0][2:]
            out += [f"CLA{index} {words[3]} VSS {LATCH_INPUT}", f"CLB{index} {words[4]} VSS {LATCH_INPUT}"]
            replaced += 1
            continue
        out.append(line)
    if replaced != len(dropped):
        raise ngspice.SimulationError(f"the slice replaced {replaced} latches of adc_core, not {len(dropped)}")
    path = folder / "adc_slice.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def front_instance():
    """The front end alone, loaded by the fine stage's input capacitance, for benches
    that read only the coarse decisions."""
    return ["XFRONT VDD VSS INP INM CLK VRT VCM VRB VCMV CAL CALUP CALDN TOPP TOPM FIRE CAP "
            + " ".join(f"C{j}" for j in range(1, 8)) + " adc_front",
            f"CFINEP TOPP 0 {FINE_LOAD['top']}", f"CFINEM TOPM 0 {FINE_LOAD['top']}",
            f"CFIRE FIRE 0 {FINE_LOAD['fire']}", "CCAP CAP 0 5f",
            *[f"CL{pin} {pin} 0 2f" for pin in [f"C{j}" for j in range(1, 8)]]]


def front_controls(setting):
    return controls(setting, {"CAL": 0, "CALUP": 0, "CALDN": 0})


def power_up(value):
    """A source that rises from 0 over the first POWER_UP seconds."""
    return f"PWL(0 0 {POWER_UP:.1e} {value})"


def supplies(vdd):
    lines = [f"VVDD VDD 0 {power_up(vdd)}", "VVSS VSS 0 0"]
    for name, value in REFERENCES.items():
        lines += [f"V{name}S {name}S 0 {power_up(value)}", f"R{name} {name}S {name} 10"]
    return lines + [f"IIBIAS IBIAS 0 {power_up(IBIAS)}"]


def controls(setting, levels):
    """Static control pins through 1 kohm, as from the logic's outputs."""
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin}S {pin}S 0 {power_up(setting.vdd * level)}", f"R{pin} {pin}S {pin} 1k"]
    return lines


def schedule(setting, timing, pin, levels):
    """A control pin that holds levels[n] through conversion n. Each change is made 0.5 ns
    after the CLK rising edge that ends the previous conversion, as its track phase starts."""
    points = [(0.0, 0), (POWER_UP, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            change = timing.track(n - 1) + 0.5e-9
            points += [(change, levels[n - 1]), (change + 50e-12, levels[n])]
    pwl = " ".join(f"{t:.5e} {setting.vdd * level:g}" for t, level in points)
    return [f"V{pin}S {pin}S 0 PWL({pwl})", f"R{pin} {pin}S {pin} 1k"]


def trim_sources(setting, trims):
    """Trim pins from DC sources, which a search alters between the conversions of one
    transient. They stand at their level from t = 0, ahead of the supply ramp, and only
    switch gates see them."""
    lines = []
    for vtc, pin in TRIM_PINS.items():
        for bit in (3, 2, 1, 0):
            level = setting.vdd * ((trims[vtc] >> bit) & 1)
            lines += [f"V{pin}{bit}S {pin}{bit}S 0 DC {level:g}", f"R{pin}{bit} {pin}{bit}S {pin}{bit} 1k"]
    return lines


def staircase(values, timing):
    """Differential input through 50 ohm per pin. Sample n holds values[n], a number
    in volts or a parameter expression; each step is taken 0.5 ns after the previous
    sampling edge, while the C-DAC holds."""
    def level(value, sign):
        if isinstance(value, str):
            return f"{{{VCM_INPUT}{'+' if sign > 0 else '-'}({value})/2}}"
        return f"{VCM_INPUT + sign * value / 2:.6f}"

    lines = []
    for pin, sign in (("INP", 1), ("INM", -1)):
        points = [(0.0, level(values[0], sign))]
        for n in range(1, len(values)):
            start = timing.sampling(n - 1) + 0.5e-9
            points += [(start, points[-1][1]), (start + 100e-12, level(values[n], sign))]
        pwl = " ".join(f"{t:.6e} {v}" for t, v in points)
        lines += [f"V{pin}S {pin}S 0 PWL({pwl})", f"R{pin} {pin}S {pin} 50"]
    return lines


def logic_loads(sliced=False):
    """The encoder's input loads (benches/encoder_cosim.spice) where it is not in the deck."""
    latches = SLICE_LATCHES if sliced else range(17)
    return ["CLCAP CAP 0 5f"] + [f"CL{pin} {pin} 0 2f" for pin in [f"C{j}" for j in range(1, 8)] + [f"F{i}" for i in latches]]


def includes(setting, sliced=False):
    top = slice_netlist(setting.folder) if sliced else ROOT / "circuit" / "adc_core.spice"
    return [f".include {setting.header}", f".include {setting.netlist}", f".include {top}"]


def run(setting, name, text, minutes=30):
    """Write and run one deck in the bench folder; returns its log and run seconds.

    A deck at COARSE_OPTIONS that stops on a convergence failure is run once more at
    RERUN_OPTIONS, the fine setting without KLU. At the loose setting five of twenty
    mismatch samples of the front end stopped with a time step too small at the VRT
    node, and the same samples run through at the tighter one."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(text)
    start = time.time()
    try:
        log = ngspice.run(deck, timeout=minutes * 60)
    except ngspice.SimulationError:
        logged = setting.folder / f"{name}.log"
        if COARSE_OPTIONS not in text or not logged.exists() or not ngspice.convergence_failure(logged.read_text()):
            raise
        # The log keeps the solver's message; quoting it here would read as a failed run.
        print(f"# {name}: run again with {RERUN_OPTIONS}, the first run stopped early")
        deck.write_text(text.replace(COARSE_OPTIONS, RERUN_OPTIONS))
        log = ngspice.run(deck, timeout=minutes * 60)
    return log, time.time() - start


# TRIM SEARCH

def search_sources(setting, timing, count, first, vtcs=VTCS):
    """Trim sources at code 8 and the scheduled CAL, SEARCH, CALUP and CALDN of a
    transient of count conversions whose search starts at conversion first."""
    lines = trim_sources(setting, {vtc: 8 for vtc in VTCS})
    for pin, levels in search_levels(count, first, vtcs).items():
        lines += schedule(setting, timing, pin, levels)
    return lines


def search_plan(first, vtcs=VTCS):
    """Conversion index of each (bit, VTC) step of the successive approximation, which
    starts at conversion first and takes one conversion per VTC and bit."""
    return {(bit, vtc): first + (3 - bit) * len(vtcs) + slot for bit in (3, 2, 1, 0) for slot, vtc in enumerate(vtcs)}


def search_levels(count, first, vtcs=VTCS):
    """CAL, SEARCH, CALUP and CALDN for each of count conversions, with the search from
    conversion first: the input units sample VCM and each conversion implants the
    reference of its VTC (CALDN for r = -8 LSB, none for 0, CALUP for +8 LSB)."""
    levels = {pin: [0] * count for pin in ("CAL", "SEARCH", "CALUP", "CALDN")}
    for (bit, vtc), n in search_plan(first, vtcs).items():
        levels["CAL"][n] = levels["SEARCH"][n] = 1
        levels["CALUP"][n], levels["CALDN"][n] = IMPLANT[vtc]
    return levels


def search_steps(setting, timing, first, vtcs=VTCS):
    """Stops of the search in a running transient, each with the control lines that run
    there. After the conversions of a bit, each VTC's own latch is read at the rising CAP,
    where the logic captures it, and the trim sources are altered for the next bit. A
    larger code moves the crossing toward larger r, so a latch that reads 1 (residue above
    the crossing) keeps the trial bit. Every trim starts at code 8, the first trial."""
    plan = search_plan(first, vtcs)
    steps = []
    for bit in (3, 2, 1, 0):
        lines = []
        for vtc in vtcs:
            n = plan[(bit, vtc)]
            source = f"v{TRIM_PINS[vtc].lower()}{bit}s"
            lines += [f"meas tran tcap when v(CAP)={setting.vdd / 2} rise=1 from={timing.sampling(n):.4e}",
                      f"meas tran latch find v(F{OWN_LATCH[vtc]}) at=$&tcap",
                      f"echo \"# search {vtc} bit {bit} latch $&latch\"",
                      f"if latch < {setting.vdd / 2}", f"  alter {source} dc = 0", "else",
                      f"  let d{bit}_{vtc} = 1", "end"]
            if bit:
                lines.append(f"alter v{TRIM_PINS[vtc].lower()}{bit - 1}s dc = {setting.vdd}")
        last = max(plan[(bit, vtc)] for vtc in vtcs)
        steps.append((timing.capture(last) + 0.1e-9, lines))
    codes = [f"let code = 8*d3_{vtc} + 4*d2_{vtc} + 2*d1_{vtc} + d0_{vtc}" for vtc in vtcs]
    steps[-1][1].extend(line for vtc, code in zip(vtcs, codes) for line in (code, f"echo \"trim_{vtc} = $&code\""))
    start = [f"let d{bit}_{vtc} = 0" for vtc in vtcs for bit in (3, 2, 1, 0)]
    return start, steps


def stepped(stop, start, steps):
    """Control lines of one transient that stops at each step's time, runs its lines and
    resumes. ngspice ends a transient that fails to converge early and runs on with stale
    measures, so the run is voided unless it reached its stop time."""
    lines = list(start) + [f"stop when time = {time:.5e}" for time, _ in steps] + ["run"]
    for time, actions in steps:
        lines += [f"if time[length(time) - 1] < {time * 0.999:.5e}",
                  f"  echo \"error: the transient stopped before {time:.4e} s\"", "end"]
        lines += actions + ["resume"]
    return lines + ["let reached = time[length(time) - 1]", f"if reached < {stop * 0.999:.4e}",
                    "  echo \"error: the transient stopped at $&reached s\"", "end"]


def search_deck(setting, timing, vtcs=VTCS):
    count = 4 * len(vtcs)
    stop = timing.capture(count - 1) + 0.2e-9
    start, steps = search_steps(setting, timing, 0, vtcs)
    lines = [f"trim search at {setting.corner}", *includes(setting, sliced=True), *supplies(setting.vdd),
             *timing.clock(setting.vdd), *search_sources(setting, timing, count, 0, vtcs), *staircase([0.0], timing),
             *core_instance(sliced=True), *logic_loads(sliced=True),
             OPTIONS, f".tran 100p {stop:.4e}", ".save v(CAP) " + " ".join(f"v(F{OWN_LATCH[v]})" for v in vtcs),
             ".control", *stepped(stop, start, steps), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search(setting, timing, vtcs=VTCS):
    log, seconds = run(setting, "search", search_deck(setting, timing, vtcs))
    figures = ngspice.read_figures(log)
    codes = dict(zip(vtcs, (int(v) for v in ngspice.require(figures, [f"trim_{v}" for v in vtcs], "search"))))
    return codes, seconds


# CONVERSIONS

def conversion_deck(setting, timing, values, levels, title, waveform="codes.txt", encoder=True):
    """The whole converter on a staircase of inputs, one conversion each; writes the
    capture clock, C, F and (with the encoder) D as wrdata columns."""
    stop = timing.capture(len(values)) + 0.4e-9
    nodes = ["CAP"] + [f"C{j}" for j in range(1, 8)] + [f"F{i}" for i in range(17)]
    lines = [title, *includes(setting), *supplies(setting.vdd), *timing.clock(setting.vdd),
             *controls(setting, levels), *staircase(values, timing), *core_instance()]
    if encoder:
        subcircuit = cosim.write_subcircuit(setting.folder)
        lines += [f".include {subcircuit.name}", f"VRSTN RSTN 0 PWL(0 0 1n 0 1.05n {setting.vdd})",
                  "XENC RSTN CAP " + " ".join(nodes[1:]) + " D0 D1 D2 D3 D4 D5 VDD VSS encoder_cosim"]
        nodes += [f"D{b}" for b in range(6)]
    else:
        lines += logic_loads()
    saved = " ".join(f"v({node})" for node in nodes)
    lines += [OPTIONS, f".tran 100p {stop:.4e}", f".save {saved}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waveform} {saved}", "rusage totiter",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


# ENCODER ON RECORDED DECISIONS

def logic_edges(scale, values, level, edge=20e-12):
    """A clean PWL of one logic signal with its edges at the recorded crossings of
    level, the threshold of the encoder's input bridges."""
    high = values > level
    points = [(0.0, float(high[0]))]
    for index in np.flatnonzero(high[1:] != high[:-1]):
        a, b = values[index], values[index + 1]
        t = scale[index] + (level - a) / (b - a) * (scale[index + 1] - scale[index])
        t = max(t, points[-1][0] + 2 * edge)
        points += [(t - edge / 2, points[-1][1]), (t + edge / 2, float(high[index + 1]))]
    return points


def replay_deck(setting, record, stop, nodes):
    """The encoder through d_cosim on Icarus, fed by the C, F and CAP that the
    converter's transient recorded. The encoder drives nothing in the converter, so
    the two runs are kept apart: digital events in a transient of the whole
    converter made every conversion three times as costly (doc/failures/benches.md)."""
    subcircuit = cosim.write_subcircuit(setting.folder)
    lines = ["encoder on recorded decisions", f".include {subcircuit.name}", f"VVDD VDD 0 {setting.vdd}",
             "VVSS VSS 0 0", f".param vdd={setting.vdd}",
             f"VRSTN RSTN 0 PWL(0 0 1n 0 1.05n {setting.vdd})"]
    for node in nodes:
        points = logic_edges(record.scale, record[f"v({node})"], setting.vdd / 2)
        pwl = " ".join(f"{t:.6e} {setting.vdd * level:g}" for t, level in points)
        lines += [f"V{node} {node} 0 PWL({pwl})"]
    lines += ["XENC RSTN " + " ".join(nodes) + " D0 D1 D2 D3 D4 D5 VDD VSS encoder_cosim"]
    saved = " ".join(f"v(D{b})" for b in range(6))
    lines += [f".tran 10p {stop:.4e}", f".save {saved}", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", f"wrdata encoder.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"
