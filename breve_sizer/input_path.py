"""The input path at the chosen level: bias, OTA, feeds, catch, clip control and their budgets."""

import itertools
import math
import time

import numpy as np

from breve_sizer import devices, follower, sizes as sizes_module, tables

TYPICAL = "tt"
HEADROOM_CORNER = "ss_cold"
SMALL_CORNER = "ss_hot"
CATCH_CORNER = "ff_hot"

# Saturation margin kept by the sizing, in V
SATURATION_MARGIN = follower.SATURATION_MARGIN

# Bias: IBIAS into MBI1's fingers sets the unit current of every copy
BIAS_UNIT = {"w": 2.0, "l": 4.0}
BIAS_FINGERS = 8

# The class-AB drive: M2 and M3 each reach drive x the peak current at every corner with X at
# most X_CEILING and Y at least Y_FLOOR
DRIVE = 1.3
X_CEILING = 0.75
Y_FLOOR = 0.5
SOURCE_CEILING = 1.3
DRIVE_WIDTH = 4.0
DRIVE_LENGTHS = (1.0, 2.0)
FINGER_COUNTS = (1, 2, 4, 6, 8, 12, 16, 24, 32)

# Quiescent currents worked for the class-AB drive
QUIESCENT = (50e-9, 100e-9)

# The control pair's PMOS is wide and short, so that its gate line VBP (Y at rest less its
# source-gate voltage) stays above VSS at ss -40 C, where M3 idles with Y only 0.84 V
CONTROL_PMOS = (2.0, 0.5, 2)

# OTA candidates: the lvt pair's finger W, L and count
PAIR_FINGERS = ((4.0, 1.0, 2), (4.0, 2.0, 4), (8.0, 2.0, 4))

# The PMOS loads' finger W/L (two fingers): a longer load leaves its cascodes more room at 125 C
LOADS = ((4.0, 2.0), (4.0, 4.0))

# The NMOS mirror under X is plain (X falls to about 0.2 V at 125 C in the off half, too low for
# a cascode): a long one holds the OTA's gain, a short one its phase. Finger W, L, count.
NMOS_MIRRORS = ((4.0, 8.0, 2), (4.0, 4.0, 4), (8.0, 4.0, 8), (4.0, 2.0, 4))

# The OTA's PMOS loads are low-VT so that the pair's drains stay high at ss -40 C
LOAD_MODEL = "pfet_01v8_lvt"

# The catch: MK1 follows from VDD into the node, MKA (lvt) senses the node and drives MK1's gate
# against MKL's current
CATCH_FOLLOWER = {"model": "nfet_01v8", "w": 4.0, "l": 0.5}
CATCH_SENSE_LENGTHS = (0.5, 1.0, 2.0)
CATCH_LOAD = {"model": "pfet_01v8", "w": 0.5, "l": 8.0, "nf": 1}
CATCH_FOLLOWER_FINGERS = (1, 2, 4, 8)

# The loop's compensation: a MIM capacitor from A to X and another from A to Y, the least of these
# that holds the phase margin. The kit's MIM density is 2 fF/um2 (cap_mim_m3_1).
MILLER_CHOICES = (0.25e-12, 0.5e-12, 1e-12, 2e-12, 4e-12)
MIM_MODEL = "cap_mim_m3_1"
MIM_DENSITY = 2e-15
MIM_SMALLEST = sizes_module.MIM_MINIMUM

# Node A's own load besides its devices: the isolated p-well's junction to deep n-well as the
# kit's diode model gives it at 0.9 V, and wiring
JUNCTION_A = 11e-15
WIRING_A = 5e-15


class InputPathError(Exception):
    """An input path that can't be sized. The message is one line."""


def _device(model, w, l, nf, units=1):
    return {"model": model, "w": float(w), "l": float(l), "nf": int(nf), "units": int(units)}


def _scaled(device, nf):
    return _device(device["model"], device["w"], device["l"], nf)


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


# OTA and drive devices

def _ota(pair, load, sink_mirror, tail_fingers, room_length):
    """The symmetrical OTA: lvt pair, tail from the bias line, wide-swing cascoded PMOS mirrors, NMOS mirror.

    MO10 is the diode that biases the PMOS cascodes. The NMOS mirror under X is left plain,
    because X sits near 0.2 V at 125 C with M2 at its quiescent current.
    """
    w, l, nf = pair
    load_w, load_l = load
    pmos = _device(LOAD_MODEL, load_w, load_l, 2)
    nmos = _device("nfet_01v8", *sink_mirror)
    cascode_p = _device(LOAD_MODEL, load_w, 1.0, 2)
    parts = {
        "MO1": _device("nfet_01v8_lvt", w, l, nf), "MO2": _device("nfet_01v8_lvt", w, l, nf),
        "MO3": _device("nfet_01v8", BIAS_UNIT["w"], BIAS_UNIT["l"], tail_fingers),
        "MO10": _device(LOAD_MODEL, 0.5, room_length, 1),
        "MO8": dict(nmos), "MO9": dict(nmos),
    }
    for name in ("MO4", "MO5", "MO6", "MO7"):
        parts[name] = dict(pmos)
        parts[name + "C"] = dict(cascode_p)
    return parts


def _fingers_for(found, finger, model, currents, limit, vds, pmos):
    """Least finger count whose gate voltage at each corner's current stays within limit."""
    for count in FINGER_COUNTS:
        device = _device(model, finger["w"], finger["l"], count)
        if all(float(devices.gate_for(found, device, corner, current, vds=vds)) <= limit
               for corner, current in currents.items()):
            return device
    raise InputPathError(f"{model}: no finger count up to {FINGER_COUNTS[-1]} carries"
                         f" {max(currents.values()) * 1e6:.1f} uA within {limit:g} V")


def class_ab_devices(found, base, peaks, vdd, vref, large, quiescent, stack, length):
    """The class-AB drive, its copies, the control pair and the replica stacks for one quiescent current."""
    drive = {corner: DRIVE * peak for corner, peak in peaks.items()}
    finger = {"w": DRIVE_WIDTH, "l": length}
    sink = _fingers_for(found, finger, "nfet_01v8", drive, X_CEILING, vref - large, False)
    source = _fingers_for(found, finger, "pfet_01v8", drive, vdd - Y_FLOOR, vdd - vref - large, True)
    control = base["currents"]["control"]
    # The control pair is not split evenly at the quiescent point: a pair that carries half its
    # current in each device holds the idle drive device nearer its quiescent current, and that
    # current reaches the other half's core (tried with MC2 of 1/1 um: worst feed error 49.5 nA against 35 nA)
    control_n = _device("nfet_01v8", 1.0, 1.0, 2)
    control_p = _device("pfet_01v8_lvt", *CONTROL_PMOS)

    # Each replica finger carries the stack current at the density of its device's finger at
    # the quiescent point, so the quiescent current sets how many fingers the M2 and M3 replicas have
    replica_n = max(1, round(stack * sink["nf"] / quiescent))
    replica_p = max(1, round(stack * source["nf"] / quiescent))
    stack_n = max(1, round(stack / (control / 2 / control_n["nf"])))
    stack_p = max(1, round(stack / (control / 2 / control_p["nf"])))
    parts = dict(base["devices"])
    parts.update({
        "M2": sink, "M7": dict(sink), "M3": source, "M6": dict(source), "M8": dict(source), "M9": dict(source),
        "MC1": control_n, "MC2": control_p,
        "MC3": _scaled(sink, replica_n), "MC4": _scaled(control_n, stack_n),
        "MC5": _scaled(source, replica_p), "MC6": _scaled(control_p, stack_p),
    })
    return dict(base, feed=follower.CLASS_AB, devices=parts, cache={}, quiescent_design=quiescent,
                length=length)


def class_a_devices(found, base, peaks, vdd, vref, large, catch_levels):
    """The class-A feed: IQ sources with their references, M2 under its cascode, the copies."""
    quiescent = {corner: DRIVE * peak for corner, peak in peaks.items()}
    through = {corner: 2 * current for corner, current in quiescent.items()}
    sink = _fingers_for(found, {"w": DRIVE_WIDTH, "l": 1.0}, "nfet_01v8", through, X_CEILING,
                        min(catch_levels.values()), False)
    source = _fingers_for(found, {"w": 4.0, "l": 2.0}, "pfet_01v8", quiescent, SOURCE_CEILING, vdd - vref - large,
                          True)
    reference = _fingers_for(found, {"w": 4.0, "l": 2.0}, "nfet_01v8", quiescent, X_CEILING, vref - large, False)
    parts = dict(base["devices"])
    parts.update({
        "M2": sink, "M6": dict(sink), "M7": dict(sink), "MQC": _scaled(sink, sink["nf"]),
        "M8": dict(source), "M9": dict(source),
        "MQR": dict(source), "MQ0": dict(source), "MQ1": dict(source),
        "MQS": dict(reference), "MQ2": dict(reference),
    })
    return dict(base, feed=follower.CLASS_A, devices=parts, quiescent=quiescent, cache={})


def base_path(found, bias_network, vdd, pair, load, sink_mirror, tail):
    """Bias and OTA devices shared by both feeds, with the currents that they set.

    MO10 gets the shortest length that keeps the PMOS mirror devices under their cascodes
    saturated at every corner, which leaves Y the most swing.
    """
    unit = bias_network["unit"]
    tail_fingers = max(1, round(tail / unit))
    room_length, room = _room_length(found, pair, load, sink_mirror, tail_fingers, unit, vdd)
    parts = dict(bias_network["devices"])
    parts.update(_ota(pair, load, sink_mirror, tail_fingers, room_length))
    for name, model in (("MBI4", "pfet_01v8"), ("MBI5", "nfet_01v8"), ("MBI6", "nfet_01v8")):
        parts[name] = _device(model, BIAS_UNIT["w"], BIAS_UNIT["l"], 1)
    return {
        "vdd": vdd,
        "devices": parts,
        "currents": {"tail": tail_fingers * unit, "control": tail_fingers * unit / 2, "stack": unit},
        "bias_gate": bias_network["gates"]["n"],
        "bias_gate_p": bias_network["gates"]["p"],
        "pair": pair,
        "load": load,
        "sink_mirror": sink_mirror,
        "room_margin": room,
        "ota_cache": {},
    }


ROOM_CHOICES = (0.5, 1.0, 2.0, 3.0, 3.5, 4.0, 4.5, 5.0, 6.0, 8.0, 12.0, 16.0)


def _room_margin(found, parts, path, corner, half):
    """Least saturation margin of a mirror device (MO6) under its cascode and of the diode side's cascode (MO4C)."""
    room = follower.cascode_level(found, path, corner)
    drain = max(room, devices.FLOOR)
    gate = float(devices.gate_for(found, parts["MO6"], corner, half, vds=drain))
    below = room - float(devices.lookup(found, parts["MO6"], corner, "vdsat", gate, drain))

    # MO4's gate is on MO4C's drain, so MO4C has MO4's source-gate voltage less the room
    across = max(gate - room, devices.FLOOR)
    cascode = float(devices.gate_for(found, parts["MO4C"], corner, half, vds=across, vsb=room))
    above = across - float(devices.lookup(found, parts["MO4C"], corner, "vdsat", cascode, across, room))
    return min(below, above)


def _room_length(found, pair, load, sink_mirror, tail_fingers, unit, vdd):
    """(MO10's length, least room margin) of the shortest MO10 that keeps every corner's margin over half of
    SATURATION_MARGIN, or of the best when none does."""
    best = None
    for length in ROOM_CHOICES:
        parts = _ota(pair, load, sink_mirror, tail_fingers, length)
        path = {"devices": parts, "currents": {"tail": tail_fingers * unit, "stack": unit}, "vdd": vdd}
        least = min(_room_margin(found, parts, path, corner, tail_fingers * unit / 2) for corner in tables.CORNERS)
        if least >= SATURATION_MARGIN / 2:
            return length, least
        if best is None or least > best[1]:
            best = (length, least)
    return best


# Feed figures at every corner

def feed_figures(found, path, context):
    """DC errors per corner, headroom at the headroom corner, and the worst error with its corner."""
    errors = {}
    for corner in tables.CORNERS:
        errors[corner] = follower.feed_errors(found, path, corner, context["ra"][corner], context["vref"],
                                              context["core"], context["catch"][corner], context["small"],
                                              context["large"])
    worst = None
    for corner, entry in errors.items():
        feed, side, value = follower.worst_error(entry)
        if worst is None or abs(value) > abs(worst["error"]):
            worst = {"corner": corner, "feed": feed, "side": side, "error": value}
    corner = HEADROOM_CORNER
    device, value = follower.headroom(found, path, corner, context["ra"][corner], context["vref"], context["core"],
                                      context["catch"][corner], context["large"])
    return {"errors": errors, "worst": worst, "headroom": {"corner": corner, "device": device, "margin": value}}


def feed_margin(figures, limit):
    """Least of the error margin (1 - worst / limit) and the headroom in units of 0.1 V."""
    return min(1 - abs(figures["worst"]["error"]) / limit, figures["headroom"]["margin"] / 0.1)


def closes(figures, limit):
    return follower.within(figures["worst"]["error"], limit) and figures["headroom"]["margin"] >= 0


def choose_feed(candidates, limit):
    """(name, status) of the feed to draw: one that closes with the most margin, else the nearest.

    candidates maps each feed's name to its figures. A tie goes to the name first in follower.FEEDS,
    so the order of the candidates does not matter.
    """
    if not candidates:
        raise InputPathError("no feed candidates to choose from")
    names = sorted(candidates, key=follower.FEEDS.index)
    closing = [name for name in names if closes(candidates[name], limit)]
    pool = closing or names
    best = max(pool, key=lambda name: (feed_margin(candidates[name], limit), -follower.FEEDS.index(name)))
    return best, "closes" if closing else "nearest"


def drawn_devices(path, catch, clip):
    """Every device of the input path under the names that the netlist uses, each catch and clip pair drawn twice."""
    parts = {name: dict(device) for name, device in path["devices"].items()}
    for name in ("MCL1", "MCL2", "MCL3", "MCL4"):
        parts[name] = dict(clip)
    for half in ("1", "2"):
        parts["MK" + half] = dict(catch["MK1"])
        parts["MKA" + half] = dict(catch["MKA"])
        parts["MKL" + half] = dict(catch["MKL"])
    return parts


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


# Sizing of the whole input path

def _context(level, catch_levels, targets):
    vdd = targets["vdd"]
    return {"ra": {corner: point["ra_ohm"] for corner, point in level["resistor"]["corners"].items()},
            "vref": vdd / 2, "core": dict(level["core"]), "catch": catch_levels,
            "small": targets["peak_small"], "large": targets["peak_large"]}


def _ota_offsets(found, path, context):
    """Systematic input offset (VIN - VA at VIN = VREF) per corner, in V."""
    return {corner: float(follower.state(found, path, corner, np.array([context["vref"]]), context["ra"][corner],
                                         context["vref"], context["core"], context["catch"][corner])["split"][0])
            for corner in tables.CORNERS}


def _ota_low_margin(found, path, context, below):
    """Least saturation margin of the OTA's devices with the input at VREF - below at the headroom corner."""
    corner = HEADROOM_CORNER
    worked = follower.state(found, path, corner, np.array([context["vref"] - below]), context["ra"][corner],
                            context["vref"], context["core"], context["catch"][corner])
    return min(float(worked["margins"][name][0]) for name in worked["margins"] if name.startswith("MO"))


OTA_KEYS = ("pair", "load", "sink_mirror", "offsets", "worst", "low_margin", "room_margin", "tracking", "failing",
            "area", "miller")

# OTA candidates whose tracking share is this close to the best are weighed by their compensation
TRACKING_SLACK = 0.01


def size_ota(found, network, level, context, limits, vdd, log=print):
    """The OTA (pair, PMOS loads and NMOS mirror) that fails the fewest of its limits and needs the least compensation.

    Its limits: the systematic offset at every corner, the low input common-mode range at the
    headroom corner, and the room of the PMOS cascodes at every corner. Of the candidates that
    fail the fewest, those whose tracking share of the 10 mV mean (at the small-input corner) is
    within TRACKING_SLACK of the best are compensated, and the one with the least capacitor is
    taken, then the best tracking. Each candidate is worked with the longest drive and the least
    quiescent current, the class-AB option with the least feed error.
    """
    tried = []
    options = list(itertools.product(PAIR_FINGERS, LOADS, NMOS_MIRRORS))
    for number, (pair, load, mirror) in enumerate(options, 1):
        base = base_path(found, network, vdd, pair, load, mirror, limits["tail"])
        path = class_ab_devices(found, base, level["peaks"], vdd, context["vref"], context["large"], QUIESCENT[0],
                                base["currents"]["stack"], DRIVE_LENGTHS[-1])
        offsets = _ota_offsets(found, path, context)
        worst = max(offsets, key=lambda corner: abs(offsets[corner]))
        low = _ota_low_margin(found, path, context, limits["range_below"])
        corner = SMALL_CORNER
        tracking = follower.tracking_share(found, path, corner, context["ra"][corner], context["vref"],
                                           context["core"], context["catch"][corner], context["small"],
                                           context["large"])
        failing = [name for name, fails in (("offset", abs(offsets[worst]) > limits["ota_offset"]),
                                            ("low input range", low < 0),
                                            ("cascode room", base["room_margin"] < 0)) if fails]
        tried.append({"pair": pair, "load": load, "sink_mirror": mirror, "offsets": offsets, "worst": worst,
                      "low_margin": low, "room_margin": base["room_margin"], "tracking": tracking,
                      "failing": failing, "area": pair[0] * pair[1] * pair[2], "base": base, "path": path,
                      "miller": None})
        log(f"size: OTA candidate {number}/{len(options)}, pair {pair[0]:g}/{pair[1]:g} um x{pair[2]}, loads"
            f" {load[0]:g}/{load[1]:g} um, NMOS mirror {mirror[0]:g}/{mirror[1]:g} um x{mirror[2]},"
            f" {'fails ' + ' and '.join(failing) if failing else 'meets its limits'}")
    fewest = min(len(entry["failing"]) for entry in tried)
    pool = [entry for entry in tried if len(entry["failing"]) == fewest]
    best = min(abs(entry["tracking"]) for entry in pool)
    near = [entry for entry in pool if abs(entry["tracking"]) <= best + TRACKING_SLACK]
    for entry in near:
        number = tried.index(entry) + 1
        log(f"size: OTA candidate {number}/{len(options)} is within {TRACKING_SLACK * 100:g}% of the best tracking,"
            f" compensating it")
        entry["miller"], _ = size_compensation(found, entry["path"], level, context, limits["phase_margin"], log=log)
    return min(near, key=lambda entry: (entry["miller"], abs(entry["tracking"]), entry["area"])), tried


def _phase(found, path, level, context, miller):
    """Each corner's phase margins at VREF and VREF +/- the large peak, and the loop's crossings."""
    points = np.array([context["vref"], context["vref"] + context["large"], context["vref"] - context["large"]])
    return {corner: follower.phase_margin(found, path, corner, points, context["ra"][corner], context["vref"],
                                          context["core"], context["catch"][corner], node_a(found, level, corner),
                                          miller)
            for corner in tables.CORNERS}


def size_compensation(found, path, level, context, limit, log=print):
    """The least Miller capacitor (A to X and A to Y) whose loop keeps limit degrees at every corner and point.

    Returns (capacitance, each corner's loop figures). The largest choice when none holds.
    """
    for miller in MILLER_CHOICES:
        loops = _phase(found, path, level, context, miller)
        least = min(min(entry["margin"]) for entry in loops.values())
        log(f"size: compensation {miller * 1e12:g} pF, least phase margin {least:.0f} deg against {limit:g}")
        if least >= limit:
            return miller, loops
    return MILLER_CHOICES[-1], loops


def compensation_devices(miller):
    """Two square MIM capacitors of the kit's density, one from A to X and one from A to Y."""
    side = round(math.sqrt(miller / MIM_DENSITY) / sizes_module.WIDTH_GRID) * sizes_module.WIDTH_GRID
    side = max(side, MIM_SMALLEST)
    entry = {"model": MIM_MODEL, "w": round(side, 2), "l": round(side, 2)}
    return {"CM1": dict(entry), "CM2": dict(entry)}


def _drive_area(path):
    return sum(devices.width(path["devices"][name]) * path["devices"][name]["l"] for name in ("M2", "M3"))


def size_class_ab(found, base, level, context, limit, vdd, log=print):
    """Every drive length and quiescent current worked. The least drive area among those within 0.8 of the
    limit, else among those within it, else the least worst error."""
    options = []
    for length in DRIVE_LENGTHS:
        for quiescent in QUIESCENT:
            path = class_ab_devices(found, base, level["peaks"], vdd, context["vref"], context["large"], quiescent,
                                    base["currents"]["stack"], length)
            options.append((path, feed_figures(found, path, context)))
            log(f"size: class-AB drive at L = {length:g} um and {quiescent * 1e9:g} nA quiescent, worst DC error"
                f" {options[-1][1]['worst']['error'] * 1e9:+.1f} nA")
    for share in (0.8, 1.0):
        fitting = [(path, figures) for path, figures in options
                   if abs(figures["worst"]["error"]) <= share * limit and figures["headroom"]["margin"] >= 0]
        if fitting:
            return min(fitting, key=lambda item: (_drive_area(item[0]), -item[0]["quiescent_design"])), options
    return min(options, key=lambda item: abs(item[1]["worst"]["error"])), options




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


def node_ranges(found, level, worked, corner, vdd, vref, large, clip, clip_current):
    """Equation (8) in this circuit: the span of BP, BN, S and OUT over +/- large, and each one's limits."""
    core = level["core"]
    output = {"model": level["output"]["model"], "w": level["output"]["w"], "l": level["output"]["l"],
              "nf": level["output"]["fingers"] // 2, "units": 2}
    vsg = level["output"]["vsg"][corner]
    clip_gate = float(devices.gate_for(found, clip, corner, clip_current))
    ranges = {}
    for name, values in (("BP", worked["bp"]), ("BN", worked["bn"])):
        low, high = float(np.min(values)), float(np.max(values))
        floor = float(devices.lookup(found, clip, corner, "vdsat", clip_gate, low))
        feed = "M6" if name == "BP" else "M9"
        ranges[name] = {"low": low, "high": high, "floor": floor,
                        "ceiling": high + float(np.min(worked["margins"][feed])), "limit_low": "clip copy",
                        "limit_high": feed}
    s_node = vdd - vsg
    gate = float(np.max(worked["bp"]))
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


def _static_supply(found, path, network, catch, corner, worked_zero, vdd):
    """Current that the input path draws from VDD with the input at VREF, IBIAS included."""
    unit = network["unit"]
    currents = path["currents"]
    pgate = network["gates"]["p"][corner]
    load = float(devices.current(found, catch["MKL"], corner, pgate, 1.0))
    branches = {
        "IBIAS and MBI3": unit * BIAS_FINGERS + 4 * unit,
        "bias units (MBI4 to MBI6)": 3 * unit,
        "OTA tail and output branches": currents["tail"] + 2 * currents["control"],
        "catch loads": 2 * load,
    }
    if path["feed"] == follower.CLASS_AB:
        branches["class AB at rest (M3, M6, M8, M9)"] = float(worked_zero["source"][0] + worked_zero["positive"][0]
                                                              + 2 * worked_zero["sink"][0])
    else:
        branches["class A at rest (MQ0, MQ1, M8, M9)"] = float(2 * path["quiescent"][corner]
                                                               + 2 * worked_zero["sink"][0])
    return branches


def size(spec, found, level, log=print):
    """The input path for the chosen level, its feed picked by the budgets, and every figure that it predicts.

    A line goes to log at every step, with the time since the input path began.
    """
    start = time.monotonic()

    def timed(line):
        log(f"{line} ({time.monotonic() - start:.1f} s)")

    targets, budgets, design, inputs = spec["targets"], spec["budgets"], spec["design"], spec["input"]
    vdd = targets["vdd"]
    large, small = targets["peak_large"], targets["peak_small"]
    network = bias(found, design["planning"]["ibias"])
    core = dict(level["core"])
    timed(f"size: input path bias lines at {len(tables.CORNERS)} corners, {network['unit'] * 1e9:g} nA a unit")

    # The catch holds against the largest reverse current: the clip control past full clip, plus a
    # class-A feed's own reverse current
    reverse = inputs["clip_overdrive"] * DRIVE * level["peaks"][CATCH_CORNER]
    catch = size_catch(found, core, budgets["turn_on"], budgets["catch_below"], vdd, network["gates"]["p"],
                       reverse, inputs["catch_move"])
    timed(f"size: catch sized, its level moves {catch['move'] * 1e3:.1f} mV up to {reverse * 1e6:.1f} uA")
    context = _context(level, catch["levels"], targets)

    limits = {"tail": design["planning"]["ota_tail"], "range_below": inputs["range_below"],
              "ota_offset": inputs["ota_offset"], "phase_margin": inputs["phase_margin"]}
    ota, ota_tried = size_ota(found, network, level, context, limits, vdd, log=timed)
    base = ota["base"]

    # Both feeds, in the specification's order
    candidates, paths, details = {}, {}, {}
    for name in inputs["feeds"]:
        if name == follower.CLASS_AB:
            (path, figures), options = size_class_ab(found, base, level, context, inputs["feed_error"], vdd,
                                                     log=timed)
            details[name] = [{"length": option["length"], "quiescent": option["quiescent_design"],
                              "worst": figures_["worst"], "headroom": figures_["headroom"],
                              "area": _drive_area(option)} for option, figures_ in options]
        else:
            path = class_a_devices(found, base, level["peaks"], vdd, context["vref"], large, catch["levels"])
            figures = feed_figures(found, path, context)
        paths[name], candidates[name] = path, figures
        timed(f"size: feed {name} worked, worst DC error {figures['worst']['error'] * 1e9:+.1f} nA at"
              f" {figures['worst']['corner']}")
    chosen, status = choose_feed(candidates, inputs["feed_error"])
    path = paths[chosen]
    miller, loops = size_compensation(found, path, level, context, inputs["phase_margin"], log=timed)

    # Predictions and ranges per corner
    points = np.array([context["vref"], context["vref"] + large, context["vref"] - large])
    states = {corner: follower.state(found, path, corner, points, context["ra"][corner], context["vref"], core,
                                     catch["levels"][corner])
              for corner in tables.CORNERS}
    full_clip = {corner: max(float(worked["positive"][1]), float(worked["negative"][2]))
                 for corner, worked in states.items()}
    clip = size_clip(found, catch["levels"], full_clip, inputs["clip_overdrive"])
    published = published_range(found, vdd, context["vref"])
    corners = {}
    for corner, worked in states.items():
        ra, level_catch = context["ra"][corner], catch["levels"][corner]
        ranges = follower.input_range(found, path, corner, ra, context["vref"], core, level_catch)
        clip_positive = _clip_current(found, clip, corner, float(worked["positive"][1]), level_catch)
        clip_negative = _clip_current(found, clip, corner, float(worked["negative"][2]), level_catch)
        stability = loops[corner]
        corners[corner] = {
            "ra_ohm": ra,
            "range": ranges,
            "clip_current": {"positive": clip_positive, "negative": clip_negative},
            "phase_margin": stability["margin"],
            "crossing_hz": stability["crossing"],
            "nodes": node_ranges(found, level, worked, corner, vdd, context["vref"], large, clip,
                                 inputs["clip_overdrive"] * max(clip_positive, clip_negative)),
            "offset": float(worked["split"][0]),
            "supply": _static_supply(found, path, network, catch["devices"], corner,
                                     {key: values[:1] for key, values in worked.items() if key != "margins"}, vdd),
        }
        timed(f"size: predictions at {corner}, input range {ranges['below'] * 1e3:.0f} mV below and"
              f" {ranges['above'] * 1e3:.0f} mV above VREF")

    # The 10 mV budget at its corner
    corner = SMALL_CORNER
    ra = context["ra"][corner]
    feeds_share = follower.mean_share(found, path, corner, ra, context["vref"], core, catch["levels"][corner], small,
                                      large)
    offset = corners[corner]["offset"]
    offset_share = (offset / small) ** 2 / 2
    tracking_share = follower.tracking_share(found, path, corner, ra, context["vref"], core, catch["levels"][corner],
                                             small, large)
    worked_small = follower.state(found, path, corner, np.array([context["vref"] - small]), ra, context["vref"], core,
                                  catch["levels"][corner])
    leak, _ = _catch_leak(found, catch["devices"], corner, float(worked_small["bp"][0]), vdd,
                          network["gates"]["p"][corner])
    mean = 2 / np.pi * small / ra
    catch_share = 2 * leak / mean
    if chosen == follower.CLASS_A:
        catch_share += float(devices.current(found, core, corner, catch["levels"][corner], catch["levels"][corner])) / mean
    output_share = level["offset"]["sigma"] / (2 / np.pi * small)
    # The signed shares can cancel; the budget counts their magnitudes
    systematic = abs(feeds_share) + abs(tracking_share) + abs(catch_share)
    budget = {"corner": corner, "feeds": feeds_share, "ota": tracking_share, "ota_offset": offset,
              "offset_alone": offset_share, "catch": catch_share, "catch_leak": leak, "output_sigma": output_share,
              "signed": feeds_share + tracking_share + catch_share, "systematic": systematic,
              "with_sigma": systematic + output_share, "limit": inputs["mean_error"]}
    timed(f"size: {small * 1e3:g} mV budget at {corner}, {systematic * 100:.1f}% without and"
          f" {(systematic + output_share) * 100:.1f}% with sigma against {inputs['mean_error'] * 100:g}%")

    return {
        "feed": chosen,
        "status": status,
        "candidates": {name: {"worst": figures["worst"], "headroom": figures["headroom"],
                              "errors": figures["errors"], "closes": closes(figures, inputs["feed_error"])}
                       for name, figures in candidates.items()},
        "class_ab_options": details.get(follower.CLASS_AB, []),
        "ota": {**{key: ota[key] for key in OTA_KEYS},
                "tried": [{key: entry[key] for key in OTA_KEYS} for entry in ota_tried]},
        "catch": {key: catch[key] for key in ("levels", "move", "target", "reverse", "load_current")},
        "quiescent": path.get("quiescent_design"),
        "length": path.get("length"),
        "currents": path["currents"],
        "published": published,
        "corners": corners,
        "budget": budget,
        "devices": drawn_devices(path, catch["devices"], clip),
        "capacitors": compensation_devices(miller),
        "miller": miller,
        "miller_choices": list(MILLER_CHOICES),
        "phase_limit": inputs["phase_margin"],
        "phase_met": min(min(entry["margin"]) for entry in loops.values()) >= inputs["phase_margin"],
        "clip": clip,
    }


def node_a(found, level, corner):
    """Node A's load besides the drive devices: RA's two devices, the deep n-well junction and wiring."""
    resistor = level["resistor"]
    unit = {"model": resistor["model"], "w": resistor["w"], "l": resistor["l"], "nf": resistor["nf"], "units": 1}
    half = 0.9
    return float(devices.lookup(found, unit, corner, "cdiode_w", half, half) * devices.width(unit)
                 + devices.gate_capacitance(found, unit, corner, half, half)) + JUNCTION_A + WIRING_A
