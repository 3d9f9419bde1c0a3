"""Reading and checking the rectifier specification (spec/rectifier.yaml)."""

import math
import re

from breve_sizer import charge, files

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)(V|A|F|Hz|Ohm|m)\s*$")

# Each key with the unit its value must carry
TARGETS = {
    "vdd": "V",
    "peak_large": "V",
    "peak_small": "V",
    "load": "F",
    "bandwidth": "Hz",
    "supply_max": "A",
}
TOP_KEYS = ("kit", "targets", "trim_bits", "budgets", "design", "input")
DESIGN_KEYS = ("levels", "resistor", "core", "output", "planning")
RESISTOR_KEYS = ("model", "l", "nf")
MODEL_KEYS = ("model",)
DEVICE_KEYS = ("model", "w", "l", "nf")

# Budgets of the current-level study: quantities with their units, and plain fractions
BUDGET_QUANTITIES = {"turn_on": "A", "catch_below": "V"}
BUDGET_FRACTIONS = ("charge_loss", "mirror_fault", "gain_error", "largest_step", "window_room")

# Planning values of the parts that the input path sizes later
PLANNING_DEVICES = ("feed_source", "feed_sink", "clip_copy", "catch")
PLANNING_CURRENTS = ("ibias", "ota_tail", "catch_bias", "feed_quiescent")
PLANNING_KEYS = PLANNING_DEVICES + PLANNING_CURRENTS


# Accepted ranges of the targets, checked before any table is read. VDD is the only supply that
# the tables and the input path's fixed voltages are built for, and the charge integration works
# the diode nodes quasi-statically, which holds to about FASTEST.
VDD = 1.8
FASTEST = 50e6

# RB and the load form a pole that the engine leaves out. It must stay at OUTPUT_POLE or above with
# RB at RB_SPREAD times the largest level, its value at ss 125 C with some margin.
OUTPUT_POLE = 2e6
RB_SPREAD = 1.5

# The input path's limits and choices
INPUT_QUANTITIES = {"feed_error": "A", "ota_offset": "V", "catch_move": "V", "range_below": "V"}
INPUT_NUMBERS = ("mean_error", "clip_overdrive", "phase_margin")
INPUT_KEYS = ("feeds",) + tuple(INPUT_QUANTITIES) + INPUT_NUMBERS
FEEDS = ("conveyor",)


class SpecError(Exception):
    """A specification that can't be used. The message is one line naming the key."""


def shown(value, unit, prefix=None):
    """A value with its unit, in the largest prefix that leaves it at 1 or more unless prefix is given."""
    if prefix is None:
        prefix = next((name for name, scale in sorted(PREFIXES.items(), key=lambda item: -item[1]) if value >= scale),
                      "f")
    return f"{value / PREFIXES[prefix]:.4g} {prefix}{unit}"


def quantity(text, unit, key):
    """Value in base units of a text such as '10 kOhm' or '0.5 pF', which must carry unit."""
    if isinstance(text, bool) or not isinstance(text, str):
        raise SpecError(f"{key}: expected a value with its unit ({unit}), got {text!r}")
    found = QUANTITY.match(text)
    if not found:
        raise SpecError(f"{key}: expected a number and a unit ({unit}), got {text!r}")
    number, prefix, given = found.groups()
    if given != unit:
        raise SpecError(f"{key}: {text!r} is in {given}, expected {unit}")
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value) or value <= 0:
        raise SpecError(f"{key}: must be positive, got {text!r}")
    return value


def _keys(entry, allowed, where):
    if not isinstance(entry, dict):
        raise SpecError(f"{where}: expected a table of {', '.join(allowed)}")
    for key in allowed:
        if key not in entry:
            raise SpecError(f"{where}.{key}: missing" if where else f"{key}: missing")
    for key in entry:
        if key not in allowed:
            raise SpecError(f"{where}.{key}: unknown key" if where else f"{key}: unknown key")


def _count(value, key, low=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise SpecError(f"{key}: expected a whole number of at least {low}, got {value!r}")
    return value


def _model(value, key):
    if not isinstance(value, str) or not value:
        raise SpecError(f"{key}: expected a kit device name, got {value!r}")
    return value


def _length_um(text, key):
    return quantity(text, "m", key) * 1e6


def _fraction(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{key}: expected a plain number above zero, got {value!r}")
    return float(value)


def _levels(values, key):
    if not isinstance(values, list) or not values:
        raise SpecError(f"{key}: expected a list of resistances such as '10 kOhm'")
    levels = [quantity(value, "Ohm", f"{key}[{index}]") for index, value in enumerate(values)]
    if len(set(levels)) != len(levels):
        raise SpecError(f"{key}: a level is listed twice")
    return levels


def _planning_device(entry, key):
    _keys(entry, DEVICE_KEYS, key)
    return {"model": _model(entry["model"], f"{key}.model"), "w": _length_um(entry["w"], f"{key}.w"),
            "l": _length_um(entry["l"], f"{key}.l"), "nf": _count(entry["nf"], f"{key}.nf")}


def _feeds(values, key):
    if not isinstance(values, list) or not values:
        raise SpecError(f"{key}: expected a list of feeds to compare ({', '.join(FEEDS)})")
    for index, value in enumerate(values):
        if value not in FEEDS:
            raise SpecError(f"{key}[{index}]: unknown feed {value!r} (known: {', '.join(FEEDS)})")
    if len(set(values)) != len(values):
        raise SpecError(f"{key}: a feed is listed twice")
    return list(values)


def largest_load(levels):
    """The largest load that keeps RB's pole at OUTPUT_POLE with RB at RB_SPREAD times the largest level."""
    return 1 / (2 * math.pi * OUTPUT_POLE * RB_SPREAD * max(levels))


def _outside(key, value, accepted, reason):
    return SpecError(f"targets.{key}: {value} is outside the accepted range ({accepted}), because {reason}")


def _ranges(targets, levels):
    """Refuse a target that the engine does not model, with one line naming it and its accepted range."""
    vdd = targets["vdd"]
    if not math.isclose(vdd, VDD, rel_tol=1e-9):
        raise _outside("vdd", shown(vdd, "V"), f"{VDD:g} V only",
                       f"the tables and the input path are built for the kit's {VDD:g} V devices")

    # VDT = VDD/2 - VT is under VDD/2 for every device, so this peak is past equation (2) at every corner
    peak, half = targets["peak_large"], vdd / 2
    if peak >= half:
        raise SpecError(f"targets.peak_large: {shown(peak, 'V', 'm')} is past equation (2) at every corner, because"
                        f" VDT = VDD/2 - VT is under {shown(half, 'V', 'm')} (accepted range: above"
                        f" targets.peak_small and under {shown(half, 'V', 'm')})")

    load, limit = targets["load"], largest_load(levels)
    if load > limit:
        raise _outside("load", shown(load, "F"), f"up to {shown(limit, 'F')} with levels up to"
                       f" {shown(max(levels), 'Ohm')}", f"the pole of RB and the load, which the engine leaves out,"
                       f" must stay at {shown(OUTPUT_POLE, 'Hz')} or above")

    bandwidth = targets["bandwidth"]
    accepted = f"above {shown(charge.REFERENCE, 'Hz')}, up to {shown(FASTEST, 'Hz')}"
    if bandwidth <= charge.REFERENCE:
        raise _outside("bandwidth", shown(bandwidth, "Hz"), accepted,
                       f"the charge loss is measured against the mean at the bench's {shown(charge.REFERENCE, 'Hz')}")
    if bandwidth > FASTEST:
        raise _outside("bandwidth", shown(bandwidth, "Hz"), accepted,
                       "the charge integration treats the diode nodes as quasi-static")


def check(data):
    """Return the specification in base units (lengths in um), or raise SpecError."""
    if not isinstance(data, dict):
        raise SpecError("top level: expected a table with kit, targets, trim_bits, budgets, design and input")
    _keys(data, TOP_KEYS, "")
    kit = data["kit"]
    if not isinstance(kit, str) or not kit:
        raise SpecError(f"kit: expected a kit name, got {kit!r}")

    _keys(data["targets"], tuple(TARGETS), "targets")
    targets = {key: quantity(data["targets"][key], unit, f"targets.{key}") for key, unit in TARGETS.items()}
    if targets["peak_small"] >= targets["peak_large"]:
        raise SpecError("targets.peak_small: must be below targets.peak_large")

    budgets = data["budgets"]
    _keys(budgets, tuple(BUDGET_QUANTITIES) + BUDGET_FRACTIONS, "budgets")
    checked_budgets = {key: quantity(budgets[key], unit, f"budgets.{key}") for key, unit in BUDGET_QUANTITIES.items()}
    checked_budgets.update({key: _fraction(budgets[key], f"budgets.{key}") for key in BUDGET_FRACTIONS})
    if checked_budgets["gain_error"] >= checked_budgets["mirror_fault"]:
        raise SpecError("budgets.gain_error: must be below budgets.mirror_fault, or the fault can't fail the row")

    design = data["design"]
    _keys(design, DESIGN_KEYS, "design")
    resistor = design["resistor"]
    _keys(resistor, RESISTOR_KEYS, "design.resistor")
    for name in ("core", "output"):
        _keys(design[name], MODEL_KEYS, f"design.{name}")
    planning = design["planning"]
    _keys(planning, PLANNING_KEYS, "design.planning")
    inputs = data["input"]
    _keys(inputs, INPUT_KEYS, "input")
    levels = _levels(design["levels"], "design.levels")
    _ranges(targets, levels)

    return {
        "kit": kit,
        "targets": targets,
        "trim_bits": _count(data["trim_bits"], "trim_bits"),
        "budgets": checked_budgets,
        "design": {
            "levels": levels,
            "resistor": {
                "model": _model(resistor["model"], "design.resistor.model"),
                "l": _length_um(resistor["l"], "design.resistor.l"),
                "nf": _count(resistor["nf"], "design.resistor.nf"),
            },
            "core": {"model": _model(design["core"]["model"], "design.core.model")},
            "output": {"model": _model(design["output"]["model"], "design.output.model")},
            "planning": {
                **{name: _planning_device(planning[name], f"design.planning.{name}") for name in PLANNING_DEVICES},
                **{name: quantity(planning[name], "A", f"design.planning.{name}") for name in PLANNING_CURRENTS},
            },
        },
        "input": {
            "feeds": _feeds(inputs["feeds"], "input.feeds"),
            **{key: quantity(inputs[key], unit, f"input.{key}") for key, unit in INPUT_QUANTITIES.items()},
            **{key: _fraction(inputs[key], f"input.{key}") for key in INPUT_NUMBERS},
        },
    }


def load(path):
    return check(files.read_yaml(path, SpecError, "YAML"))
