import json
import subprocess
from pathlib import Path

import pytest
import yaml

import spice
from breve_sizer import cli, engine, files, measure, mismatch, render, study, tables
from conftest import MISMATCH, TABLES, background_engine, run_engine, size_from_build

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "rectifier.yaml"
SPECS = ROOT / "tests" / "cases" / "specs"
DIRECT = ROOT / "tests" / "cases" / "core_mirror_mc300.yaml"
DIRECT_NARROW = ROOT / "tests" / "cases" / "core_mirror_narrow_mc300.yaml"
DIRECT_LONG = ROOT / "tests" / "cases" / "core_mirror_w1_l4_mc300.yaml"
DIRECT_SHORT = ROOT / "tests" / "cases" / "core_mirror_w2_l1p5_mc300.yaml"
DIRECT_CHOSEN = ROOT / "tests" / "cases" / "core_mirror_w2_l1_mc300.yaml"
DIRECT_RESISTOR = ROOT / "tests" / "cases" / "mos_resistor_mc300.yaml"


# The default specification

def test_sizes_pass_the_check_and_hit_the_target(sized):
    checked, predictions = sized
    unit = checked["devices"]["MA1"]
    assert checked["devices"]["MA2"] == unit
    assert unit["model"] == "nfet_01v8" and unit["l"] == 8.0
    target = predictions["study"]["chosen_ohm"]
    assert target in [level["ra_ohm"] for level in predictions["study"]["levels"]]
    assert predictions["resistor"]["corners"]["tt"]["ra_ohm"] == pytest.approx(target, rel=0.01)
    assert set(predictions["resistor"]["corners"]) == set(tables.CORNERS)


def test_prediction_against_schematic_at_tt(sized, tmp_path):
    """A second simulation of the prediction: the resistor bench on the engine's own schematic."""
    checked, predictions = sized
    render.write_all(render.render_cells(checked, cells=("mos_resistor",)), tmp_path)
    figures = spice.run_bench(ROOT / "benches" / "resistor_dc.sp", [tmp_path / "mos_resistor.spice"],
                              expect=("r_pos_kohm", "r_neg_kohm"))
    predicted = predictions["resistor"]["corners"]["tt"]["ra_ohm"]
    error = measure.resistance_error(figures["r_pos_kohm"], figures["r_neg_kohm"], predicted)
    by_hand = max(abs(figures[side] * 1e3 / predicted - 1) for side in ("r_pos_kohm", "r_neg_kohm")) * 100
    assert error == pytest.approx(by_hand)
    assert error < 15


@pytest.mark.parametrize("path", [DIRECT, DIRECT_NARROW, DIRECT_LONG, DIRECT_SHORT, DIRECT_CHOSEN])
def test_mirror_sigma_against_direct_monte_carlo(path):
    """The sigma model at the five cores that have a direct 300-sample run, the first cells' one among them."""
    record = yaml.safe_load(path.read_text())
    found = tables.load_tables(TABLES, devices=[record["core"]["model"]], corners=["tt"])
    predicted = engine.mirror_sigma(record["core"], found, mismatch.read(MISMATCH))
    for current, direct in record["sigma_pct"].items():
        assert predicted["currents"][current]["sigma_pct"] == pytest.approx(direct, rel=0.1), current


def test_resistor_sigmas_against_direct_monte_carlo():
    """Null and conductance sigma of one pair, against a direct 300-sample run of the drawn unit."""
    record = yaml.safe_load(DIRECT_RESISTOR.read_text())
    unit = record["unit"]
    found = tables.load_tables(TABLES, devices=[unit["model"]])
    coefficients = mismatch.read(MISMATCH)
    vdt = study.resistor_pair(found, unit["model"], record["ra_ohm"], unit["l"], unit["nf"], 1.8)["corners"]["tt"]["vdt"]
    null = study.null_sigma(unit["w"], unit["l"], unit["nf"], coefficients, unit["model"], vdt)
    conductance = study.conductance_sigma(unit["w"], unit["l"], unit["nf"], coefficients, unit["model"], vdt)
    assert null * 1e3 == pytest.approx(record["null_v_sigma_mv"], rel=0.15)
    # A resistance's sigma is its conductance's, to first order
    assert conductance * 100 == pytest.approx(record["r_pos_sigma_pct"], rel=0.15)


def test_predicted_sigma_falls_with_current(sized):
    currents = sized[1]["mirror"]["currents"]
    assert currents["1u"]["sigma_pct"] > currents["5u"]["sigma_pct"] > currents["10u"]["sigma_pct"]


# The session's sizes from the build

def test_session_takes_the_build_sizes(sized_run):
    """make has just sized the default specification, so the session's run stops at the build's stamp."""
    result, folder = sized_run
    assert result.stdout.strip() == f"size: {folder / 'sizes.json'} is current", (
        "build/sizing does not match this tree, so the suite sized the default specification again (run make)\n"
        f"{result.stdout}")


def stamped_build(folder, spec_path):
    """A build folder of two placeholder products and a stamp that matches them, spec_path and the tables."""
    folder.mkdir()
    products = [folder / "sizes.json", folder / "predictions.json"]
    for path in products:
        path.write_text("{}\n")
    key = cli.size_key(spec_path, TABLES, MISMATCH)
    (folder / "sizes.key").write_text(" ".join([key, *map(files.source_key, products)]) + "\n")
    return folder


# A refused specification shows in a second or two whether the engine ran, because it stops
# at the specification as soon as it does

def test_matching_stamp_skips_the_engine(tmp_path):
    case = SPECS / "spec_missing_load.yaml"
    result = size_from_build(case, tmp_path / "copy", stamped_build(tmp_path / "build", case))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"size: {tmp_path / 'copy' / 'sizes.json'} is current"


@pytest.mark.parametrize("change", ["digit changed", "cut short", "missing", "sizes changed"])
def test_stale_stamp_runs_the_engine(tmp_path, change):
    case = SPECS / "spec_missing_load.yaml"
    built = stamped_build(tmp_path / "build", case)
    stamp = built / "sizes.key"
    text = stamp.read_text()
    if change == "digit changed":
        stamp.write_text(("1" if text[0] == "0" else "0") + text[1:])
    elif change == "cut short":
        stamp.write_bytes(text.encode()[:40] + b"\xff\xfe")
    elif change == "missing":
        stamp.unlink()
    else:
        (built / "sizes.json").write_text('{"devices": {}}\n')
    result = size_from_build(case, tmp_path / "copy", built)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.splitlines() == ["breve-sizer: error: targets.load: missing"], result.stderr


# Bad specifications stop the engine with one line and write nothing

@pytest.mark.parametrize("case, message", [
    ("spec_missing_load.yaml", "targets.load: missing"),
    ("spec_vdd_in_amperes.yaml", "targets.vdd: '1.8 A' is in A, expected V"),
    ("spec_supply_1ua.yaml", "targets.supply_max: 1 uA can't be met, the input resistor pair alone draws"),
    ("spec_peak_1v.yaml", "targets.peak_large: 1000 mV is past equation (2)"),
    ("spec_not_yaml.yaml", "not valid YAML"),
    ("spec_nokit.yaml", "kit: no nokit under PDK_ROOT"),
])
def test_bad_specification(tmp_path, case, message):
    output = tmp_path / "sizing" / "sizes.json"
    result = run_engine(SPECS / case, output)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("breve-sizer: error: ") and message in lines[0], lines[0]
    assert not (tmp_path / "sizing").exists()


def test_unmeetable_specification_names_the_failing_budget(tmp_path):
    """Neither level meets a 60 uA supply: the nearest level is sized and its failing budget named."""
    result, folder = background_engine("test_unmeetable_specification_names_the_failing_budget", tmp_path)
    output = folder / "sizes.json"
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "taken as the nearest" in line]
    assert len(lines) == 1 and "fails" in lines[0] and "supply by" in lines[0], result.stdout
    predictions = json.loads(output.with_name("predictions.json").read_text())
    assert predictions["study"]["status"] == "nearest" and "supply by" in predictions["study"]["failing"]


def test_make_stops_on_bad_specification(tmp_path):
    build = tmp_path / "build"
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), f"BUILD={build}", f"TABLES={TABLES}",
         f"SPEC={SPECS / 'spec_supply_1ua.yaml'}", "all"],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert result.returncode != 0
    errors = [line for line in result.stderr.splitlines() if line.startswith("breve-sizer: error:")]
    assert len(errors) == 1 and "targets.supply_max" in errors[0]
    written = [path for path in build.rglob("*") if path.is_file()] if build.exists() else []
    assert written == []


# Worst and least, with unequal values in both orders

@pytest.mark.parametrize("values", [{"ff_cold": 12.0, "tt": 10.0}, {"tt": 10.0, "ff_cold": 12.0}])
def test_worst(values):
    assert engine.worst(values) == ("ff_cold", 12.0)
    assert engine.least(values) == ("tt", 10.0)


def test_worst_of_nothing():
    with pytest.raises(engine.EngineError):
        engine.worst({})


def limits_case(currents, vdts, supply=20e-6, peak=0.1):
    specification = {"targets": {"supply_max": supply, "peak_large": peak}}
    resistor = {"corners": {corner: {"current": currents[corner], "vdt": vdts[corner]} for corner in currents}}
    return specification, resistor


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_supply_limit_names_the_worst_corner(order):
    currents = {corner: {"tt": 15e-6, "ff_cold": 21e-6}[corner] for corner in order}
    vdts = {corner: 0.35 for corner in order}
    with pytest.raises(engine.EngineError, match="draws 21.0 uA at ff_cold"):
        engine._limits(*limits_case(currents, vdts))
    engine._limits(*limits_case(currents, vdts, supply=21.1e-6))


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_peak_limit_names_the_least_vdt(order):
    vdts = {corner: {"tt": 0.36, "ss_cold": 0.099}[corner] for corner in order}
    currents = {corner: 10e-6 for corner in order}
    with pytest.raises(engine.EngineError, match="VDT is 99 mV at ss_cold"):
        engine._limits(*limits_case(currents, vdts))
    vdts["ss_cold"] = 0.101
    engine._limits(*limits_case(currents, vdts))
