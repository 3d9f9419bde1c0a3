#!/usr/bin/env python3
"""Loop, DC, sine and supply runs of the hand-sized conveyor of studies/conveyor.spice with RA and two cores."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from breve_sizer import conveyor, ngspice, tables, transient  # noqa: E402
from breve_sizer.measure import MeasureError  # noqa: E402

STUDIES = ROOT / "studies"
DECK = STUDIES / "conveyor.sp"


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
    lines = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return DECK.read_text().format(models=conveyor.models_file(), process=process, temperature=temperature,
                                   build=build, studies=STUDIES, overrides=lines,
                                   points=" ".join(f"{offset:g}" for offset in conveyor.POINTS))


def run_corner(corner, overrides, build):
    outputs = (["conveyor_idle.txt", "conveyor_dc.txt", "conveyor_small.txt", "conveyor_large.txt",
                "conveyor_fast.txt"] + [f"conveyor_loop_{offset:g}.txt" for offset in conveyor.POINTS])
    start = time.monotonic()
    texts = ngspice.run(deck(corner, overrides, build), f"conveyor_{corner}", outputs, StudyError)
    seconds = time.monotonic() - start
    return figures(texts, corner) | {"corner": corner, "seconds": seconds}


def _wave(texts, name):
    wave = conveyor.columns(texts[name], name)
    if np.any(np.diff(wave["time"]) <= 0):
        raise StudyError(f"{name}: time does not rise from row to row")
    return wave


def figures(texts, corner):
    """The engine's figures of a run (idle, offset, loop, feeds, tracking), and the 10 MHz mean and the supply at 100 mV."""
    found = conveyor.figures(texts, corner)
    large, fast = (_wave(texts, f"conveyor_{name}.txt") for name in ("large", "fast"))
    found["mean_10mhz_over_100khz"] = core_ratio(fast, large)
    _, supply, _ = transient.period_means(large, "idd")
    found["supply_100mv"] = supply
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
        loop = " ".join(f"{name} {_number(entry['margin'])} deg at {_number(entry['crossing'] and entry['crossing'] / 1e6)} MHz"
                        for name, entry in result["loop"].items())
        print(f"{result['corner']}: idle {result['idle_sink'] * 1e6:.2f}/{result['idle_source'] * 1e6:.2f} uA,"
              f" loop gain at 100 kHz {result['gain_100khz_db']:.1f} dB, {loop};"
              f" feed error {result['feed_error'] * 1e9:.1f} nA, tracking at 10 mV {result['tracking']:.3f},"
              f" 10 MHz mean {result['mean_10mhz_over_100khz']:.3f}, supply {result['supply'] * 1e6:.1f} uA at VREF"
              f" and {result['supply_100mv'] * 1e6:.1f} uA at 100 mV ({result['seconds']:.0f} s)")

def _number(value):
    return "none" if value is None else f"{value:.3g}"


if __name__ == "__main__":
    main()
