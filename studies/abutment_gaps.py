#!/usr/bin/env python3
"""Closest approach, layer by layer, of two mos_resistor copies abutted at the bounding box."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "mos_resistor"
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "met1": (68, 20),
    "met2": (69, 20),
}
REACH_UM = 10.0

# Second copy of each arrangement: its mirror, and where its bounding box sits in cell widths
# and heights from the first copy's. M90 mirrors left to right, M0 top to bottom.
ARRANGEMENTS = {
    "side_by_side": (db.Trans.R0, 1, 0),
    "stacked": (db.Trans.R0, 0, 1),
    "stacked_flipped": (db.Trans.M0, 0, 1),
    "mirrored_ma1_facing": (db.Trans.M90, -1, 0),
    "mirrored_ma2_facing": (db.Trans.M90, 1, 0),
}


def second_copy(box, mirror, across, up):
    turned = db.Trans(mirror)
    placed = box.transformed(turned)
    shift = db.Vector(box.left + across * box.width() - placed.left, box.bottom + up * box.height() - placed.bottom)
    return db.Trans(shift) * turned


def gap(first, second, dbu):
    """Closest approach in um, 0 where the shapes touch, None beyond REACH_UM."""
    if not (first & second).is_empty() or not first.interacting(second).is_empty():
        return 0.0
    pairs = first.separation_check(second, round(REACH_UM / dbu))
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=ROOT / "build" / "gds" / f"{CELL}.gds", type=Path)
    parser.add_argument("--box", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"),
                        help="bounding box to abut at, in um, instead of the GDS's own")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"abutment_gaps: no GDS at {arguments.gds}")

    layout = db.Layout()
    layout.read(str(arguments.gds))
    cell = layout.cell(CELL)
    if cell is None:
        sys.exit(f"abutment_gaps: {arguments.gds} holds no {CELL} cell")
    dbu = layout.dbu
    box = cell.bbox()
    if arguments.box:
        x0, y0, x1, y1 = (round(value / dbu) for value in arguments.box)
        if x1 <= x0 or y1 <= y0:
            sys.exit("abutment_gaps: --box is empty")
        box = db.Box(x0, y0, x1, y1)
    corners = " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
    print(f"{CELL} from {arguments.gds}, abutted at box {corners} um")

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
        if not region.is_empty():
            regions[name] = region.merged()
    if "dnwell" not in regions or "tap" not in regions:
        sys.exit(f"abutment_gaps: {CELL} has no deep n-well or no tap")

    # Gap of every layer within reach, in um
    print(f"{'arrangement':<20} " + " ".join(f"{name:>7}" for name in regions))
    for arrangement, placement in ARRANGEMENTS.items():
        transform = second_copy(box, *placement)
        gaps = [gap(region, region.transformed(transform), dbu) for region in regions.values()]
        print(f"{arrangement:<20} " + " ".join("      -" if value is None else f"{value:7.3f}" for value in gaps))


if __name__ == "__main__":
    main()
