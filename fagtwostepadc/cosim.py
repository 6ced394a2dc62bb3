from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = ROOT / "benches" / "encoder_cosim.spice"
MODEL = ROOT / "build" / "cosim" / "encoder.vvp"
SOURCES = (ROOT / "rtl" / "encoder.sv", ROOT / "rtl" / "encoder_cosim.sv")

# The same token that signoff fills in plain decks and their includes.
_ROOT_TOKEN = re.compile(r"\$ROOT\b|\$\{ROOT\}")


class CosimError(RuntimeError):
    """The compiled encoder model is missing or stale."""


def fill_root(text, root=ROOT):
    return _ROOT_TOKEN.sub(lambda _: str(root), text)


def check_model(model=MODEL, sources=SOURCES):
    """Refuse a model that is missing or older than its sources.

    Without its model, d_cosim prints an error and runs on with frozen
    outputs, or hangs.
    """
    model = Path(model)
    if not model.exists():
        raise CosimError(f"{model} is missing (make -C rtl cosim builds it)")
    stale = [source.name for source in sources if source.stat().st_mtime > model.stat().st_mtime]
    if stale:
        raise CosimError(f"{model} is older than {', '.join(stale)} (make -C rtl cosim rebuilds it)")
    return model


def write_subcircuit(folder):
    """Write encoder_cosim.spice and a link to the model into folder, for a deck there to include.

    ngspice lowercases string parameters, so the subcircuit names the model
    through the link by a relative path, and ngspice must run in folder.
    """
    folder = Path(folder)
    link = folder / MODEL.name
    link.unlink(missing_ok=True)
    link.symlink_to(check_model())
    destination = folder / SUBCIRCUIT.name
    text = fill_root(SUBCIRCUIT.read_text()).replace(str(MODEL), f"./{MODEL.name}")
    destination.write_text(text)
    return destination
