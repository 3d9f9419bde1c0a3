"""Jinja2 rendering of cell netlists from a checked sizes table."""

import os
import tempfile
from pathlib import Path

import jinja2

from breve_sizer import sizes as sizes_module

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
CELLS = ("mos_resistor", "core_mirror", "input_path")

# Kit subcircuit name of each model
KIT_NAMES = {model: f"sky130_fd_pr__{model}" for model in sizes_module.MODELS + sizes_module.CAPACITOR_MODELS}


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def _number(value):
    """Print a size without float noise (1.42, not 1.4199999999999999)."""
    return f"{value:.6g}"


def render_cells(sizes, cells=CELLS):
    """Return {cell: netlist text}; nothing is written."""
    environment = _environment()
    environment.filters["um"] = _number
    environment.globals["kit"] = KIT_NAMES
    texts = {}
    for cell in cells:
        template = environment.get_template(f"cells/{cell}.spice.j2")
        texts[cell] = template.render(cell=cell, devices=sizes["devices"], capacitors=sizes["capacitors"],
                                      targets=sizes["targets"])
    return texts


def write_all(texts, folder, suffix=".spice"):
    """Write every text, or none if one write fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in texts.items():
            handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{name}.", suffix=".tmp")
            staged.append((temporary, folder / f"{name}{suffix}"))
            os.chmod(temporary, 0o644)
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)
