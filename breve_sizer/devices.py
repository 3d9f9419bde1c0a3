"""Device currents, gate voltages and saturation read from the gm/ID tables, over arrays."""

import numpy as np

# Gate and drain voltages below the tables' first point are taken at it: the device is off or
# in deep triode there, and only its sign of margin matters
FLOOR = 0.1


def fingers(device):
    return device["nf"] * device.get("units", 1)


def width(device):
    return device["w"] * fingers(device)


def lookup(found, device, corner, name, vgs, vds, vsb=0.0):
    """A table quantity of one device (magnitudes for PMOS), voltages clipped into the table."""
    return found[device["model"], corner].lookup_size(name, device["l"], device["w"], vgs, vds, vsb)


def current(found, device, corner, vgs, vds, vsb=0.0):
    return lookup(found, device, corner, "id_w", vgs, vds, vsb) * width(device)


def margin(found, device, corner, vgs, vds, vsb=0.0):
    """VDS over VDSAT, in V. Below zero the device has left saturation."""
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
    """Gate voltage at which the device carries target. The drain at vds, or tied to the gate when None.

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
