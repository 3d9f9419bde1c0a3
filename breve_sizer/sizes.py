"""Reading and checking a sizes file before anything is drawn from it."""

import math

from breve_sizer import files

MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")

# Smallest drawn width and length per model, in um
MINIMUM_W = {"nfet_01v8": 0.42, "pfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42}
MINIMUM_L = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}

# Magic's kit generator centres each finger on the 5 nm grid, so a finger width must be a
# whole number of 10 nm or the drawn device comes out wider than the schematic's
WIDTH_GRID = 0.01
LENGTH_GRID = 0.005

# The kit's Magic generator redraws a finger wider than 28 um at 29 um when its length is
# also over 28 um, and then loops without end, so such a device is refused before Magic runs
KIT_LIMIT = 28.0

CORE_DEVICES = ("MA1", "MA2", "MB1", "MB2", "MR1", "MR2", "M19", "M20", "M21", "M22", "M23", "M24")

# The input path, a class-AB current conveyor: bias, OTA, drive and its control, cascode lines,
# feeds, catches and clip control
FEEDS = ("conveyor",)
INPUT_NMOS = ("MBI1", "MBI2", "MBI5", "MBI6", "MBI8", "MO1", "MO2", "MO3", "MO8", "MO9", "MO8C", "MO9C", "MO11",
              "MC1", "MC3", "MC3C", "MC4", "MCN", "M2", "M2C", "M6N", "M6NC", "M7N", "M7NC", "M10", "M10C", "M11",
              "M11C", "MK1", "MK2", "MKA1", "MKA2", "MCL1", "MCL2", "MCL3", "MCL4")
INPUT_PMOS = ("MBI3", "MBI4", "MBI7", "MBI9", "MO4", "MO5", "MO6", "MO7", "MO4C", "MO5C", "MO6C", "MO7C", "MO10",
              "MC2", "MC5", "MC5C", "MC6", "MCP", "M3", "M3C", "M6P", "M6PC", "M7P", "M7PC", "M8", "M8C", "M9", "M9C",
              "MKL1", "MKL2")
INPUT_DEVICES = INPUT_NMOS + INPUT_PMOS
DEVICES = CORE_DEVICES + INPUT_DEVICES

# Devices drawn as one another: the OTA's pair and mirrors, every copy of the drive with its
# cascode, the feed mirrors, the two catches and the clip control of both halves
INPUT_TWINS = (("MO2", "MO1"), ("MO5", "MO4"), ("MO6", "MO4"), ("MO7", "MO4"), ("MO5C", "MO4C"), ("MO6C", "MO4C"),
               ("MO7C", "MO4C"), ("MO9", "MO8"), ("MO9C", "MO8C"), ("M6N", "M2"), ("M7N", "M2"), ("M6NC", "M2C"),
               ("M7NC", "M2C"), ("M6P", "M3"), ("M7P", "M3"), ("M6PC", "M3C"), ("M7PC", "M3C"), ("M9", "M8"),
               ("M9C", "M8C"), ("M11", "M10"), ("M11C", "M10C"), ("MK2", "MK1"), ("MKA2", "MKA1"), ("MKL2", "MKL1"),
               ("MCL2", "MCL1"), ("MCL3", "MCL1"), ("MCL4", "MCL1"))
TOP_KEYS = ("targets", "feed", "devices", "capacitors", "trim")

# The loop's compensation: a MIM capacitor from A to X (CM1) and its twin from A to Y (CM2)
CAPACITORS = ("CM1", "CM2")
CAPACITOR_MODELS = ("cap_mim_m3_1",)
CAPACITOR_KEYS = ("model", "w", "l")
MIM_MINIMUM = 2.0
ARTICLES = {"nfet": "an", "pfet": "a"}
TARGETS = ("ra_kohm", "vdd")
DEVICE_KEYS = ("model", "w", "l", "nf", "units")
TRIM_KEYS = ("bits", "nominal_code", "fingers", "cascode", "bias")
UNIT_KEYS = ("model", "w", "l")

# Every MOS resistor pair is drawn by the mos_resistor generator
PAIRS = (("MA1", "MA2"), ("MB1", "MB2"), ("MR1", "MR2"))


class SizesError(Exception):
    """A sizes file that can't be used. The message is one line naming the key."""


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{key}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise SizesError(f"{key}: expected a finite number, got {value!r}")
    return float(value)


def _count(value, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizesError(f"{key}: expected a whole number, got {value!r}")
    if value < 1:
        raise SizesError(f"{key}: must be at least 1, got {value}")
    return value


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _device(name, entry):
    _table_of(entry, DEVICE_KEYS, f"devices.{name}")

    model = entry["model"]
    if model not in MODELS:
        raise SizesError(f"devices.{name}.model: unknown device {model!r} (known: {', '.join(MODELS)})")

    w = _number(entry["w"], f"devices.{name}.w")
    l = _number(entry["l"], f"devices.{name}.l")
    if w <= 0:
        raise SizesError(f"devices.{name}.w: width must be positive, got {w:g}")
    if l <= 0:
        raise SizesError(f"devices.{name}.l: length must be positive, got {l:g}")
    if w < MINIMUM_W[model]:
        raise SizesError(f"devices.{name}.w: {w:g} um is below the {model} minimum of {MINIMUM_W[model]:g} um")
    if l < MINIMUM_L[model]:
        raise SizesError(f"devices.{name}.l: {l:g} um is below the {model} minimum of {MINIMUM_L[model]:g} um")

    if not _on_grid(w, WIDTH_GRID):
        raise SizesError(f"devices.{name}.w: {w:g} um is off the {WIDTH_GRID:g} um finger-width grid")
    if not _on_grid(l, LENGTH_GRID):
        raise SizesError(f"devices.{name}.l: {l:g} um is off the {LENGTH_GRID:g} um length grid")
    if w > KIT_LIMIT and l > KIT_LIMIT:
        raise SizesError(f"devices.{name}: W/L {w:g}/{l:g} um, the kit generator can't draw a finger"
                         f" with both over {KIT_LIMIT:g} um")

    return {
        "model": model,
        "w": w,
        "l": l,
        "nf": _count(entry["nf"], f"devices.{name}.nf"),
        "units": _count(entry["units"], f"devices.{name}.units"),
    }


def _must_match(devices, name, twin, why):
    for key in DEVICE_KEYS:
        if devices[name][key] != devices[twin][key]:
            raise SizesError(f"devices.{name}.{key}: {why} ({devices[name][key]!r} against {devices[twin][key]!r})")


def _cell_rules(devices):
    """What the Magic generators refuse, so that make stops before anything is drawn."""
    for pair in PAIRS:
        for name in pair:
            model = devices[name]["model"]
            if model != "nfet_01v8":
                raise SizesError(f"devices.{name}.model: mos_resistor is drawn with nfet_01v8 only, not {model}")

    diode = devices["M19"]
    if not diode["model"].startswith("nfet"):
        raise SizesError(f"devices.M19.model: core_mirror is drawn in a p+ ring on VSS, so it needs an"
                         f" nfet, not {diode['model']}")
    _must_match(devices, "M20", "M19", "core_mirror is common centroid, so M20 must match M19")
    units = diode["units"]
    if units % 2:
        raise SizesError(f"devices.M19.units: core_mirror needs an even number of units, got {units}")

    # The negative core is the positive one again
    for name, twin in (("M21", "M19"), ("M22", "M20")):
        _must_match(devices, name, twin, f"the negative core must match the positive one, so {name} must match {twin}")

    if not devices["M23"]["model"].startswith("pfet"):
        raise SizesError(f"devices.M23.model: the output mirror sources from VDD, so it needs a pfet,"
                         f" not {devices['M23']['model']}")
    _must_match(devices, "M24", "M23", "the output mirror is 1:1, so M24 must match M23")

    for names, kind in ((INPUT_NMOS, "nfet"), (INPUT_PMOS, "pfet")):
        for name in names:
            if not devices[name]["model"].startswith(kind):
                raise SizesError(f"devices.{name}.model: the input path draws {name} as {ARTICLES[kind]} {kind},"
                                 f" not {devices[name]['model']}")
    for name, twin in INPUT_TWINS:
        _must_match(devices, name, twin, f"the input path draws {name} as {twin}")


def _capacitors(entry):
    if not isinstance(entry, dict):
        raise SizesError("capacitors: expected a table")
    for name in entry:
        if name not in CAPACITORS:
            raise SizesError(f"capacitors.{name}: unknown capacitor name (known: {', '.join(CAPACITORS)})")
    clean = {}
    for name in CAPACITORS:
        if name not in entry:
            raise SizesError(f"capacitors.{name}: missing")
        part = entry[name]
        _table_of(part, CAPACITOR_KEYS, f"capacitors.{name}")
        if part["model"] not in CAPACITOR_MODELS:
            raise SizesError(f"capacitors.{name}.model: unknown capacitor {part['model']!r}"
                             f" (known: {', '.join(CAPACITOR_MODELS)})")
        sides = {}
        for key in ("w", "l"):
            value = _number(part[key], f"capacitors.{name}.{key}")
            if value < MIM_MINIMUM:
                raise SizesError(f"capacitors.{name}.{key}: {value:g} um is below the {MIM_MINIMUM:g} um we draw")
            if not _on_grid(value, WIDTH_GRID):
                raise SizesError(f"capacitors.{name}.{key}: {value:g} um is off the {WIDTH_GRID:g} um grid")
            sides[key] = value
        clean[name] = {"model": part["model"], **sides}
    for key in CAPACITOR_KEYS:
        if clean["CM2"][key] != clean["CM1"][key]:
            raise SizesError(f"capacitors.CM2.{key}: the input path draws CM2 as CM1"
                             f" ({clean['CM2'][key]!r} against {clean['CM1'][key]!r})")
    return clean


def _table_of(entry, keys, where):
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: expected a table of {', '.join(keys)}")
    for key in keys:
        if key not in entry:
            raise SizesError(f"{where}.{key}: missing")
    for key in entry:
        if key not in keys:
            raise SizesError(f"{where}.{key}: unknown key")


def _trim_device(entry, where):
    _table_of(entry, UNIT_KEYS, where)
    model = entry["model"]
    if model not in ("nfet_01v8", "nfet_01v8_lvt"):
        raise SizesError(f"{where}.model: the splitter is drawn from NMOS devices, not {model!r}")
    w = _number(entry["w"], f"{where}.w")
    l = _number(entry["l"], f"{where}.l")
    if w < MINIMUM_W[model]:
        raise SizesError(f"{where}.w: {w:g} um is below the {model} minimum of {MINIMUM_W[model]:g} um")
    if not _on_grid(w, WIDTH_GRID):
        raise SizesError(f"{where}.w: {w:g} um is off the {WIDTH_GRID:g} um finger-width grid")
    if l < MINIMUM_L[model]:
        raise SizesError(f"{where}.l: {l:g} um is below the {model} minimum of {MINIMUM_L[model]:g} um")
    return {"model": model, "w": w, "l": l}


def _trim(entry, devices):
    """The current-steering trim of M20 and M22: trim fingers of M20's finger, unit cascodes and their line."""
    _table_of(entry, TRIM_KEYS, "trim")
    bits = _count(entry["bits"], "trim.bits")
    code = entry["nominal_code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << bits:
        raise SizesError(f"trim.nominal_code: expected a whole number from 0 to {(1 << bits) - 1}, got {code!r}")
    fingers = _count(entry["fingers"], "trim.fingers")
    bias = entry["bias"]
    if not isinstance(bias, dict) or "nf" not in bias:
        raise SizesError("trim.bias.nf: missing")
    units = _count(bias["nf"], "trim.bias.nf")
    device = _trim_device({key: value for key, value in bias.items() if key != "nf"}, "trim.bias")
    return {"bits": bits, "nominal_code": code, "fingers": fingers,
            "cascode": _trim_device(entry["cascode"], "trim.cascode"), "bias": dict(device, nf=units)}


def check(data):
    """Return a clean copy of a sizes table, or raise SizesError."""
    if not isinstance(data, dict):
        raise SizesError(f"top level: expected a table with {', '.join(TOP_KEYS)}")
    for key in TOP_KEYS:
        if key not in data:
            raise SizesError(f"{key}: missing")
    for key in data:
        if key not in TOP_KEYS:
            raise SizesError(f"{key}: unknown key")
    feed = data["feed"]
    if feed not in FEEDS:
        raise SizesError(f"feed: {feed!r} has no netlist template (drawn: {', '.join(FEEDS)})")

    targets = data["targets"]
    _table_of(targets, TARGETS, "targets")
    clean_targets = {}
    for key in TARGETS:
        value = _number(targets[key], f"targets.{key}")
        if value <= 0:
            raise SizesError(f"targets.{key}: must be positive, got {value:g}")
        clean_targets[key] = value

    devices = data["devices"]
    if not isinstance(devices, dict):
        raise SizesError("devices: expected a table")
    for name in devices:
        if name not in DEVICES:
            raise SizesError(f"devices.{name}: unknown device name (known: {', '.join(DEVICES)})")
    for name in DEVICES:
        if name not in devices:
            raise SizesError(f"devices.{name}: missing")

    clean_devices = {name: _device(name, devices[name]) for name in DEVICES}
    _cell_rules(clean_devices)
    return {"targets": clean_targets, "feed": feed, "devices": clean_devices,
            "capacitors": _capacitors(data["capacitors"]), "trim": _trim(data["trim"], clean_devices)}


def load(path):
    """Read a YAML or JSON sizes file and check it."""
    return check(files.read_yaml(path, SizesError, "YAML or JSON"))


def write(sizes, path):
    """Write sizes.json whole or not at all; True when written, False when it was unchanged."""
    return files.write_json(sizes, path)
