"""The class-AB current conveyor that drives node A: devices from the tables, figures from runs of the rendered path."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from breve_sizer import devices, ngspice, render, sizes as sizes_module, stability, tables, transient
from breve_sizer.measure import MeasureError

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# M2 and M3 each reach DRIVE times the peak half current at every corner, M2 with its drain at
# DRIVE_DRAIN_N and X at most X_CEILING, M3 with its drain DRIVE_DRAIN_P under VDD and Y at least
# Y_FLOOR. X above 0.9 V leaves MC2 and the OTA's PMOS output too little, and Y under 0.45 V the
# same for MC1 and the NMOS output.
DRIVE = 1.3
DRIVE_FINGERS = {"nfet_01v8": (1.0, 0.5), "pfet_01v8": (2.0, 0.5)}
DRIVE_DRAIN_N = 0.1
DRIVE_DRAIN_P = 0.2
X_CEILING = 0.9
Y_FLOOR = 0.45
FINGER_COUNTS = (2, 4, 6, 8, 12, 16)

# Each cascode has this many low-VT fingers for each finger of its device. Its gate line is
# fixed, so at the peak it must pass DRIVE times the peak with the device's drain still off
# ground. Four fingers left the negative feed 100 to 300 nA out at -40 C in the conveyor study.
CASCODE_FACTOR = 8

# The feed mirrors M8/M9 and M10/M11: fingers of FEED_FINGER that carry DRIVE times the peak with
# M8's gate at least FEED_FLOOR over VSS (room for M7N's cascode) and M10's gate at most
# FEED_CEILING (room for M7P's cascode)
FEED_FINGER = (4.0, 2.0)
FEED_FLOOR = 0.5
FEED_CEILING = 1.0

# The OTA, the control pair and the bias lines as the conveyor study sized them, finger W, L and
# count. The diodes of the cascode lines are long so that the lines sit high enough at -40 C.
PAIR = ("nfet_01v8_lvt", 4.0, 1.0, 2)
LOAD = ("pfet_01v8_lvt", 4.0, 1.0, 2)
LOAD_CASCODE = ("pfet_01v8_lvt", 4.0, 0.5, 2)
MIRROR = ("nfet_01v8", 4.0, 0.5, 2)
CONTROL_N = ("nfet_01v8", 1.0, 1.0, 8)
CONTROL_P = ("pfet_01v8_lvt", 2.0, 0.5, 8)
LINE_DIODE_LENGTH = 16.0

# The OTA's offset at 125 C. The output cascodes' drains sit at Y (near 1.1 V) and D8 (near
# 0.55 V), and their DIBL leaves MO6 and MO7 about 20 mV apart in drain voltage. With the mirror
# devices at 0.5 um that split the two paths' ratios by 1.7%, a 1.0 mV offset at ff 125 C, and at
# 1 um by 0.6%, 0.35 mV. The line's diode at 4 um left them 80 mV from triode there (1.4 mV).
ROOM_DIODE_LENGTH = 8.0
BIAS_UNIT = (2.0, 4.0)

# Compensation: a MIM capacitor from A to X and its twin from A to Y, the least of these whose
# runs keep the phase margin at every corner and point
COMPENSATION = (200e-15, 300e-15, 400e-15, 600e-15)
MIM_MODEL = "cap_mim_m3_1"
MIM_DENSITY = 2e-15

# Runs of the rendered path: RA on A, a core on each of BP and BN with their outputs held at
# OUT_LEVEL, and the p-well's junction on A
POINTS = (0.0, 0.01, -0.01, 0.03, -0.03, 0.1, -0.1)
OUT_LEVEL = 1.2
WELL_A = 51e-15
TRACKING_CORNER = "ss_hot"


class ConveyorError(Exception):
    """A conveyor that can't be sized or run. The message is one line."""


def _device(model, w, l, nf):
    return {"model": model, "w": float(w), "l": float(l), "nf": int(nf), "units": 1}


def _fingers(found, model, finger, currents, test):
    """Least finger count for which test(device, corner, current) holds at every corner."""
    for count in FINGER_COUNTS:
        device = _device(model, finger[0], finger[1], count)
        if all(test(device, corner, current) for corner, current in currents.items()):
            return device
    raise ConveyorError(f"{model}: no count up to {FINGER_COUNTS[-1]} fingers of {finger[0]:g}/{finger[1]:g} um"
                        f" carries {max(currents.values()) * 1e6:.1f} uA within its limits")


def drive_devices(found, peaks, vdd):
    """M2, M3 and the feed mirrors' devices for the peak half current of each corner."""
    drive = {corner: DRIVE * peak for corner, peak in peaks.items()}

    def sink(device, corner, current):
        return float(devices.gate_for(found, device, corner, current, vds=DRIVE_DRAIN_N)) <= X_CEILING

    def source(device, corner, current):
        return vdd - float(devices.gate_for(found, device, corner, current, vds=DRIVE_DRAIN_P)) >= Y_FLOOR

    def diode_p(device, corner, current):
        return vdd - float(devices.gate_for(found, device, corner, current)) >= FEED_FLOOR

    def diode_n(device, corner, current):
        return float(devices.gate_for(found, device, corner, current)) <= FEED_CEILING

    return {
        "M2": _fingers(found, "nfet_01v8", DRIVE_FINGERS["nfet_01v8"], drive, sink),
        "M3": _fingers(found, "pfet_01v8", DRIVE_FINGERS["pfet_01v8"], drive, source),
        "M8": _fingers(found, "pfet_01v8", FEED_FINGER, drive, diode_p),
        "M10": _fingers(found, "nfet_01v8", FEED_FINGER, drive, diode_n),
    }


def cascode(device):
    model = device["model"] + "_lvt"
    return _device(model, device["w"], device["l"], device["nf"] * CASCODE_FACTOR)


def path_devices(found, peaks, vdd, tail, unit):
    """Every device of the conveyor but the catches and the clip copies, under the template's names.

    tail is the OTA's tail current and unit the bias unit (IBIAS over MBI1's fingers). The control
    pair's replicas are one finger of M2 and of M3 on one unit each, so M2 and M3 idle near their
    finger count times the unit.
    """
    drive = drive_devices(found, peaks, vdd)
    unit_n = _device("nfet_01v8", *BIAS_UNIT, 1)
    unit_p = _device("pfet_01v8", *BIAS_UNIT, 1)
    pair, load, load_cascode, mirror = (_device(*entry) for entry in (PAIR, LOAD, LOAD_CASCODE, MIRROR))
    parts = {
        "MBI4": dict(unit_p), "MBI5": dict(unit_n), "MBI6": dict(unit_n), "MBI7": dict(unit_p),
        "MBI8": dict(unit_n), "MBI9": dict(unit_p),
        "MO3": _device("nfet_01v8", *BIAS_UNIT, max(1, round(tail / unit))),
        "MO1": dict(pair), "MO2": dict(pair),
        "MO10": _device("pfet_01v8_lvt", 0.5, ROOM_DIODE_LENGTH, 1),
        "MO11": _device("nfet_01v8", 0.5, LINE_DIODE_LENGTH, 1),
        "MO8": dict(mirror), "MO9": dict(mirror), "MO8C": dict(mirror), "MO9C": dict(mirror),
        "MC1": _device(*CONTROL_N), "MC2": _device(*CONTROL_P),
        "MC4": _device(CONTROL_N[0], CONTROL_N[1], CONTROL_N[2], 1),
        "MC6": _device(CONTROL_P[0], CONTROL_P[1], CONTROL_P[2], 1),
        "MCN": _device("nfet_01v8_lvt", 0.5, LINE_DIODE_LENGTH, 1),
        "MCP": _device("pfet_01v8_lvt", 0.5, LINE_DIODE_LENGTH, 1),
    }
    for name in ("MO4", "MO5", "MO6", "MO7"):
        parts[name] = dict(load)
    for name in ("MO4C", "MO5C", "MO6C", "MO7C"):
        parts[name] = dict(load_cascode)
    for device_name, copies in (("M2", ("M6N", "M7N")), ("M3", ("M6P", "M7P"))):
        device, device_cascode = drive[device_name], cascode(drive[device_name])
        parts[device_name], parts[device_name + "C"] = dict(device), dict(device_cascode)
        for copy in copies:
            parts[copy], parts[copy + "C"] = dict(device), dict(device_cascode)
        replica = "MC3" if device_name == "M2" else "MC5"
        parts[replica] = _device(device["model"], device["w"], device["l"], 1)
        parts[replica + "C"] = _device(device_cascode["model"], device["w"], device["l"], CASCODE_FACTOR)
    for first, second in (("M8", "M9"), ("M10", "M11")):
        device = drive[first]
        mirror_cascode = _device(device["model"] + "_lvt", device["w"], 0.5, device["nf"])
        parts[first], parts[second] = dict(device), dict(device)
        parts[first + "C"], parts[second + "C"] = dict(mirror_cascode), dict(mirror_cascode)
    return parts


def compensation(value):
    """CM1 and CM2, square MIM capacitors of the kit's density."""
    side = round(math.sqrt(value / MIM_DENSITY) / sizes_module.WIDTH_GRID) * sizes_module.WIDTH_GRID
    side = round(max(side, sizes_module.MIM_MINIMUM), 2)
    entry = {"model": MIM_MODEL, "w": side, "l": side}
    return {"CM1": dict(entry), "CM2": dict(entry)}


# Runs of the rendered path

def netlists(all_devices, capacitors):
    """Text of the input path with RA and the core, rendered from the templates."""
    partial = {"devices": all_devices, "capacitors": capacitors, "targets": {}, "trim": {}}
    cells = ("mos_resistor", "core_mirror", "input_path_loop")
    texts = render.render_cells(partial, cells=cells)
    return "\n".join(texts[cell] for cell in cells)


def models_file():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_file():
        raise ConveyorError("PDK_ROOT does not hold the sky130A model library")
    return Path(root) / MODELS


def _deck(cells, corner, ibias, loop_only, tracking):
    process, temperature = tables.CORNERS[corner]
    points = " ".join(f"{offset:g}" for offset in POINTS)
    lines = [
        "* conveyor: the rendered input path with RA on node A and a core on each of BP and BN",
        f".lib {models_file()} {process}", f".temp {temperature}", cells,
        "Vdd vdd 0 1.8", f"Ibias vdd ibias {ibias:g}", "Vref vref 0 0.9",
        "Vin vin vref dc 0 sin(0 10m 100k)",
        "Xpath vdd 0 vin a bp bn ibias 0 0 fb input_path_loop",
        "Vinject fb a dc 0 ac 1",
        "Vra a ra 0", "Xra vdd 0 ra mos_resistor",
        "Vcore_p bp bp_core 0", "Vcore_n bn bn_core 0", f"Vout s 0 {OUT_LEVEL:g}",
        "Xcore_p bp_core s 0 core_mirror", "Xcore_n bn_core s 0 core_mirror",
        f"Cwell a 0 {WELL_A:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let idle_sink = @m.xpath.xm2.msky130_fd_pr__nfet_01v8[id]",
        "let idle_source = @m.xpath.xm3.msky130_fd_pr__pfet_01v8[id]",
        "let supply = -i(vdd)",
        "let offset = v(vin) - v(a)",
        "wrdata conveyor_idle.txt idle_sink idle_source supply offset",
        f"foreach point {points}",
        "  alter vin dc = $point",
        "  ac dec 20 1k 3g",
        "  let loop = -v(a) / v(fb)",
        "  let loop_re = real(loop)",
        "  let loop_im = imag(loop)",
        "  wrdata conveyor_loop_{$point}.txt loop_re loop_im",
        "end",
    ]
    if not loop_only:
        lines += [
            "alter vin dc = 0",
            "dc vin -0.1 0.1 0.01",
            "let offset = v(vin) - v(vref)",
            "let ir = i(vra)",
            "let into_bp = i(vcore_p)",
            "let into_bn = i(vcore_n)",
            "let bp_v = v(bp)",
            "let bn_v = v(bn)",
            "wrdata conveyor_dc.txt offset ir into_bp into_bn bp_v bn_v",
        ]
    if tracking:
        lines += [
            "tran 10n 40u 10u",
            "let vin_rel = v(vin) - v(vref)",
            "let a_rel = v(a) - v(vref)",
            "wrdata conveyor_small.txt vin_rel a_rel",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _outputs(loop_only, tracking):
    names = ["conveyor_idle.txt"] + [f"conveyor_loop_{offset:g}.txt" for offset in POINTS]
    if not loop_only:
        names.append("conveyor_dc.txt")
    if tracking:
        names.append("conveyor_small.txt")
    return names


def point_name(offset):
    return "vref" if offset == 0 else f"{'up' if offset > 0 else 'down'}{abs(offset) * 1e3:g}"


def gain_db_at(frequency, gain, at):
    """|T| in dB at one frequency, interpolated on log f."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(gain))))


def tracking(wave):
    """Mean |A - VREF| over mean |VIN - VREF| in the last period of VIN."""
    period = transient.input_period(wave["time"], wave["vin_rel"])
    end = wave["time"][-1]
    follower = transient.mean_over(wave["time"], np.abs(wave["a_rel"]), end - period, end)
    source = transient.mean_over(wave["time"], np.abs(wave["vin_rel"]), end - period, end)
    if not source > 0:
        raise MeasureError("VIN does not move")
    return follower / source


def columns(text, name, rows=None):
    count = rows if rows is not None else max(len(text.strip().splitlines()) - 1, 1)
    names, data = ngspice.read_wrdata(text, name, count, ConveyorError)
    return {column: data[:, index] for index, column in enumerate(names)}


def figures(texts, corner):
    """Figures of one corner's run: idle currents, offset, supply, the loop at every point, feeds and tracking."""
    if "conveyor_idle.txt" not in texts:
        raise ConveyorError(f"the run at {corner} wrote no conveyor_idle.txt")
    idle = columns(texts["conveyor_idle.txt"], "conveyor_idle.txt", rows=1)
    missing = [name for name in _outputs(True, False) if name not in texts]
    if missing:
        raise ConveyorError(f"the run at {corner} wrote no {missing[0]}")
    found = {"idle_sink": float(idle["idle_sink"][0]), "idle_source": float(idle["idle_source"][0]),
             "supply": float(idle["supply"][0]), "offset": float(idle["offset"][0]), "loop": {}}
    for offset in POINTS:
        name = f"conveyor_loop_{offset:g}.txt"
        sweep = columns(texts[name], name)
        gain = sweep["loop_re"] + 1j * sweep["loop_im"]
        result = stability.crossing(sweep["frequency"], gain)
        found["loop"][point_name(offset)] = {"margin": None if result is None else result[0],
                                             "crossing": None if result is None else result[1]}
        if offset == 0:
            found["gain_100khz_db"] = gain_db_at(sweep["frequency"], gain, 100e3)
    margins = [entry["margin"] for entry in found["loop"].values()]
    found["least_margin"] = None if None in margins else min(margins)
    if "conveyor_dc.txt" in texts:
        dc = columns(texts["conveyor_dc.txt"], "conveyor_dc.txt")
        try:
            errors = stability.feed_errors(dc["offset"], dc["ir"], dc["into_bp"], dc["into_bn"])
        except MeasureError as error:
            raise ConveyorError(f"feeds at {corner}: {error}") from None
        found["feeds"] = {f"{feed}_{side}": value for (feed, side), value in errors.items()}
        found["feed_error"] = max(abs(value) for value in errors.values())
        ends = {"up": int(np.argmax(dc["offset"])), "down": int(np.argmin(dc["offset"]))}
        found["peak_positive"] = float(dc["into_bp"][ends["up"]])
        found["peak_negative"] = float(dc["into_bn"][ends["down"]])
        found["bp"] = (float(np.min(dc["bp_v"])), float(np.max(dc["bp_v"])))
        found["bn"] = (float(np.min(dc["bn_v"])), float(np.max(dc["bn_v"])))
    if "conveyor_small.txt" in texts:
        small = columns(texts["conveyor_small.txt"], "conveyor_small.txt")
        wave = {"time": small["time"], "vin_rel": small["vin_rel"], "a_rel": small["a_rel"]}
        try:
            found["tracking"] = tracking(wave)
        except MeasureError as error:
            raise ConveyorError(f"tracking at {corner}: {error}") from None
    return found


def run(cells, corner, ibias, loop_only=False, tracking_run=False):
    texts = ngspice.run(_deck(cells, corner, ibias, loop_only, tracking_run), f"conveyor_{corner}",
                        _outputs(loop_only, tracking_run), ConveyorError)
    return figures(texts, corner)


def run_corners(cells, ibias, loop_only=False, jobs=1):
    """Figures at every corner. Tracking runs at TRACKING_CORNER only, because it is a transient of 40 us."""
    def one(corner):
        return corner, run(cells, corner, ibias, loop_only, tracking_run=not loop_only and corner == TRACKING_CORNER)

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return dict(pool.map(one, tables.CORNERS))


def choose_compensation(core_devices, path, ibias, limit, log=print):
    """(capacitance, compensation devices, loop runs) of the least capacitor that keeps limit everywhere, else the largest."""
    runs = None
    for value in COMPENSATION:
        capacitors = compensation(value)
        runs = run_corners(netlists({**core_devices, **path}, capacitors), ibias, loop_only=True)
        margins = [entry["least_margin"] for entry in runs.values()]
        least = None if None in margins else min(margins)
        log(f"size: conveyor compensation {value * 1e15:g} fF, least phase margin"
            f" {'none' if least is None else f'{least:.1f} deg'} against {limit:g}")
        if least is not None and least >= limit:
            return value, capacitors, runs
    return COMPENSATION[-1], compensation(COMPENSATION[-1]), runs


# Equation (8) as an input range

def output_range(found, level, corner, ra, vdd, vref, span=0.45, step=0.0025):
    """How far VIN may move from VREF before S or OUT leaves its range, {"limit": V, "device": name}.

    Each half's current is (VIN - VREF) / RA. S sits a diode voltage of M23 under VDD, and M20's
    drain there must keep its saturation voltage at the gate that the core diode takes. OUT follows
    VIN through RB, and M24 must keep its saturation voltage under VDD.
    """
    core = dict(level["core"])
    output = {"model": level["output"]["model"], "w": level["output"]["w"], "l": level["output"]["l"],
              "nf": level["output"]["fingers"] // 2, "units": 2}
    offsets = np.arange(step, span + step / 2, step)
    current = offsets / ra
    gate = np.asarray(devices.gate_for(found, core, corner, current), dtype=float)
    source_gate = np.asarray(devices.gate_for(found, output, corner, current), dtype=float)
    s_node = vdd - source_gate
    margins = {
        "M20": s_node - devices.lookup(found, core, corner, "vdsat", gate, s_node),
        "M24": (vdd - (vref + offsets)) - devices.lookup(found, output, corner, "vdsat", source_gate,
                                                          vdd - (vref + offsets)),
    }
    for index in range(len(offsets)):
        failing = [name for name, values in margins.items() if values[index] < 0]
        if failing:
            name = failing[0]
            if index == 0:
                return {"limit": 0.0, "device": name}
            before, after = margins[name][index - 1], margins[name][index]
            return {"limit": float(offsets[index - 1] + step * before / (before - after)), "device": name}
    return {"limit": float(span), "device": "none within the span"}
