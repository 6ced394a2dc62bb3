from __future__ import annotations

import os
import re
import signal
import subprocess
from pathlib import Path

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Log lines that void a run even when ngspice exits with 0. A d_cosim model
# that cannot load its vvp file leaves its outputs frozen and runs on.
_FATAL = (
    re.compile(r"Unable to open input file"),
    re.compile(r"^\s*error(:| on line)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or cannot be trusted."""


def convergence_failure(message):
    """True for a run that stopped because a transient did not converge."""
    return bool(re.search(r"timestep too small|the transient stopped at", message, re.IGNORECASE))


def run(deck, timeout=600.0):
    """Run a deck in batch mode in its own folder and return the log.

    The process group is killed on timeout, because a d_cosim run can hang
    inside Icarus instead of exiting.
    """
    deck = Path(deck)
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise SimulationError(f"{deck}: ngspice did not finish within {timeout:g} s") from None
    (deck.parent / (deck.stem + ".log")).write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}")
    for line in log.split("\n"):
        if any(pattern.search(line) for pattern in _FATAL):
            raise SimulationError(f"{deck}: {line.strip()}")
    return log


def read_figures(text):
    """Every `name = number` line of a log, as printed by meas, print and echo."""
    figures = {}
    for line in text.split("\n"):
        match = _FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def require(figures, names, source="the log"):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source} lacks {', '.join(missing)}")
    return [figures[name] for name in names]
