"""The input path at the chosen level: bias, the class-AB conveyor, catch, clip control and their figures."""

import math
import time

import numpy as np

from breve_sizer import conveyor, devices, tables

TYPICAL = "tt"
SMALL_CORNER = "ss_hot"
CATCH_CORNER = "ff_hot"

# Saturation margin kept by the sizing, in V
SATURATION_MARGIN = 0.05

# Bias: IBIAS into MBI1's fingers sets the unit current of every copy
BIAS_UNIT = {"w": 2.0, "l": 4.0}
BIAS_FINGERS = 8
FINGER_COUNTS = (1, 2, 4, 6, 8, 12, 16, 24, 32)

# The catch: MK1 follows from VDD into the node, MKA (lvt) senses the node and drives MK1's gate
# against MKL's current
CATCH_FOLLOWER = {"model": "nfet_01v8", "w": 4.0, "l": 0.5}
CATCH_SENSE_LENGTHS = (0.5, 1.0, 2.0)
CATCH_LOAD = {"model": "pfet_01v8", "w": 0.5, "l": 8.0, "nf": 1}
CATCH_FOLLOWER_FINGERS = (1, 2, 4, 8)

class InputPathError(Exception):
    """An input path that can't be sized. The message is one line."""


def _device(model, w, l, nf, units=1):
    return {"model": model, "w": float(w), "l": float(l), "nf": int(nf), "units": int(units)}


# Bias

def bias(found, ibias):
    """Bias devices and each corner's NMOS and PMOS line voltages. The unit current is ibias / MBI1's fingers."""
    unit = ibias / BIAS_FINGERS
    parts = {
        "MBI1": _device("nfet_01v8", BIAS_UNIT["w"], BIAS_UNIT["l"], BIAS_FINGERS),
        "MBI2": _device("nfet_01v8", BIAS_UNIT["w"], BIAS_UNIT["l"], 4),
        "MBI3": _device("pfet_01v8", BIAS_UNIT["w"], BIAS_UNIT["l"], 4),
    }
    gates = {"n": {}, "p": {}}
    for corner in tables.CORNERS:
        gates["n"][corner] = float(devices.gate_for(found, parts["MBI1"], corner, ibias))
        gates["p"][corner] = float(devices.gate_for(found, parts["MBI3"], corner, 4 * unit))
    return {"unit": unit, "devices": parts, "gates": gates}


# Catch

NODES = np.linspace(0.02, 1.2, 1181)


def _follower_gate(found, follower_device, corner, reverse, vdd, nodes=NODES):
    """MK1's gate voltage at each (reverse current, node voltage), shape (reverses, nodes)."""
    reverse = np.atleast_1d(np.asarray(reverse, dtype=float))[:, None]
    node = nodes[None, :]
    shape = np.broadcast(reverse, node).shape
    step = devices.bisect(lambda vgs: devices.current(found, follower_device, corner, vgs, vdd - node, node) - reverse,
                      np.zeros(shape), np.full(shape, vdd), iterations=40)
    return node + step


def catch_state(found, catch, corner, reverse, vdd, pgate):
    """Node voltage and MK1's gate while the catch sources each reverse current into the node."""
    gate = _follower_gate(found, catch["MK1"], corner, reverse, vdd)
    excess = (devices.current(found, catch["MKA"], corner, NODES[None, :], gate)
              - devices.current(found, catch["MKL"], corner, pgate, vdd - gate))
    nodes, gates = [], []
    for row, gate_row in zip(excess, gate):
        index = int(np.argmax(row > 0))
        if row[0] > 0 or not row[-1] > 0:
            raise InputPathError(f"catch at {corner}: no balance of MKA and MKL between {NODES[0]:g} and"
                                 f" {NODES[-1]:g} V")
        fraction = -row[index - 1] / (row[index] - row[index - 1])
        nodes.append(NODES[index - 1] + fraction * (NODES[index] - NODES[index - 1]))
        gates.append(gate_row[index - 1] + fraction * (gate_row[index] - gate_row[index - 1]))
    return np.array(nodes), np.array(gates)


def catch_level(found, catch, corner, vdd, pgate, reverse=1e-9):
    return float(catch_state(found, catch, corner, reverse, vdd, pgate)[0][0])


def size_catch(found, core, turn_on, below, vdd, pgates, reverse, limit):
    """MKA's width for the level at tt, then the sense length and follower fingers that hold the move.

    Returns the devices, the level per corner, and the move from 1 nA to the largest reverse
    current at the catch corner.
    """
    target = float(devices.gate_for(found, core, TYPICAL, turn_on)) - below
    load = dict(CATCH_LOAD, units=1)
    best = None
    for length in CATCH_SENSE_LENGTHS:
        for count in CATCH_FOLLOWER_FINGERS:
            follower_device = _device(CATCH_FOLLOWER["model"], CATCH_FOLLOWER["w"], CATCH_FOLLOWER["l"], count)

            # The sense width that balances the load with the node at the target, MK1 nearly off
            gate = float(_follower_gate(found, follower_device, TYPICAL, 1e-9, vdd, np.array([target]))[0, 0])
            needed = float(devices.current(found, load, TYPICAL, pgates[TYPICAL], vdd - gate)
                           / devices.lookup(found, {"model": "nfet_01v8_lvt", "w": 4.0, "l": length}, TYPICAL, "id_w",
                                        target, gate))
            fingers = max(1, math.ceil(needed / 8.0))
            finger = round(needed / fingers, 2)
            if finger < 0.5:
                continue
            sense = _device("nfet_01v8_lvt", finger, length, fingers)
            catch = {"MK1": follower_device, "MKA": sense, "MKL": load}
            node, _ = catch_state(found, catch, CATCH_CORNER, np.array([1e-9, reverse]), vdd, pgates[CATCH_CORNER])
            move = float(node[0] - node[1])
            area = finger * fingers * length + count * CATCH_FOLLOWER["w"] * CATCH_FOLLOWER["l"]
            candidate = (move > limit, area, move, catch)
            if best is None or candidate[:2] < best[:2]:
                best = candidate
    if best is None:
        raise InputPathError("catch: no sense device reaches the catch level")
    _, _, move, catch = best
    levels = {corner: catch_level(found, catch, corner, vdd, pgates[corner]) for corner in tables.CORNERS}
    return {"devices": catch, "levels": levels, "move": move, "target": target, "reverse": reverse,
            "load_current": float(devices.current(found, load, CATCH_CORNER, pgates[CATCH_CORNER], 1.0))}


# The published follower, equation (7)

PUBLISHED = {"w": 5.0, "l": 1.0, "current": 10e-6}


def published_range(found, vdd, vref):
    """Equation (7) of the reference paper for the published follower, per corner, a = 1.

    M1 to M4 and MI1 to MI5 at W/L 5/1 um and 10 uA: the input must leave an NMOS and a PMOS
    threshold and two overdrives (one NMOS and one PMOS gate voltage) to each rail.
    """
    nmos = _device("nfet_01v8", PUBLISHED["w"], PUBLISHED["l"], 1)
    pmos = _device("pfet_01v8", PUBLISHED["w"], PUBLISHED["l"], 1)
    ranges = {}
    for corner in tables.CORNERS:
        gate_n = float(devices.gate_for(found, nmos, corner, PUBLISHED["current"]))
        gate_p = float(devices.gate_for(found, pmos, corner, PUBLISHED["current"]))
        vt_n = float(devices.lookup(found, nmos, corner, "vt", gate_n, gate_n))
        vt_p = float(devices.lookup(found, pmos, corner, "vt", gate_p, gate_p))
        stack = vt_n + (gate_n - vt_n) + vt_p + (gate_p - vt_p)
        lowest, highest = stack, vdd - stack
        ranges[corner] = {"lowest": lowest, "highest": highest, "below": vref - lowest, "above": highest - vref,
                          "empty": highest <= lowest, "vt_n": vt_n, "vt_p": vt_p,
                          "overdrive_n": gate_n - vt_n, "overdrive_p": gate_p - vt_p}
    return ranges



def _clip_current(found, clip, corner, current, level):
    """Control current at which a half clips fully: the clip copy, its drain at the catch level, sinks current."""
    gate = devices.gate_for(found, clip, corner, current)
    ratio = devices.current(found, clip, corner, gate, level) / devices.current(found, clip, corner, gate, gate)
    return float(current / ratio)


CLIP_FINGER = {"w": 4.0, "l": 1.0}


def size_clip(found, catch_levels, full_clip, overdrive):
    """The clip copy: fewest fingers that stay saturated with the node at the catch level and overdrive x full clip."""
    for count in FINGER_COUNTS:
        device = _device("nfet_01v8", CLIP_FINGER["w"], CLIP_FINGER["l"], count)
        fits = True
        for corner, current in full_clip.items():
            level = catch_levels[corner]
            gate = float(devices.gate_for(found, device, corner, overdrive * current, vds=level))
            if level - float(devices.lookup(found, device, corner, "vdsat", gate, level)) < SATURATION_MARGIN / 2:
                fits = False
                break
        if fits:
            return device
    raise InputPathError(f"clip copy: no finger count up to {FINGER_COUNTS[-1]} stays saturated at the catch level")


def _catch_leak(found, catch, corner, node, vdd, pgate):
    """MK1's current into a node held above the catch level, where MKA pulls MK1's gate low."""
    gate = devices.bisect(lambda gate: devices.current(found, catch["MKA"], corner, node, gate)
                      - devices.current(found, catch["MKL"], corner, pgate, vdd - gate), np.array([0.0]), np.array([vdd]))
    return float(devices.current(found, catch["MK1"], corner, float(gate[0]) - node, vdd - node, node)), float(gate[0])




def drawn_devices(path, catch, clip):
    """Every device of the input path under the names that the netlist uses, each catch and clip pair drawn twice."""
    parts = {name: dict(device) for name, device in path.items()}
    for name in ("MCL1", "MCL2", "MCL3", "MCL4"):
        parts[name] = dict(clip)
    for half in ("1", "2"):
        parts["MK" + half] = dict(catch["MK1"])
        parts["MKA" + half] = dict(catch["MKA"])
        parts["MKL" + half] = dict(catch["MKL"])
    return parts


def node_ranges(found, level, run, path, corner, vdd, vref, large, clip, clip_current):
    """Equation (8) in this circuit: the span of BP, BN, S and OUT over +/- large, and each one's limits.

    BP and BN span what the run of the path gives over +/- large. Their floor is the clip copy's
    saturation voltage and their ceiling where the source copy's cascode (M6PC or M9C, gate on
    VCP) leaves saturation at the half's peak.
    """
    core = level["core"]
    output = {"model": level["output"]["model"], "w": level["output"]["w"], "l": level["output"]["l"],
              "nf": level["output"]["fingers"] // 2, "units": 2}
    vsg = level["output"]["vsg"][corner]
    clip_gate = float(devices.gate_for(found, clip, corner, clip_current))
    line = vdd - float(devices.gate_for(found, path["MCP"], corner, path["_unit"]))
    ranges = {}
    for name, (low, high), cascode, peak in (("BP", run["bp"], "M6PC", run["peak_positive"]),
                                            ("BN", run["bn"], "M9C", run["peak_negative"])):
        source_gate = float(devices.gate_for(found, path[cascode], corner, peak))
        top = line + source_gate
        ceiling = top - float(devices.lookup(found, path[cascode], corner, "vdsat", source_gate, top - high))
        floor = float(devices.lookup(found, clip, corner, "vdsat", clip_gate, low))
        ranges[name] = {"low": low, "high": high, "floor": floor, "ceiling": ceiling, "limit_low": "clip copy",
                        "limit_high": cascode}
    s_node = vdd - vsg
    gate = run["bp"][1]
    ranges["S"] = {"low": s_node, "high": vdd - float(devices.gate_for(found, output, corner, 1e-9)),
                   "floor": float(devices.lookup(found, core, corner, "vdsat", gate, s_node)),
                   "ceiling": vdd, "limit_low": "M20", "limit_high": "VDD"}
    out_high = vref + large
    ranges["OUT"] = {"low": vref, "high": out_high, "floor": 0.0,
                     "ceiling": vdd - float(devices.lookup(found, output, corner, "vdsat", vsg, vdd - out_high)),
                     "limit_low": "VSS", "limit_high": "M24"}
    for entry in ranges.values():
        entry["margin"] = min(entry["low"] - entry["floor"], entry["ceiling"] - entry["high"])
    return ranges


def worst_corner(corners, key):
    """The corner whose figure under key is largest. A tie goes to the corner listed first."""
    if not corners:
        raise InputPathError(f"no corners to pick the worst {key} from")
    return max(corners, key=lambda corner: corners[corner][key])


def least_margin(corners):
    """Least phase margin over the corners, or None when a corner's loop has none."""
    margins = [entry["least_margin"] for entry in corners.values()]
    return None if None in margins else min(margins)


def _level_devices(level):
    """RA's and the core's devices, which the runs of the path load it with."""
    resistor = level["resistor"]
    unit = {"model": resistor["model"], "w": resistor["w"], "l": resistor["l"], "nf": resistor["nf"], "units": 1}
    return {"MA1": dict(unit), "MA2": dict(unit), "M19": dict(level["core"]), "M20": dict(level["core"])}


def size(spec, found, level, log=print):
    """The conveyor for the chosen level, its compensation picked by runs, and every figure that it predicts.

    A line goes to log at every step, with the time since the input path began.
    """
    start = time.monotonic()

    def timed(line):
        log(f"{line} ({time.monotonic() - start:.1f} s)")

    targets, budgets, design, inputs = spec["targets"], spec["budgets"], spec["design"], spec["input"]
    vdd = targets["vdd"]
    vref = vdd / 2
    large, small = targets["peak_large"], targets["peak_small"]
    ibias = design["planning"]["ibias"]
    network = bias(found, ibias)
    core = dict(level["core"])
    timed(f"size: input path bias lines at {len(tables.CORNERS)} corners, {network['unit'] * 1e9:g} nA a unit")

    # The catch sources the whole reverse half, up to the clip control past full clip
    reverse = inputs["clip_overdrive"] * conveyor.DRIVE * level["peaks"][CATCH_CORNER]
    catch = size_catch(found, core, budgets["turn_on"], budgets["catch_below"], vdd, network["gates"]["p"],
                       reverse, inputs["catch_move"])
    timed(f"size: catch sized, its level moves {catch['move'] * 1e3:.1f} mV up to {reverse * 1e6:.1f} uA")

    try:
        path = conveyor.path_devices(found, level["peaks"], vdd, design["planning"]["ota_tail"], network["unit"])
    except conveyor.ConveyorError as error:
        raise InputPathError(str(error)) from None
    path.update(network["devices"])
    clip = size_clip(found, catch["levels"], level["peaks"], inputs["clip_overdrive"])
    parts = drawn_devices(path, catch["devices"], clip)
    timed(f"size: conveyor drawn, M2 {parts['M2']['nf']} and M3 {parts['M3']['nf']} fingers, idle near"
          f" {parts['M2']['nf'] * network['unit'] * 1e6:.2g} uA")

    loads = _level_devices(level)
    try:
        value, capacitors, _ = conveyor.choose_compensation(loads, parts, ibias, inputs["phase_margin"], log=timed)
        runs = conveyor.run_corners(conveyor.netlists({**loads, **parts}, capacitors), ibias)
    except conveyor.ConveyorError as error:
        raise InputPathError(str(error)) from None
    timed(f"size: conveyor run at {len(runs)} corners with {value * 1e15:g} fF")

    ra = {corner: point["ra_ohm"] for corner, point in level["resistor"]["corners"].items()}
    published = published_range(found, vdd, vref)
    lookup_path = dict(parts, _unit=network["unit"])
    corners = {}
    for corner, run in runs.items():
        clip_positive = _clip_current(found, clip, corner, run["peak_positive"], catch["levels"][corner])
        clip_negative = _clip_current(found, clip, corner, run["peak_negative"], catch["levels"][corner])
        edge = conveyor.output_range(found, level, corner, ra[corner], vdd, vref)
        corners[corner] = {
            "ra_ohm": ra[corner],
            "range": {"below": edge["limit"], "above": edge["limit"], "below_device": edge["device"],
                      "above_device": edge["device"]},
            "clip_current": {"positive": clip_positive, "negative": clip_negative},
            "loop": run["loop"],
            "least_margin": run["least_margin"],
            "gain_100khz_db": run["gain_100khz_db"],
            "idle": {"sink": run["idle_sink"], "source": run["idle_source"]},
            "feeds": run["feeds"],
            "feed_error": run["feed_error"],
            "offset": run["offset"],
            "supply": run["supply"],
            "nodes": node_ranges(found, level, run, lookup_path, corner, vdd, vref, large, clip,
                                 inputs["clip_overdrive"] * max(clip_positive, clip_negative)),
        }
    worst_feed = worst_corner(corners, "feed_error")
    least = least_margin(corners)

    # The 10 mV budget at its corner, from the run there
    corner = SMALL_CORNER
    peak = small / ra[corner]
    feeds_share = math.pi * corners[corner]["feed_error"] / (4 * peak)
    tracking_share = runs[corner]["tracking"] - 1
    offset = corners[corner]["offset"]
    offset_share = (offset / small) ** 2 / 2
    # The conducting core holds its node at the diode's gate voltage at the small peak
    conducting = float(devices.gate_for(found, core, corner, peak))
    leak, _ = _catch_leak(found, catch["devices"], corner, conducting, vdd, network["gates"]["p"][corner])
    mean = 2 / np.pi * peak
    catch_share = 2 * leak / mean
    output_share = level["offset"]["sigma"] / (2 / np.pi * small)
    systematic = abs(feeds_share) + abs(tracking_share) + abs(catch_share) + offset_share
    budget = {"corner": corner, "feeds": feeds_share, "tracking": tracking_share, "ota_offset": offset,
              "offset_alone": offset_share, "catch": catch_share, "catch_leak": leak, "output_sigma": output_share,
              "systematic": systematic, "with_sigma": systematic + output_share, "limit": inputs["mean_error"]}
    timed(f"size: {small * 1e3:g} mV budget at {corner}, {systematic * 100:.1f}% without and"
          f" {(systematic + output_share) * 100:.1f}% with sigma against {inputs['mean_error'] * 100:g}%")

    return {
        "feed": "conveyor",
        "catch": {key: catch[key] for key in ("levels", "move", "target", "reverse", "load_current")},
        "published": published,
        "corners": corners,
        "budget": budget,
        "worst_feed": {"corner": worst_feed, "error": corners[worst_feed]["feed_error"],
                       "limit": inputs["feed_error"]},
        "devices": parts,
        "capacitors": capacitors,
        "compensation": value,
        "compensation_choices": list(conveyor.COMPENSATION),
        "phase_limit": inputs["phase_margin"],
        "least_margin": least,
        "phase_met": least is not None and least >= inputs["phase_margin"],
        "tracking": {"corner": SMALL_CORNER, "value": runs[SMALL_CORNER]["tracking"]},
        "unit": network["unit"],
        "tail": path["MO3"]["nf"] * network["unit"],
        "clip": clip,
    }
