#!/usr/bin/env python3
"""Loop, DC, sine and supply runs of the hand-sized conveyor of studies/conveyor.spice with RA and two cores."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from breve_sizer import ngspice, stability, tables, transient  # noqa: E402
from breve_sizer.conveyor import gain_db_at, point_name, tracking  # noqa: E402
from breve_sizer.measure import MeasureError  # noqa: E402

STUDIES = ROOT / "studies"
DECK = STUDIES / "conveyor.sp"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# Input points of the loop runs, as offsets from VREF in V, and their names in the printout
POINTS = (0.0, 0.01, -0.01, 0.03, -0.03, 0.1, -0.1)
TRACKING_HZ = 100e3


class StudyError(Exception):
    pass


def core_ratio(fast, slow):
    """The cores' mean current in the last period of the fast run over that of the slow run."""
    _, fast_mean, _ = transient.period_means(fast, "cores")
    _, slow_mean, _ = transient.period_means(slow, "cores")
    if not slow_mean > 0:
        raise MeasureError(f"the cores carry {slow_mean:.3g} A on average at the slower frequency")
    return fast_mean / slow_mean


def deck(corner, overrides, build):
    process, temperature = tables.CORNERS[corner]
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_file():
        raise StudyError("PDK_ROOT does not hold the sky130A model library")
    lines = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return DECK.read_text().format(models=Path(root) / MODELS, process=process, temperature=temperature,
                                   build=build, studies=STUDIES, overrides=lines,
                                   points=" ".join(f"{offset:g}" for offset in POINTS))


def run_corner(corner, overrides, build):
    outputs = (["conveyor_idle.txt", "conveyor_dc.txt", "conveyor_small.txt", "conveyor_large.txt",
                "conveyor_fast.txt"] + [f"conveyor_loop_{offset:g}.txt" for offset in POINTS])
    start = time.monotonic()
    texts = ngspice.run(deck(corner, overrides, build), f"conveyor_{corner}", outputs, StudyError)
    seconds = time.monotonic() - start
    return figures(texts, corner) | {"seconds": seconds}


def _columns(texts, name, rows=None):
    head, _, body = texts[name].partition("\n")
    count = rows if rows is not None else max(len(body.strip().splitlines()), 1)
    names, data = ngspice.read_wrdata(texts[name], name, count, StudyError)
    return {column: data[:, index] for index, column in enumerate(names)}


def _wave(texts, name):
    columns = _columns(texts, name)
    wave = {"time": columns["time"], **{key: value for key, value in columns.items() if key != "time"}}
    if np.any(np.diff(wave["time"]) <= 0):
        raise StudyError(f"{name}: time does not rise from row to row")
    return wave


def figures(texts, corner):
    idle = _columns(texts, "conveyor_idle.txt", rows=1)
    found = {"corner": corner, "idle_sink_ua": float(idle["idle_sink"][0]) * 1e6,
             "idle_source_ua": float(idle["idle_source"][0]) * 1e6, "supply_idle_ua": float(idle["supply"][0]) * 1e6}
    margins = []
    for offset in POINTS:
        columns = _columns(texts, f"conveyor_loop_{offset:g}.txt")
        frequency = columns["frequency"]
        gain = columns["loop_re"] + 1j * columns["loop_im"]
        name = point_name(offset)
        result = stability.crossing(frequency, gain)
        found[f"margin_{name}_deg"] = None if result is None else result[0]
        found[f"crossing_{name}_mhz"] = None if result is None else result[1] / 1e6
        margins.append(-np.inf if result is None else result[0])
        if offset == 0:
            found["loop_gain_100khz_db"] = gain_db_at(frequency, gain, TRACKING_HZ)
    found["margin_least_deg"] = float(min(margins))
    dc = _columns(texts, "conveyor_dc.txt")
    errors = stability.feed_errors(dc["v-sweep"] if "v-sweep" in dc else dc["offset"], dc["ir"], dc["into_bp"],
                                   dc["into_bn"])
    for (feed, side), value in errors.items():
        found[f"feed_{feed}_{side}_na"] = value * 1e9
    found["feed_error_na"] = max(abs(value) for value in errors.values()) * 1e9
    small, large, fast = (_wave(texts, f"conveyor_{name}.txt") for name in ("small", "large", "fast"))
    found["tracking_10mv"] = tracking(small)
    found["mean_10mhz_over_100khz"] = core_ratio(fast, large)
    _, supply, _ = transient.period_means(large, "idd")
    found["supply_100mv_ua"] = supply * 1e6
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(tables.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override one of the sizes at the top of studies/conveyor.spice")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--json", action="store_true", help="print one JSON line per corner")
    options = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in options.set)
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in tables.CORNERS]
    if unknown:
        raise SystemExit(f"conveyor: unknown corner {unknown[0]}")
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, overrides, options.build), corners))
    for result in results:
        if options.json:
            print(json.dumps(result))
            continue
        loop = " ".join(f"{point_name(offset)} {_number(result[f'margin_{point_name(offset)}_deg'])} deg"
                        f" at {_number(result[f'crossing_{point_name(offset)}_mhz'])} MHz" for offset in POINTS)
        print(f"{result['corner']}: idle {result['idle_sink_ua']:.2f}/{result['idle_source_ua']:.2f} uA,"
              f" loop gain at 100 kHz {result['loop_gain_100khz_db']:.1f} dB, {loop};"
              f" feed error {result['feed_error_na']:.1f} nA, tracking at 10 mV {result['tracking_10mv']:.3f},"
              f" 10 MHz mean {result['mean_10mhz_over_100khz']:.3f}, supply {result['supply_idle_ua']:.1f} uA at VREF"
              f" and {result['supply_100mv_ua']:.1f} uA at 100 mV ({result['seconds']:.0f} s)")


def _number(value):
    return "none" if value is None else f"{value:.3g}"


if __name__ == "__main__":
    main()
