"""Mismatch coefficients of the kit's transistors, fitted to its own Monte Carlo in ngspice."""

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from breve_sizer import files, ngspice, tables

PDK = tables.PDK
SECTION = "tt_mm"
TEMPERATURE = 27

# Device type of each kit device that gets a coefficient
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}

# Gate W and L of each pair member, in um. The kit's VT draw grows for narrow and short
# devices beyond 1/sqrt(W L), so the sizes span the narrow and short ones that the study
# draws as well as square ones.
AREAS = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 4.0), (8.0, 8.0), (0.5, 2.0), (0.5, 8.0), (1.0, 4.0),
         (2.0, 0.5))
PAIRS = 300
SEED = 1
JOBS = 2

# Bias magnitudes, in V
DRAIN = 0.9
GATE_STOP = 1.8
GATE_STEP = 0.01
OVERDRIVE = 0.2

# Instances per save and wrdata line
CHUNK = 100

POINT_KEYS = ("w", "l", "seed", "samples", "vt_sigma_v", "vt_mean_v", "beta_sigma", "beta_mean",
              "beta_vt_correlation")
DEVICE_KEYS = ("A_vt_mv_um", "residual_vt", "A_beta_pct_um", "residual_beta")
GEOMETRY_KEYS = ("wide_mv_um", "narrow_mv_um2", "short_mv_um2", "residual")
TOP_KEYS = ("kit", "section", "temperature_c", "seed", "pairs", "drain_v", "overdrive_v", "devices")


class MismatchError(Exception):
    """A measurement, fit or coefficient file that can't be used. The message is one line."""


class Coefficient(NamedTuple):
    value: float
    residual: float


def models_file(kit=PDK):
    try:
        return tables.models_file(kit)
    except tables.TableError as error:
        raise MismatchError(str(error)) from None


# Monte Carlo deck

def _vector(index, device, output):
    return f"@m.x{index}.msky130_fd_pr__{device}[{output}]"


def _gate_points():
    return int(round(GATE_STOP / GATE_STEP)) + 1


def deck(device, w, l, pairs, seed, models):
    """ngspice deck holding pairs matched pairs of one device, all on one gate sweep."""
    # PMOS is swept with its source at 0, so gate and drain go negative
    sign = -1 if DEVICES[device] == "p" else 1
    count = 2 * pairs

    # ngspice 45 does not hold a seed set in .spiceinit (set rndseed or setseed) for the draws
    # of the deck, so two runs would differ. An .option seed line in the deck itself does hold.
    lines = [
        f"* {device} W/L {w:g}/{l:g}: {pairs} matched pairs at {SECTION}, seed {seed}",
        f".option seed={seed}",
        f".lib {models} {SECTION}",
        f".temp {TEMPERATURE}",
        "Vg g 0 0",
        f"Vd d 0 {sign * DRAIN:g}",
    ]
    for index in range(count):
        lines.append(f"X{index} d g 0 0 sky130_fd_pr__{device} W={w:g} L={l:g} nf=1")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    chunks = [range(start, min(start + CHUNK, count)) for start in range(0, count, CHUNK)]
    for chunk in chunks:
        lines.append("save " + " ".join(_vector(index, device, output)
                                        for output in ("id", "vth") for index in chunk))
    lines.append(f"dc vg 0 {sign * GATE_STOP:g} {sign * GATE_STEP:g}")
    for number, chunk in enumerate(chunks):
        lines.append(f"wrdata chunk{number}.txt "
                     + " ".join(_vector(index, device, output) for output in ("id", "vth") for index in chunk))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read_chunk(text, source, device, chunk):
    """Gate voltage, drain currents and thresholds of one wrdata file, as magnitudes."""
    names, data = ngspice.read_wrdata(text, source, _gate_points(), MismatchError)
    expected = [_vector(index, device, output) for output in ("id", "vth") for index in chunk]
    if names[1:] != expected:
        raise MismatchError(f"{source}: columns are not the {2 * len(chunk)} vectors asked for")
    data = np.abs(data)
    return data[:, 0], data[:, 1:1 + len(chunk)], data[:, 1 + len(chunk):]


def _simulate(device, w, l, pairs, seed, kit):
    """Gate sweep [point], currents and thresholds [point, instance] of one Monte Carlo run."""
    models = models_file(kit)
    count = 2 * pairs
    chunks = [range(start, min(start + CHUNK, count)) for start in range(0, count, CHUNK)]
    outputs = [f"chunk{number}.txt" for number in range(len(chunks))]
    name = f"mismatch_{device}_{w:g}_{l:g}"
    texts = ngspice.run(deck(device, w, l, pairs, seed, models), name, outputs, MismatchError)
    parts = [_read_chunk(texts[output], f"{device} W/L {w:g}/{l:g}, {output}", device, chunk)
             for output, chunk in zip(outputs, chunks)]

    gate = parts[0][0]
    if not all(np.array_equal(part[0], gate) for part in parts):
        raise MismatchError(f"{device} W/L {w:g}/{l:g}: wrdata files disagree on the gate sweep")
    return gate, np.hstack([part[1] for part in parts]), np.hstack([part[2] for part in parts])


def _pair_figures(gate, current, threshold):
    """VT difference and current-factor ratio minus one of every pair."""
    # Currents are compared at the same overdrive above each device's own VT, so a pure VT shift
    # leaves the ratio at 1 whatever the shape of ID(VGS). A two-point sqrt(ID) slope is not used,
    # because mobility degradation makes it follow the VT draw (0.27% at 1 um2, where the kit
    # draws no current-factor term at all).
    count = current.shape[1]
    columns = np.arange(count)
    vt = threshold[0]

    # Only the rows above threshold are splined, because leakage near VG = 0 can sit at the noise floor
    rows = gate >= vt.min() - 0.1
    above = current[rows]
    if np.any(above <= 0):
        raise MismatchError("a device carries no drain current above threshold")
    log_current = CubicSpline(gate[rows], np.log(above), axis=0)
    vth = CubicSpline(gate, threshold, axis=0)

    # VT is taken where the current is, since it moves slightly with the gate in saturation
    vt = vth(vt + OVERDRIVE)[columns, columns]
    bias = vt + OVERDRIVE
    if bias.max() > gate[-1]:
        raise MismatchError(f"VT + {OVERDRIVE:g} V reaches {bias.max():.3f} V, past the end of the sweep")
    current_at_bias = np.exp(log_current(bias)[columns, columns])

    vt_difference = vt[0::2] - vt[1::2]
    beta_ratio = current_at_bias[0::2] / current_at_bias[1::2] - 1
    return vt_difference, beta_ratio


def _point(device, w, l, pairs, seed, kit):
    vt_difference, beta_ratio = _pair_figures(*_simulate(device, w, l, pairs, seed, kit))
    correlation = float(np.corrcoef(vt_difference, beta_ratio)[0, 1])
    point = {
        "w": float(w),
        "l": float(l),
        "seed": seed,
        "samples": len(vt_difference),
        "vt_sigma_v": float(np.std(vt_difference, ddof=1)),
        "vt_mean_v": float(np.mean(vt_difference)),
        "beta_sigma": float(np.std(beta_ratio, ddof=1)),
        "beta_mean": float(np.mean(beta_ratio)),
        "beta_vt_correlation": correlation,
    }
    for key, value in point.items():
        if not math.isfinite(value):
            raise MismatchError(f"{device} W/L {w:g}/{l:g}: {key} is {value}")
    return point


def _check_run(device, areas, pairs, seed):
    if device not in DEVICES:
        raise MismatchError(f"no mismatch fit for device {device!r} (known: {', '.join(DEVICES)})")
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 2:
        raise MismatchError(f"pairs must be a whole number of at least 2, got {pairs!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed must be a whole number of at least 1, got {seed!r}")
    for w, l in areas:
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise MismatchError(f"W/L {w}/{l}: width and length must be positive")


def measure(device, areas, pairs, seed, kit=PDK):
    """Signed sigma and mean of the VT difference and current-factor ratio, one run per (W, L).

    The run of area number k uses seed + k, so no two areas share their draws.
    """
    areas = [(float(w), float(l)) for w, l in areas]
    _check_run(device, areas, pairs, seed)
    return [_point(device, w, l, pairs, seed + number, kit) for number, (w, l) in enumerate(areas)]


# Fit

def fit(points):
    """A of sigma = A / sqrt(area) from (area_um2, sigma) points, and the largest |measured / fitted - 1|.

    A is the mean of sigma x sqrt(area), so each area weighs the same in relative terms and the
    smallest device does not set the coefficient alone.
    """
    points = [(float(area), float(sigma)) for area, sigma in points]
    for area, sigma in points:
        if not (area > 0 and math.isfinite(area)):
            raise MismatchError(f"area {area:g} um2: must be positive")
        if not (sigma >= 0 and math.isfinite(sigma)):
            raise MismatchError(f"sigma {sigma:g} at {area:g} um2: must be a finite number, not negative")
    if len({area for area, _ in points}) < 2:
        raise MismatchError(f"fit needs at least two areas, got {len({area for area, _ in points})}")

    scaled = np.array([sigma * math.sqrt(area) for area, sigma in points])
    value = float(np.mean(scaled))
    if value == 0:
        return Coefficient(0.0, 0.0)
    return Coefficient(value, float(np.max(np.abs(scaled / value - 1))))


def fit_geometry(points):
    """A(W, L) = A_wide + a / W + b / L for sigma = A(W, L) / sqrt(W L), from (w, l, sigma) points.

    The three terms are fitted by least squares on the relative error, so each size weighs the
    same. The residual is the largest |measured / fitted - 1|.
    """
    points = [(float(w), float(l), float(sigma)) for w, l, sigma in points]
    for w, l, sigma in points:
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise MismatchError(f"W/L {w:g}/{l:g}: width and length must be positive")
        if not (sigma > 0 and math.isfinite(sigma)):
            raise MismatchError(f"sigma {sigma:g} at W/L {w:g}/{l:g}: must be a finite number above zero")
    if len({(w, l) for w, l, _ in points}) < 3 or len({w for w, _, _ in points}) < 2 or len({l for _, l, _ in points}) < 2:
        raise MismatchError("the geometry fit needs three sizes at least, over two widths and two lengths")
    scaled = np.array([sigma * math.sqrt(w * l) for w, l, sigma in points])
    rows = np.array([[1.0, 1.0 / w, 1.0 / l] for w, l, _ in points]) / scaled[:, None]
    terms = np.linalg.lstsq(rows, np.ones(len(points)), rcond=None)[0]
    fitted = rows @ terms
    if np.any(fitted <= 0):
        raise MismatchError("the geometry fit gives a coefficient of zero or below at a measured size")
    return {"wide_mv_um": float(terms[0]) * 1e3, "narrow_mv_um2": float(terms[1]) * 1e3,
            "short_mv_um2": float(terms[2]) * 1e3, "residual": float(np.max(np.abs(1 / fitted - 1)))}


def coefficients(devices=tuple(DEVICES), areas=AREAS, pairs=PAIRS, seed=SEED, jobs=JOBS, kit=PDK, log=print):
    """Measure and fit every device, one ngspice thread a run and jobs runs at once.

    Device number d is measured from seed + d * len(areas), so every run has a seed of its own.
    A line goes to log as each run ends.
    """
    areas = [(float(w), float(l)) for w, l in areas]
    runs = []
    for number, device in enumerate(devices):
        _check_run(device, areas, pairs, seed)
        base = seed + number * len(areas)
        runs += [(device, w, l, pairs, base + index, kit) for index, (w, l) in enumerate(areas)]

    start = time.monotonic()
    points = [None] * len(runs)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_point, *run): index for index, run in enumerate(runs)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            points[index] = future.result()
            device, w, l = runs[index][:3]
            log(f"mismatch: {done}/{len(runs)} {device} W/L {w:g}/{l:g} um ({time.monotonic() - start:.1f} s)")

    data = {
        "kit": kit,
        "section": SECTION,
        "temperature_c": TEMPERATURE,
        "seed": seed,
        "pairs": pairs,
        "drain_v": DRAIN,
        "overdrive_v": OVERDRIVE,
        "devices": {},
    }
    for number, device in enumerate(devices):
        measured = points[number * len(areas):(number + 1) * len(areas)]
        vt = fit([(point["w"] * point["l"], point["vt_sigma_v"]) for point in measured])
        beta = fit([(point["w"] * point["l"], point["beta_sigma"]) for point in measured])
        data["devices"][device] = {
            "A_vt_mv_um": vt.value * 1e3,
            "residual_vt": vt.residual,
            "A_beta_pct_um": beta.value * 1e2,
            "residual_beta": beta.residual,
            "vt_geometry": fit_geometry([(point["w"], point["l"], point["vt_sigma_v"]) for point in measured]),
            "points": measured,
        }
    return data


# Storage

def _number(value, key, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{source}: {key} must be a finite number, got {value!r}")


def _table(value, key, source):
    if not isinstance(value, dict):
        raise MismatchError(f"{source}: {key} must be a table")


def _check(data, source):
    _table(data, "top level", source)
    for key in TOP_KEYS:
        if key not in data:
            raise MismatchError(f"{source}: {key} is missing")
    for key in ("temperature_c", "seed", "pairs", "drain_v", "overdrive_v"):
        _number(data[key], key, source)
    for key in ("kit", "section"):
        if not isinstance(data[key], str):
            raise MismatchError(f"{source}: {key} must be text, got {data[key]!r}")
    _table(data["devices"], "devices", source)
    if not data["devices"]:
        raise MismatchError(f"{source}: devices is empty")

    for device, entry in data["devices"].items():
        _table(entry, f"devices.{device}", source)
        for key in DEVICE_KEYS + ("vt_geometry", "points"):
            if key not in entry:
                raise MismatchError(f"{source}: devices.{device}.{key} is missing")
        for key in DEVICE_KEYS:
            _number(entry[key], f"devices.{device}.{key}", source)
        _table(entry["vt_geometry"], f"devices.{device}.vt_geometry", source)
        for key in GEOMETRY_KEYS:
            if key not in entry["vt_geometry"]:
                raise MismatchError(f"{source}: devices.{device}.vt_geometry.{key} is missing")
            _number(entry["vt_geometry"][key], f"devices.{device}.vt_geometry.{key}", source)
        if not isinstance(entry["points"], list) or not entry["points"]:
            raise MismatchError(f"{source}: devices.{device}.points must be a list of measured areas")
        for index, point in enumerate(entry["points"]):
            where = f"devices.{device}.points[{index}]"
            _table(point, where, source)
            for key in POINT_KEYS:
                if key not in point:
                    raise MismatchError(f"{source}: {where}.{key} is missing")
                _number(point[key], f"{where}.{key}", source)


def write(data, path):
    """Write the coefficients as JSON, whole or not at all."""
    _check(data, str(path))
    files.write_text(json.dumps(data, indent=2, allow_nan=False) + "\n", path)


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file (run make tables)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: can't read ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not valid JSON (line {error.lineno})") from None
    _check(data, str(path))
    return data


# Use

def vt_coefficient(coefficients, device, w=None, l=None):
    """A of the VT difference in V um: the size's own from the geometry fit, or the mean one without a size."""
    try:
        entry = coefficients["devices"][device]
        if w is None and l is None:
            return entry["A_vt_mv_um"] * 1e-3
        geometry = entry["vt_geometry"]
        value = geometry["wide_mv_um"] + geometry["narrow_mv_um2"] / w + geometry["short_mv_um2"] / l
    except (KeyError, TypeError):
        raise MismatchError(f"no mismatch coefficients for {device!r} with a geometry fit") from None
    if not (w > 0 and l > 0) or not value > 0:
        raise MismatchError(f"{device} W/L {w:g}/{l:g}: no positive VT coefficient from the geometry fit")
    return value * 1e-3


def mirror_ratio_sigma(gm_id, area_um2, coefficients, device, w=None, l=None):
    """Signed sigma (fraction) of a mirror's current ratio, two sides of area_um2 gate area each.

    Given the finger width and length, the VT coefficient is the geometry fit's for that size.
    """
    vt = vt_coefficient(coefficients, device, w, l)
    try:
        beta = coefficients["devices"][device]["A_beta_pct_um"] * 1e-2
    except (KeyError, TypeError):
        raise MismatchError(f"no mismatch coefficients for {device!r}") from None
    if not (gm_id > 0 and math.isfinite(gm_id)):
        raise MismatchError(f"gm/ID must be positive, got {gm_id!r}")
    if not (area_um2 > 0 and math.isfinite(area_um2)):
        raise MismatchError(f"gate area must be positive, got {area_um2!r}")
    root = math.sqrt(area_um2)
    return math.hypot(gm_id * vt / root, beta / root)
