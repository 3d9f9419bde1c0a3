import os
import time
from pathlib import Path

import pytest
import yaml

from breve_sizer import render, sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STARTING = ROOT / "tests" / "cases" / "sizes_starting.yaml"


@pytest.fixture
def table():
    return yaml.safe_load(STARTING.read_text())


def set_cores(table, key, value):
    """Both cores alike; the trim's fingers are M20's own."""
    for name in ("M19", "M20", "M21", "M22"):
        table["devices"][name][key] = value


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
    table["devices"]["M25"] = table["devices"].pop("M20")
    assert error_of(table).startswith("devices.M25: unknown device name")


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
    set_cores(table, "w", 0.42)
    assert sizes.check(table)["devices"]["M19"]["w"] == 0.42


def test_length_at_minimum(table):
    set_cores(table, "l", 0.15)
    assert sizes.check(table)["devices"]["M20"]["l"] == 0.15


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


@pytest.mark.parametrize("key, value", [("ra_kohm", 0), ("ra_kohm", -10.0), ("vdd", 0.0), ("vdd", -1.8)])
def test_target_zero_or_below(table, key, value):
    table["targets"][key] = value
    assert error_of(table) == f"targets.{key}: must be positive, got {value:g}"


def test_smallest_positive_target_passes(table):
    table["targets"]["ra_kohm"] = 1e-3
    assert sizes.check(table)["targets"]["ra_kohm"] == 1e-3


@pytest.mark.parametrize("text", [".nan", ".inf", "-.inf"])
@pytest.mark.parametrize("key, line", [
    ("targets.ra_kohm", "  ra_kohm: 20.0"),
    ("devices.MA1.w", "    w: 1.36"),
])
def test_not_finite(tmp_path, text, key, line):
    source = STARTING.read_text()
    assert line in source
    path = tmp_path / "sizes.yaml"
    path.write_text(source.replace(line, line.split(":")[0] + ": " + text, 1))
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load(path)
    assert str(caught.value).startswith(f"{key}: expected a finite number")


def test_text_for_number(table):
    table["targets"]["ra_kohm"] = "20k"
    assert error_of(table) == "targets.ra_kohm: expected a number, got '20k'"


# What the Magic generators refuse

@pytest.mark.parametrize("name, model", [("MA1", "pfet_01v8"), ("MA2", "nfet_01v8_lvt")])
def test_resistor_needs_nfet_01v8(table, name, model):
    table["devices"][name]["model"] = model
    assert error_of(table) == f"devices.{name}.model: mos_resistor is drawn with nfet_01v8 only, not {model}"


def test_mirror_needs_an_nfet(table):
    for name in ("M19", "M20"):
        table["devices"][name]["model"] = "pfet_01v8"
    assert error_of(table).startswith("devices.M19.model: core_mirror is drawn in a p+ ring on VSS")


def test_mirror_of_lvt_devices_passes(table):
    set_cores(table, "model", "nfet_01v8_lvt")
    assert sizes.check(table)["devices"]["M20"]["model"] == "nfet_01v8_lvt"


@pytest.mark.parametrize("key, diode, output", [
    ("w", 2.0, 2.1), ("w", 2.1, 2.0), ("l", 4.0, 3.5), ("nf", 2, 3), ("units", 4, 2),
    ("model", "nfet_01v8", "nfet_01v8_lvt"),
])
def test_mirror_halves_must_match(table, key, diode, output):
    table["devices"]["M19"][key] = diode
    table["devices"]["M20"][key] = output
    assert error_of(table) == (f"devices.M20.{key}: core_mirror is common centroid, so M20 must match M19"
                               f" ({output!r} against {diode!r})")


@pytest.mark.parametrize("units, passed", [(1, False), (3, False), (4, True)])
def test_mirror_units_even(table, units, passed):
    set_cores(table, "units", units)
    if passed:
        assert sizes.check(table)["devices"]["M19"]["units"] == units
    else:
        assert error_of(table) == f"devices.M19.units: core_mirror needs an even number of units, got {units}"


@pytest.mark.parametrize("w, l, passed", [(28.01, 28.01, False), (28.0, 28.01, True), (28.01, 28.0, True)])
def test_finger_the_kit_generator_cannot_draw(table, w, l, passed):
    table["devices"]["MA2"]["w"] = w
    table["devices"]["MA2"]["l"] = l
    if passed:
        assert sizes.check(table)["devices"]["MA2"]["w"] == w
    else:
        assert error_of(table).startswith(f"devices.MA2: W/L {w:g}/{l:g} um, the kit generator can't draw")


def test_not_a_table():
    assert error_of(["MA1"]).startswith("top level")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("devices: [MA1: {w: 1\n")
    with pytest.raises(sizes.SizesError, match="not valid YAML or JSON"):
        sizes.load(path)


def test_file_not_utf8():
    path = CASES / "sizes_latin1.yaml"
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load(path)
    assert str(caught.value) == f"{path}: not UTF-8 text (byte 0xb5 at offset 42)"


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="can't read"):
        sizes.load(tmp_path / "absent.yaml")


def test_write_is_whole(tmp_path):
    target = tmp_path / "sizing" / "sizes.json"
    sizes.write(sizes.load(STARTING), target)
    assert sizes.load(target) == sizes.load(STARTING)
    assert [path.name for path in target.parent.iterdir()] == ["sizes.json"]


def test_write_keeps_unchanged_file(tmp_path):
    target = tmp_path / "sizes.json"
    table = sizes.load(STARTING)
    assert sizes.write(table, target)
    dated = time.time() - 3600
    os.utime(target, (dated, dated))
    assert not sizes.write(table, target)
    assert target.stat().st_mtime == pytest.approx(dated)

    table["devices"]["MA1"]["w"] = 1.46
    assert sizes.write(table, target)
    assert sizes.load(target)["devices"]["MA1"]["w"] == 1.46


# The rest of the rectifier's devices and the trim

def test_negative_core_must_match(table):
    table["devices"]["M22"]["w"] = 2.1
    assert error_of(table) == ("devices.M22.w: the negative core must match the positive one, so M22 must match M20"
                               " (2.1 against 2.0)")


def test_output_mirror_needs_a_pfet(table):
    for name in ("M23", "M24"):
        table["devices"][name]["model"] = "nfet_01v8"
    assert error_of(table).startswith("devices.M23.model: the output mirror sources from VDD, so it needs a pfet")


def test_output_mirror_halves_must_match(table):
    table["devices"]["M24"]["l"] = 2.0
    assert error_of(table) == "devices.M24.l: the output mirror is 1:1, so M24 must match M23 (2.0 against 1.0)"


def test_resistor_pairs_need_nfets(table):
    table["devices"]["MR2"]["model"] = "pfet_01v8"
    assert error_of(table) == "devices.MR2.model: mos_resistor is drawn with nfet_01v8 only, not pfet_01v8"


def test_trim_is_required(table):
    del table["trim"]
    assert error_of(table) == "trim: missing"


def test_trim_cascode_must_be_an_nfet(table):
    table["trim"]["cascode"]["model"] = "pfet_01v8_lvt"
    assert error_of(table) == "trim.cascode.model: the splitter is drawn from NMOS devices, not 'pfet_01v8_lvt'"


@pytest.mark.parametrize("code, passed", [(31, True), (32, False), (-1, False), (1.5, False)])
def test_trim_nominal_code_range(table, code, passed):
    table["trim"]["nominal_code"] = code
    if passed:
        assert sizes.check(table)["trim"]["nominal_code"] == code
    else:
        assert error_of(table).startswith("trim.nominal_code: expected a whole number from 0 to 31")


@pytest.mark.parametrize("fingers, passed", [(1, True), (0, False), (2.5, False)])
def test_trim_finger_count(table, fingers, passed):
    table["trim"]["fingers"] = fingers
    if passed:
        assert sizes.check(table)["trim"]["fingers"] == fingers
    else:
        assert error_of(table).startswith("trim.fingers:")


@pytest.mark.parametrize("part, key, value, message", [
    ("cascode", "w", 0.41, "trim.cascode.w: 0.41 um is below the nfet_01v8_lvt minimum"),
    ("bias", "w", 0.425, "trim.bias.w: 0.425 um is off the"),
    ("bias", "l", 0.1, "trim.bias.l: 0.1 um is below the nfet_01v8 minimum"),
])
def test_trim_devices_below_minimum_or_off_grid(table, part, key, value, message):
    table["trim"][part][key] = value
    assert error_of(table).startswith(message)


@pytest.mark.parametrize("units, message", [(None, "trim.bias.nf: missing"), (0, "trim.bias.nf: must be at least 1")])
def test_trim_bias_units(table, units, message):
    if units is None:
        del table["trim"]["bias"]["nf"]
    else:
        table["trim"]["bias"]["nf"] = units
    assert error_of(table).startswith(message)


def test_trim_unknown_key(table):
    table["trim"]["segments"] = []
    assert error_of(table) == "trim.segments: unknown key"


# The input path

def test_feed_is_required(table):
    del table["feed"]
    assert error_of(table) == "feed: missing"


def test_class_a_feed_has_no_template(table):
    table["feed"] = "class_a"
    assert error_of(table) == "feed: 'class_a' has no netlist template (drawn: conveyor)"


@pytest.mark.parametrize("name, model", [("M3", "nfet_01v8"), ("MKL1", "nfet_01v8_lvt"), ("M2", "pfet_01v8"),
                                         ("MO1", "pfet_01v8_lvt")])
def test_input_device_polarity(table, name, model):
    table["devices"][name]["model"] = model
    message = error_of(table)
    assert message.startswith(f"devices.{name}.model: the input path draws {name} as ")
    assert message.endswith(f", not {model}")


def test_input_nmos_polarity_message(table):
    table["devices"]["M2"]["model"] = "pfet_01v8"
    assert error_of(table) == "devices.M2.model: the input path draws M2 as an nfet, not pfet_01v8"


def test_input_pmos_polarity_message(table):
    table["devices"]["M3"]["model"] = "nfet_01v8"
    assert error_of(table) == "devices.M3.model: the input path draws M3 as a pfet, not nfet_01v8"


@pytest.mark.parametrize("name, twin, key, value", [("MK2", "MK1", "w", 4.5), ("M7N", "M2", "l", 2.5)])
def test_input_twins_must_match(table, name, twin, key, value):
    drawn = table["devices"][twin][key]
    table["devices"][name][key] = value
    assert error_of(table) == (f"devices.{name}.{key}: the input path draws {name} as {twin}"
                               f" ({value!r} against {drawn!r})")


# The loop's compensation

def test_capacitors_missing(table):
    del table["capacitors"]
    assert error_of(table) == "capacitors: missing"


def test_capacitor_twin_must_match(table):
    table["capacitors"]["CM2"]["w"] = table["capacitors"]["CM1"]["w"] + 1
    assert error_of(table).startswith("capacitors.CM2.w: the input path draws CM2 as CM1")


@pytest.mark.parametrize("side, passed", [(1.99, False), (2.0, True)])
def test_capacitor_smallest_side(table, side, passed):
    for name in ("CM1", "CM2"):
        table["capacitors"][name]["w"] = side
    if passed:
        sizes.check(table)
    else:
        assert error_of(table) == "capacitors.CM1.w: 1.99 um is below the 2 um we draw"


def test_capacitor_of_unknown_model(table):
    table["capacitors"]["CM1"]["model"] = "cap_nokit"
    assert error_of(table).startswith("capacitors.CM1.model: unknown capacitor 'cap_nokit'")


def test_capacitor_side_as_text(table):
    table["capacitors"]["CM1"]["l"] = "22 um"
    assert error_of(table) == "capacitors.CM1.l: expected a number, got '22 um'"
