"""The 5-bit trim of M20 and M22: unit, segments, nominal code and the room on each side of it."""

import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from breve_sizer import ngspice, sizes, tables


class TrimError(Exception):
    """A trim that can't be drawn or can't cover its range. The message is one line."""


def segments(series, bits):
    """Series and parallel counts of each binary segment, LSB first, with the LSB a stack of series units.

    A stack carries less than 1/n of a unit, and the deeper the less, so only the two lightest
    segments are stacks of their own depth. Every heavier segment is parallel copies of one cell,
    a stack a quarter as deep as the LSB's, so those segments stay binary among themselves.
    """
    cell = max(1, series // 4)
    parts = []
    for bit in range(bits):
        if (1 << bit) * cell >= series:
            parts.append({"series": cell, "parallel": (1 << bit) * cell // series})
        else:
            parts.append({"series": series >> bit, "parallel": 1})
    return parts


def devices(series, bits):
    """Unit devices drawn for all segments together."""
    return sum(part["series"] * part["parallel"] for part in segments(series, bits))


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
    """The trim again with simulated segment weights: the lowest nominal code that leaves 3 sigma below.

    covers is False when no code leaves 3 sigma on both sides at every corner. The code kept is
    then the one that comes closest.
    """
    codes = (1 << bits) - 1
    for corner in [design, *gains]:
        if len(weights.get(corner, ())) != bits:
            raise TrimError(f"trim weights at {corner}: expected {bits}, got {len(weights.get(corner, ()))}")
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
        "step": entry["unit"] / width_at(main, entry["unit"], code),
        "largest_step": {corner: largest_step(main, entry["unit"], code, codes, own) for corner, own in weights.items()},
    })
    return settled


def width_at(main, unit, code, weights=None):
    """M20's width with the segments of code on."""
    if weights is None:
        return main + code * unit
    return main + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def largest_step(main, unit, code, codes, weights=None):
    """Largest change of gain between neighbouring codes, as a fraction of the gain at the nominal code."""
    widths = [width_at(main, unit, value, weights) for value in range(codes + 1)]
    return max(abs(high - low) for low, high in zip(widths, widths[1:])) / width_at(main, unit, code, weights)


# Segment weights from ngspice

def _finger(name, drain, gate, source, model, w, l):
    area, perimeter = w * tables.DIFFUSION, 2 * (w + tables.DIFFUSION)
    return (f"X{name} {drain} {gate} {source} 0 sky130_fd_pr__{model} W={w:g} L={l:g} nf=1"
            f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def weights_deck(core, unit_w, parts, corner, gate, drain, models):
    """One operating point of M20 and every segment, each drain on its own source at S's voltage."""
    process, temperature = tables.CORNERS[corner]
    lines = [
        f"* M20 and its trim segments at {corner}",
        f".lib {models} {process}",
        f".temp {temperature}",
        f"Vg g 0 {gate:.6g}",
        f"Vmain dmain 0 {drain:.6g}",
    ]
    for finger in range(core["nf"] * core["units"]):
        lines.append(_finger(f"main{finger}", "dmain", "g", "0", core["model"], core["w"], core["l"]))
    for bit, part in enumerate(parts):
        lines.append(f"Vseg{bit} dseg{bit} 0 {drain:.6g}")
        for copy in range(part["parallel"]):
            nodes = ["0"] + [f"n{bit}_{copy}_{step}" for step in range(1, part["series"])] + [f"dseg{bit}"]
            for step in range(part["series"]):
                lines.append(_finger(f"s{bit}_{copy}_{step}", nodes[step + 1], "g", nodes[step], core["model"], unit_w,
                                     core["l"]))
    currents = " ".join(["i(vmain)"] + [f"i(vseg{bit})" for bit in range(len(parts))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vg {gate:.6g} {gate:.6g} 0.1",
              f"wrdata weights.txt {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulated_weights(core, unit_w, parts, conditions, kit=tables.PDK, log=None):
    """Each corner's segment weights in M20 widths, LSB first, from one operating point a corner.

    conditions holds each corner's (gate voltage, drain voltage) of M20 at the trim point. When
    log is given, a line goes to it as each corner's run ends.
    """
    models = tables.models_file(kit)
    main = core["w"] * core["nf"] * core["units"]

    def one(item):
        corner, (gate, drain) = item
        deck = weights_deck(core, unit_w, parts, corner, gate, drain, models)
        text = ngspice.run(deck, f"trim_{corner}", ["weights.txt"], TrimError)["weights.txt"]
        _, data = ngspice.read_wrdata(text, f"trim weights at {corner}", 1, TrimError)
        currents = np.abs(data[0, 1:])
        if len(currents) != len(parts) + 1 or not np.all(currents > 0):
            raise TrimError(f"trim weights at {corner}: expected {len(parts) + 1} currents above zero")
        if log:
            log(f"size: trim segment weights at {corner}")
        return corner, [float(current / currents[0] * main) for current in currents[1:]]

    # One ngspice thread a run, as many runs at once as this process may use cores
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(pool.map(one, conditions.items()))


def fault_room(widening, limit):
    """Room below the nominal code under which an M20 widened by widening still fails a gain row of limit."""
    return (1 + widening) / (1 + limit) - 1


def design(main, gains, sigma, bits, minimum=sizes.MINIMUM_W["nfet_01v8"], grid=sizes.WIDTH_GRID, widest=8.0,
           longest_series=32):
    """Smallest unit that covers every corner's gain and 3 sigma on both sides, and its nominal code.

    The unit is one device of width unit_w at M20's length, and a segment lighter than it is
    a series stack of them. Of the stack depths, the one that comes closest to the lightest
    unit wins, so the step is as fine as the range allows. A tie goes to the least drawn width.
    """
    if not (main > 0 and gains):
        raise TrimError("the trim needs a main width above zero and corner gains")
    codes = (1 << bits) - 1
    need = needs(sigma, gains)
    if not all(0 <= value < 1 for value in need.values()) or min(gains.values()) <= 0:
        raise TrimError(f"3 sigma of {max(need.values()) * 100:.1f}% can't be trimmed by widening M20")
    high = max((1 + need[corner]) * gain for corner, gain in gains.items())
    low = min((1 - need[corner]) * gain for corner, gain in gains.items())
    lightest = main * (high / low - 1) / codes

    options = []
    series = 1
    while series <= longest_series:
        width = max(minimum, math.ceil(max(lightest, 0.0) * series / grid - 1e-9) * grid)
        while width <= widest:
            unit = width / series
            code = max(0, math.ceil((high - 1) * main / unit - 1e-9))
            if code <= codes:
                below, above = rooms(main, unit, code, gains, codes)
                if shortfall(below, above, need) >= -1e-12:
                    drawn = devices(series, bits) * width
                    options.append((drawn, series, round(width, 6), unit, code, below, above))
                    break
            width = round(width + grid, 6)
        series *= 2
    if not options:
        raise TrimError(f"no drawable {bits}-bit trim covers the corners and 3 sigma ({max(need.values()) * 100:.1f}%)")
    drawn, series, width, unit, code, below, above = min(options, key=lambda option: (round(option[3], 9), option[0]))
    return {
        "unit_w": width,
        "series": series,
        "unit": unit,
        "step": unit / (main + code * unit),
        "nominal_code": code,
        "segments": segments(series, bits),
        "drawn_w": drawn,
        "room_below": below,
        "room_above": above,
    }
