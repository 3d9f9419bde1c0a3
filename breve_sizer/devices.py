"""Device currents, gate voltages and saturation read from the gm/ID tables, over arrays."""

import math

import numpy as np

from breve_sizer import tables

# Gate and drain voltages below the tables' first point are taken at it: the device is off or
# in deep triode there, and only its sign of margin matters
FLOOR = 0.1


def fingers(device):
    return device["nf"] * device.get("units", 1)


def width(device):
    return device["w"] * fingers(device)


def _clip(table, axis, values):
    low, high = float(table.axes[axis][0]), float(table.axes[axis][-1])
    return np.clip(np.asarray(values, dtype=float), low, high)


def _position(axis, values):
    """Cell index and fraction of each value on an increasing axis."""
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    fraction = (values - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def _slice(table, name, l, w):
    """The quantity over (vsb, vds, vgs) at one finger size, interpolated on log L and log W as the table does."""
    store = table.__dict__.setdefault("_slices", {})
    key = (name, l, w)
    if key not in store:
        for axis, value in (("l", l), ("w", w)):
            low, high = table.axes[axis][0], table.axes[axis][-1]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise tables.TableError(f"{table.device} at {table.corner}: {axis} = {value:g} is outside the table"
                                        f" ({low:g} to {high:g} um)")
        values = table.values[name]
        if name in tables.LOGARITHMIC:
            values = np.log(values)
        (li,), (lf,) = _position(np.log(table.axes["l"]), np.array([math.log(l)]))
        (wi,), (wf,) = _position(np.log(table.axes["w"]), np.array([math.log(w)]))
        store[key] = ((1 - lf) * ((1 - wf) * values[li, wi] + wf * values[li, wi + 1])
                      + lf * ((1 - wf) * values[li + 1, wi] + wf * values[li + 1, wi + 1]))
    return store[key]


def lookup(found, device, corner, name, vgs, vds, vsb=0.0):
    """A table quantity of one device (magnitudes for PMOS), voltages clipped into the table.

    The same multilinear interpolation as Table.lookup_array, done on the device's own slice
    because the engine asks for thousands of points of a few devices.
    """
    table = found[device["model"], corner]
    if name not in tables.QUANTITIES:
        raise tables.TableError(f"no quantity {name!r} in the tables")
    vgs, vds, vsb = np.broadcast_arrays(_clip(table, "vgs", vgs), _clip(table, "vds", vds), _clip(table, "vsb", vsb))
    cube = _slice(table, name, device["l"], device["w"])
    bi, bf = _position(table.axes["vsb"], vsb)
    di, df = _position(table.axes["vds"], vds)
    gi, gf = _position(table.axes["vgs"], vgs)
    result = 0.0
    for db, wb in ((0, 1 - bf), (1, bf)):
        for dd, wd in ((0, 1 - df), (1, df)):
            for dg, wg in ((0, 1 - gf), (1, gf)):
                result = result + wb * wd * wg * cube[bi + db, di + dd, gi + dg]
    return np.exp(result) if name in tables.LOGARITHMIC else result


def current(found, device, corner, vgs, vds, vsb=0.0):
    return lookup(found, device, corner, "id_w", vgs, vds, vsb) * width(device)


def margin(found, device, corner, vgs, vds, vsb=0.0):
    """VDS over VDSAT, in V; below zero the device has left saturation."""
    return np.asarray(vds, dtype=float) - lookup(found, device, corner, "vdsat", vgs, vds, vsb)


def transconductance(found, device, corner, vgs, vds, vsb=0.0):
    return lookup(found, device, corner, "gm_id", vgs, vds, vsb) * current(found, device, corner, vgs, vds, vsb)


def conductance(found, device, corner, vgs, vds, vsb=0.0):
    return transconductance(found, device, corner, vgs, vds, vsb) / lookup(found, device, corner, "gm_gds", vgs,
                                                                           vds, vsb)


def bisect(function, low, high, iterations=40):
    """Root of an increasing function of an array, by bisection between low and high."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    low, high = low.copy(), high.copy()
    for _ in range(iterations):
        middle = (low + high) / 2
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def gate_for(found, device, corner, target, vds=None, vsb=0.0):
    """Gate voltage at which the device carries target; the drain at vds, or tied to the gate when None.

    A current beyond the table's gate range gives the range's end (a current too large gives the
    top gate voltage), so a caller that sizes compares the result with its own limit.
    """
    table = found[device["model"], corner]
    low, high = float(table.axes["vgs"][0]), float(table.axes["vgs"][-1])
    target = np.asarray(target, dtype=float)

    def excess(vgs):
        drain = vgs if vds is None else vds
        return current(found, device, corner, vgs, drain, vsb) - target

    return bisect(excess, np.full(target.shape, low), np.full(target.shape, high), iterations=34)


def drain_capacitance(found, device, corner, vds):
    """A drain's own capacitance with its gate off, junction included, in F."""
    return lookup(found, device, corner, "cdd_w", FLOOR, vds) * width(device)


def gate_capacitance(found, device, corner, vgs, vds, vsb=0.0):
    return lookup(found, device, corner, "cgg_w", vgs, vds, vsb) * width(device)
