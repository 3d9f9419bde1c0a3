"""Jinja2 rendering of cell netlists from a checked sizes table."""

import math
import os
import tempfile
from pathlib import Path

import jinja2

from breve_sizer import sizes as sizes_module

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
# The rectifier's netlist holds the input path's subcircuit too, so a bench of one part alone
# takes PARTS, not every cell, to keep one definition of each subcircuit
PARTS = ("mos_resistor", "core_mirror", "input_path")
CELLS = PARTS + ("rectifier", "rectifier_loop")

# Bench inputs that follow the sizes, written beside the netlists
BENCH_INPUTS = ("trim_code",)

# A variant is its template rendered with the follower's loop open at MO2's gate (pin FB)
VARIANTS = {"rectifier_loop": ("rectifier", {"loop_break": True}),
            "input_path_loop": ("input_path", {"loop_break": True})}

# Kit subcircuit name of each model
KIT_NAMES = {model: f"sky130_fd_pr__{model}" for model in sizes_module.MODELS + sizes_module.CAPACITOR_MODELS}

# Finger geometry of the kit's Magic generator, which draws every device of the layouts, in um
# and under the names of its rule set. min_effl is set by the draw procedure of each 1.8 V model.
KIT_RULES = {"diff_extension": 0.29, "gate_to_diffcont": 0.145, "contact_size": 0.17, "diff_surround": 0.06}
MIN_EFFL = 0.185
GRID = 0.005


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


def _on_grid(value):
    return math.floor(value / GRID + 0.5) * GRID


def diffusion(w, l, nf, outer="drain"):
    """Drain and source areas (um2) and perimeters (um) of one device of nf fingers, each w wide.

    The values are for the whole instance, every shared strip counted once, and the perimeters
    include the gate edges, as the kit's models (perimeter mode 1) and Magic's extraction take
    them. outer names the terminal on the first strip, which holds both ends when nf is even.
    """
    if outer not in ("drain", "source"):
        raise ValueError(f"outer must be drain or source, not {outer!r}")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf must be a whole number of fingers, not {nf!r}")
    contact = KIT_RULES["contact_size"] + 2 * KIT_RULES["diff_surround"]

    # A finger narrower than its contact is drawn as a dogbone, which this geometry does not follow
    if not w >= contact - 1e-9:
        raise ValueError(f"finger width {w!r} um is under the {contact:g} um of a diffusion contact")

    # Fingers shorter than min_effl are spread apart by the generator, on the 5 nm grid
    spread = _on_grid(MIN_EFFL / 2) - l / 2 if nf > 1 and l < MIN_EFFL else 0.0
    end = max(KIT_RULES["diff_extension"], spread + KIT_RULES["gate_to_diffcont"] + contact / 2)
    inner = 2 * end - contact

    # Strips from the left, outer terminal first
    strips = [end] + [inner] * (nf - 1) + [end]
    drain, source = strips[0::2], strips[1::2]
    if outer == "source":
        drain, source = source, drain
    return {"ad": sum(drain) * w, "as": sum(source) * w,
            "pd": sum(2 * (w + length) for length in drain), "ps": sum(2 * (w + length) for length in source)}


def _junctions(device):
    values = diffusion(device["w"], device["l"], device["nf"])
    return " ".join(f"{key}={_number(value)}" for key, value in values.items())


def render_cells(sizes, cells=CELLS):
    """Return {cell: netlist text}. Nothing is written."""
    environment = _environment()
    environment.filters["um"] = _number
    environment.filters["junctions"] = _junctions
    environment.globals["kit"] = KIT_NAMES
    texts = {}
    for cell in cells:
        source, options = VARIANTS.get(cell, (cell, {}))
        template = environment.get_template(f"cells/{source}.spice.j2")
        texts[cell] = template.render(cell=cell, devices=sizes["devices"], capacitors=sizes["capacitors"],
                                      targets=sizes["targets"], trim=sizes["trim"], **options)
    return texts


def render_bench_inputs(sizes):
    """{file name: text} of the bench inputs that follow the sizes (the nominal trim code)."""
    template = _environment().get_template("benches/trim_code.param.j2")
    trim = sizes["trim"]
    levels = [trim["nominal_code"] >> bit & 1 for bit in range(trim["bits"])]
    return {"trim_code": template.render(trim=trim, levels=levels)}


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
