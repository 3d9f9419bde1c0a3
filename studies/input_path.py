#!/usr/bin/env python3
"""DC, loop, sine and clip-step runs of the rendered input path with RA and two cores."""

import argparse
import json
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import spice  # noqa: E402
from breve_sizer import render, sizes, spec as spec_module, tables  # noqa: E402

STUDIES = ROOT / "studies"
BENCHES = ROOT / "benches"
CELLS = ("input_path", "mos_resistor", "core_mirror")
CORNERS = tuple(tables.CORNERS)

# The cores' outputs sit where the output mirror holds them
OUT_LEVEL = 1.2
LOW_OUT_LEVEL = 1.0

# DC sweep of the saturation check, as in the second simulations
SPAN = 0.45
STEP = 2.5e-3
CHECKED = ("MO1", "MO2", "MO3", "MO6", "MO6C", "MO9", "MC1", "MC2", "M2", "M3", "M6", "M7", "M9", "MBI4", "MBI5")

# Sine runs: points per period, and the least simulated time, because the loop at VREF crosses
# near 20 kHz and the slewed means drift for tens of microseconds
POINTS = 500
SETTLE = 40e-6
LEAST_PERIODS = 5
SMALL_FREQUENCY = 100e3
BANDWIDTH_FREQUENCIES = (100e3, 1e6, 10e6)
BANDWIDTH_CORNERS = ("tt", "ss_hot")

# Clip step
CLIP_CORNER = "ff_hot"
CLIP_RISE = 5e-9
CLIP_SETTLE = 100e-9
CLIP_STOP = 1e-6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class StudyError(Exception):
    pass


def figures(output, expect):
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            found[name] = float(text)
        except ValueError:
            raise StudyError(f"can't read {name} = {text}") from None
    missing = [name for name in expect if name not in found or not math.isfinite(found[name])]
    if missing:
        raise StudyError(f"no figure {', '.join(missing)}")
    return found


def run(deck, cells, corner, params, expect):
    process, temperature = tables.CORNERS[corner]
    text = spice.bench_deck(deck, cells, corner=process, temp=temperature, vdd=params["vdd"],
                            params={key: value for key, value in params.items() if key != "vdd"})
    return figures(spice.simulate(text, name=Path(deck).stem), expect)


def setup(arguments):
    specification = spec_module.load(ROOT / "spec" / "rectifier.yaml")
    targets = specification["targets"]
    params = {"vdd": targets["vdd"], "ibias": specification["design"]["planning"]["ibias"],
              "large": targets["peak_large"], "out_level": OUT_LEVEL}
    cells = [arguments.netlists / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in cells + [arguments.predictions] if not path.is_file()]
    if missing:
        raise StudyError(f"missing {', '.join(missing)} (run make first)")
    try:
        predictions = json.loads(arguments.predictions.read_text())["input_path"]
    except (ValueError, KeyError) as error:
        raise StudyError(f"{arguments.predictions}: no input_path predictions ({error})") from None
    return specification, params, cells, predictions


def in_parallel(jobs, workers):
    """Run {key: (function, arguments)} on at most workers ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


# DC: feed errors, input range and the operating point at VREF

def feed_errors(found):
    gain_positive = found["into_bp_up_large"] / found["ir_up_large"]
    gain_negative = found["into_bn_down_large"] / -found["ir_down_large"]
    return {
        ("positive", "on"): found["into_bp_up_small"] - gain_positive * found["ir_up_small"],
        ("positive", "off"): max(found["into_bp_down_small"], 0.0),
        ("negative", "on"): found["into_bn_down_small"] + gain_negative * found["ir_down_small"],
        ("negative", "off"): max(found["into_bn_up_small"], 0.0),
    }


def input_range(found, side):
    offset, name = min((found[f"{side}_{name.lower()}"], name) for name in CHECKED)
    return (offset, "none") if offset >= SPAN else (offset, name)


def study_dc(arguments):
    specification, params, cells, predictions = setup(arguments)
    small = specification["targets"]["peak_small"]
    sweep = {**params, "small": small, "span": SPAN, "step": STEP}
    expect_dc = (*(f"{kind}_{point}" for point in ("up_small", "down_small", "up_large", "down_large")
                   for kind in ("ir", "into_bp", "into_bn")),
                 *(f"{side}_{name.lower()}" for side in ("below", "above") for name in CHECKED))
    expect_op = ("drive_sink_na", "drive_source_na", "mc1_ua", "mc2_ua", "mc4_ua", "mc6_ua", "x_v", "vbp_v",
                 "offset_mv", "mbi5_margin_mv", "mo4c_margin_mv", "mo5c_margin_mv", "y_v", "m3_cgg_ff", "m6_cgg_ff",
                 "y_large_v")
    jobs = {}
    for corner in CORNERS:
        jobs[("dc", corner)] = (run, (BENCHES / "input_path_dc.sp", cells, corner, sweep, expect_dc))
        jobs[("op", corner)] = (run, (STUDIES / "input_path_op.sp", cells, corner, params, expect_op))
    jobs[("dc_low", "ss_cold")] = (run, (BENCHES / "input_path_dc.sp", cells, "ss_cold",
                                         {**sweep, "out_level": LOW_OUT_LEVEL}, expect_dc))
    results = in_parallel(jobs, arguments.jobs)
    engine_errors = predictions["candidates"][predictions["feed"]]["errors"]

    print(f"Feed DC error at VREF +/- {small * 1e3:g} mV, nA (simulated / engine)")
    keys = list(feed_errors(results[("dc", CORNERS[0])]))
    print(f"{'corner':<8} " + " ".join(f"{feed + ' ' + side:>16}" for feed, side in keys))
    for corner in CORNERS:
        errors = feed_errors(results[("dc", corner)])
        print(f"{corner:<8} " + " ".join(
            f"{errors[key] * 1e9:7.1f} /{engine_errors[corner][key[0]][key[1]] * 1e9:7.1f}" for key in keys))

    print(f"\nInput range, mV from VREF with the cores' outputs at {OUT_LEVEL} V (simulated / engine)")
    for corner in CORNERS:
        found, engine = results[("dc", corner)], predictions["corners"][corner]["range"]
        row = []
        for side in ("below", "above"):
            offset, device = input_range(found, side)
            row.append(f"{side} {offset * 1e3:5.1f} {device:<5} / {engine[side] * 1e3:5.1f} {engine[side + '_device']}")
        print(f"{corner:<8} " + "   ".join(row))
    offset, device = input_range(results[("dc_low", "ss_cold")], "above")
    print(f"ss_cold with the outputs at {LOW_OUT_LEVEL} V: above {offset * 1e3:.1f} mV ({device})")

    print("\nOperating point at VREF")
    print(f"{'corner':<8} {'M2 nA':>7} {'M3 nA':>7} {'MC1 uA':>7} {'MC2 uA':>7} {'MC1/MC4':>8} {'MC2/MC6':>8}"
          f" {'X V':>6} {'VBP V':>6} {'MBI5 mV':>8} {'MO4C mV':>8} {'MO5C mV':>8} {'offset mV':>10} {'engine':>7}")
    devices = predictions["devices"]

    def density(found, name, replica):
        width = {key: devices[key]["w"] * devices[key]["nf"] for key in (name, replica)}
        return (found[f"{name.lower()}_ua"] / width[name]) / (found[f"{replica.lower()}_ua"] / width[replica])

    for corner in CORNERS:
        found = results[("op", corner)]
        print(f"{corner:<8} {found['drive_sink_na']:7.1f} {found['drive_source_na']:7.1f} {found['mc1_ua']:7.3f}"
              f" {found['mc2_ua']:7.3f} {density(found, 'MC1', 'MC4'):8.2f} {density(found, 'MC2', 'MC6'):8.2f}"
              f" {found['x_v']:6.3f} {found['vbp_v']:6.3f} {found['mbi5_margin_mv']:8.1f}"
              f" {found['mo4c_margin_mv']:8.1f} {found['mo5c_margin_mv']:8.1f} {found['offset_mv']:10.3f}"
              f" {predictions['corners'][corner]['offset'] * 1e3:7.3f}")
    print(f"\nY from VREF to VREF + {params['large'] * 1e3:g} mV, and the gate capacitance of M3 and M6 there")
    for corner in CORNERS:
        found = results[("op", corner)]
        print(f"{corner:<8} Y {found['y_v']:.3f} to {found['y_large_v']:.3f} V, M3 {found['m3_cgg_ff']:.0f} fF,"
              f" M6 {found['m6_cgg_ff']:.0f} fF")


# Loop: phase margin with the loop broken at MO2's gate

def study_loop(arguments):
    specification, params, cells, predictions = setup(arguments)
    large = params["large"]
    points = {"VREF": 0.0, "VREF+large": large, "VREF-large": -large}
    with tempfile.TemporaryDirectory(prefix="input_loop_") as folder:
        opened = Path(folder) / "input_path_loop.spice"
        table = sizes.load(arguments.predictions.with_name("sizes.json"))
        opened.write_text(render.render_cells(table, cells=("input_path_loop",))["input_path_loop"])
        loop_cells = [opened, *cells[1:]]
        jobs = {(corner, point): (run, (BENCHES / "input_loop_ac.sp", loop_cells, corner,
                                        {**params, "vin": params["vdd"] / 2 + offset},
                                        ("crossing_hz", "phase_margin_deg", "dc_gain_db")))
                for corner in CORNERS for point, offset in points.items()}
        results = in_parallel(jobs, arguments.jobs)

    print("Loop broken at MO2's gate: phase margin (deg) and crossing, simulated / engine")
    print(f"{'corner':<8} " + " ".join(f"{point:>32}" for point in points))
    for corner in CORNERS:
        engine = predictions["corners"][corner]
        row = []
        for index, point in enumerate(points):
            found = results[(corner, point)]
            row.append(f"{found['phase_margin_deg']:5.1f} {found['crossing_hz'] / 1e3:8.1f} kHz"
                       f" / {engine['phase_margin'][index]:5.1f} {engine['crossing_hz'][index] / 1e3:8.1f}")
        print(f"{corner:<8} " + " ".join(f"{entry:>32}" for entry in row))
    print("Loop gain at 1 kHz, VREF (dB): " + ", ".join(
        f"{corner} {results[(corner, 'VREF')]['dc_gain_db']:.1f}" for corner in CORNERS))


# Sine: the 10 mV mean with each half's gain taken out, and the positive core's mean against frequency

SINE_FIGURES = ("ir_up_large", "into_bp_up_large", "ir_down_large", "into_bn_down_large", "ir_positive_mean",
                "ir_negative_mean", "bp_positive_mean", "bn_positive_mean", "into_bp_mean", "into_bp_before",
                "lag_max", "lag_min")


def sine(cells, corner, params, amplitude, frequency):
    periods = max(LEAST_PERIODS, math.ceil(SETTLE * frequency))
    started = time.monotonic()
    found = run(STUDIES / "input_path_tran.sp", cells, corner,
                {**params, "amplitude": amplitude, "frequency": frequency, "periods": periods, "points": POINTS},
                SINE_FIGURES)
    found["seconds"] = time.monotonic() - started
    return found


def shares(found, small, large):
    """Tracking of RA's current, the feeds' share and the whole, each as a signed fraction of the ideal mean."""
    gain_positive, gain_negative = found["ir_up_large"] / large, -found["ir_down_large"] / large
    feed_positive = found["into_bp_up_large"] / found["ir_up_large"]
    feed_negative = found["into_bn_down_large"] / -found["ir_down_large"]
    ideal = 2 * small / math.pi
    tracking = (found["ir_positive_mean"] / gain_positive + found["ir_negative_mean"] / gain_negative) / ideal - 1
    feeds = ((found["bp_positive_mean"] / feed_positive + found["bn_positive_mean"] / feed_negative)
             / (found["ir_positive_mean"] + found["ir_negative_mean"]) - 1)
    whole = (found["bp_positive_mean"] / (feed_positive * gain_positive)
             + found["bn_positive_mean"] / (feed_negative * gain_negative)) / ideal - 1
    return tracking, feeds, whole


def study_sine(arguments):
    specification, params, cells, predictions = setup(arguments)
    small, large = specification["targets"]["peak_small"], params["large"]
    jobs = {("small", corner): (sine, (cells, corner, params, small, SMALL_FREQUENCY)) for corner in CORNERS}
    for corner in BANDWIDTH_CORNERS:
        for frequency in BANDWIDTH_FREQUENCIES:
            jobs[("large", corner, frequency)] = (sine, (cells, corner, params, large, frequency))
    results = in_parallel(jobs, arguments.jobs)

    budget = predictions["budget"]
    print(f"{small * 1e3:g} mV at {SMALL_FREQUENCY / 1e3:g} kHz, each half's gain at +/- {large * 1e3:g} mV taken out"
          f" (engine at {budget['corner']}: OTA {budget['ota'] * 100:+.1f}%, feeds {budget['feeds'] * 100:+.1f}%)")
    print(f"{'corner':<8} {'whole %':>8} {'RA %':>8} {'feeds %':>8} {'VIN-A mV':>16} {'s':>6}")
    for corner in CORNERS:
        found = results[("small", corner)]
        tracking, feeds, whole = shares(found, small, large)
        print(f"{corner:<8} {whole * 100:8.1f} {tracking * 100:8.1f} {feeds * 100:8.1f}"
              f" {found['lag_min'] * 1e3:7.2f} {found['lag_max'] * 1e3:7.2f} {found['seconds']:6.0f}")

    print(f"\nPositive core's mean at {large * 1e3:g} mV peak, against its mean at"
          f" {BANDWIDTH_FREQUENCIES[0] / 1e3:g} kHz")
    for corner in BANDWIDTH_CORNERS:
        reference = results[("large", corner, BANDWIDTH_FREQUENCIES[0])]["into_bp_mean"]
        row = []
        for frequency in BANDWIDTH_FREQUENCIES:
            found = results[("large", corner, frequency)]
            drift = found["into_bp_mean"] / found["into_bp_before"] - 1
            row.append(f"{frequency / 1e6:g} MHz {found['into_bp_mean'] / reference:.4f}"
                       f" ({found['into_bp_mean'] * 1e6:.3f} uA, {drift * 100:+.2f}% over the last period,"
                       f" {found['seconds']:.0f} s)")
        print(f"{corner:<8} " + "; ".join(row))


# Clip step at the corner where the catch's move is held

def study_clip(arguments):
    specification, params, cells, predictions = setup(arguments)
    inputs = specification["input"]
    full = max(predictions["corners"][CLIP_CORNER]["clip_current"].values())
    step = inputs["clip_overdrive"] * full
    move = inputs["catch_move"]
    expect = ("bp_rest_v", "bp_catch_v", "bp_clipped_v", "static_move_mv", "bp_lowest_v", "low_ns")
    jobs = {}
    for corner in CORNERS:
        clip = {**params, "offset": -params["large"], "clip": step, "rise": CLIP_RISE, "settle": CLIP_SETTLE,
                "stop": CLIP_STOP, "move": move}
        jobs[corner] = (run, (STUDIES / "input_path_clip.sp", cells, corner, clip, expect))
    results = in_parallel(jobs, arguments.jobs)

    print(f"Positive clip-control step of {step * 1e6:.1f} uA in {CLIP_RISE * 1e9:g} ns"
          f" ({inputs['clip_overdrive']:g} x the full clip at {CLIP_CORNER}),"
          f" VIN at VREF - {params['large'] * 1e3:g} mV")
    print(f"{'corner':<8} {'rest V':>7} {'catch V':>8} {'engine':>7} {'clipped V':>10} {'move mV':>8}"
          f" {'lowest V':>9} {f'ns over {move * 1e3:g} mV low':>22}")
    for corner in CORNERS:
        found = results[corner]
        print(f"{corner:<8} {found['bp_rest_v']:7.3f} {found['bp_catch_v']:8.3f}"
              f" {predictions['catch']['levels'][corner]:7.3f} {found['bp_clipped_v']:10.3f}"
              f" {found['static_move_mv']:8.2f} {found['bp_lowest_v']:9.4f} {found['low_ns']:22.0f}")


STUDY = {"dc": study_dc, "loop": study_loop, "sine": study_sine, "clip": study_clip}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=STUDY)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlists")
    parser.add_argument("--predictions", type=Path, default=ROOT / "build" / "sizing" / "predictions.json")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        STUDY[arguments.study](arguments)
    except (StudyError, spice.SpiceError, spec_module.SpecError) as error:
        sys.exit(f"input_path {arguments.study}: {error}")
    print(f"\n{arguments.study}: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
