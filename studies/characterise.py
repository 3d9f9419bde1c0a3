#!/usr/bin/env python3
"""Transients at 100 mV peak and the clip transfer of the whole rectifier, plotted into doc/figures."""

import argparse
import json
import math
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import spice  # noqa: E402
from breve_sizer import spec as spec_module, tables  # noqa: E402

CELLS = ("mos_resistor", "core_mirror", "rectifier")
TRIM_PINS = [f"trimp{bit}" for bit in range(5)] + [f"trimn{bit}" for bit in range(5)]

# Sine runs: points per period, the time left to settle before the kept periods (at least
# SETTLE and SETTLE_PERIODS), and the periods kept (the last one is measured, the one before it
# gives the drift)
POINTS = 1000
SETTLE = 30e-6
SETTLE_PERIODS = 3
SHOWN = 3
TABLE_SHOWN = 2
PAPER_FREQUENCIES = (100e3, 1e6)

# The reference paper's Figure 4 currents, and its Table 1 (control current, output peak)
PAPER_CLIP_POSITIVE = 1e-6
PAPER_CLIP_NEGATIVE = 3.5e-6
PAPER_TABLE = ((0.0, 100.0), (0.5e-6, 91.0), (1e-6, 81.7), (1.5e-6, 72.3), (2e-6, 62.8), (2.5e-6, 53.1),
               (3e-6, 43.3), (3.5e-6, 33.4), (4e-6, 23.4), (4.5e-6, 13.5), (5e-6, 1.9), (5.5e-6, 0.0))
PAPER_FULL_CLIP = PAPER_TABLE[-1][0]

# Clip transfer: DC sweep to past the engine's full clip, with the table's points on its grid.
# A half counts as clipped once its output is CLIPPED of the unclipped one, and the sweep's end
# must lie between zero and that share for the transfer to reach zero.
CLIP_CORNERS = ("tt", "ss_hot", "ff_cold")
SWEEP_PER_ROW = 8
SWEEP_BEYOND = 1.25
CLIPPED = 0.01

FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100

TRIM_SOURCES = "\n".join(f"V{pin} {pin} 0 {{{pin}*vdd}}" for pin in TRIM_PINS)
DUT = ("Xdut vdd 0 vin vref vout ibias iclp icln " + " ".join(TRIM_PINS) + " rectifier\n"
       "Cload vout 0 {load}")

SINE_DECK = f"""* characterise_sine: whole rectifier, sine about VREF, control currents held
.include $NETLISTS/trim_code.param
.csparam peak={{amplitude}}
.csparam step={{1 / frequency / points}}
.csparam start={{settle}}
.csparam stop={{settle + shown / frequency}}

Vdd vdd 0 {{vdd}}
Ibias vdd ibias {{ibias}}
Iclp vdd iclp {{iclp}}
Icln vdd icln {{icln}}
Eref vin_ref 0 vref 0 1
Vin vin vin_ref DC 0 SIN(0 {{amplitude}} {{frequency}})
{TRIM_SOURCES}
{DUT}

.control
set wr_singlescale
set wr_vecnames

* DC at VREF and at both peaks
op
let offset_mv = (v(vout) - v(vref)) * 1000
print offset_mv
alter vin dc = $&peak
op
let dc_positive_mv = (v(vout) - v(vref)) * 1000
print dc_positive_mv
alter vin dc = -$&peak
op
let dc_negative_mv = (v(vout) - v(vref)) * 1000
print dc_negative_mv
alter vin dc = 0

tran $&step $&stop $&start $&step
let vi = v(vin) - v(vref)
let vo = v(vout) - v(vref)
let va = v(xdut.a) - v(vref)
let idd = -i(vdd)
linearize vi vo va idd
wrdata sine.txt vi vo va idd
.endc
.end
"""

CLIP_DECK = f"""* characterise_clip: whole rectifier at DC, both control currents swept together
.include $NETLISTS/trim_code.param
.csparam peak={{amplitude}}
.csparam top={{top}}
.csparam increment={{increment}}

Vdd vdd 0 {{vdd}}
Ibias vdd ibias {{ibias}}
* One control voltage drives both pins at 1 A/V, so ICLP and ICLN stay equal through the sweep
Vcontrol control 0 0
Gclp vdd iclp control 0 1
Gcln vdd icln control 0 1
Eref vin_ref 0 vref 0 1
Vin vin vin_ref {{amplitude}}
{TRIM_SOURCES}
{DUT}

.control
set wr_singlescale
set wr_vecnames
dc vcontrol 0 $&top $&increment
let positive = v(vout) - v(vref)
wrdata positive.txt positive
alter vin dc = -$&peak
dc vcontrol 0 $&top $&increment
let negative = v(vout) - v(vref)
wrdata negative.txt negative
.endc
.end
"""


class StudyError(Exception):
    pass


# Decks and runs

def deck_text(body, netlists, corner, params):
    process, temperature = tables.CORNERS[corner]
    title, _, rest = body.replace("$NETLISTS", str(netlists)).partition("\n")
    header = [f".lib {spice.pdk_root() / spice.MODELS} {process}",
              *(f".include {(netlists / f'{cell}.spice').resolve()}" for cell in CELLS),
              f".temp {temperature}",
              *(f".param {key}={value:.9g}" for key, value in params.items())]
    return "\n".join([title, *header, rest])


def read_columns(path):
    try:
        header, _, body = path.read_text().partition("\n")
    except OSError:
        raise StudyError(f"ngspice wrote no {path.name}") from None
    names = header.split()
    try:
        data = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path.name}: unparsed line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise StudyError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} numbers for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def simulate(deck, name, outputs):
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix=f"characterise_{name}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spice.SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise StudyError(f"{name}: ngspice exited with {result.returncode}")
        for line in output.splitlines():
            if any(pattern.search(line) for pattern in spice.TROUBLE):
                raise StudyError(f"{name}: ngspice reported: {line.strip()}")
        columns = {output_name: read_columns(folder / output_name) for output_name in outputs}
    return output, columns, time.monotonic() - started


def in_parallel(jobs, workers):
    """Run {key: (function, arguments)} on at most workers ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def setup(arguments):
    specification = spec_module.load(ROOT / "spec" / "rectifier.yaml")
    targets = specification["targets"]
    params = {"vdd": targets["vdd"], "ibias": specification["design"]["planning"]["ibias"],
              "amplitude": targets["peak_large"], "load": targets["load"]}
    needed = [arguments.netlists / f"{cell}.spice" for cell in CELLS]
    needed += [arguments.netlists / "trim_code.param", arguments.predictions]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise StudyError(f"missing {', '.join(missing)} (run make first)")
    try:
        corners = json.loads(arguments.predictions.read_text())["input_path"]["corners"]
        full_clip = {corner: corners[corner]["clip_current"] for corner in tables.CORNERS}
    except (ValueError, KeyError) as error:
        raise StudyError(f"{arguments.predictions}: no full-clip predictions ({error})") from None
    return params, full_clip


# Sine runs

def sine(netlists, corner, params, frequency, clip_positive, clip_negative, shown):
    run_params = {**params, "frequency": frequency, "iclp": clip_positive, "icln": clip_negative,
                  "points": POINTS, "shown": shown, "settle": max(SETTLE, SETTLE_PERIODS / frequency)}
    output, columns, seconds = simulate(deck_text(SINE_DECK, netlists, corner, run_params), "sine",
                                        ("sine.txt",))
    try:
        found = spice.collect(output, ("offset_mv", "dc_positive_mv", "dc_negative_mv"), source="sine")
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    waves = columns["sine.txt"]
    return {**found, **sine_figures(waves, frequency), "waves": waves, "seconds": seconds,
            "frequency": frequency, "iclp": clip_positive, "icln": clip_negative}


def period_figures(time_axis, vin, vout, node_a, idd, start, stop):
    # The end point closes the period and is left out, so the mean is over exactly one period
    inside = (time_axis >= start) & (time_axis < stop)
    positive, negative = inside & (vin > 0), inside & (vin < 0)
    if not positive.any() or not negative.any():
        raise StudyError("a period without both halves")
    return {"peak_positive": vout[positive].max(), "peak_negative": vout[negative].max(),
            "mean": vout[inside].mean(), "low": vout[inside].min(), "ripple": np.ptp(vout[inside]),
            "lag": np.abs(vin[inside] - node_a[inside]).max(), "idd": idd[inside].mean()}


def sine_figures(waves, frequency):
    period = 1 / frequency
    time_axis = waves["time"]
    end = time_axis[-1]
    tolerance = period / POINTS / 2
    signals = (waves["vi"], waves["vo"], waves["va"], waves["idd"])
    last = period_figures(time_axis, *signals, end - period - tolerance, end - tolerance)
    before = period_figures(time_axis, *signals, end - 2 * period - tolerance, end - period - tolerance)
    drift = last["mean"] / before["mean"] - 1 if before["mean"] else math.nan
    return {**last, "drift": drift}


# Plots

def pyplot():
    # Imported here so that a missing matplotlib stops the study before its runs, not after
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise StudyError("needs matplotlib (.venv/bin/python -m pip install matplotlib)") from None
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({path.stat().st_size / 1e3:.0f} kB)")


def plot_sine(plt, runs, path, title):
    figure, axes = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    waves = runs[0][1]["waves"]
    microseconds = (waves["time"] - waves["time"][0]) * 1e6
    axes[0].plot(microseconds, waves["vi"] * 1e3, color="tab:gray", label="VIN")
    axes[0].plot(microseconds, waves["va"] * 1e3, color="tab:purple", linestyle="--", label="node A")
    for label, run in runs:
        waves = run["waves"]
        axes[1].plot((waves["time"] - waves["time"][0]) * 1e6, waves["vo"] * 1e3, label=label)
    axes[0].set_ylabel("from VREF (mV)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].set_ylabel("VOUT - VREF (mV)")
    axes[1].set_xlabel("time after settling (us)")
    axes[0].set_title(title)
    if len(runs) > 1:
        axes[1].legend(loc="upper right", fontsize=8)
    save(figure, path)
    plt.close(figure)


# Figures 3 and 4 of the reference paper

def study_transient(arguments):
    params, full_clip = setup(arguments)
    plt = pyplot()
    corner = "tt"
    scale = max(full_clip[corner].values()) / PAPER_FULL_CLIP
    scaled = (PAPER_CLIP_POSITIVE * scale, PAPER_CLIP_NEGATIVE * scale)
    cases = {
        "100 kHz": (PAPER_FREQUENCIES[0], 0.0, 0.0),
        "1 MHz": (PAPER_FREQUENCIES[1], 0.0, 0.0),
        "1 MHz, paper's currents": (PAPER_FREQUENCIES[1], PAPER_CLIP_POSITIVE, PAPER_CLIP_NEGATIVE),
        "100 kHz, scaled currents": (PAPER_FREQUENCIES[0], *scaled),
    }
    jobs = {label: (sine, (arguments.netlists, corner, params, *case, SHOWN)) for label, case in cases.items()}
    runs = in_parallel(jobs, arguments.jobs)

    amplitude = params["amplitude"]
    ideal = 2 * amplitude / math.pi
    print(f"Whole rectifier at {corner}, {amplitude * 1e3:g} mV peak, last period after"
          f" {SETTLE * 1e6:g} us or more (ideal mean {ideal * 1e3:.2f} mV)")
    print(f"{'run':<26} {'ICLP uA':>8} {'ICLN uA':>8} {'peak+ mV':>9} {'peak- mV':>9} {'mean mV':>8}"
          f" {'error %':>8} {'ripple mV':>10} {'lowest mV':>10} {'VIN-A mV':>9} {'IDD uA':>7} {'drift %':>8} {'s':>5}")
    for label, run in runs.items():
        print(f"{label:<26} {run['iclp'] * 1e6:8.2f} {run['icln'] * 1e6:8.2f} {run['peak_positive'] * 1e3:9.2f}"
              f" {run['peak_negative'] * 1e3:9.2f} {run['mean'] * 1e3:8.3f} {(run['mean'] / ideal - 1) * 100:8.1f}"
              f" {run['ripple'] * 1e3:10.2f} {run['low'] * 1e3:10.3f} {run['lag'] * 1e3:9.1f} {run['idd'] * 1e6:7.1f}"
              f" {run['drift'] * 100:8.3f} {run['seconds']:5.0f}")
    plain = runs["100 kHz"]
    print(f"DC: VOUT - VREF = {plain['offset_mv']:.3f} mV at VREF, {plain['dc_positive_mv']:.2f} mV at"
          f" +{amplitude * 1e3:g} mV, {plain['dc_negative_mv']:.2f} mV at -{amplitude * 1e3:g} mV")
    print(f"Scaled currents: the paper's {PAPER_CLIP_POSITIVE * 1e6:g} and {PAPER_CLIP_NEGATIVE * 1e6:g} uA times"
          f" {scale:.2f}, the engine's full clip at {corner} over the paper's {PAPER_FULL_CLIP * 1e6:g} uA")

    figures = arguments.figures
    plot_sine(plt, [("", runs["100 kHz"])], figures / "transient_100khz.png",
              f"100 mV, 100 kHz, ICLP = ICLN = 0 ({corner})")
    plot_sine(plt, [("ICLP = ICLN = 0", runs["1 MHz"]),
                    ("ICLP = 1 uA, ICLN = 3.5 uA", runs["1 MHz, paper's currents"])],
              figures / "transient_1mhz.png", f"100 mV, 1 MHz ({corner})")
    plot_sine(plt, [("", runs["100 kHz, scaled currents"])], figures / "transient_clip_100khz.png",
              f"100 mV, 100 kHz, ICLP = {scaled[0] * 1e6:.2f} uA, ICLN = {scaled[1] * 1e6:.2f} uA ({corner})")


# Table 1 of the reference paper

def clip_sweep(netlists, corner, params, top, increment):
    run_params = {**params, "top": top, "increment": increment}
    _, columns, seconds = simulate(deck_text(CLIP_DECK, netlists, corner, run_params), "clip",
                                   ("positive.txt", "negative.txt"))
    control = columns["positive.txt"]["v-sweep"]
    halves = {"positive": columns["positive.txt"]["positive"], "negative": columns["negative.txt"]["negative"]}
    if any(len(values) != len(control) for values in halves.values()):
        raise StudyError(f"clip sweep at {corner}: the two sweeps differ in length")
    return {"control": control, **halves, "seconds": seconds}


def transfer_figures(control, out):
    """Rising steps, the largest rise, the full-clip current and the residual of one half's sweep."""
    steps = np.diff(out)
    threshold = CLIPPED * out[0]
    below = np.nonzero(out <= threshold)[0]
    if len(below) == 0 or below[0] == 0:
        full = math.nan
    else:
        index = below[0]
        full = np.interp(threshold, [out[index], out[index - 1]], [control[index], control[index - 1]])
    rising = int(np.sum(steps > 0))
    residual = out[-1] / out[0]
    return {"rising": rising, "largest_rise": max(steps.max(), 0.0), "full": full, "residual": residual,
            "to_zero": rising == 0 and 0 <= residual <= CLIPPED}


def study_clip(arguments):
    params, full_clip = setup(arguments)
    plt = pyplot()
    corners = arguments.corners
    unknown = [corner for corner in corners if corner not in tables.CORNERS]
    if unknown:
        raise StudyError(f"unknown corner {', '.join(unknown)}")
    rows = len(PAPER_TABLE)
    jobs = {}
    for corner in corners:
        full = max(full_clip[corner].values())
        increment = full / ((rows - 1) * SWEEP_PER_ROW)
        steps = math.ceil(SWEEP_BEYOND * (rows - 1) * SWEEP_PER_ROW)
        jobs[("dc", corner)] = (clip_sweep, (arguments.netlists, corner, params, (steps + 0.5) * increment,
                                             increment))
        if arguments.transient:
            for row, (paper_current, _) in enumerate(PAPER_TABLE):
                current = paper_current / PAPER_FULL_CLIP * full
                jobs[("sine", corner, row)] = (sine, (arguments.netlists, corner, params, PAPER_FREQUENCIES[0],
                                                      current, current, TABLE_SHOWN))
    results = in_parallel(jobs, arguments.jobs)

    amplitude = params["amplitude"]
    summary = {}
    for corner in corners:
        sweep = results[("dc", corner)]
        control = sweep["control"]
        full = max(full_clip[corner].values())
        print(f"\nClip transfer at {corner}, both control currents equal, DC at +/-{amplitude * 1e3:g} mV"
              + (" and the peak of each half at 100 kHz" if arguments.transient else "")
              + f" (engine full clip {full * 1e6:.2f} uA, DC sweep {sweep['seconds']:.0f} s)")
        print(f"{'paper uA':>9} {'paper mV':>9} {'ICL uA':>7} {'DC+ mV':>8} {'DC- mV':>8}"
              + (f" {'tran+ mV':>9} {'tran- mV':>9} {'drift %':>8} {'s':>4}" if arguments.transient else ""))
        for row, (paper_current, paper_out) in enumerate(PAPER_TABLE):
            index = row * SWEEP_PER_ROW
            line = (f"{paper_current * 1e6:9.1f} {paper_out:9.1f} {control[index] * 1e6:7.2f}"
                    f" {sweep['positive'][index] * 1e3:8.2f} {sweep['negative'][index] * 1e3:8.2f}")
            if arguments.transient:
                run = results[("sine", corner, row)]
                line += (f" {run['peak_positive'] * 1e3:9.2f} {run['peak_negative'] * 1e3:9.2f}"
                         f" {run['drift'] * 100:8.2f} {run['seconds']:4.0f}")
            print(line)
        summary[corner] = {half: transfer_figures(control, sweep[half]) for half in ("positive", "negative")}

    print(f"\nDC sweeps: {SWEEP_PER_ROW} points a row of the table, to {SWEEP_BEYOND:g} times the engine's full clip")
    print(f"{'corner':<8} {'half':<9} {'points':>6} {'rising':>6} {'largest rise uV':>15} {'full clip uA':>12}"
          f" {'engine uA':>9} {'residual %':>10} {'monotonic to zero':>17}")
    for corner in corners:
        points = len(results[("dc", corner)]["control"])
        for half, found in summary[corner].items():
            print(f"{corner:<8} {half:<9} {points:6d} {found['rising']:6d} {found['largest_rise'] * 1e6:15.3f}"
                  f" {found['full'] * 1e6:12.2f} {full_clip[corner][half] * 1e6:9.2f}"
                  f" {found['residual'] * 100:10.4f} {'yes' if found['to_zero'] else 'no':>17}")

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(corners):
        sweep = results[("dc", corner)]
        colour = f"C{index}"
        axis.plot(sweep["control"] * 1e6, sweep["positive"] * 1e3, color=colour, label=f"{corner} DC +100 mV")
        axis.plot(sweep["control"] * 1e6, sweep["negative"] * 1e3, color=colour, linestyle="--",
                  label=f"{corner} DC -100 mV")
        if arguments.transient:
            full = max(full_clip[corner].values())
            currents = [paper_current / PAPER_FULL_CLIP * full * 1e6 for paper_current, _ in PAPER_TABLE]
            peaks = [results[("sine", corner, row)]["peak_positive"] * 1e3 for row in range(rows)]
            axis.plot(currents, peaks, "o", color=colour, markersize=3, markerfacecolor="none",
                      label=f"{corner} 100 kHz peak +")
    tt_scale = max(full_clip["tt"].values()) / PAPER_FULL_CLIP
    axis.plot([current * tt_scale * 1e6 for current, _ in PAPER_TABLE], [out for _, out in PAPER_TABLE], "kx",
              markersize=5, label=f"paper, currents x {tt_scale:.2f}")
    axis.set_xlabel("ICLP = ICLN (uA)")
    axis.set_ylabel("VOUT - VREF (mV)")
    axis.set_title("Clip transfer, 100 mV input")
    axis.legend(fontsize=7, ncol=2)
    save(figure, arguments.figures / "clip_transfer.png")
    plt.close(figure)


STUDY = {"transient": study_transient, "clip": study_clip}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=STUDY)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlists")
    parser.add_argument("--predictions", type=Path, default=ROOT / "build" / "sizing" / "predictions.json")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc" / "figures", help="folder for the PNG files")
    parser.add_argument("--corners", nargs="+", default=list(CLIP_CORNERS), help="corners of the clip study")
    parser.add_argument("--no-transient", dest="transient", action="store_false",
                        help="clip study at DC only")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        STUDY[arguments.study](arguments)
    except (StudyError, spice.SpiceError, spec_module.SpecError) as error:
        sys.exit(f"characterise {arguments.study}: {error}")
    print(f"\n{arguments.study}: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
