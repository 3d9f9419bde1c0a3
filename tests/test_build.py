"""make and the Magic generators on good, refused and out-of-date inputs."""

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STARTING = ROOT / "tests" / "cases" / "sizes_starting.yaml"
PRODUCTS = ("sizing/sizes.json", "netlists/mos_resistor.spice", "netlists/core_mirror.spice",
            "gds/mos_resistor.gds", "gds/core_mirror.gds")


def make(build, *arguments, **environment):
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), f"BUILD={build}", *arguments],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
        env={**os.environ, **environment},
    )


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file()) \
        if folder.exists() else []


def error_lines(result):
    return [line for line in result.stderr.splitlines() if line.startswith("breve-sizer: error:")]


@pytest.fixture(scope="module")
def good_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("good") / "build"
    result = make(build, "all", f"SIZES_SRC={STARTING}")
    assert result.returncode == 0, result.stdout + result.stderr
    return build


@pytest.fixture
def earlier_build(tmp_path, good_build):
    build = tmp_path / "build"
    shutil.copytree(good_build, build)
    return build


# The build follows the sizes, not the dates

def test_make_follows_the_named_file(tmp_path, earlier_build):
    netlist = earlier_build / "netlists" / "mos_resistor.spice"
    layout = earlier_build / "gds" / "mos_resistor.gds"
    assert "W=1.36 L=4" in netlist.read_text()
    old_layout = layout.read_bytes()

    # A file dated an hour back is still newer in content
    other = tmp_path / "other.yaml"
    shutil.copy(CASES / "sizes_ma_w146.yaml", other)
    dated = time.time() - 3600
    os.utime(other, (dated, dated))
    result = make(earlier_build, "all", f"SIZES_SRC={other}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "XMA1_0 VDD VDD X X sky130_fd_pr__nfet_01v8 W=1.46 L=4 nf=1" in netlist.read_text()
    assert layout.read_bytes() != old_layout
    assert json.loads((earlier_build / "sizing" / "sizes.json").read_text())["devices"]["MA1"]["w"] == 1.46

    # Back to the first file
    result = make(earlier_build, "all", f"SIZES_SRC={STARTING}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "W=1.36 L=4" in netlist.read_text()


def test_unchanged_sizes_build_nothing(earlier_build):
    dates = {name: (earlier_build / name).stat().st_mtime for name in PRODUCTS}
    result = make(earlier_build, "all", f"SIZES_SRC={STARTING}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{earlier_build}/sizing/sizes.json unchanged" in result.stdout
    assert "netlists: wrote" not in result.stdout
    assert "magic -dnull" not in result.stdout
    assert {name: (earlier_build / name).stat().st_mtime for name in PRODUCTS} == dates


# A refused sizes file leaves nothing of an earlier build

@pytest.mark.parametrize("case, start", [
    ("sizes_missing_key.yaml", "devices.M20.l: missing"),
    ("sizes_negative_width.yaml", "devices.MA1.w: width must be positive"),
    ("sizes_unknown_device.yaml", "devices.M25: unknown device name"),
    ("sizes_ma1_pfet.yaml", "devices.MA1.model: mos_resistor is drawn with nfet_01v8 only"),
    ("sizes_odd_units.yaml", "devices.M19.units: core_mirror needs an even number of units, got 3"),
    ("sizes_m20_wider.yaml", "devices.M20.w: core_mirror is common centroid"),
    ("sizes_latin1.yaml", "{path}: not UTF-8 text (byte 0xb5"),
    ("absent.yaml", "{path}: can't read"),
])
def test_refused_sizes_leave_nothing(earlier_build, case, start):
    path = CASES / case
    assert files_under(earlier_build) != []
    result = make(earlier_build, "all", f"SIZES_SRC={path}")
    assert result.returncode != 0
    errors = error_lines(result)
    assert len(errors) == 1, result.stderr
    assert errors[0].startswith("breve-sizer: error: " + start.format(path=path)), errors[0]
    assert "Traceback" not in result.stderr
    assert "while executing" not in result.stdout + result.stderr
    assert files_under(earlier_build) == []


# No kit

@pytest.mark.parametrize("kit", ["empty", ""])
def test_make_stops_without_kit(tmp_path, kit):
    root = tmp_path / kit if kit else ""
    if kit:
        root.mkdir()
    build = tmp_path / "build"
    result = make(build, "all", PDK_ROOT=str(root))
    assert result.returncode != 0
    where = root if kit else "not set"
    lines = result.stderr.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("Makefile:")
    assert lines[0].endswith(f": *** no sky130A under PDK_ROOT ({where}).  Stop.")
    assert result.stdout == ""
    assert not build.exists()


def test_sizes_alone_need_no_kit(tmp_path):
    build = tmp_path / "build"
    result = make(build, "sizes", f"SIZES_SRC={STARTING}", PDK_ROOT=str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert files_under(build) == ["sizing/sizes.json"]


# The generators keep their own refusals for callers other than make

def magic(tmp_path, script, sizes=None, rcfile=None):
    rcfile = rcfile or Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    gds = tmp_path / "cell.gds"
    environment = {**os.environ, "BREVE_SIZES": str(sizes), "BREVE_GDS": str(gds)}
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / script)],
        cwd=tmp_path, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    return result, gds


def unchecked_sizes(tmp_path, good_build, changes):
    """sizes.json with changes that the sizes check would refuse, written past it."""
    table = json.loads((good_build / "sizing" / "sizes.json").read_text())
    for device, values in changes.items():
        table["devices"][device].update(values)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(table))
    return path


def test_generator_refuses_other_technology(tmp_path, good_build):
    result, gds = magic(tmp_path, "core_mirror.tcl", good_build / "sizing" / "sizes.json", rcfile="/dev/null")
    assert result.returncode == 1
    assert "breve: Magic has loaded the minimum technology, not sky130A" in result.stderr
    assert not gds.exists()


@pytest.mark.parametrize("script, changes, message", [
    ("mos_resistor.tcl", {"MA1": {"model": "pfet_01v8"}}, "MA1 must be an nfet_01v8, not pfet_01v8"),
    ("mos_resistor.tcl", {"MA2": {"w": 28.01, "l": 28.01}}, "W/L 28.01/28.01 has both over 28 um"),
    ("mos_resistor.tcl", {"MA2": {"w": 1.365}}, "finger width 1.365 is off the 10 nm grid"),
    ("core_mirror.tcl", {"M20": {"w": 2.1}}, "M19 and M20 differ in w (2.0 and 2.1)"),
    ("core_mirror.tcl", {"M19": {"units": 3}, "M20": {"units": 3}},
     "core_mirror needs an even number of units per device, not 3"),
    ("core_mirror.tcl", {"M19": {"model": "pfet_01v8"}, "M20": {"model": "pfet_01v8"}},
     "core_mirror sits in a p+ ring on VSS and needs an nfet, not pfet_01v8"),
])
def test_generator_refusals(tmp_path, good_build, script, changes, message):
    result, gds = magic(tmp_path, script, unchecked_sizes(tmp_path, good_build, changes))
    assert result.returncode == 1
    assert message in result.stderr, result.stderr[-2000:]
    assert not gds.exists()
