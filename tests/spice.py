"""Runs a bench deck in ngspice at one corner, apart from signoff, and reads the figures it prints."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# Same options as the runs of signoff sim, with one ngspice thread
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE_START = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")

# A failed measure reports on stdout only, its knock-on errors on stderr
TROUBLE = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"is not available or has zero length"),
    re.compile(r"no such (vector|variable)"),
    re.compile(r"\btimestep too small\b"),
)


class SpiceError(Exception):
    """ngspice failed, or printed something that is not a figure we can read."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = Path(root) / MODELS
    if not models.is_file():
        raise SpiceError(f"no model library at {models}")
    return Path(root)


def run_in(folder, deck, name="deck"):
    """Run one deck in batch mode in folder, which keeps the files it writes; return stdout and stderr together."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}\n{_tail(output)}")
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in TROUBLE):
            raise SpiceError(f"{name}: ngspice reported: {line.strip()}\n{_tail(output)}")
    return output


def simulate(deck, name="deck"):
    """Run one deck in batch mode in a folder of its own; return stdout and stderr together."""
    with tempfile.TemporaryDirectory(prefix=f"spice_{name}_") as folder:
        return run_in(folder, deck, name)


def read_figures(output):
    """Return (temperature, name, value) for every 'name = number' line, in order."""
    figures = []
    temperature = None
    for line in output.splitlines():
        found = TEMPERATURE.search(line)
        if found:
            temperature = float(found.group(1))
            continue
        if not FIGURE_START.match(line):
            continue
        found = FIGURE.match(line)
        if not found:
            raise SpiceError(f"can't read figure line: {line.strip()}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"can't read figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is {text}")
        figures.append((temperature, name, value))
    return figures


def _tail(output, lines=15):
    return "\n".join(output.splitlines()[-lines:])


def bench_deck(deck, cells=(), corner="tt", temp=27, vdd=1.8, params=None, includes=None):
    """Deck text as signoff would run it: models, cells, supply and temperature after the title line."""
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    for original, replacement in (includes or {}).items():
        original = str(ROOT / original)
        if original not in text:
            raise SpiceError(f"{deck} does not include {original}")
        text = text.replace(original, str(Path(replacement).resolve()))

    title, _, body = text.partition("\n")
    header = [
        f".lib {pdk_root() / MODELS} {corner}",
        *(f".include {Path(cell).resolve()}" for cell in cells),
        f".param vdd={vdd}",
        f".temp {temp}",
    ]
    header += [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join([title, *header, body])


def collect(output, expect=(), source="deck"):
    """Return {name: value} from a run's output; every name in expect must be there."""
    values = {}
    for _, name, value in read_figures(output):
        if name in values and values[name] != value:
            raise SpiceError(f"{source}: {name} printed twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in expect if name not in values]
    if missing:
        raise SpiceError(f"{source}: no figure {', '.join(missing)}")
    return values


def run_bench(deck, cells=(), expect=(), **options):
    """Run a bench once at one corner and return its figures."""
    deck = Path(deck)
    output = simulate(bench_deck(deck, cells, **options), name=deck.stem)
    return collect(output, expect, source=deck.name)
