import math
import re
import time
from pathlib import Path

import pytest
import yaml

from breve_sizer import cli, conveyor, input_path, mismatch, render, spec, study, tables, trim

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "rectifier.yaml"
CASES = ROOT / "tests" / "cases"
SPECS = CASES / "specs"

TIME = r" \(\d+\.\d s\)$"


@pytest.fixture
def data():
    return yaml.safe_load(SPEC.read_text())


# Accepted ranges of the targets, just past each bound

@pytest.mark.parametrize("case, message", [
    ("spec_range_vdd_low.yaml", "targets.vdd: 1.79 V is outside the accepted range (1.8 V only), because"),
    ("spec_range_vdd_high.yaml", "targets.vdd: 1.81 V is outside the accepted range (1.8 V only), because"),
    ("spec_range_peak_large_half.yaml", "targets.peak_large: 900 mV is past equation (2) at every corner"),
    ("spec_range_peak_large_small.yaml", "targets.peak_small: must be below targets.peak_large"),
    ("spec_range_peak_small_zero.yaml", "targets.peak_small: must be positive, got '0 mV'"),
    ("spec_range_peak_small_large.yaml", "targets.peak_small: must be below targets.peak_large"),
    ("spec_range_load_zero.yaml", "targets.load: must be positive, got '0 pF'"),
    ("spec_range_load_high.yaml",
     "targets.load: 2.66 pF is outside the accepted range (up to 2.653 pF with levels up to 20 kOhm), because"),
    ("spec_range_load_level.yaml",
     "targets.load: 500 fF is outside the accepted range (up to 495.8 fF with levels up to 107 kOhm), because"),
    ("spec_range_bandwidth_reference.yaml",
     "targets.bandwidth: 100 kHz is outside the accepted range (above 100 kHz, up to 50 MHz), because the charge"
     " loss is measured against the mean at the bench's 100 kHz"),
    ("spec_range_bandwidth_high.yaml",
     "targets.bandwidth: 50.1 MHz is outside the accepted range (above 100 kHz, up to 50 MHz), because the charge"
     " integration treats the diode nodes as quasi-static"),
    ("spec_range_bandwidth_10ghz.yaml", "targets.bandwidth: 10 GHz is outside the accepted range"),
    ("spec_range_supply_zero.yaml", "targets.supply_max: must be positive, got '0 uA'"),
])
def test_past_a_bound_is_refused(case, message):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(SPECS / case)
    text = str(caught.value)
    assert text.startswith(message), text
    assert "\n" not in text


@pytest.mark.parametrize("key, text", [
    ("vdd", "1800 mV"),
    ("peak_large", "10.1 mV"), ("peak_large", "899 mV"),
    ("peak_small", "1 uV"), ("peak_small", "99.9 mV"),
    ("load", "1 fF"), ("load", "2.65 pF"),
    ("bandwidth", "100.1 kHz"), ("bandwidth", "50 MHz"),
    ("supply_max", "1 fA"), ("supply_max", "1 A"),
])
def test_just_inside_a_bound_is_accepted(data, key, text):
    data["targets"][key] = text
    assert spec.check(data)["targets"][key] == pytest.approx(spec.quantity(text, spec.TARGETS[key], key))


@pytest.mark.parametrize("position", [0, -1])
def test_load_bound_follows_the_largest_level(data, position):
    data["design"]["levels"][position] = "106 kOhm"
    assert spec.check(data)["targets"]["load"] == pytest.approx(0.5e-12)
    data["design"]["levels"][position] = "107 kOhm"
    with pytest.raises(spec.SpecError, match=r"targets.load: 500 fF is outside .* levels up to 107 kOhm\)"):
        spec.check(data)


def test_default_specification_is_inside_every_range():
    checked = spec.load(SPEC)
    assert checked["targets"]["vdd"] == spec.VDD
    assert checked["targets"]["load"] < spec.largest_load(checked["design"]["levels"])


def test_ten_gigahertz_is_refused_in_one_line_before_any_table(tmp_path, capsys):
    missing = tmp_path / "no_tables"
    status = cli.main(["size", str(SPECS / "spec_range_bandwidth_10ghz.yaml"), "--tables", str(missing),
                       "--mismatch", str(missing / "mismatch.json"), "-o", str(tmp_path / "sizes.json")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.splitlines() == [
        "breve-sizer: error: targets.bandwidth: 10 GHz is outside the accepted range (above 100 kHz, up to 50 MHz),"
        " because the charge integration treats the diode nodes as quasi-static"]
    assert captured.out == ""
    assert not (tmp_path / "sizes.json").exists()


# A refused input leaves none of the command's own outputs of an earlier run

def earlier_outputs(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).write_text("from an earlier run\n")


@pytest.mark.parametrize("case", ["spec_range_vdd_high.yaml", "spec_not_yaml.yaml", "absent.yaml"])
def test_refused_specification_removes_the_earlier_sizing(tmp_path, capsys, case):
    sizing = tmp_path / "sizing"
    earlier_outputs(sizing, ["sizes.json", "predictions.json", "sizes.key", "notes.txt"])
    missing = tmp_path / "no_tables"
    status = cli.main(["size", str(SPECS / case), "--tables", str(missing), "--mismatch", str(missing / "mismatch.json"),
                       "-o", str(sizing / "sizes.json"), "--stamp", str(sizing / "sizes.key")])
    assert status == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert sorted(path.name for path in sizing.iterdir()) == ["notes.txt"]


def test_refused_specification_without_a_stamp(tmp_path):
    earlier_outputs(tmp_path, ["sizes.json", "predictions.json", "sizes.key"])
    status = cli.main(["size", str(SPECS / "spec_range_load_high.yaml"), "--tables", str(tmp_path / "no_tables"),
                       "-o", str(tmp_path / "sizes.json")])
    assert status == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sizes.key"]


def test_refused_sizes_file_removes_the_earlier_sizes(tmp_path):
    earlier_outputs(tmp_path, ["sizes.json", "predictions.json"])
    status = cli.main(["sizes", str(CASES / "sizes_missing_key.yaml"), "-o", str(tmp_path / "sizes.json")])
    assert status == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["predictions.json"]


def test_checked_sizes_file_is_written_whole(tmp_path):
    output = tmp_path / "sizes.json"
    assert cli.main(["sizes", str(CASES / "sizes_starting.yaml"), "-o", str(output)]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["sizes.json"]
    assert cli.main(["sizes", str(CASES / "sizes_missing_key.yaml"), "-o", str(output)]) == 1
    assert list(tmp_path.iterdir()) == []


def test_refused_sizes_file_removes_the_earlier_netlists(tmp_path):
    folder = tmp_path / "netlists"
    earlier_outputs(folder, [f"{cell}.spice" for cell in render.CELLS] + ["notes.txt"])
    status = cli.main(["netlists", str(CASES / "sizes_negative_width.yaml"), "-o", str(folder)])
    assert status == 1
    assert sorted(path.name for path in folder.iterdir()) == ["notes.txt"]


# Progress lines

def fake_level(specification, found, coefficients, target, simulate=False, log=print):
    margin = {5e3: -0.1, 10e3: -0.2}[target]
    return {"ra_ohm": target, "trim": {"simulated": simulate}, "charge": {"loss": 0.1 if simulate else 0.09},
            "margins": {name: margin for name in study.BUDGETS}}


def test_study_prints_each_level_and_the_simulated_trim(monkeypatch):
    monkeypatch.setattr(study, "level", fake_level)
    lines = []
    _, chosen, status = study.run({"design": {"levels": [5e3, 10e3]}}, None, None, log=lines.append)
    assert chosen["ra_ohm"] == 5e3 and status == "nearest"
    expected = [
        r"size: level 1/2, RA = 5 kOhm on ideal trim weights, charge loss 0\.090",
        r"size: level 2/2, RA = 10 kOhm on ideal trim weights, charge loss 0\.090",
        r"size: RA = 5 kOhm leads, sized again on simulated trim weights",
        r"size: RA = 5 kOhm on simulated trim weights, charge loss 0\.100",
    ]
    assert len(lines) == len(expected)
    for line, pattern in zip(lines, expected):
        assert re.match(pattern + TIME, line), line


def test_compensation_prints_each_choice(monkeypatch):
    margins = iter([40.0, 55.0, None, 65.0])
    monkeypatch.setattr(conveyor, "netlists", lambda parts, capacitors: None)
    monkeypatch.setattr(conveyor, "run_corners",
                        lambda cells, ibias, loop_only=False, jobs=1: {"tt": {"least_margin": next(margins)}})
    lines = []
    value, _, _ = conveyor.choose_compensation({}, {}, 2e-6, 60, log=lines.append)
    assert value == conveyor.COMPENSATION[3]
    assert lines == ["size: conveyor compensation 200 fF, least phase margin 40.0 deg against 60",
                     "size: conveyor compensation 300 fF, least phase margin 55.0 deg against 60",
                     "size: conveyor compensation 400 fF, least phase margin none against 60",
                     "size: conveyor compensation 600 fF, least phase margin 65.0 deg against 60"]


def test_mismatch_prints_each_run_and_keeps_the_order(monkeypatch):
    """The first run ends last, so the lines come in another order than the points."""
    areas = ((1.0, 1.0), (2.0, 2.0), (2.0, 1.0))

    def point(device, w, l, pairs, seed, kit):
        if (w, l) == areas[0]:
            time.sleep(0.3)
        return {"w": w, "l": l, "seed": seed, "samples": pairs, "vt_sigma_v": 0.01 / math.sqrt(w * l),
                "vt_mean_v": 0.0, "beta_sigma": 0.01 / math.sqrt(w * l), "beta_mean": 0.0, "beta_vt_correlation": 0.0}

    monkeypatch.setattr(mismatch, "_point", point)
    lines = []
    data = mismatch.coefficients(devices=("nfet_01v8",), areas=areas, pairs=20, jobs=2, log=lines.append)
    assert [(entry["w"], entry["l"]) for entry in data["devices"]["nfet_01v8"]["points"]] == list(areas)
    assert len(lines) == 3
    assert re.match(r"mismatch: 3/3 nfet_01v8 W/L 1/1 um" + TIME, lines[-1]), lines
    assert {re.sub(TIME, "", line).split(" ", 2)[2] for line in lines} == {
        f"nfet_01v8 W/L {w:g}/{l:g} um" for w, l in areas}


@pytest.mark.parametrize("jobs, words", [(1, "1 job"), (2, "2 jobs")])
def test_job_count_reads_as_words(monkeypatch, tmp_path, capsys, jobs, words):
    monkeypatch.setattr(mismatch, "coefficients", lambda jobs: {})
    monkeypatch.setattr(mismatch, "write", lambda data, path: None)
    monkeypatch.setattr(tables, "build", lambda *arguments, **options: 1.0)
    assert cli.main(["mismatch", "-j", str(jobs), "-o", str(tmp_path / "mismatch.json")]) == 0
    assert cli.main(["tables", "-j", str(jobs), "-o", str(tmp_path), "--device", "nfet_01v8", "--corner", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    runs = len(mismatch.DEVICES) * len(mismatch.AREAS)
    assert lines[0] == f"mismatch: {runs} Monte Carlo runs of {mismatch.PAIRS} pairs each, {jobs} at once"
    assert re.match(rf"mismatch: wrote .* \(\d+\.\d s on {words}\)$", lines[1]), lines[1]
    assert lines[-1] == f"tables: done in 1.0 s on {words}"
