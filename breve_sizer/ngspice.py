"""Batch ngspice runs of the engine's own decks, one thread each, and their wrdata files."""

import io
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

# The kit's models pick a device's bin by its width per finger only in this compatibility mode, which
# the kit's own spinit and the sign-off runs set. Without it a 32-finger cascode took another bin.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TROUBLE = re.compile(r"error|warning|failed|no such|not available|too small", re.IGNORECASE)


def run(deck, name, outputs, error):
    """Run deck in a folder of its own and return {file name: text} of the files it must write.

    Any trouble line in ngspice's output, a non-zero exit or a missing file raises error.
    """
    with tempfile.TemporaryDirectory(prefix=f"{name}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise error("ngspice is not on PATH") from None
        output = result.stdout + result.stderr
        trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
        if result.returncode != 0 or trouble:
            raise error(f"ngspice failed on {name}: {trouble[0] if trouble else f'exit status {result.returncode}'}")
        texts = {}
        for output_name in outputs:
            try:
                texts[output_name] = (folder / output_name).read_text()
            except OSError:
                raise error(f"ngspice wrote no {output_name} for {name}") from None
    return texts


def read_wrdata(text, source, rows, error):
    """(column names, array) of a wrdata file written with wr_singlescale and wr_vecnames."""
    header, _, body = text.partition("\n")
    names = header.split()
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError as problem:
        raise error(f"{source}: unparsed line in the sweep ({problem})") from None
    if data.shape != (rows, len(names)):
        raise error(f"{source}: {data.shape[0]} rows of {data.shape[1]} numbers, expected {rows} of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise error(f"{source}: sweep holds nan or inf")
    return names, data
