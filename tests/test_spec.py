from pathlib import Path

import pytest
import yaml

from breve_sizer import spec

ROOT = Path(__file__).resolve().parent.parent

SPEC = ROOT / "spec" / "rectifier.yaml"
CASES = ROOT / "tests" / "cases" / "specs"


@pytest.fixture
def data():
    return yaml.safe_load(SPEC.read_text())


def error_of(data):
    with pytest.raises(spec.SpecError) as caught:
        spec.check(data)
    return str(caught.value)


def test_default_specification():
    checked = spec.load(SPEC)
    assert checked["targets"] == pytest.approx(
        {"vdd": 1.8, "peak_large": 0.1, "peak_small": 0.01, "load": 0.5e-12, "bandwidth": 10e6, "supply_max": 200e-6})
    assert checked["design"]["levels"] == pytest.approx([5e3, 7.5e3, 10e3, 14e3, 20e3])
    assert checked["design"]["resistor"]["l"] == pytest.approx(8.0)
    assert checked["budgets"]["turn_on"] == pytest.approx(50e-9)
    assert checked["design"]["planning"]["catch"] == {"model": "nfet_01v8", "w": 4.0, "l": 0.5, "nf": 1}
    assert checked["trim_bits"] == 5


@pytest.mark.parametrize("text, unit, value", [
    ("10 kOhm", "Ohm", 1e4), ("0.5 pF", "F", 0.5e-12), ("4 um", "m", 4e-6), ("1.8V", "V", 1.8),
    ("100 mV", "V", 0.1), ("10 MHz", "Hz", 1e7), ("2e2 uA", "A", 200e-6),
])
def test_quantity(text, unit, value):
    assert spec.quantity(text, unit, "key") == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("1.8 A", "is in A, expected V"),
    ("1.8", "expected a number and a unit"),
    (1.8, "expected a value with its unit"),
    ("0 V", "must be positive"),
    ("-1.8 V", "must be positive"),
    ("1.8 volts", "expected a number and a unit"),
])
def test_quantity_refused(text, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.quantity(text, "V", "targets.vdd")


def test_missing_key(data):
    del data["targets"]["load"]
    assert error_of(data) == "targets.load: missing"


def test_unknown_key(data):
    data["design"]["rb"] = "10 kOhm"
    assert error_of(data) == "design.rb: unknown key"


def test_wrong_unit(data):
    data["design"]["levels"][1] = "10 kF"
    assert error_of(data) == "design.levels[1]: '10 kF' is in F, expected Ohm"


def test_level_listed_twice(data):
    data["design"]["levels"].append("10 kOhm")
    assert error_of(data) == "design.levels: a level is listed twice"


@pytest.mark.parametrize("value, message", [
    (0, "expected a plain number above zero"), ("0.15", "expected a plain number above zero"),
    (float("nan"), "expected a plain number above zero"),
])
def test_budget_fraction_refused(data, value, message):
    data["budgets"]["charge_loss"] = value
    assert error_of(data) == f"budgets.charge_loss: {message}, got {value!r}"


def test_fault_below_the_gain_row(data):
    data["budgets"]["mirror_fault"] = 0.03
    assert error_of(data) == "budgets.gain_error: must be below budgets.mirror_fault, or the fault can't fail the row"


def test_planning_device_needs_its_fingers(data):
    del data["design"]["planning"]["feed_sink"]["nf"]
    assert error_of(data) == "design.planning.feed_sink.nf: missing"


def test_small_peak_must_be_below_large(data):
    data["targets"]["peak_small"] = "100 mV"
    assert error_of(data) == "targets.peak_small: must be below targets.peak_large"


@pytest.mark.parametrize("value", [0, 2.5, True, "5"])
def test_trim_bits(data, value):
    data["trim_bits"] = value
    assert error_of(data).startswith("trim_bits: expected a whole number of at least 1")


@pytest.mark.parametrize("case, message", [
    ("spec_missing_load.yaml", "targets.load: missing"),
    ("spec_vdd_in_amperes.yaml", "targets.vdd: '1.8 A' is in A, expected V"),
    ("spec_not_yaml.yaml", "not valid YAML"),
])
def test_bad_files(case, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.load(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("spec_missing_input.yaml", "input: missing"),
    ("spec_phase_margin_text.yaml", "input.phase_margin: expected a plain number above zero, got 'sixty'"),
    ("spec_feed_class_z.yaml", "input.feeds[1]: unknown feed 'class_z' (known: conveyor)"),
    ("spec_no_feeds.yaml", "input.feeds: expected a list of feeds to compare (conveyor)"),
])
def test_bad_input_section(case, message):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(CASES / case)
    assert str(caught.value) == message


def test_input_section(data):
    checked = spec.check(data)["input"]
    assert checked["feeds"] == ["conveyor"]
    assert checked["feed_error"] == pytest.approx(25e-9)
    assert checked["range_below"] == pytest.approx(0.15)
    assert checked["phase_margin"] == 60


def test_feed_listed_twice(data):
    data["input"]["feeds"] = ["conveyor", "conveyor"]
    assert error_of(data) == "input.feeds: a feed is listed twice"


def test_not_utf8(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_bytes(SPEC.read_bytes().replace(b"read by", b"read \xb5y"))
    with pytest.raises(spec.SpecError, match="not UTF-8 text"):
        spec.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="can't read"):
        spec.load(tmp_path / "absent.yaml")
