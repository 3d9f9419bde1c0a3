#!/usr/bin/env python3
"""The codes that the trim bench finds at one corner, held at every corner: each half's gain error and the asymmetry."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import spice  # noqa: E402
from breve_sizer import codes, tables, transient  # noqa: E402

CELLS = [ROOT / "build" / "netlists" / f"{cell}.spice" for cell in ("mos_resistor", "core_mirror", "rectifier")]
SINE = ".param amplitude=100m frequency=100k\n.param periods=3 kept=2 points=1000\n.param ibias=2u load=0.5p\n"


def search(corner, folder):
    """The trim bench at one corner: its figures, the codes among them."""
    process, temperature = tables.CORNERS[corner]
    deck = spice.bench_deck(ROOT / "benches" / "trim.sp", CELLS, corner=process, temp=temperature)
    (folder / "run.log").write_text(spice.run_in(folder, deck, "run"))
    return codes.trim(folder)


def held(corner, positive, negative, folder):
    """Each half's gain in a 100 mV, 100 kHz sine with the codes on DC pins."""
    process, temperature = tables.CORNERS[corner]
    (folder / "sine.param").write_text(SINE)
    lines = [f".param trim_code={positive}"]
    lines += [f".param trimp{bit}={positive >> bit & 1} trimn{bit}={negative >> bit & 1}" for bit in range(5)]
    (folder / "codes.param").write_text("\n".join(lines) + "\n")
    deck = spice.bench_deck(ROOT / "benches" / "small_signal.sp", CELLS, corner=process, temp=temperature,
                            includes={"tests/cases/small_signal.param": folder / "sine.param",
                                      "build/netlists/trim_code.param": folder / "codes.param"})
    spice.run_in(folder, "* trim drift: the sine with held codes\n" + deck.partition("\n")[2], "held")
    wave = transient.read_waveform(folder / "small_signal.txt", transient.OUTPUT)
    return codes.half_gains(wave, wave["time"][-1] - 10e-6, wave["time"][-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--found-at", default="tt", choices=list(tables.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="trim_drift_") as scratch:
        scratch = Path(scratch)
        (scratch / "search").mkdir()
        found = search(arguments.found_at, scratch / "search")
        positive, negative = int(found["code_pos"]), int(found["code_neg"])
        print(f"codes found at {arguments.found_at}: TRIMP {positive}, TRIMN {negative}")

        def one(corner):
            folder = scratch / corner
            folder.mkdir()
            return corner, held(corner, positive, negative, folder)

        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            for corner, gains in pool.map(one, tables.CORNERS):
                print(f"{corner}: gain error positive {(gains['pos'] - 1) * 100:+.2f}%,"
                      f" negative {(gains['neg'] - 1) * 100:+.2f}%, asymmetry {codes.asymmetry_pct(gains):.2f}%")


if __name__ == "__main__":
    main()
