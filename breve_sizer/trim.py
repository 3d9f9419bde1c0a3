"""The 5-bit current-steering trim of M20 and M22: nominal code, rooms and weights by the bit."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from breve_sizer import ngspice, tables


class TrimError(Exception):
    """A trim that can't be drawn or can't cover its range. The message is one line."""


# Two fingers of M20's own finger feed 32 equal cascodes, one of which always goes to the dump,
# so code c steers c / 32 of their current to S
FINGERS = 2

# The cascodes' gate line VCT is a standard-VT diode, so T rises with temperature as M20T's
# saturation voltage does. The cascodes run in weak inversion, and those
# at the dump (VDD) carry more than those at S by their DIBL, which bows the code curve: at 1 um
# the largest step reached 0.79% at ff -40 C, at 4 um 0.68%. With 2 um cascodes and an 8 um
# diode T sat only 2 mV over M20T's saturation voltage at the ff -40 C peak, and at 4 um and
# 16 um it is 87 mV.
CASCODE = {"model": "nfet_01v8_lvt", "w": 4.0, "l": 4.0}

# VCT carries the charge that the gate lines take as they switch, so its diode runs on eight bias
# units, one finger a unit. On one unit it recovered with about 1 us and the search's output crept
# by 1 mV after each step.
BIAS = {"model": "nfet_01v8", "w": 0.42, "l": 16.0, "nf": 8}
BIAS_CURRENT = 250e-9


def ideal_weights(finger_w, bits, fingers=FINGERS):
    """Each bit's share of M20's width with every cascode alike, LSB first."""
    unit = fingers * finger_w / (1 << bits)
    return [unit * (1 << bit) for bit in range(bits)]


def design(main, finger_w, gains, sigma, bits, fingers=FINGERS):
    """The splitter on ideal weights: the lowest nominal code that leaves 3 sigma below, and its rooms."""
    if not (main > 0 and finger_w > 0 and gains):
        raise TrimError("the trim needs a main width and a finger above zero and corner gains")
    weights = ideal_weights(finger_w, bits, fingers)
    entry = {"unit": weights[0], "nominal_code": 0, "fingers": fingers}
    return settle(main, entry, gains, sigma, bits, {corner: list(weights) for corner in ("tt", *gains)})


def rooms(main, unit, code, gains, codes, weights=None, design="tt"):
    """Room below and above the nominal code at each corner, as fractions of the gain.

    gains holds each corner's untrimmed gain relative to the design point, from everything but
    the segments. The room below is how far a half's gain may sit above the target and still be
    trimmed down to it at code 0. The room above is the same for a low gain at the top code.
    weights, when given, holds each corner's segment weights in M20 widths, LSB first, in place
    of unit x 2^k, and the design point's code sets the target.
    """
    total = width_at(main, unit, code, weights[design] if weights else None)
    below, above = {}, {}
    for corner, gain in gains.items():
        own = weights[corner] if weights else None
        below[corner] = total / (gain * width_at(main, unit, 0, own)) - 1
        above[corner] = 1 - total / (gain * width_at(main, unit, codes, own))
    return below, above


def needs(sigma, gains):
    """3 sigma at each corner, from one sigma or from each corner's own."""
    if isinstance(sigma, dict):
        return {corner: 3 * sigma[corner] for corner in gains}
    return {corner: 3 * sigma for corner in gains}


def shortfall(below, above, need):
    """Least room on either side less the corner's 3 sigma. At or above zero, the trim covers."""
    return min(min(below[corner], above[corner]) - need[corner] for corner in need)


def settle(main, entry, gains, sigma, bits, weights, design="tt"):
    """The trim again on given weights: the lowest nominal code that leaves 3 sigma below.

    Each corner's weights are either a list of one a bit, LSB first, or {"codes": widths} with
    the trim's width at every code, which holds a curve that bits alone can't. covers is False
    when no code leaves 3 sigma on both sides at every corner. The code kept is then the one that
    comes closest.
    """
    codes = (1 << bits) - 1
    for corner in [design, *gains]:
        own = weights.get(corner, ())
        count, expected = (len(own["codes"]), codes + 1) if isinstance(own, dict) else (len(own), bits)
        if count != expected:
            raise TrimError(f"trim weights at {corner}: expected {expected}, got {count}")
    need = needs(sigma, gains)
    best = None
    for code in range(codes + 1):
        below, above = rooms(main, entry["unit"], code, gains, codes, weights, design)
        short = shortfall(below, above, need)
        if all(below[corner] >= need[corner] - 1e-12 for corner in need) and short >= -1e-12:
            best = (code, below, above, True)
            break
        if best is None or short > best[4]:
            best = (code, below, above, False, short)
    code, below, above, covers = best[:4]
    settled = dict(entry)
    settled.update({
        "nominal_code": code, "room_below": below, "room_above": above, "covers": covers, "weights": weights,
        "ideal_code": entry["nominal_code"],
        "step": (width_at(main, entry["unit"], min(code + 1, codes), weights[design])
                 - width_at(main, entry["unit"], min(code, codes - 1), weights[design]))
                / width_at(main, entry["unit"], code, weights[design]),
        "largest_step": {corner: largest_step(main, entry["unit"], code, codes, own) for corner, own in weights.items()},
    })
    return settled


def width_at(main, unit, code, weights=None):
    """M20's width with the trim at code: from the unit, from a weight a bit, or from a width a code."""
    if weights is None:
        return main + code * unit
    if isinstance(weights, dict):
        return main + weights["codes"][code]
    return main + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def largest_step(main, unit, code, codes, weights=None):
    """Largest change of gain between neighbouring codes, as a fraction of the gain at the nominal code."""
    widths = [width_at(main, unit, value, weights) for value in range(codes + 1)]
    return max(abs(high - low) for low, high in zip(widths, widths[1:])) / width_at(main, unit, code, weights)


# Weights from ngspice

def _finger(name, drain, gate, source, model, w, l):
    area, perimeter = w * tables.DIFFUSION, 2 * (w + tables.DIFFUSION)
    return (f"X{name} {drain} {gate} {source} 0 sky130_fd_pr__{model} W={w:g} L={l:g} nf=1"
            f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def weights_deck(core, bits, corner, gate, drain, vdd, models, fingers=FINGERS, cascode=CASCODE, bias=BIAS):
    """M20 and its splitter at every code, the S-side cascodes' drains and M20's on sources at S's voltage.

    The gate lines take VCT or 0 from behavioural sources, as the switches pass them.
    """
    process, temperature = tables.CORNERS[corner]
    lines = [
        f"* M20 and its trim splitter at {corner}",
        f".lib {models} {process}",
        f".temp {temperature}",
        f"Vdd vdd 0 {vdd:g}",
        f"Vg g 0 {gate:.6g}",
        f"Vmain dmain 0 {drain:.6g}",
        f"Vs ds 0 {drain:.6g}",
        "Vcode code 0 0",
        f"Ibias vdd vct {BIAS_CURRENT * bias['nf']:g}",
    ]
    for finger in range(bias["nf"]):
        lines.append(_finger(f"bias{finger}", "vct", "vct", "0", bias["model"], bias["w"], bias["l"]))
    for finger in range(core["nf"] * core["units"]):
        lines.append(_finger(f"main{finger}", "dmain", "g", "0", core["model"], core["w"], core["l"]))
    for finger in range(fingers):
        lines.append(_finger(f"trim{finger}", "t", "g", "0", core["model"], core["w"], core["l"]))
    lines.append(_finger("dump", "vdd", "vct", "t", cascode["model"], cascode["w"], cascode["l"]))
    for bit in range(bits):
        level = f"(floor(floor(v(code) + 0.5) / {1 << bit}) - 2 * floor(floor(v(code) + 0.5) / {2 << bit}))"
        lines.append(f"Bs{bit} gs{bit} 0 V = v(vct) * {level}")
        lines.append(f"Bd{bit} gd{bit} 0 V = v(vct) * (1 - {level})")
        for copy in range(1 << bit):
            lines.append(_finger(f"s{bit}_{copy}", "ds", f"gs{bit}", "t", cascode["model"], cascode["w"], cascode["l"]))
            lines.append(_finger(f"d{bit}_{copy}", "vdd", f"gd{bit}", "t", cascode["model"], cascode["w"],
                                 cascode["l"]))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vcode 0 {(1 << bits) - 1} 1",
              "wrdata weights.txt i(vmain) i(vs) v(t)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulated_weights(core, bits, conditions, vdd, kit=tables.PDK, log=None):
    """Each corner's trim width at every code, {"codes": widths} in M20 widths, and T's level at the top code.

    conditions holds each corner's (gate voltage, drain voltage) of M20 at the trim point. When
    log is given, a line goes to it as each corner's run ends.
    """
    models = tables.models_file(kit)
    main = core["w"] * core["nf"] * core["units"]
    count = 1 << bits

    def one(item):
        corner, (gate, drain) = item
        deck = weights_deck(core, bits, corner, gate, drain, vdd, models)
        text = ngspice.run(deck, f"trim_{corner}", ["weights.txt"], TrimError)["weights.txt"]
        _, data = ngspice.read_wrdata(text, f"trim weights at {corner}", count, TrimError)
        if data.shape[1] != 4 or np.any(np.abs(data[:, 0] - np.arange(count)) > 1e-6):
            raise TrimError(f"trim weights at {corner}: expected the codes 0 to {count - 1} with two currents and T")
        main_current, trim_current = np.abs(data[:, 1]), np.abs(data[:, 2])
        if not np.all(main_current > 0):
            raise TrimError(f"trim weights at {corner}: M20 carries no current")
        if log:
            log(f"size: trim weights at {corner}")
        widths = [float(value) for value in trim_current / main_current * main]
        return corner, ({"codes": widths}, float(data[-1, 3]))

    # One ngspice thread a run, as many runs at once as this process may use cores
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = dict(pool.map(one, conditions.items()))
    return {corner: value[0] for corner, value in found.items()}, {corner: value[1] for corner, value in found.items()}


def fault_room(widening, limit):
    """Room below the nominal code under which an M20 widened by widening still fails a gain row of limit."""
    return (1 + widening) / (1 + limit) - 1


def held_room(room):
    """The room below as this module counts it (a gain that may sit 1 + r high) for a room r counted as 1 - r."""
    return 1 / (1 - room) - 1

