import subprocess
from pathlib import Path

import pytest
import yaml

from breve_sizer import render, sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STARTING = ROOT / "spec" / "starting_sizes.yaml"


@pytest.fixture
def table():
    return yaml.safe_load(STARTING.read_text())


def error_of(data):
    with pytest.raises(sizes.SizesError) as caught:
        sizes.check(data)
    return str(caught.value)


# Clean starting sizes

def test_starting_sizes_pass():
    checked = sizes.load(STARTING)
    assert checked["devices"]["MA1"]["w"] == pytest.approx(1.36)
    assert checked["devices"]["M20"]["units"] == 2


def test_netlists_follow_sizes():
    texts = render.render_cells(sizes.load(STARTING))
    mirror = texts["core_mirror"]
    assert mirror.count("XM19_") == 2 and mirror.count("XM20_") == 2
    assert "W=4 L=4 nf=2" in mirror
    assert ".subckt core_mirror IN OUT VSS" in mirror
    resistor = texts["mos_resistor"]
    assert "XMA1_0 VDD VDD X X sky130_fd_pr__nfet_01v8 W=1.36 L=4 nf=1" in resistor
    assert "XMA2_0 X X VSS VSS sky130_fd_pr__nfet_01v8 W=1.36 L=4 nf=1" in resistor
    for text in texts.values():
        assert " m=" not in text.lower()


# Bad values, each naming its key

def test_missing_key(table):
    del table["devices"]["M20"]["l"]
    assert error_of(table) == "devices.M20.l: missing"


def test_missing_device(table):
    del table["devices"]["MA2"]
    assert error_of(table) == "devices.MA2: missing"


def test_unknown_device_name(table):
    table["devices"]["M21"] = table["devices"].pop("M20")
    assert error_of(table).startswith("devices.M21: unknown device name")


def test_unknown_key(table):
    table["devices"]["M19"]["m"] = 2
    assert error_of(table) == "devices.M19.m: unknown key"


def test_unknown_model(table):
    table["devices"]["MA1"]["model"] = "nokit_nfet"
    assert error_of(table).startswith("devices.MA1.model: unknown device 'nokit_nfet'")


def test_negative_width(table):
    table["devices"]["MA1"]["w"] = -1.36
    assert error_of(table) == "devices.MA1.w: width must be positive, got -1.36"


def test_zero_length(table):
    table["devices"]["MA2"]["l"] = 0
    assert error_of(table) == "devices.MA2.l: length must be positive, got 0"


def test_width_just_below_minimum(table):
    table["devices"]["M19"]["w"] = 0.415
    assert error_of(table).startswith("devices.M19.w: 0.415 um is below the nfet_01v8 minimum")


def test_width_at_minimum(table):
    table["devices"]["M19"]["w"] = 0.42
    assert sizes.check(table)["devices"]["M19"]["w"] == 0.42


def test_length_just_below_minimum(table):
    table["devices"]["M20"]["l"] = 0.149
    assert error_of(table).startswith("devices.M20.l: 0.149 um is below the nfet_01v8 minimum")


def test_width_off_grid(table):
    table["devices"]["MA1"]["w"] = 1.355
    assert error_of(table) == "devices.MA1.w: 1.355 um is off the 0.01 um finger-width grid"


def test_length_off_grid(table):
    table["devices"]["MA1"]["l"] = 4.002
    assert error_of(table) == "devices.MA1.l: 4.002 um is off the 0.005 um length grid"


def test_fractional_fingers(table):
    table["devices"]["M20"]["nf"] = 1.5
    assert error_of(table) == "devices.M20.nf: expected a whole number, got 1.5"


def test_zero_units(table):
    table["devices"]["M20"]["units"] = 0
    assert error_of(table) == "devices.M20.units: must be at least 1, got 0"


def test_text_for_number(table):
    table["targets"]["ra_kohm"] = "20k"
    assert error_of(table) == "targets.ra_kohm: expected a number, got '20k'"


def test_not_a_table():
    assert error_of(["MA1"]).startswith("top level")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("devices: [MA1: {w: 1\n")
    with pytest.raises(sizes.SizesError, match="not valid YAML or JSON"):
        sizes.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="can't read"):
        sizes.load(tmp_path / "absent.yaml")


def test_write_is_whole(tmp_path):
    target = tmp_path / "sizing" / "sizes.json"
    sizes.write(sizes.load(STARTING), target)
    assert sizes.load(target) == sizes.load(STARTING)
    assert [path.name for path in target.parent.iterdir()] == ["sizes.json"]


# make stops on a bad sizes file and draws nothing

@pytest.mark.parametrize("case, key", [
    ("sizes_missing_key.yaml", "devices.M20.l"),
    ("sizes_negative_width.yaml", "devices.MA1.w"),
    ("sizes_unknown_device.yaml", "devices.M21"),
])
def test_make_stops_on_bad_sizes(tmp_path, case, key):
    build = tmp_path / "build"
    result = subprocess.run(
        ["make", "-C", str(ROOT), f"BUILD={build}", f"SIZES_SRC={CASES / case}", "all"],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    errors = [line for line in result.stderr.splitlines() if line.startswith("breve-sizer: error:")]
    assert len(errors) == 1
    assert errors[0].startswith(f"breve-sizer: error: {key}:")
    written = [path for path in build.rglob("*") if path.is_file()] if build.exists() else []
    assert written == []
