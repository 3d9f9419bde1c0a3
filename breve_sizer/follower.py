"""The regulated input follower and its two feeds, worked at DC from the gm/ID tables."""

import math

import numpy as np

from breve_sizer import devices

# Saturation margin kept by the sizing, in V
SATURATION_MARGIN = 0.05

# Feed kinds, as the specification names them
CLASS_AB = "class_ab"
CLASS_A = "class_a"
FEEDS = (CLASS_AB, CLASS_A)


class FollowerError(Exception):
    """An input path that can't be worked. The message is one line."""


def _ratio(found, device, corner, vgs, vds, reference, vsb=0.0):
    """Current at vds over the current at the reference drain voltage, same gate."""
    return (devices.current(found, device, corner, vgs, vds, vsb)
            / devices.current(found, device, corner, vgs, reference, vsb))


def _node(found, core, corner, current, catch):
    """Voltage of a core's diode node fed current: the diode's gate voltage, or the catch below it."""
    forward = np.maximum(current, 1e-12)
    return np.maximum(catch, devices.gate_for(found, core, corner, forward))


# The OTA: a symmetrical OTA whose four mirrors are wide-swing cascodes

def cascode_level(found, path, corner, points=401):
    """Drain level of the PMOS mirror devices below VDD, in V.

    MO10 is a diode on a bias unit that sets the cascodes' gate. Each mirror device's drain then
    sits a cascode's gate voltage away from that line.
    """
    parts, half = path["devices"], path["currents"]["tail"] / 2
    gate = float(devices.gate_for(found, parts["MO10"], corner, path["currents"]["stack"]))
    room = np.linspace(0.0, gate, points)
    total = room + devices.gate_for(found, parts["MO6C"], corner, np.full(points, half), vds=0.6, vsb=room)
    return float(np.interp(gate, total, room))


def _cached(path, key, compute):
    """A per-corner figure of the path, worked once. A path's devices are not changed after it is built."""
    store = path.setdefault("cache", {})
    if key not in store:
        store[key] = compute()
    return store[key]


def ota_operating_point(found, path, corner):
    """Gate lines, cascode levels and each cascoded output's conductance per amp, at the quiescent split.

    Paths built on one OTA share its store, so it is worked once for them all.
    """
    store = path.setdefault("ota_cache", {})
    if corner not in store:
        store[corner] = _ota_operating_point(found, path, corner)
    return store[corner]


def _ota_operating_point(found, path, corner):
    parts, half = path["devices"], path["currents"]["tail"] / 2
    room = cascode_level(found, path, corner)
    load = float(devices.gate_for(found, parts["MO4"], corner, half, vds=room))
    sink = float(devices.gate_for(found, parts["MO8"], corner, half))

    # The cascoded PMOS output's conductance is its device's divided by the cascode's intrinsic gain
    gate_p = float(devices.gate_for(found, parts["MO6C"], corner, half, vds=0.5, vsb=room))
    cascode_p = float(devices.lookup(found, parts["MO6C"], corner, "gm_gds", gate_p, 0.5, room))
    out_p = float(devices.conductance(found, parts["MO6"], corner, load, room)) / half / cascode_p
    pair = float(devices.gate_for(found, parts["MO1"], corner, half, vds=0.5))
    gm_id = float(devices.lookup(found, parts["MO1"], corner, "gm_id", pair, 0.5))
    across = max(load - room, devices.FLOOR)
    diode_cascode = float(devices.gate_for(found, parts["MO4C"], corner, half, vds=across, vsb=room))
    return {"room_p": room, "load": load, "sink": sink, "out_p": out_p, "gm_id": gm_id, "pair_gate": pair,
            "cascode_p": gate_p, "diode_cascode": diode_cascode, "diode_across": across}


def ota_split(found, path, corner, x, y):
    """Input difference (VIN - VA) that balances the OTA's two output currents with X and Y where they are.

    The current into Y is MO6's copy of MO5 (I2). The current out of X is MO9's copy of MO8, which
    MO7 feeds with a copy of MO4 (I1). A cascoded PMOS copy carries its diode's current exactly
    when its output sits where the diode side's cascode drain does, and changes by its output
    conductance away from there; MO9 is a plain copy, read from the tables at X. The pair must
    split unevenly for the two currents to meet.
    """
    point = ota_operating_point(found, path, corner)
    parts, vdd, tail = path["devices"], path["vdd"], path["currents"]["tail"]
    diode_p = vdd - point["load"]
    into_y = 1 + (diode_p - np.asarray(y, dtype=float)) * point["out_p"]
    feed7 = 1 + (diode_p - point["sink"]) * point["out_p"]
    sink = point["sink"]
    out_x = feed7 * (devices.current(found, parts["MO9"], corner, sink, np.asarray(x, dtype=float))
                     / devices.current(found, parts["MO8"], corner, sink, sink))
    difference = tail * (into_y - out_x) / (into_y + out_x)
    return difference / (point["gm_id"] * tail / 2)


def ota_tail_node(found, path, corner, vin):
    """Source node of the input pair at each VIN."""
    pair = path["devices"]["MO1"]
    half = path["currents"]["tail"] / 2
    vin = np.asarray(vin, dtype=float)
    return devices.bisect(lambda source: half - devices.current(found, pair, corner, vin - source, 0.5, source),
                      np.zeros_like(vin), vin)


def ota_margins(found, path, corner, vin, va, x, y):
    """Saturation margins of the OTA's devices at each point."""
    parts, vdd = path["devices"], path["vdd"]
    point = ota_operating_point(found, path, corner)
    tail = ota_tail_node(found, path, corner, vin)
    drain = vdd - point["load"]
    room_p = point["room_p"]
    return {
        "MO1": devices.margin(found, parts["MO1"], corner, vin - tail, drain - tail, tail),
        "MO2": devices.margin(found, parts["MO2"], corner, va - tail, drain - tail, tail),
        "MO3": devices.margin(found, parts["MO3"], corner, path["bias_gate"][corner], tail),
        "MO6": devices.margin(found, parts["MO6"], corner, point["load"], np.full_like(vin, room_p)),
        "MO4C": devices.margin(found, parts["MO4C"], corner, point["diode_cascode"],
                           np.full_like(vin, point["diode_across"]), room_p),
        "MO6C": devices.margin(found, parts["MO6C"], corner, point["cascode_p"], vdd - room_p - y, room_p),
        "MO9": devices.margin(found, parts["MO9"], corner, point["sink"], x),
    }


# Class AB: node A driven by M3 (PMOS source) and M2 (NMOS sink) through a Monticelli control

def control_biases(found, path, corner):
    """VBN and VBP of the class-AB control from its two replica stacks."""
    parts, stack, vdd = path["devices"], path["currents"]["stack"], path["vdd"]
    lower = devices.gate_for(found, parts["MC3"], corner, stack)
    upper = devices.gate_for(found, parts["MC4"], corner, stack, vsb=lower)
    source = devices.gate_for(found, parts["MC5"], corner, stack)
    drop = devices.gate_for(found, parts["MC6"], corner, stack, vsb=source)
    return float(lower + upper), float(vdd - source - drop)


def control_curve(found, path, corner, points=241):
    """Y against X where the control pair carries the OTA's output current, on a grid of X."""
    return _cached(path, ("control", corner), lambda: _control_curve(found, path, corner, points))


def _control_curve(found, path, corner, points):
    parts, control, vdd = path["devices"], path["currents"]["control"], path["vdd"]
    vbn, vbp = control_biases(found, path, corner)
    x = np.linspace(devices.FLOOR, vdd - devices.FLOOR, points)

    def excess(y):
        across = np.maximum(y - x, 0.0)
        return (devices.current(found, parts["MC1"], corner, vbn - x, across, x)
                + devices.current(found, parts["MC2"], corner, y - vbp, across, vdd - y) - control)

    return x, devices.bisect(excess, x, np.full_like(x, vdd), iterations=40), vbn, vbp


def class_ab_output(found, path, corner, va, ir):
    """X, Y and the currents of M2 and M3 that put ir into node A at voltage va."""
    parts, vdd = path["devices"], path["vdd"]
    grid_x, grid_y, vbn, vbp = control_curve(found, path, corner)
    va, ir = np.broadcast_arrays(np.asarray(va, dtype=float), np.asarray(ir, dtype=float))

    def shortfall(x):
        y = np.interp(x, grid_x, grid_y)
        return (devices.current(found, parts["M2"], corner, x, va, 0.0)
                - devices.current(found, parts["M3"], corner, vdd - y, vdd - va) + ir)

    x = devices.bisect(shortfall, np.full(va.shape, devices.FLOOR), np.full(va.shape, vdd - devices.FLOOR), iterations=40)
    y = np.interp(x, grid_x, grid_y)
    sink = devices.current(found, parts["M2"], corner, x, va)
    source = devices.current(found, parts["M3"], corner, vdd - y, vdd - va)
    return {"x": x, "y": y, "sink": sink, "source": source, "vbn": vbn, "vbp": vbp,
            "residual": source - sink - ir}


def class_ab(found, path, corner, vin, ra, vref, core, catch, passes=3):
    """DC state of the class-AB input path at each VIN: node voltages, feed currents, margins."""
    parts, vdd = path["devices"], path["vdd"]
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    va = vin.copy()
    for _ in range(passes):
        ir = (va - vref) / ra
        out = class_ab_output(found, path, corner, va, ir)
        split = ota_split(found, path, corner, out["x"], out["y"])
        va = vin - split
    ir = (va - vref) / ra
    out = class_ab_output(found, path, corner, va, ir)
    x, y = out["x"], out["y"]

    # Positive feed: M6 copies M3 into BP
    gate_p = vdd - y
    bp = _node(found, core, corner, out["source"], catch)
    for _ in range(passes):
        into_bp = out["source"] * _ratio(found, parts["M6"], corner, gate_p, vdd - bp, vdd - va)
        bp = _node(found, core, corner, into_bp, catch)

    # Negative feed: M7 copies M2, and the PMOS mirror M8/M9 turns it into BN
    mirror = devices.gate_for(found, parts["M8"], corner, np.maximum(out["sink"], 1e-12))
    for _ in range(passes):
        copy = out["sink"] * _ratio(found, parts["M7"], corner, x, vdd - mirror, va)
        mirror = devices.gate_for(found, parts["M8"], corner, np.maximum(copy, 1e-12))
    bn = _node(found, core, corner, copy, catch)
    for _ in range(passes):
        into_bn = copy * _ratio(found, parts["M9"], corner, mirror, vdd - bn, mirror)
        bn = _node(found, core, corner, into_bn, catch)

    margins = ota_margins(found, path, corner, vin, va, x, y)
    lines = np.ones_like(vin)
    margins.update({
        "MBI4": devices.margin(found, parts["MBI4"], corner, path["bias_gate_p"][corner], (vdd - out["vbn"]) * lines),
        "MBI5": devices.margin(found, parts["MBI5"], corner, path["bias_gate"][corner], out["vbp"] * lines),
        "MC1": devices.margin(found, parts["MC1"], corner, out["vbn"] - x, y - x, x),
        "MC2": devices.margin(found, parts["MC2"], corner, y - out["vbp"], y - x, vdd - y),
        "M2": devices.margin(found, parts["M2"], corner, x, va),
        "M3": devices.margin(found, parts["M3"], corner, gate_p, vdd - va),
        "M6": devices.margin(found, parts["M6"], corner, gate_p, vdd - bp),
        "M7": devices.margin(found, parts["M7"], corner, x, vdd - mirror),
        "M9": devices.margin(found, parts["M9"], corner, mirror, vdd - bn),
    })
    return {"vin": vin, "va": va, "ir": ir, "x": x, "y": y, "bp": bp, "bn": bn, "positive": into_bp,
            "negative": into_bn, "sink": out["sink"], "source": out["source"], "residual": out["residual"],
            "split": vin - va, "margins": margins}


# Class A: MQ0 feeds IQ into node A, M2 sinks IQ - IR with its drain held at the catch level

def class_a(found, path, corner, vin, ra, vref, core, catch, passes=3):
    """DC state of the class-A input path at each VIN."""
    parts, vdd = path["devices"], path["vdd"]
    quiescent = path["quiescent"][corner]
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    reference_p = devices.gate_for(found, parts["MQR"], corner, quiescent)
    reference_n = devices.gate_for(found, parts["MQS"], corner, quiescent)
    hold = catch
    va = vin.copy()
    for _ in range(passes):
        ir = (va - vref) / ra
        supplied = quiescent * _ratio(found, parts["MQ0"], corner, reference_p, vdd - va, reference_p)
        sunk = supplied - ir
        x = devices.gate_for(found, parts["M2"], corner, np.maximum(sunk, 1e-12), vds=hold)
        split = ota_split(found, path, corner, x, x)
        va = vin - split
    ir = (va - vref) / ra
    supplied = quiescent * _ratio(found, parts["MQ0"], corner, reference_p, vdd - va, reference_p)
    sunk = supplied - ir
    x = devices.gate_for(found, parts["M2"], corner, np.maximum(sunk, 1e-12), vds=hold)

    # Positive feed: MQ1 sources IQ into BP and M6 sinks its copy of M2
    bp = np.full_like(vin, catch)
    for _ in range(passes):
        into_bp = (quiescent * _ratio(found, parts["MQ1"], corner, reference_p, vdd - bp, reference_p)
                   - sunk * _ratio(found, parts["M6"], corner, x, bp, hold))
        bp = _node(found, core, corner, into_bp, catch)

    # Negative feed: M7's copy through M8/M9 into BN, and MQ2 sinks IQ from it
    copy = sunk * _ratio(found, parts["M7"], corner, x, vdd - 0.9, hold)
    mirror = devices.gate_for(found, parts["M8"], corner, np.maximum(copy, 1e-12))
    for _ in range(passes):
        copy = sunk * _ratio(found, parts["M7"], corner, x, vdd - mirror, hold)
        mirror = devices.gate_for(found, parts["M8"], corner, np.maximum(copy, 1e-12))
    bn = np.full_like(vin, catch)
    for _ in range(passes):
        into_bn = (copy * _ratio(found, parts["M9"], corner, mirror, vdd - bn, mirror)
                   - quiescent * _ratio(found, parts["MQ2"], corner, reference_n, bn, reference_n))
        bn = _node(found, core, corner, into_bn, catch)

    cascode = devices.gate_for(found, parts["MQC"], corner, np.maximum(sunk, 1e-12), vds=va - hold, vsb=hold)
    margins = ota_margins(found, path, corner, vin, va, x, x)
    margins.update({
        "MQ0": devices.margin(found, parts["MQ0"], corner, reference_p, vdd - va),
        "MQC": devices.margin(found, parts["MQC"], corner, cascode, va - hold, hold),
        "M2": devices.margin(found, parts["M2"], corner, x, np.full_like(vin, hold)),
        "MQ1": devices.margin(found, parts["MQ1"], corner, reference_p, vdd - bp),
        "M6": devices.margin(found, parts["M6"], corner, x, bp),
        "M7": devices.margin(found, parts["M7"], corner, x, vdd - mirror),
        "M9": devices.margin(found, parts["M9"], corner, mirror, vdd - bn),
        "MQ2": devices.margin(found, parts["MQ2"], corner, reference_n, bn),
    })
    return {"vin": vin, "va": va, "ir": ir, "x": x, "y": x, "bp": bp, "bn": bn, "positive": into_bp,
            "negative": into_bn, "sink": sunk, "source": supplied, "residual": np.zeros_like(vin),
            "split": vin - va, "margins": margins}


STATES = {CLASS_AB: class_ab, CLASS_A: class_a}


def state(found, path, corner, vin, ra, vref, core, catch):
    return STATES[path["feed"]](found, path, corner, vin, ra, vref, core, catch)


# Feed errors

def feed_errors(found, path, corner, ra, vref, core, catch, small, large):
    """Each feed's DC error at VREF +/- small, in A, against its own gain at VREF +/- large.

    The reference is the current that RA carries, so the OTA's offset and RA's own curvature
    (which RB undoes) are left out. The OTA's offset is budgeted on its own. The trim removes an
    error that scales with the signal, so a feed's error is what is left at the small input once
    the gain that the feed shows at the large input is taken out. The feed of the other half
    counts what it drives forward into its core. A reverse current goes to the catch and costs
    nothing.
    """
    points = np.array([vref + small, vref - small, vref + large, vref - large])
    worked = state(found, path, corner, points, ra, vref, core, catch)
    positive, negative, ir = worked["positive"], worked["negative"], worked["ir"]
    gain_positive = positive[2] / ir[2]
    gain_negative = negative[3] / -ir[3]
    return {
        "positive": {"on": float(positive[0] - gain_positive * ir[0]), "off": float(max(positive[1], 0.0))},
        "negative": {"on": float(negative[1] + gain_negative * ir[1]), "off": float(max(negative[0], 0.0))},
        "gain": {"positive": float(gain_positive), "negative": float(gain_negative)},
        "split": float(worked["split"][0]),
    }


def worst_error(errors):
    """(feed, side, error) of the largest error magnitude. Ties go to the first listed."""
    picked = None
    for feed in ("positive", "negative"):
        for side in ("on", "off"):
            value = errors[feed][side]
            if picked is None or abs(value) > abs(picked[2]):
                picked = (feed, side, value)
    return picked


def within(error, limit):
    """A feed error of either sign meets its limit only while its magnitude is at most the limit."""
    return abs(error) <= limit


def _sine(found, path, corner, ra, vref, core, catch, peak, large, points):
    """The path worked at points of one period of a sine of peak, as if it followed at DC, then at
    VREF + large and VREF - large (the last two entries), where each half's gain is read."""
    phase = (np.arange(points) + 0.5) / points * 2 * np.pi
    inputs = vref + peak * np.sin(phase)
    return inputs, state(found, path, corner, np.concatenate([inputs, [vref + large, vref - large]]), ra, vref,
                         core, catch)


def mean_share(found, path, corner, ra, vref, core, catch, peak, large, points=64):
    """Share of a half-wave mean at a sine of peak that the feeds add, from their DC transfer.

    Each half's gain at the large input is taken out as the trim would, and the reference is RA's
    own current, so the OTA's offset is left to its own term.
    """
    _, worked = _sine(found, path, corner, ra, vref, core, catch, peak, large, points)
    ir = worked["ir"]
    gain_positive = worked["positive"][-2] / ir[-2]
    gain_negative = worked["negative"][-1] / -ir[-1]
    delivered = (np.maximum(worked["positive"][:-2], 0) / gain_positive
                 + np.maximum(worked["negative"][:-2], 0) / gain_negative)
    return float(np.mean(delivered) / np.mean(np.abs(ir[:-2])) - 1)


def tracking_share(found, path, corner, ra, vref, core, catch, peak, large, points=64):
    """Share of a half-wave mean at a sine of peak that the follower's tracking (VA against VIN) adds.

    RA's current is compared with what VIN - VREF would drive through RA, each half's gain at the
    large input taken out as the trim would, so only the part of the OTA's split that does not
    scale with the signal is left.
    """
    inputs, worked = _sine(found, path, corner, ra, vref, core, catch, peak, large, points)
    ir = worked["ir"]
    gain_positive = ir[-2] * ra / large
    gain_negative = -ir[-1] * ra / large
    delivered = np.maximum(ir[:-2], 0) / gain_positive + np.maximum(-ir[:-2], 0) / gain_negative
    return float(np.mean(delivered) / np.mean(np.abs(inputs - vref) / ra) - 1)


def input_range(found, path, corner, ra, vref, core, catch, span=0.45, step=0.0025):
    """How far below and above VREF the input goes before a device of the path leaves saturation.

    Returns {"below": V, "above": V, "below_device": name, "above_device": name}. A path that can't
    drive node A (the follower's residual past 1% of IR) counts as out of range too.
    """
    result = {}
    for side, sign in (("below", -1), ("above", 1)):
        offsets = np.arange(step, span + step / 2, step)
        worked = state(found, path, corner, vref + sign * offsets, ra, vref, core, catch)
        failing = None
        for index, offset in enumerate(offsets):
            names = [name for name, values in worked["margins"].items() if values[index] < 0]
            drive = abs(worked["residual"][index]) > 0.01 * abs(worked["ir"][index])
            if names or drive:
                failing = (index, names[0] if names else "drive")
                break
        if failing is None:
            result[side], result[f"{side}_device"] = float(span), "none within the span"
            continue
        index, name = failing
        if index == 0:
            result[side], result[f"{side}_device"] = 0.0, name
            continue
        # Interpolate the crossing of the failing device's margin between the last two points
        if name in worked["margins"]:
            before, after = worked["margins"][name][index - 1], worked["margins"][name][index]
            fraction = before / (before - after) if before != after else 1.0
        else:
            fraction = 1.0
        result[side] = float(offsets[index - 1] + fraction * step)
        result[f"{side}_device"] = name
    return result


def headroom(found, path, corner, ra, vref, core, catch, large):
    """Least saturation margin in V over the path's devices at VREF and VREF +/- large, and its device."""
    worked = state(found, path, corner, np.array([vref, vref + large, vref - large]), ra, vref, core, catch)
    least = None
    for name, values in worked["margins"].items():
        value = float(np.min(values))
        if least is None or value < least[1]:
            least = (name, value)
    residual = np.abs(worked["residual"]) > 0.01 * np.maximum(np.abs(worked["ir"]), 1e-9)
    if np.any(residual):
        least = ("drive", -float(np.max(np.abs(worked["residual"]))) * ra)
    return least


# Loop stability of the follower

FREQUENCIES = np.logspace(2, 10, 3201)


def _crossing(gain):
    """(phase margin in degrees, crossing in Hz) of a loop gain sampled on FREQUENCIES."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        return 180.0, 0.0
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise FollowerError("the loop gain stays over 1 up to 10 GHz")
    index = int(below[0])
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = FREQUENCIES[index - 1] * (FREQUENCIES[index] / FREQUENCIES[index - 1]) ** fraction
    return 180.0 + float(phase[index - 1] + fraction * (phase[index] - phase[index - 1])), float(crossing)


def _mirror_pole(found, parts, corner, diode, copy, gate, drain):
    """A mirror node's pole in rad/s: its diode's gm over both gates."""
    gm = float(devices.transconductance(found, parts[diode], corner, gate, drain))
    load = (float(devices.gate_capacitance(found, parts[diode], corner, gate, drain))
            + float(devices.gate_capacitance(found, parts[copy], corner, gate, drain)))
    return gm / load


def phase_margin(found, path, corner, vin, ra, vref, core, catch, node_a, miller=0.0):
    """The input loop's phase margin at each VIN, with node A's own load node_a (F) besides the drive devices.

    The loop is broken at MO2's gate. Half the OTA's current reaches Y through MO5/MO6, the other
    half X through the tail, MO4/MO7 and MO8/MO9. The control pair couples X and Y as two common-
    gate devices, X and Y drive node A through M2 and M3, and a capacitor of miller (F) from A to
    X and another from A to Y compensate the loop. The three nodes are solved at each frequency.
    """
    if path["feed"] != CLASS_AB:
        raise FollowerError("the loop model covers the class-AB drive only")
    parts, vdd = path["devices"], path["vdd"]
    worked = state(found, path, corner, vin, ra, vref, core, catch)
    point = ota_operating_point(found, path, corner)
    half = path["currents"]["tail"] / 2
    gm_ota = point["gm_id"] * half
    room, load, sink = point["room_p"], point["load"], point["sink"]
    vbn, vbp = control_biases(found, path, corner)

    # The OTA's two paths; the slow one also crosses the tail node
    s = 2j * math.pi * FREQUENCIES
    fast = _mirror_pole(found, parts, corner, "MO5", "MO6", load, room)
    tail = 2 * gm_ota / (2 * float(devices.drain_capacitance(found, parts["MO1"], corner, 0.5))
                         + float(devices.drain_capacitance(found, parts["MO3"], corner, 0.3)))
    slow = (tail, _mirror_pole(found, parts, corner, "MO4", "MO7", load, room),
            _mirror_pole(found, parts, corner, "MO8", "MO9", sink, sink))
    into_y = 0.5 * gm_ota / (1 + s / fast)
    into_x = 0.5 * gm_ota / ((1 + s / slow[0]) * (1 + s / slow[1]) * (1 + s / slow[2]))

    margins, crossings = [], []
    for index in range(len(worked["vin"])):
        va, x, y = (float(worked[key][index]) for key in ("va", "x", "y"))
        gate_p = vdd - y
        gm_sink = float(devices.transconductance(found, parts["M2"], corner, x, va))
        gm_source = float(devices.transconductance(found, parts["M3"], corner, gate_p, vdd - va))
        node_g = float(1 / ra + devices.conductance(found, parts["M2"], corner, x, va)
                       + devices.conductance(found, parts["M3"], corner, gate_p, vdd - va))
        node_c = float(node_a + devices.drain_capacitance(found, parts["M2"], corner, va)
                       + devices.drain_capacitance(found, parts["M3"], corner, vdd - va)
                       + devices.gate_capacitance(found, parts["MO2"], corner, point["pair_gate"], 0.5))
        x_c = float(devices.gate_capacitance(found, parts["M2"], corner, x, va)
                    + devices.gate_capacitance(found, parts["M7"], corner, x, 0.8)
                    + devices.drain_capacitance(found, parts["MO9"], corner, x))
        y_c = float(devices.gate_capacitance(found, parts["M3"], corner, gate_p, vdd - va)
                    + devices.gate_capacitance(found, parts["M6"], corner, gate_p, 0.8))
        x_g = float(devices.conductance(found, parts["MO9"], corner, sink, x))
        y_g = point["out_p"] * half
        across = max(y - x, devices.FLOOR)
        gm_n = float(devices.transconductance(found, parts["MC1"], corner, vbn - x, across, x))
        gm_p = float(devices.transconductance(found, parts["MC2"], corner, y - vbp, across, vdd - y))

        # Nodal matrix of X, Y and A; the pair carries gm_p Y - gm_n X from Y to X
        matrix = np.zeros((len(s), 3, 3), dtype=complex)
        matrix[:, 0, 0] = x_g + s * (x_c + miller) + gm_n
        matrix[:, 0, 1] = -gm_p
        matrix[:, 0, 2] = -s * miller
        matrix[:, 1, 0] = -gm_n
        matrix[:, 1, 1] = y_g + s * (y_c + miller) + gm_p
        matrix[:, 1, 2] = -s * miller
        matrix[:, 2, 0] = gm_sink - s * miller
        matrix[:, 2, 1] = gm_source - s * miller
        matrix[:, 2, 2] = node_g + s * (node_c + 2 * miller)
        sources = np.zeros((len(s), 3), dtype=complex)
        sources[:, 0], sources[:, 1] = into_x, into_y
        nodes = np.linalg.solve(matrix, sources[:, :, None])[:, :, 0]
        margin, crossing = _crossing(-nodes[:, 2])
        margins.append(margin)
        crossings.append(crossing)
    return {"margin": margins, "crossing": crossings}
