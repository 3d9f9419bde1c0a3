"""The current-level study: resistors, cores, output mirror, trim and supply at each signal level."""

import math
import time

import numpy as np

from breve_sizer import charge, conveyor, devices, equations, mismatch, sizes, tables, trim

TYPICAL = "tt"
CHARGE_CORNERS = ("ss_hot", "tt_hot", "ff_hot")

# Core and output-mirror candidates: finger width and length in um, fingers a device. Every
# candidate is drawn as two units, so the finger count is even.
WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
FINGERS = (2, 4, 6, 8, 10, 12, 16)
UNITS = 2

# The trim's steps are also simulated at the peak current over this
LOW_CURRENT = 10

# Headroom, in V. BP at the peak stays FEED_HEADROOM under VDD for the feed source, M20 keeps
# SATURATION over its VDSAT at S, the catch level stays at CATCH_FLOOR or above so that the feed
# sink is saturated in the off half, and the output diode leaves OUTPUT_HEADROOM under it for S.
FEED_HEADROOM = 0.3
SATURATION = 0.1
CATCH_FLOOR = 0.2
OUTPUT_HEADROOM = 0.5

# Gate area of one output-mirror device, in um2
OUTPUT_AREA = 400.0

# The node is tabulated up to the diode's gate voltage at this many times the peak
TOP = 3.0

# Of a sine's full-wave current, the share that reaches VDD beyond the feeds: M23 carries all
# of it, and M24's current into RB lowers MB1's by about half as much
SIGNAL_SUPPLY = 1.5

# The conveyor draws each half's current from VDD three and a half times. In the positive half
# M6P, M7P into M10, and BN's catch under M11 each carry it. In the negative half M7N's copy
# through M8, M9 into BN, and BP's catch under M6N. RA's pair adds half of it in either half,
# the drive device supplying IR while the pair's other device gives up IR / 2. Its copy errors
# are what the gain sigma counts, because the trim removes them.
FEED_SUPPLY = 3.5
FEED_BRANCHES = 4


class StudyError(Exception):
    """A level or specification that the study can't size. The message is one line."""


# Picks and margins

def worst(values):
    """Key of the largest value. A tie goes to the first key."""
    if not values:
        raise StudyError("no values to pick the worst of")
    return max(values, key=lambda name: values[name])


def pick(*keys):
    """Index of the smallest entry, comparing keys[0] first. A full tie goes to the lowest index."""
    if not keys or len(keys[0]) == 0:
        raise StudyError("no candidates to pick from")
    return int(np.lexsort(tuple(np.asarray(key, dtype=float) for key in reversed(keys)))[0])


def charge_margin(loss, limit):
    return 1 - loss / limit


def supply_margin(current, limit):
    return 1 - current / limit


def trim_margin(below, above, step, sigmas, limit):
    """Margin of the trim: 3 sigma covered on both sides at every corner, and its largest step under limit."""
    need = trim.needs(sigmas, below)
    return min(trim.shortfall(below, above, need) / max(need.values()), 1 - step / limit)


def window_margin(room_below, fault):
    """Margin of the trim window: the fault is caught while the least room below is under fault."""
    return 1 - room_below / fault


# Resistors

def resistor_pair(found, model, target, l, nf, vdd):
    """Finger width and per-corner figures of a pair whose resistance is target at tt."""
    while True:
        try:
            w = equations.unit_width(found[model, TYPICAL], target, l, vdd, nf=nf)
            break
        except equations.EquationError as error:
            widest = pair_resistance_limit(found[model, TYPICAL], l, vdd, nf)
            if target < widest and nf < 16:
                nf *= 2
                continue
            raise StudyError(f"resistor: {error}") from None
    corners = {}
    for corner in tables.CORNERS:
        resistance, point = equations.pair_resistance(found[model, corner], w, l, vdd, nf)
        corners[corner] = {"ra_ohm": resistance, **point}
    return {"model": model, "w": w, "l": l, "nf": nf, "corners": corners}


def pair_resistance_limit(table, l, vdd, nf):
    return equations.pair_resistance(table, float(table.axes["w"][-1]), l, vdd, nf)[0]


def _narrow(w, l, grid=0.01, longest=16.0):
    """The replica: half as wide and twice as long where the table reaches, so the same gate area."""
    if 2 * l <= longest and w / 2 >= 0.5:
        return round(math.floor(w / 2 / grid + 1e-9) * grid, 6), 2 * l
    return w, l


def null_sigma(w, l, nf, coefficients, model, vdt):
    """Signed sigma of a pair's null voltage, in V: half the VT difference and a quarter of VDT x beta."""
    vt = mismatch.vt_coefficient(coefficients, model, w, l)
    root = math.sqrt(w * l * nf)
    beta = coefficients["devices"][model]["A_beta_pct_um"] * 1e-2
    return math.hypot(vt / (2 * root), vdt * beta / (4 * root))


def conductance_sigma(w, l, nf, coefficients, model, vdt):
    """Signed sigma of a pair's conductance, as a fraction."""
    vt = mismatch.vt_coefficient(coefficients, model, w, l)
    root = math.sqrt(w * l * nf)
    beta = coefficients["devices"][model]["A_beta_pct_um"] * 1e-2
    return math.hypot(vt / (2 * vdt * root), beta / (2 * root))


# Mirrors

def _candidates():
    return np.array([(w, l, f) for w in WIDTHS for l in LENGTHS for f in FINGERS], dtype=float)


def _diode(table, w, l, fingers, current):
    return equations.diode_gate_voltages(table, w, l, current / fingers)


def _carries(table, w, l, fingers, current):
    """Candidates whose diode reaches current within the table's gate voltages."""
    top = float(min(table.axes["vgs"][-1], table.axes["vds"][-1]))
    return table.lookup_array("id_w", l, w, top, top) * w * fingers >= current


def _ratio_sigmas(table, gates, w, l, fingers, coefficients, model):
    """Signed ratio sigma of each candidate mirror, its diode at gates, with the table corner's gm/ID.

    The coefficients are fitted at tt and 27 C, so a corner's own sigma is theirs scaled by its gm/ID.
    """
    gm_id = table.lookup_array("gm_id", l, w, gates, gates)
    return np.array([mismatch.mirror_ratio_sigma(g, a, coefficients, model, width, length)
                     for g, a, width, length in zip(gm_id, w * l * fingers, w, l)])


def _output_mirror(found, model, peaks, vdd, vout, coefficients):
    """The PMOS pair at S with the least ratio sigma under the area cap and the headroom."""
    grid = _candidates()
    w, l, fingers = grid.T
    keep = w * l * fingers <= OUTPUT_AREA
    for corner, peak in peaks.items():
        keep &= _carries(found[model, corner], w, l, fingers, peak)
    w, l, fingers = w[keep], l[keep], fingers[keep]
    gates, ratios = {}, {}
    for corner, peak in peaks.items():
        table = found[model, corner]
        gates[corner] = _diode(table, w, l, fingers, peak)
        drain = np.clip(vdd - vout, 0.1, 1.8)
        ratios[corner] = (table.lookup_array("id_w", l, w, gates[corner], drain)
                          / table.lookup_array("id_w", l, w, gates[corner], gates[corner]))
    fits = np.all([gates[corner] <= vdd - OUTPUT_HEADROOM for corner in peaks], axis=0)
    if not np.any(fits):
        raise StudyError(f"output: no {model} mirror under {OUTPUT_AREA:g} um2 leaves {OUTPUT_HEADROOM:g} V for S")
    sigmas = {corner: _ratio_sigmas(found[model, corner], gates[corner], w, l, fingers, coefficients, model)
              for corner in peaks}
    best = pick(np.where(fits, np.max(list(sigmas.values()), axis=0), np.inf), w * l * fingers)
    return {
        "model": model, "w": float(w[best]), "l": float(l[best]), "fingers": int(fingers[best]),
        "sigma": float(sigmas[TYPICAL][best]),
        "sigmas": {corner: float(values[best]) for corner, values in sigmas.items()},
        "vsg": {corner: float(gates[corner][best]) for corner in peaks},
        "ratio": {corner: float(ratios[corner][best]) for corner in peaks},
    }


def _planning(spec):
    planning = spec["design"]["planning"]
    return {name: dict(planning[name]) for name in ("feed_source", "feed_sink", "clip_copy", "catch")}


def _extra_capacitance(found, devices, corner, voltages, vdd):
    """Drain capacitance of the planning devices on the node at each tabulated voltage.

    Each drain counts with its gate off. In saturation a drain's own capacitance is little more
    than its junction and overlap, so the off value stands for it, and a bench can hold the
    same devices off without their currents.
    """
    total = np.zeros_like(voltages)
    for device in devices.values():
        table = found[device["model"], corner]
        drain = np.clip(vdd - voltages if device["model"].startswith("p") else voltages, 0.1, 1.8)
        total = total + device["w"] * device["nf"] * table.lookup_array("cdd_w", device["l"], device["w"], 0.1,
                                                                        drain)
    return total


def _feed_sigma(found, drive, coefficients, current, corner=TYPICAL):
    """Ratio sigma of the conveyor's positive feed (M6P over M3) and of its negative one (M7N over M2, M9 over M8)."""
    values = {}
    for name in ("M3", "M2", "M8"):
        device = drive[name]
        table = found[device["model"], corner]
        gate = equations.diode_gate_voltage(table, device["w"], device["l"], current / device["nf"])
        gm_id = table.lookup("gm_id", device["l"], device["w"], gate, gate)
        values[name] = mismatch.mirror_ratio_sigma(gm_id, device["w"] * device["l"] * device["nf"], coefficients,
                                                   device["model"], device["w"], device["l"])
    return values["M3"], math.hypot(values["M2"], values["M8"])


def _charge(found, model, w, l, fingers, trim_w, peaks, gates, catches, output, planning, vdd, frequency):
    """Charge loss and swing bound of each candidate core at each low-current (hot) corner.

    trim_w holds each candidate's trim gate width. The trim fingers' drains sit at T, a few hundred
    mV under S, and their gates are counted at S's drain voltage as M20's are.
    """
    width = (fingers * w)[:, None]
    trim_width = np.asarray(trim_w, dtype=float)[:, None]
    span = np.linspace(0.0, 1.0, charge.POINTS)
    rows = np.arange(len(w))
    works = {}
    for corner in CHARGE_CORNERS:
        table = found[model, corner]
        top = _diode(table, w, l, fingers, TOP * peaks[corner])
        voltages = catches[corner][:, None] + (top - catches[corner])[:, None] * span[None, :]
        drain = vdd - output["vsg"][corner]
        capacitance = (width * (table.lookup_array("cdiode_w", l[:, None], w[:, None], voltages, voltages)
                                + table.lookup_array("cgg_w", l[:, None], w[:, None], voltages, drain))
                       + trim_width * table.lookup_array("cgg_w", l[:, None], w[:, None], voltages, drain)
                       + _extra_capacitance(found, planning, corner, voltages, vdd))
        currents = width * table.lookup_array("id_w", l[:, None], w[:, None], voltages, voltages)
        losses, ends = charge.loss(currents, charge.node_charge(voltages, capacitance), peaks[corner], frequency,
                                   charge.REFERENCE)
        swing = gates[corner] - catches[corner]
        peak_index = np.clip(np.searchsorted(span, swing / (top - catches[corner])), 0, charge.POINTS - 1)
        peak_capacitance = capacitance[rows, peak_index]
        works[corner] = {
            "loss": losses,
            "bound": math.pi * frequency * peak_capacitance * swing / peaks[corner],
            "capacitance": peak_capacitance,
            "end": np.array([np.interp(end, np.arange(charge.POINTS), row) for end, row in zip(ends, voltages)]),
        }
    return works


# One level

def level(spec, found, coefficients, target, simulate=False, log=print):
    """Every budget at one signal level, with the core chosen for it.

    With simulate, the chosen trim's segment weights come from ngspice, and without it from 1/n.
    """
    targets, budgets, design = spec["targets"], spec["budgets"], spec["design"]
    vdd, peak_voltage, bits = targets["vdd"], targets["peak_large"], spec["trim_bits"]
    unit = design["resistor"]

    resistor = resistor_pair(found, unit["model"], target, unit["l"], unit["nf"], vdd)
    peaks = {corner: peak_voltage / point["ra_ohm"] for corner, point in resistor["corners"].items()}
    vout = vdd / 2 + peak_voltage
    output = _output_mirror(found, design["output"]["model"], peaks, vdd, vout, coefficients)
    planning = _planning(spec)

    # Core candidates that fit the headroom at every corner
    grid = _candidates()
    w, l, fingers = grid.T
    model = design["core"]["model"]
    keep = np.ones(len(w), dtype=bool)
    for corner in CHARGE_CORNERS:
        keep &= _carries(found[model, corner], w, l, fingers, TOP * peaks[corner])
    for corner, peak in peaks.items():
        keep &= _carries(found[model, corner], w, l, fingers, peak)
    w, l, fingers = w[keep], l[keep], fingers[keep]
    gates, catches, ratios, saturated = {}, {}, {}, []
    for corner, peak in peaks.items():
        table = found[model, corner]
        gates[corner] = _diode(table, w, l, fingers, peak)
        catches[corner] = _diode(table, w, l, fingers, budgets["turn_on"]) - budgets["catch_below"]
        drain = vdd - output["vsg"][corner]
        ratios[corner] = (table.lookup_array("id_w", l, w, gates[corner], drain)
                          / table.lookup_array("id_w", l, w, gates[corner], gates[corner]))
        vdsat = table.lookup_array("vdsat", l, w, gates[corner], drain)
        saturated.append((gates[corner] <= vdd - FEED_HEADROOM) & (drain >= vdsat + SATURATION)
                         & (catches[corner] >= CATCH_FLOOR))
    fits = np.all(saturated, axis=0)
    if not np.any(fits):
        raise StudyError(f"RA = {target / 1e3:g} kOhm: no core candidate fits the headroom at every corner")
    w, l, fingers = w[fits], l[fits], fingers[fits]
    gates = {corner: values[fits] for corner, values in gates.items()}
    catches = {corner: values[fits] for corner, values in catches.items()}
    ratios = {corner: values[fits] for corner, values in ratios.items()}

    # Gain sigma of each half at each corner, with every term that the trim has to cover
    core_sigmas = {corner: _ratio_sigmas(found[model, corner], gates[corner], w, l, fingers, coefficients, model)
                   for corner in peaks}
    vdt = resistor["corners"][TYPICAL]["vdt"]
    rnull = null_sigma(resistor["w"], resistor["l"], resistor["nf"], coefficients, resistor["model"], vdt)
    replica_w, replica_l = _narrow(resistor["w"], resistor["l"])
    replica_null = null_sigma(replica_w, replica_l, resistor["nf"], coefficients, resistor["model"], vdt)
    resistance = math.sqrt(2) * conductance_sigma(resistor["w"], resistor["l"], resistor["nf"], coefficients,
                                                  resistor["model"], vdt)
    try:
        drive = conveyor.drive_devices(found, peaks, vdd)
    except conveyor.ConveyorError as error:
        raise StudyError(f"RA = {target / 1e3:g} kOhm: {error}") from None
    feeds = {corner: _feed_sigma(found, drive, coefficients, peaks[corner], corner) for corner in peaks}

    # The feeds' drains on the node are the cascodes of the conveyor's copies
    planning = dict(planning, feed_source=conveyor.cascode(drive["M3"]), feed_sink=conveyor.cascode(drive["M2"]))
    offset_positive = math.sqrt(2) * rnull / peak_voltage
    offset_negative = math.sqrt(2 * rnull ** 2 + 4 * replica_null ** 2) / peak_voltage
    halves = {}
    for corner in peaks:
        shared = output["sigmas"][corner] ** 2 + resistance ** 2
        positive = np.sqrt(core_sigmas[corner] ** 2 + shared + feeds[corner][0] ** 2 + offset_positive ** 2)
        negative = np.sqrt(core_sigmas[corner] ** 2 + shared + feeds[corner][1] ** 2 + offset_negative ** 2)
        halves[corner] = (positive, negative)
    sigmas = {corner: np.maximum(*halves[corner]) for corner in peaks}
    core_sigma = core_sigmas[TYPICAL]
    feed_positive, feed_negative = feeds[TYPICAL]
    sigma_positive, sigma_negative = halves[TYPICAL]
    sigma = sigmas[TYPICAL]

    # Trim of each candidate, on the untrimmed gain per corner relative to tt
    gains = {corner: ratios[corner] * output["ratio"][corner] for corner in peaks}
    relative = {corner: gains[corner] / gains[TYPICAL] for corner in peaks}
    trims = []
    for index in range(len(w)):
        try:
            trims.append(trim.design(fingers[index] * w[index], float(w[index]),
                                     {corner: float(values[index]) for corner, values in relative.items()},
                                     {corner: float(values[index]) for corner, values in sigmas.items()}, bits))
        except trim.TrimError:
            trims.append(None)
    frequency = targets["bandwidth"]
    trim_w = trim.FINGERS * w
    works = _charge(found, model, w, l, fingers, trim_w, peaks, gates, catches, output, planning, vdd, frequency)
    losses = np.max([works[corner]["loss"] for corner in CHARGE_CORNERS], axis=0)

    # Budgets of each candidate
    fault = trim.fault_room(budgets["mirror_fault"], budgets["gain_error"])
    window = min(fault, trim.held_room(budgets["window_room"]))
    charge_margins = charge_margin(losses, budgets["charge_loss"])
    window_margins = np.array([window_margin(min(entry["room_below"].values()), window) if entry else -np.inf
                               for entry in trims])
    trim_margins = np.array([trim_margin(entry["room_below"], entry["room_above"], entry["step"],
                                         {corner: values[index] for corner, values in sigmas.items()},
                                         budgets["largest_step"]) if entry else -np.inf
                             for index, entry in enumerate(trims)])

    # Candidates that meet the charge and trim budgets come first, then the largest least margin
    score = np.minimum(np.minimum(charge_margins, window_margins), trim_margins)
    best = pick((charge_margins < 0) | (trim_margins < 0), -score, w * l * fingers)
    chosen = trims[best]
    if chosen is None:
        raise StudyError(f"RA = {target / 1e3:g} kOhm: no core candidate has a drawable trim")

    # The search takes the cascodes as alike. The chosen trim's widths come from a sweep of every
    # code of the splitter at each corner, and the nominal code, rooms and window are worked again
    # on them.
    main = fingers[best] * w[best]
    pick_one = np.array([best])
    core = {"model": model, "w": float(w[best]), "l": float(l[best]), "nf": int(fingers[best]) // UNITS,
            "units": UNITS}
    gains_best = {corner: float(values[best]) for corner, values in relative.items()}
    sigmas_best = {corner: float(values[best]) for corner, values in sigmas.items()}
    levels = low = None
    if simulate:
        conditions = {corner: (float(gates[corner][best]), vdd - output["vsg"][corner]) for corner in peaks}
        # The steps are widest in weak inversion, so the codes are also run at a tenth of the peak
        quiet = {corner: (float(_diode(found[model, corner], w[pick_one], l[pick_one], fingers[pick_one],
                                       peaks[corner] / LOW_CURRENT)[0]), drain)
                 for corner, (_, drain) in conditions.items()}
        log(f"size: simulating the trim splitter at {len(conditions)} corners, at the peak and a tenth of it")
        try:
            weights, levels = trim.simulated_weights(core, bits, conditions, vdd, spec["kit"], log=log)
            low, _ = trim.simulated_weights(core, bits, quiet, vdd, spec["kit"], log=log)
        except (tables.TableError, trim.TrimError) as error:
            raise StudyError(f"trim weights: {error}") from None
    else:
        weights = {corner: trim.ideal_weights(float(w[best]), bits) for corner in peaks}
    chosen = trim.settle(main, chosen, gains_best, sigmas_best, bits, weights)
    chosen["simulated"] = simulate
    chosen["t_level"] = levels
    if low:
        codes = (1 << bits) - 1
        chosen["largest_step"] = {
            corner: max(step, trim.largest_step(main, chosen["unit"], chosen["nominal_code"], codes, low[corner]))
            for corner, step in chosen["largest_step"].items()}

    # T must leave the trim fingers saturated at the peak
    if levels:
        fingers_device = dict(core, nf=trim.FINGERS, units=1)
        chosen["t_margin"] = {corner: level - float(devices.lookup(found, fingers_device, corner, "vdsat",
                                                                   float(gates[corner][best]), level))
                              for corner, level in levels.items()}

    # The chosen core's charge is worked again with the same gate on the node
    works_best = _charge(found, model, w[pick_one], l[pick_one], fingers[pick_one],
                         trim_w[pick_one], peaks,
                         {corner: values[pick_one] for corner, values in gates.items()},
                         {corner: values[pick_one] for corner, values in catches.items()}, output, planning, vdd,
                         frequency)
    works = {corner: {key: np.array(values) for key, values in work.items()} for corner, work in works.items()}
    for corner, work in works_best.items():
        for key, values in work.items():
            works[corner][key][best] = values[0]
    losses[best] = max(work["loss"][0] for work in works_best.values())
    charge_margins[best] = charge_margin(losses[best], budgets["charge_loss"])
    charge_corner = worst({corner: float(work["loss"][best]) for corner, work in works.items()})
    trim_margins[best] = trim_margin(chosen["room_below"], chosen["room_above"],
                                     max(chosen["largest_step"].values()), sigmas_best, budgets["largest_step"])
    window_margins[best] = (window_margin(min(chosen["room_below"].values()), window) if chosen["covers"]
                            else min(-1e-9, trim_margins[best]))

    # RB corrects the design point's gain at the nominal code, drawn from the RA unit
    total = trim.width_at(main, chosen["unit"], chosen["nominal_code"], chosen["weights"][TYPICAL])
    correction = main / total / float(gains[TYPICAL][best])
    rb = resistor_pair(found, unit["model"], target * correction, unit["l"], resistor["nf"], vdd)
    replica = {"model": unit["model"], "w": replica_w, "l": replica_l, "nf": resistor["nf"]}
    replica["corners"] = {corner: equations.operating_point(found[unit["model"], corner], replica_w, replica_l,
                                                            vdd, resistor["nf"])
                          for corner in tables.CORNERS}

    # Supply at every corner, the worst one for the budget
    planning_currents = design["planning"]
    supplies = {}
    for corner, peak in peaks.items():
        branches = {
            "RA pair": resistor["corners"][corner]["current"],
            "RB pair": rb["corners"][corner]["current"],
            "VREF replica": replica["corners"][corner]["current"],
            "feeds, 3.5 times each half's current": FEED_SUPPLY * 2 / math.pi * peak,
            "feeds, quiescent": FEED_BRANCHES * planning_currents["feed_quiescent"],
            "signal": SIGNAL_SUPPLY * 2 / math.pi * peak,
            "IBIAS and its PMOS reference": 2 * planning_currents["ibias"],
            "OTA (twice its tail)": 2 * planning_currents["ota_tail"],
            "catch (two a half)": 4 * planning_currents["catch_bias"],
        }
        supplies[corner] = {"branches": branches, "total": sum(branches.values())}
    supply_corner = worst({corner: entry["total"] for corner, entry in supplies.items()})
    supply = supplies[supply_corner]["total"]

    # Output offset from RB's null against the replica's
    rb_null = null_sigma(rb["w"], rb["l"], rb["nf"], coefficients, rb["model"], vdt)
    offset = math.hypot(rb_null, replica_null)
    small_mean = 2 / math.pi * targets["peak_small"]

    return {
        "ra_ohm": target,
        "resistor": resistor,
        "rb": rb,
        "replica": replica,
        "core": core,
        "output": output,
        "planning": planning,
        "trim": chosen,
        "peaks": peaks,
        "catch_level": {corner: float(values[best]) for corner, values in catches.items()},
        "gate": {corner: float(values[best]) for corner, values in gates.items()},
        "gain_untrimmed": {corner: float(values[best]) for corner, values in relative.items()},
        "core_ratio": {corner: float(values[best]) for corner, values in ratios.items()},
        "candidates": int(fits.sum()),
        "sigma": {
            "core": float(core_sigma[best]), "output": output["sigma"], "resistance": resistance,
            "feed_positive": feed_positive, "feed_negative": feed_negative,
            "offset_positive": offset_positive, "offset_negative": offset_negative,
            "positive": float(sigma_positive[best]), "negative": float(sigma_negative[best]),
            "half": float(sigma[best]),
            "half_corners": sigmas_best,
        },
        "charge": {
            "corner": charge_corner, "frequency": frequency, "loss": float(losses[best]),
            "bound": float(works[charge_corner]["bound"][best]),
            "capacitance_f": float(works[charge_corner]["capacitance"][best]),
            "swing_v": float(gates[charge_corner][best] - catches[charge_corner][best]),
            "end_v": float(works[charge_corner]["end"][best]),
            "catch_v": float(catches[charge_corner][best]),
            "corners": {corner: {"loss": float(work["loss"][best]), "bound": float(work["bound"][best])}
                        for corner, work in works.items()},
        },
        "supply": {"corner": supply_corner, "total": supply, "corners": supplies},
        "offset": {"rb_null": rb_null, "replica_null": replica_null, "sigma": offset,
                   "share": offset / small_mean},
        "fault_room": fault,
        "window_room": window,
        "margins": {"charge": float(charge_margins[best]), "trim": float(trim_margins[best]),
                    "window": float(window_margins[best]), "supply": supply_margin(supply, targets["supply_max"])},
    }


# Choice

BUDGETS = ("charge", "trim", "window", "supply")
BINDING = ("charge", "trim", "supply")


def meets(margins, names=BUDGETS):
    return all(margins[name] >= 0 for name in names)


def failing(result, names=BINDING):
    """The budgets of names that a level fails, each with how far, as words."""
    return ", ".join(f"{name} by {-result['margins'][name] * 100:.1f}%" for name in names
                     if result["margins"][name] < 0)


def choose(results):
    """The level that meets every budget with the most margin. A tie goes to the lower RA.

    Returns (result, status). The status is "all" when every budget holds, "binding" when only
    the charge, trim and supply budgets hold, so the trim window fails and the mis-sized mirror
    fault stays a miss, and "nearest" when no level meets those three and the one with the
    largest least margin among them is taken, its misses to be listed.
    """
    if not results:
        raise StudyError("no levels to choose from")

    def rank(result, names):
        return (min(result["margins"][name] for name in names), -result["ra_ohm"])

    full = [result for result in results if meets(result["margins"])]
    if full:
        return max(full, key=lambda result: rank(result, BUDGETS)), "all"
    binding = [result for result in results if meets(result["margins"], BINDING)]
    if binding:
        return max(binding, key=lambda result: rank(result, ("window",))), "binding"
    return max(results, key=lambda result: rank(result, BINDING)), "nearest"


def run(spec, found, coefficients, log=print):
    """Every level on ideal segment weights, then the choice again until the chosen level's are simulated.

    A line goes to log at every step, with the time since the study began.
    """
    start = time.monotonic()

    def timed(line):
        log(f"{line} ({time.monotonic() - start:.1f} s)")

    levels = spec["design"]["levels"]
    results = []
    for number, target in enumerate(levels, 1):
        results.append(level(spec, found, coefficients, target, log=timed))
        timed(f"size: level {number}/{len(levels)}, RA = {target / 1e3:g} kOhm on ideal trim weights, charge loss"
              f" {results[-1]['charge']['loss']:.3f}")
    for _ in range(len(results)):
        chosen, status = choose(results)
        if chosen["trim"]["simulated"]:
            return results, chosen, status
        index = results.index(chosen)
        timed(f"size: RA = {chosen['ra_ohm'] / 1e3:g} kOhm leads, sized again on simulated trim weights")
        results[index] = level(spec, found, coefficients, chosen["ra_ohm"], simulate=True, log=timed)
        timed(f"size: RA = {chosen['ra_ohm'] / 1e3:g} kOhm on simulated trim weights, charge loss"
              f" {results[index]['charge']['loss']:.3f}")
    raise StudyError("the choice did not settle on a level with simulated trim weights")
