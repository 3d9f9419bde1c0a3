"""Command line of breve-sizer."""

import argparse
import importlib
import os
import sys
import time
from pathlib import Path

from breve_sizer import (charge, engine, equations, files, measure, mismatch, render, report, sizes, spec, study,
                         tables, trim)

ERRORS = (sizes.SizesError, spec.SpecError, tables.TableError, equations.EquationError,
          mismatch.MismatchError, engine.EngineError, measure.MeasureError, report.ReportError,
          study.StudyError, charge.ChargeError, trim.TrimError)


def _jobs(count):
    return f"{count} job{'' if count == 1 else 's'}"


def _remove(*paths):
    """Remove a refusing command's own outputs, so that none is left from an earlier input."""
    for path in paths:
        if path:
            Path(path).unlink(missing_ok=True)


def _sizes(arguments):
    try:
        table = sizes.load(arguments.source)
    except sizes.SizesError:
        _remove(arguments.output)
        raise
    if sizes.write(table, arguments.output):
        print(f"sizes: {arguments.source} checked, wrote {arguments.output}")
    else:
        print(f"sizes: {arguments.source} checked, {arguments.output} unchanged")


def size_key(spec_path, table_folder, mismatch_path):
    """Hash of everything the engine reads: the specification, its own source, the tables and the coefficients."""
    folder = Path(table_folder)
    table_files = sorted(folder.glob("*.csv.gz")) + sorted(folder.glob("*.csv"))
    return files.source_key(spec_path, *sorted(PACKAGE.glob("*.py")), *table_files, mismatch_path)


def _size(arguments):
    start = time.monotonic()
    output = Path(arguments.output)
    predictions_path = output.with_name("predictions.json")
    # The stamp also holds the products' own hashes, so a sizes.json written from a sizes file
    # (make SIZES_SRC=...) is never taken for the engine's
    key = None
    if arguments.stamp:
        try:
            key = size_key(arguments.spec, arguments.tables, arguments.mismatch)
            held = f"{key} {files.source_key(output)} {files.source_key(predictions_path)}"
        except OSError:
            held = None
        if held and files.current(arguments.stamp, held, [output, predictions_path]):
            print(f"size: {output} is current")
            return
    try:
        checked, predictions = engine.size(arguments.spec, arguments.tables, arguments.mismatch)
    except ERRORS:
        _remove(output, predictions_path, arguments.stamp)
        raise
    predicted = files.write_json(predictions, predictions_path)
    written = sizes.write(checked, output)
    for row in predictions["study"]["levels"]:
        margins = ", ".join(f"{name} {value * 100:+.0f}%" for name, value in row["margins"].items())
        print(f"size: RA = {row['ra_ohm'] / 1e3:g} kOhm has a charge loss of {row['loss']:.3f}, a half sigma of"
              f" {row['sigma_half'] * 100:.2f}% and {row['supply'] * 1e6:.1f} uA of supply (margins {margins})")
    level = predictions["level"]
    resistor = predictions["resistor"]
    core = level["core"]
    typical = resistor["corners"]["tt"]["ra_ohm"]
    outcome = {
        "all": "chosen, every budget met",
        "binding": "chosen, trim window not met (mis-sized mirror fault uncaught)",
        "nearest": f"taken as the nearest, because no level meets the charge, trim and supply budgets. It fails"
                   f" {predictions['study']['failing']}",
    }[predictions["study"]["status"]]
    print(f"size: {arguments.spec} gives RA = {level['ra_ohm'] / 1e3:g} kOhm, {outcome}. The RA unit is W/L"
          f" {resistor['w']:g}/{resistor['l']:g} um x{resistor['nf']} ({typical / 1e3:.2f} kOhm at tt) and the"
          f" core {core['w']:g}/{core['l']:g} um x{core['nf'] * core['units']} ({time.monotonic() - start:.1f} s)")
    _print_input_path(predictions["input_path"])
    print(f"size: {'wrote' if written else 'unchanged'} {output}, {'wrote' if predicted else 'unchanged'} {predictions_path}")
    if arguments.stamp and key:
        files.write_text(f"{key} {files.source_key(output)} {files.source_key(predictions_path)}\n", arguments.stamp)


def _print_input_path(path):
    worst = path["worst_feed"]
    offset = max(path["corners"].items(), key=lambda item: abs(item[1]["offset"]))
    least = path["least_margin"]
    gain = min(path["corners"].items(), key=lambda item: item[1]["gain_100khz_db"])
    print(f"size: conveyor drawn, worst feed error {worst['error'] * 1e9:.1f} nA ({worst['corner']}), worst offset"
          f" {offset[1]['offset'] * 1e3:+.2f} mV ({offset[0]}), least phase margin"
          f" {'none' if least is None else f'{least:.1f} deg'} with {path['compensation'] * 1e15:g} fF from A to X"
          f" and to Y, least loop gain at 100 kHz {gain[1]['gain_100khz_db']:.1f} dB ({gain[0]}), catch move"
          f" {path['catch']['move'] * 1e3:.1f} mV")
    budget = path["budget"]
    print(f"size: 10 mV budget at {budget['corner']} has feeds {budget['feeds'] * 100:+.1f}%,"
          f" tracking {budget['tracking'] * 100:+.1f}%, catch {budget['catch'] * 100:+.2f}% and output sigma"
          f" {budget['output_sigma'] * 100:.1f}%, so {budget['systematic'] * 100:.1f}% without and"
          f" {budget['with_sigma'] * 100:.1f}% with sigma against {budget['limit'] * 100:g}%")


PACKAGE = Path(__file__).resolve().parent
DIRECT_RECORDS = ["tests/cases/core_mirror_mc300.yaml", "tests/cases/core_mirror_narrow_mc300.yaml",
                  "tests/cases/core_mirror_w1_l4_mc300.yaml", "tests/cases/core_mirror_w2_l1p5_mc300.yaml",
                  "tests/cases/core_mirror_w2_l1_mc300.yaml"]


def _tables(arguments):
    grid = tables.FIXTURE_GRID if arguments.fixture else tables.GRID
    devices = arguments.device or list(tables.DEVICES)
    corners = arguments.corner or list(tables.CORNERS)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    key = files.source_key(PACKAGE / "tables.py", PACKAGE / "ngspice.py")
    products = [tables.table_path(arguments.output, device, corner, not arguments.fixture)
                for device in devices for corner in corners]
    if arguments.stamp and files.current(arguments.stamp, key, products):
        print(f"tables: {arguments.output} is current")
        return
    count = len(devices) * len(corners)
    print(f"tables: {count} sweep{'' if count == 1 else 's'} of {grid.points()} points each, {jobs} at once")
    seconds = tables.build(arguments.output, devices, corners, grid, jobs, generator=arguments.command_line,
                           compressed=not arguments.fixture)
    print(f"tables: done in {seconds:.1f} s on {_jobs(jobs)}")
    if arguments.stamp:
        files.write_text(key + "\n", arguments.stamp)


def _mismatch(arguments):
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    key = files.source_key(PACKAGE / "mismatch.py", PACKAGE / "ngspice.py")
    if arguments.stamp and files.current(arguments.stamp, key, [arguments.output]):
        print(f"mismatch: {arguments.output} is current")
        return
    start = time.monotonic()
    runs = len(mismatch.DEVICES) * len(mismatch.AREAS)
    print(f"mismatch: {runs} Monte Carlo runs of {mismatch.PAIRS} pairs each, {jobs} at once")
    data = mismatch.coefficients(jobs=jobs)
    mismatch.write(data, arguments.output)
    print(f"mismatch: wrote {arguments.output} ({time.monotonic() - start:.1f} s on {_jobs(jobs)})")
    if arguments.stamp:
        files.write_text(key + "\n", arguments.stamp)


def _prediction(arguments):
    folder = arguments.run_folder or os.environ.get("SIGNOFF_DIR")
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise measure.MeasureError("needs the run folder and corner (SIGNOFF_DIR and SIGNOFF_CORNER, or --run-folder"
                                   " and --corner)")
    figures, problems = measure.prediction(Path(folder), measure.read_predictions(arguments.predictions), corner)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if problems:
        raise measure.MeasureError("; ".join(problems))


# Post scripts of the whole-rectifier benches. Each reads what its deck wrote in the run folder
# and returns its figures by name.
MEASURES = {
    "bandwidth": "transient:bandwidth",
    "small_signal": "transient:small_signal",
    "supply": "transient:supply",
    "clip": "clip:clip",
    "stability": "stability:stability",
    "feed_error": "stability:feed_error",
    "catch_move": "stability:catch_move",
    "trim_codes": "codes:trim_codes",
    "trim": "codes:trim",
}


def _measure(arguments):
    folder = arguments.run_folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("needs the run folder (SIGNOFF_DIR, or --run-folder)")
    module, function = MEASURES[arguments.bench].split(":")
    figures = getattr(importlib.import_module(f"breve_sizer.{module}"), function)(Path(folder))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _report(arguments):
    text = report.render(measure.read_predictions(arguments.predictions), arguments.tables,
                         mismatch.read(arguments.mismatch), arguments.direct or DIRECT_RECORDS, arguments.signoff)
    files.write_text(text, arguments.output)
    print(f"report: wrote {arguments.output}")


def _netlists(arguments):
    try:
        table = sizes.load(arguments.sizes)
    except sizes.SizesError:
        _remove(*(Path(arguments.output) / f"{cell}.spice" for cell in render.CELLS),
                *(Path(arguments.output) / f"{name}.param" for name in render.BENCH_INPUTS))
        raise
    texts = render.render_cells(table)
    inputs = render.render_bench_inputs(table)
    render.write_all(texts, arguments.output)
    render.write_all(inputs, arguments.output, suffix=".param")
    print(f"netlists: wrote {', '.join(texts)} and the bench inputs {', '.join(inputs)} to {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="breve-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size", help="size the rectifier from a specification")
    command.add_argument("spec")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--mismatch", default="build/tables/mismatch.json")
    command.add_argument("-o", "--output", default="build/sizing/sizes.json")
    command.add_argument("--stamp", help="skip the engine when this file holds the hash of all that it reads")
    command.set_defaults(run=_size)

    command = commands.add_parser("tables", help="extract the gm/ID tables from ngspice sweeps")
    command.add_argument("-o", "--output", default="build/tables")
    command.add_argument("--device", action="append", choices=list(tables.DEVICES))
    command.add_argument("--corner", action="append", choices=list(tables.CORNERS))
    command.add_argument("--fixture", action="store_true", help="the small grid of the test fixture")
    command.add_argument("--stamp", help="skip the sweeps when this file holds the generator's hash")
    command.add_argument("-j", "--jobs", type=int)
    command.set_defaults(run=_tables)

    command = commands.add_parser("mismatch", help="fit mismatch coefficients to the kit's Monte Carlo")
    command.add_argument("-o", "--output", default="build/tables/mismatch.json")
    command.add_argument("-j", "--jobs", type=int)
    command.add_argument("--stamp", help="skip the runs when this file holds the generator's hash")
    command.set_defaults(run=_mismatch)

    command = commands.add_parser("prediction", help="prediction figures from a bench run (signoff post script)")
    command.add_argument("--predictions", default="build/sizing/predictions.json")
    command.add_argument("--run-folder", help="folder holding run.log and the sweeps (default $SIGNOFF_DIR)")
    command.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER)")
    command.set_defaults(run=_prediction)

    command = commands.add_parser("measure", help="figures of a whole-rectifier bench run (signoff post script)")
    command.add_argument("bench", choices=sorted(MEASURES))
    command.add_argument("--run-folder", help="folder of the bench's run (default $SIGNOFF_DIR)")
    command.set_defaults(run=_measure)

    command = commands.add_parser("report", help="write doc/sizing.md after a sign-off run")
    command.add_argument("--predictions", default="build/sizing/predictions.json")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--mismatch", default="build/tables/mismatch.json")
    command.add_argument("--direct", action="append", help="a direct Monte Carlo record of the core mirror"
                         " (default: the five in tests/cases)")
    command.add_argument("--signoff", default="build/signoff/rectifier")
    command.add_argument("-o", "--output", default="doc/sizing.md")
    command.set_defaults(run=_report)

    command = commands.add_parser("sizes", help="check a sizes file and write sizes.json")
    command.add_argument("source")
    command.add_argument("-o", "--output", default="build/sizing/sizes.json")
    command.set_defaults(run=_sizes)

    command = commands.add_parser("netlists", help="render the cell netlists from sizes.json")
    command.add_argument("sizes")
    command.add_argument("-o", "--output", default="build/netlists")
    command.set_defaults(run=_netlists)

    arguments = parser.parse_args(argv)

    # Progress lines must reach a log file as they are printed, not when the buffer fills
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    arguments.command_line = " ".join(["breve-sizer", *(sys.argv[1:] if argv is None else argv)])
    try:
        arguments.run(arguments)
    except ERRORS as error:
        print(f"breve-sizer: error: {error}", file=sys.stderr)
        return 1
    return 0
