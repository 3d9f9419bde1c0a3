"""Equations (1) to (3) of the reference paper, with K and VT read from the gm/ID tables."""

import math

import numpy as np


class EquationError(Exception):
    """An operating point outside the equations' validity. The message is one line."""


def resistance(k, vdt):
    """Equation (1): R = 1 / (2 K VDT), with K = mu Cox W / L in A/V^2."""
    if k <= 0 or vdt <= 0:
        raise EquationError(f"equation (1) needs K and VDT above zero, got K = {k:g} A/V2 and VDT = {vdt:g} V")
    return 1.0 / (2.0 * k * vdt)


def valid(vin, vdt):
    """Equation (2): both devices of the pair stay saturated while |VIN| < VDT."""
    return abs(vin) < vdt


def input_current(vin, k, vdt):
    """Equation (3): IIN = 2 K VDT VIN, positive into the resistor node for a positive VIN."""
    if not valid(vin, vdt):
        raise EquationError(f"equation (3) holds only for |VIN| < VDT, got VIN = {vin:g} V and VDT = {vdt:g} V")
    return 2.0 * k * vdt * vin


def operating_point(table, w, l, vdd, nf=1):
    """K, VT and VDT of one device of a MOS resistor pair at its null, nf fingers of width w.

    At the null both devices sit at VGS = VDS = VDD/2 with their bodies on their sources.
    K is taken from the table's gm there (gm = K VDT for a square-law device), because the
    pair's conductance about the null is 2 gm. A K fitted to ID alone puts R about 4% low
    at L = 4 um (tt, 27 C).
    """
    half = vdd / 2.0
    vt = table.lookup("vt", l, w, half, half)
    vdt = half - vt
    if vdt <= 0:
        raise EquationError(f"{table.device} at {table.corner}: VT = {vt:.3f} V leaves no VDT at VDD/2 = {half:g} V")
    current = table.lookup("id_w", l, w, half, half) * w * nf
    gm = table.lookup("gm_id", l, w, half, half) * current
    return {"k": gm / vdt, "vt": vt, "vdt": vdt, "current": current}


def pair_resistance(table, w, l, vdd, nf=1):
    point = operating_point(table, w, l, vdd, nf)
    return resistance(point["k"], point["vdt"]), point


def unit_width(table, target, l, vdd, grid=0.01, nf=1):
    """Finger width on the grid whose pair resistance at the table's corner lies closest to target."""
    low, high = float(table.axes["w"][0]), float(table.axes["w"][-1])
    r_low = pair_resistance(table, low, l, vdd, nf)[0]
    r_high = pair_resistance(table, high, l, vdd, nf)[0]
    if not r_high <= target <= r_low:
        raise EquationError(f"R = {target / 1e3:g} kOhm needs a width outside the table at L = {l:g} um"
                            f" and {nf} finger{'' if nf == 1 else 's'} ({r_high / 1e3:.3g} to"
                            f" {r_low / 1e3:.3g} kOhm for W = {low:g} to {high:g} um)")

    # R falls as W rises, so bisect on W
    for _ in range(60):
        middle = math.sqrt(low * high)
        if pair_resistance(table, middle, l, vdd, nf)[0] > target:
            low = middle
        else:
            high = middle
    candidates = {round(math.floor(low / grid) * grid, 6), round(math.ceil(high / grid) * grid, 6)}
    candidates = [width for width in candidates if table.axes["w"][0] <= width <= table.axes["w"][-1]]
    return min(candidates, key=lambda width: abs(pair_resistance(table, width, l, vdd, nf)[0] - target))


def diode_gate_voltage(table, w, l, current, vsb=0.0):
    """VGS of a diode-connected device (VDS = VGS) that carries current, by bisection on the table."""
    low, high = float(table.axes["vgs"][0]), float(min(table.axes["vgs"][-1], table.axes["vds"][-1]))
    low = max(low, float(table.axes["vds"][0]))

    def carried(vgs):
        return table.lookup("id_w", l, w, vgs, vgs, vsb) * w

    if not carried(low) <= current <= carried(high):
        raise EquationError(f"{table.device}: {current:g} A is outside what W/L {w:g}/{l:g} um carries as a diode"
                            f" in the table ({carried(low):.3g} to {carried(high):.3g} A)")
    for _ in range(60):
        middle = (low + high) / 2.0
        if carried(middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def diode_gate_voltages(table, w, l, current, vsb=0.0, iterations=32):
    """diode_gate_voltage over arrays of w, l and current that broadcast together."""
    w, l, current = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (w, l, current)))
    low = np.full(w.shape, max(float(table.axes["vgs"][0]), float(table.axes["vds"][0])))
    high = np.full(w.shape, float(min(table.axes["vgs"][-1], table.axes["vds"][-1])))

    def carried(vgs):
        return table.lookup_array("id_w", l, w, vgs, vgs, vsb) * w

    outside = (carried(low) > current) | (carried(high) < current)
    if np.any(outside):
        index = np.flatnonzero(outside.ravel())[0]
        raise EquationError(f"{table.device}: {current.ravel()[index]:g} A is outside what W/L"
                            f" {w.ravel()[index]:g}/{l.ravel()[index]:g} um carries as a diode in the table")
    for _ in range(iterations):
        middle = (low + high) / 2.0
        below = carried(middle) < current
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return (low + high) / 2.0
