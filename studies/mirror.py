#!/usr/bin/env python3
"""Core mirror runs outside the benches: ratio sigma by instance form, fixed-drain error and output shift."""

import argparse
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import spice  # noqa: E402
from breve_sizer import engine, mismatch, ngspice, sizes, tables  # noqa: E402

MODEL = "nfet_01v8"
KIT_NAME = f"sky130_fd_pr__{MODEL}"
STARTING = ROOT / "tests" / "cases" / "sizes_starting.yaml"

# The core of design review row 21 (0.5/4 um fingers, two units of two a side) and the review's
# current besides the bench's 10 uA
SIGMA_CORE = {"model": MODEL, "w": 0.5, "l": 4.0, "nf": 2, "units": 2}
SIGMA_CURRENTS = (10e-6, 13.34e-6)
SAMPLES = 300
SEED = 21
CHUNK = 100

# Fixed-drain error: OUT at 0.9 V, 10 uA, at the hot corners
DRAIN_V = 0.9
DRAIN_CURRENT = 10e-6
HOT_CORNERS = ("tt_hot", "ss_hot", "ff_hot")

# The 1/4 um core that the study once chose, for the mirror bench's shift figure
SHIFT_CORE = {"model": MODEL, "w": 1.0, "l": 4.0, "nf": 1, "units": 2}


class StudyError(Exception):
    pass


def core_lines(core, suffix, diode, output, form):
    """One side each of M19 and M20: every unit as one nf-finger instance, or every finger on its own."""
    if form == "instances":
        count, width, fingers = core["units"], core["w"] * core["nf"], core["nf"]
    else:
        count, width, fingers = core["units"] * core["nf"], core["w"], 1
    lines = []
    for index in range(count):
        size = f"W={width:g} L={core['l']:g} nf={fingers}"
        lines.append(f"XD{suffix}_{index} {diode} {diode} 0 0 {KIT_NAME} {size}")
        lines.append(f"XO{suffix}_{index} {output} {diode} 0 0 {KIT_NAME} {size}")
    return lines


# Ratio sigma of many mirrors in one Monte Carlo deck

def sigma_deck(core, form, samples, seed, currents, models):
    low, high = currents
    lines = [f"* mirror_sigma: {samples} 1:1 mirrors at tt_mm, units as {form}, seed {seed}",
             f".option seed={seed}", f".lib {models} tt_mm", ".temp 27",
             "Iref 0 ref 0", "Vref ref 0 0"]
    for sample in range(samples):
        lines += core_lines(core, sample, f"in{sample}", f"out{sample}", form)
        lines += [f"F{sample} 0 in{sample} Vref 1", f"E{sample} hold{sample} 0 in{sample} 0 1",
                  f"Vs{sample} out{sample} hold{sample} 0"]
    chunks = [range(start, min(start + CHUNK, samples)) for start in range(0, samples, CHUNK)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc iref {low:g} {high:g} {high - low:g}"]
    for number, chunk in enumerate(chunks):
        lines.append(f"wrdata chunk{number}.txt i(vref) " + " ".join(f"i(vs{sample})" for sample in chunk))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [f"chunk{number}.txt" for number in range(len(chunks))]


def signed_errors(core, form, samples, seed, currents, models):
    deck, outputs = sigma_deck(core, form, samples, seed, currents, models)
    texts = ngspice.run(deck, f"mirror_sigma_{form}", outputs, StudyError)
    columns = []
    for output in outputs:
        _, data = ngspice.read_wrdata(texts[output], output, len(currents), StudyError)
        reference = data[:, 1:2]
        columns.append(-data[:, 2:] / reference - 1)
    errors = np.hstack(columns)
    if errors.shape != (len(currents), samples):
        raise StudyError(f"{form}: {errors.shape[1]} mirrors read, expected {samples}")
    return errors * 100


def study_sigma(arguments):
    core = dict(SIGMA_CORE, w=arguments.w, l=arguments.l, nf=arguments.nf, units=arguments.units)
    models = tables.models_file(tables.PDK)
    found = tables.load_tables(ROOT / "build" / "tables", devices=[MODEL], corners=["tt"])
    predicted = engine.mirror_sigma(core, found, mismatch.read(ROOT / "build" / "tables" / "mismatch.json"),
                                    currents=SIGMA_CURRENTS)
    print(f"Core {core['w']:g}/{core['l']:g} um, {core['units']} units of {core['nf']} fingers a side,"
          f" {arguments.samples} mirrors at tt_mm, 27 C")
    print(f"{'form':<10} " + " ".join(f"{current * 1e6:>14.2f} uA" for current in SIGMA_CURRENTS))
    for number, form in enumerate(("instances", "fingers")):
        started = time.monotonic()
        errors = signed_errors(core, form, arguments.samples, arguments.seed + number, SIGMA_CURRENTS, models)
        print(f"{form:<10} " + " ".join(f"{np.std(row, ddof=1):6.3f}% (mean {np.mean(row):+.3f})" for row in errors)
              + f"  seed {arguments.seed + number}, {time.monotonic() - started:.0f} s")
    print(f"{'engine':<10} " + " ".join(f"{predicted['currents'][f'{current * 1e6:g}u']['sigma_pct']:6.3f}%"
                                        f"{'':>15}" for current in SIGMA_CURRENTS))


# Error with OUT at a fixed voltage, which the mirror bench avoids by holding OUT at V(IN)

def drain_deck(core, corner, models):
    process, temperature = tables.CORNERS[corner]
    lines = [f"* mirror_drain: OUT at {DRAIN_V:g} V, {DRAIN_CURRENT * 1e6:g} uA into IN", f".lib {models} {process}",
             f".temp {temperature}", f"Iin 0 in {DRAIN_CURRENT:g}", f"Vout out 0 {DRAIN_V:g}",
             *core_lines(core, "", "in", "out", "fingers"),
             ".control", "op", f"let fixed_drain_pct = (-i(vout) / {DRAIN_CURRENT:g} - 1) * 100",
             "print fixed_drain_pct", ".endc", ".end", ""]
    return "\n".join(lines)


def study_drain(arguments):
    models = tables.models_file(tables.PDK)
    starting = sizes.load(STARTING)["devices"]["M19"]
    drawn = ROOT / "build" / "sizing" / "sizes.json"
    if not drawn.is_file():
        raise StudyError(f"no {drawn} (run make first)")
    cores = {"first cells": starting, "drawn": sizes.load(drawn)["devices"]["M19"]}
    print(f"Mirror error with OUT at {DRAIN_V:g} V and {DRAIN_CURRENT * 1e6:g} uA into IN, %")
    for name, core in cores.items():
        row = []
        for corner in HOT_CORNERS:
            output = spice.simulate(drain_deck(core, corner, models), name="mirror_drain")
            row.append(f"{corner} {spice.collect(output, ('fixed_drain_pct',))['fixed_drain_pct']:+.3f}")
        print(f"{name:<12} {core['w']:g}/{core['l']:g} um x{core['nf'] * core['units']}: " + ", ".join(row))


# Output shift of the mirror bench on a schematic core

def study_shift(arguments):
    core = SHIFT_CORE
    fingers = core["nf"] * core["units"]
    netlist = ["* core_mirror at 1/4 um", ".subckt core_mirror IN OUT VSS"]
    for index in range(fingers):
        netlist.append(f"XM19_{index} IN IN VSS VSS {KIT_NAME} W={core['w']:g} L={core['l']:g} nf=1")
        netlist.append(f"XM20_{index} OUT IN VSS VSS {KIT_NAME} W={core['w']:g} L={core['l']:g} nf=1")
    netlist += [".ends core_mirror", ""]
    with tempfile.TemporaryDirectory(prefix="mirror_shift_") as folder:
        cell = Path(folder) / "core_mirror.spice"
        cell.write_text("\n".join(netlist))
        found = spice.run_bench(ROOT / "benches" / "mirror_ratio.sp", [cell], expect=("ratio_shift_300mv_pct",))
    print(f"mirror_ratio at tt on a {core['w']:g}/{core['l']:g} um core of {fingers} fingers a side (schematic):"
          f" ratio_shift_300mv_pct {found['ratio_shift_300mv_pct']:+.3f}")


STUDY = {"sigma": study_sigma, "drain": study_drain, "shift": study_shift}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=STUDY)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    for key in ("w", "l"):
        parser.add_argument(f"--{key}", type=float, default=SIGMA_CORE[key], help=f"sigma core finger {key} (um)")
    for key in ("nf", "units"):
        parser.add_argument(f"--{key}", type=int, default=SIGMA_CORE[key])
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        STUDY[arguments.study](arguments)
    except (StudyError, spice.SpiceError, tables.TableError, mismatch.MismatchError, sizes.SizesError) as error:
        sys.exit(f"mirror {arguments.study}: {error}")
    print(f"\n{arguments.study}: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
