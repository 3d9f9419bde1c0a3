"""Drain and source diffusion of the rendered netlists against hand calculations and Magic's extraction."""

import os
import re
import subprocess
import sys
import time

import jinja2
import pytest

import spice
from breve_sizer import render, sizes, tables

ROOT = spice.ROOT
BUILD = ROOT / "build"
STARTING = ROOT / "tests" / "cases" / "sizes_starting.yaml"
CELLS = ("core_mirror", "mos_resistor")

# Rendered and extracted sums per net must agree to 1 %. A factor of 2, or a drain and source
# swapped on an even number of fingers, is 33 % or more.
TOLERANCE = 0.01

MOS_LINE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet_\w+ (.*)$")


def magic(folder, script, environment=None):
    """Run a Tcl script file in Magic, in folder, with the kit's rc file; return its stdout."""
    rcfile = spice.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=folder, env={**os.environ, **(environment or {})}, capture_output=True, text=True,
        stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


# Flattened first, because on the hierarchy ext2spice hands all of a node's diffusion to the
# first device on it, which in core_mirror is a dummy. Magic exits 0 after a Tcl error in its
# start-up script, so every error is caught and turned into exit 1.
EXTRACT = """\
if {[catch {
    gds read %(gds)s
    if {[cellname list exists %(cell)s] eq "0"} {error "%(gds)s holds no cell %(cell)s"}
    load %(cell)s
    flatten flat
    load flat
    select top cell
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh infinite
    ext2spice -o flat.spice
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
"""


def extract(gds, cell, folder):
    """ext2spice text of one cell of a GDS file, extracted in folder."""
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(EXTRACT % {"gds": gds, "cell": cell})
    magic(folder, script)
    return (folder / "flat.spice").read_text()


def devices(text):
    """(drain, gate, source, {ad, as, pd, ps}) of every MOS line of a netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        match = MOS_LINE.match(line)
        if not match:
            continue
        drain, gate, source, _, rest = match.groups()
        values = dict(item.split("=", 1) for item in rest.split())
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise ValueError(f"no {', '.join(missing)} on: {line}")
        found.append((drain, gate, source, {key: float(values[key]) for key in ("ad", "as", "pd", "ps")}))
    if not found:
        raise ValueError("no MOS device in the netlist")
    return found


def net_sums(text):
    """{net: [area, perimeter]} of the drain and source diffusion on each net.

    Dummies, with drain, gate and source on one net, are left out because the schematic has none.
    """
    sums = {}
    for drain, gate, source, values in devices(text):
        if drain == gate == source:
            continue
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            entry = sums.setdefault(net, [0.0, 0.0])
            entry[0] += area
            entry[1] += perimeter
    return sums


def mismatches(rendered, extracted, tolerance=TOLERANCE):
    """Lines naming every net whose area or perimeter differs by more than tolerance."""
    problems = [f"{net}: only in the schematic" for net in sorted(rendered.keys() - extracted.keys())]
    problems += [f"{net}: only in the extraction" for net in sorted(extracted.keys() - rendered.keys())]
    for net in sorted(rendered.keys() & extracted.keys()):
        for name, ours, theirs in zip(("area", "perimeter"), rendered[net], extracted[net]):
            if abs(ours - theirs) > tolerance * abs(theirs):
                problems.append(f"{net}: {name} {ours:.4f} in the schematic, {theirs:.4f} extracted")
    return problems


# Hand calculations: every strip is 0.29 um long, so a strip of a w wide finger has 0.29 * w of
# area and 2 * (w + 0.29) of perimeter, gate edges included

def test_one_finger():
    assert render.diffusion(2.0, 1.0, 1) == pytest.approx({"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})


def test_two_fingers_put_both_ends_on_the_drain():
    # D S D: two strips of 1.4094 um2 and 10.3 um on the drain, one on the source
    values = render.diffusion(4.86, 8.0, 2)
    assert values == pytest.approx({"ad": 2.8188, "as": 1.4094, "pd": 20.6, "ps": 10.3})


def test_three_fingers_share_evenly():
    # D S D S: two strips each, 2 * 0.29 * 4 = 2.32 um2 and 2 * 2 * 4.29 = 17.16 um
    assert render.diffusion(4.0, 2.0, 3) == pytest.approx({"ad": 2.32, "as": 2.32, "pd": 17.16, "ps": 17.16})


def test_source_outside():
    # S D S D S: three strips of 0.58 um2 and 4.58 um on the source
    values = render.diffusion(2.0, 1.0, 4, outer="source")
    assert values == pytest.approx({"ad": 1.16, "as": 1.74, "pd": 9.16, "ps": 13.74})
    assert render.diffusion(2.0, 1.0, 4) == pytest.approx({"ad": 1.74, "as": 1.16, "pd": 13.74, "ps": 9.16})


def test_short_fingers_are_spread():
    # Under 0.185 um the generator places the contacts 0.095 um from the finger centre, not L / 2,
    # so at L = 0.15 the end strips are 0.31 um and the inner strip 0.33 um
    values = render.diffusion(1.0, 0.15, 2)
    assert values == pytest.approx({"ad": 0.62, "as": 0.33, "pd": 5.24, "ps": 2.66})
    assert render.diffusion(1.0, 0.15, 1) == pytest.approx({"ad": 0.29, "as": 0.29, "pd": 2.58, "ps": 2.58})
    assert render.diffusion(1.0, 0.185, 2)["as"] == pytest.approx(0.29)


@pytest.mark.parametrize("arguments, message", [
    ((2.0, 1.0, 0), "nf must be a whole number"),
    ((2.0, 1.0, 2.5), "nf must be a whole number"),
    ((2.0, 1.0, "2"), "nf must be a whole number"),
    ((2.0, 1.0, True), "nf must be a whole number"),
    ((0.28, 1.0, 1), "under the 0.29 um of a diffusion contact"),
    ((float("nan"), 1.0, 1), "under the 0.29 um of a diffusion contact"),
])
def test_refused_geometry(arguments, message):
    with pytest.raises(ValueError, match=message):
        render.diffusion(*arguments)


def test_refused_outer_terminal():
    with pytest.raises(ValueError, match="outer must be drain or source"):
        render.diffusion(2.0, 1.0, 2, outer="gate")


def test_narrowest_finger_is_drawn_plainly():
    assert render.diffusion(0.29, 1.0, 1)["ad"] == pytest.approx(0.29 * 0.29)


def test_engine_single_finger_is_the_same():
    # The gm/ID sweeps and the trim decks give each single finger w * DIFFUSION and 2 * (w + DIFFUSION)
    w = 2.0
    area, perimeter = w * tables.DIFFUSION, 2 * (w + tables.DIFFUSION)
    assert render.diffusion(w, 1.0, 1) == pytest.approx({"ad": area, "as": area, "pd": perimeter, "ps": perimeter})


# Rendered netlists

def test_every_device_carries_its_diffusion():
    table = sizes.load(STARTING)
    for cell, text in render.render_cells(table).items():
        lines = [line for line in text.splitlines() if "fet_01v8" in line and line.startswith("X")]
        assert lines, cell
        for line in lines:
            name = re.match(r"X(\w+?)(?:_\d+)? ", line).group(1)
            if name in table["devices"]:
                device = table["devices"][name]
            elif re.match(r"M20T[PN]$", name):
                device = {**table["devices"]["M20"], "nf": table["trim"]["fingers"]}
            elif re.match(r"MC[DSK][PN]", name):
                device = {**table["trim"]["cascode"], "nf": 1}
            elif name == "MTB4":
                device = dict(table["trim"]["bias"])
            else:
                # Trim switches, inverters and bias units, drawn at fixed sizes
                width, length, fingers = re.search(r" W=(\S+) L=(\S+) nf=(\d+) ", line).groups()
                device = {"w": float(width) / int(fingers), "l": float(length), "nf": int(fingers)}
            expected = render.diffusion(device["w"], device["l"], device["nf"])
            assert devices(line)[0][3] == pytest.approx(expected, rel=1e-5), line


def test_garbled_finger_count_stops_rendering():
    table = sizes.load(STARTING)
    table["devices"]["MA1"]["nf"] = 2.5
    with pytest.raises(ValueError, match="nf must be a whole number"):
        render.render_cells(table, cells=("mos_resistor",))


def test_missing_finger_count_stops_rendering():
    table = sizes.load(STARTING)
    del table["devices"]["M19"]["nf"]
    with pytest.raises((jinja2.UndefinedError, KeyError)):
        render.render_cells(table, cells=("core_mirror",))


# The comparison itself

RENDERED = {"IN": [1.16, 9.16], "OUT": [1.16, 9.16], "VSS": [2.32, 18.32]}


@pytest.mark.parametrize("net", ["IN", "VSS"])
def test_comparison_catches_a_net_just_past_the_limit(net):
    extracted = {key: list(value) for key, value in RENDERED.items()}
    extracted[net][0] *= 1.012
    assert mismatches(RENDERED, extracted) == [f"{net}: area {RENDERED[net][0]:.4f} in the schematic,"
                                               f" {extracted[net][0]:.4f} extracted"]
    extracted[net][0] = RENDERED[net][0] * 1.008
    assert mismatches(RENDERED, extracted) == []


def test_comparison_catches_a_perimeter_in_either_direction():
    for factor in (0.98, 1.02):
        extracted = {key: list(value) for key, value in RENDERED.items()}
        extracted["OUT"][1] *= factor
        assert len(mismatches(RENDERED, extracted)) == 1


def test_comparison_catches_a_missing_or_extra_net():
    extracted = {key: list(value) for key, value in RENDERED.items() if key != "OUT"}
    assert mismatches(RENDERED, extracted) == ["OUT: only in the schematic"]
    assert mismatches(extracted, RENDERED) == ["OUT: only in the extraction"]


def test_garbled_extraction_fails():
    with pytest.raises(ValueError, match="no ps"):
        devices("X0 VSS IN IN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 w=2 l=1\n")
    with pytest.raises(ValueError):
        devices("X0 VSS IN IN VSS sky130_fd_pr__nfet_01v8 ad=0.58p pd=4.58 as=0.58 ps=4.58 w=2 l=1\n")
    with pytest.raises(ValueError, match="no MOS device"):
        devices("* NGSPICE file created from flat.ext - technology: sky130A\n")


def test_continued_lines_are_read():
    text = "X0 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58\n+ as=0.58 ps=4.58 w=2 l=1\n"
    assert net_sums(text) == {"VSS": [0.58, 4.58], "OUT": [0.58, 4.58]}


# Magic's extraction of the drawn cells

def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract(tmp_path / "core_mirror.gds", "core_mirror", tmp_path / "extract")


def test_layout_without_the_cell_fails(tmp_path, starting_layouts):
    _, layouts = starting_layouts
    with pytest.raises(AssertionError, match="holds no cell core_mirror"):
        extract(layouts["mos_resistor"], "core_mirror", tmp_path / "extract")


def draw(sizes_path, folder):
    """GDS of every cell drawn by the layout generators from one checked sizes file, as make does."""
    layouts = {}
    for cell in CELLS:
        gds = folder / f"{cell}.gds"
        work = folder / cell
        work.mkdir(parents=True)
        magic(work, ROOT / "layout" / f"{cell}.tcl", {"BREVE_SIZES": str(sizes_path), "BREVE_GDS": str(gds)})
        assert gds.is_file(), f"Magic wrote no {gds}"
        layouts[cell] = gds
    return layouts


@pytest.fixture(scope="module")
def starting_layouts(tmp_path_factory):
    """The cells drawn from the starting sizes, whose core has two fingers a unit."""
    folder = tmp_path_factory.mktemp("starting_layouts")
    checked = folder / "sizes.json"
    result = subprocess.run([sys.executable, "-m", "breve_sizer", "sizes", str(STARTING), "-o", str(checked)],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    return checked, draw(checked, folder)


def compare_cell(table, gds, cell, folder):
    started = time.monotonic()
    extracted = net_sums(extract(gds, cell, folder))
    rendered = net_sums(render.render_cells(table, cells=(cell,))[cell])
    print(f"{cell} from {gds}: extracted in {time.monotonic() - started:.1f} s")
    for net in sorted(rendered):
        print(f"  {net}: schematic {rendered[net][0]:.4f} um2 {rendered[net][1]:.3f} um,"
              f" extracted {extracted.get(net, [0, 0])[0]:.4f} um2 {extracted.get(net, [0, 0])[1]:.3f} um")
    return mismatches(rendered, extracted)


@pytest.mark.parametrize("cell", CELLS)
def test_build_layout_matches_netlist(tmp_path, cell):
    sizes_path = BUILD / "sizing" / "sizes.json"
    assert sizes_path.is_file() and (BUILD / "gds" / f"{cell}.gds").is_file(), \
        f"no sizes or layout of {cell} in {BUILD}: run make first"
    assert compare_cell(sizes.load(sizes_path), BUILD / "gds" / f"{cell}.gds", cell, tmp_path) == []


@pytest.mark.parametrize("cell", CELLS)
def test_starting_layout_matches_netlist(tmp_path, starting_layouts, cell):
    checked, layouts = starting_layouts
    assert compare_cell(sizes.load(checked), layouts[cell], cell, tmp_path) == []


def test_swapped_netlist_fails_against_layout(tmp_path, starting_layouts):
    """core_mirror of the starting sizes with drain and source traded on every unit."""
    checked, layouts = starting_layouts
    table = sizes.load(checked)
    text = render.render_cells(table, cells=("core_mirror",))["core_mirror"]
    swapped = re.sub(r"ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)", r"ad=\2 as=\1 pd=\4 ps=\3", text)
    assert swapped != text
    problems = mismatches(net_sums(swapped), net_sums(extract(layouts["core_mirror"], "core_mirror", tmp_path)))
    assert {problem.split(":")[0] for problem in problems} == {"IN", "OUT", "VSS"}


# The kit generator on its own, over the cases that the cells don't draw: short fingers spread
# apart, odd finger counts, the lvt and PMOS devices

GENERATOR_CASES = [
    ("nfet_01v8", 1.0, 0.15, 2),
    ("nfet_01v8", 2.0, 1.0, 1),
    ("nfet_01v8_lvt", 0.42, 0.18, 3),
    ("pfet_01v8", 1.5, 0.5, 4),
    ("pfet_01v8_lvt", 4.0, 0.35, 5),
]

GENERATOR = """\
source %(common)s
breve::main {
    foreach name {diff_extension gate_to_diffcont contact_size diff_surround} {
        puts "rule $name [dict get $sky130::ruleset $name]"
    }
    foreach model {%(models)s} {
        regexp {min_effl\\s+(\\S+)} [info body sky130::sky130_fd_pr__${model}_draw] -> value
        puts "min_effl $model $value"
    }
    set index 0
    foreach {model w l nf} {%(cases)s} {
        set fet [breve::fet_cell $model $w $l $nf topc 1 botc 0]
        breve::new_cell top$index
        breve::place $fet 0 0
        flatten flat$index
        load flat$index
        extract all
        ext2spice hierarchy off
        ext2spice format ngspice
        ext2spice cthresh infinite
        ext2spice -o flat$index.spice
        incr index
    }
}
"""


@pytest.fixture(scope="module")
def generator_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("generator")
    script = folder / "generator.tcl"
    script.write_text(GENERATOR % {
        "common": ROOT / "layout" / "common.tcl",
        "models": " ".join(sizes.MODELS),
        "cases": " ".join(f"{model} {w} {l} {nf}" for model, w, l, nf in GENERATOR_CASES),
    })
    return folder, magic(folder, script)


def strips(text):
    """[area, perimeter] of each strip of one drawn device, from one end of the chain to the other.

    The generator leaves every strip on a node of its own, so the extracted devices link the
    strips in a chain.
    """
    nodes = {}
    links = {}
    for drain, _, source, values in devices(text):
        for node, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            entry = nodes.setdefault(node, [0.0, 0.0])
            entry[0] += area
            entry[1] += perimeter
        links.setdefault(drain, []).append(source)
        links.setdefault(source, []).append(drain)
    ends = [node for node, others in links.items() if len(others) == 1]
    assert len(ends) == 2, f"the strips do not form one chain: {links}"
    chain = [ends[0]]
    while len(chain) < len(nodes):
        following = [node for node in links[chain[-1]] if node not in chain]
        assert len(following) == 1, f"the strips do not form one chain: {links}"
        chain.append(following[0])
    return [nodes[node] for node in chain]


def test_kit_rules_are_ours(generator_run):
    _, output = generator_run
    rules = dict(re.findall(r"^rule (\w+) (\S+)$", output, re.M))
    assert {name: float(value) for name, value in rules.items()} == render.KIT_RULES
    spreads = dict(re.findall(r"^min_effl (\w+) (\S+)$", output, re.M))
    assert sorted(spreads) == sorted(sizes.MODELS)
    assert {float(value) for value in spreads.values()} == {render.MIN_EFFL}


@pytest.mark.parametrize("index, case", list(enumerate(GENERATOR_CASES)))
def test_generator_matches_hand_geometry(generator_run, index, case):
    folder, _ = generator_run
    model, w, l, nf = case
    found = strips((folder / f"flat{index}.spice").read_text())
    assert len(found) == nf + 1
    extracted = {"ad": sum(area for area, _ in found[::2]), "pd": sum(perimeter for _, perimeter in found[::2]),
                 "as": sum(area for area, _ in found[1::2]), "ps": sum(perimeter for _, perimeter in found[1::2])}
    print(f"{model} w={w} l={l} nf={nf}: extracted {extracted}")
    assert render.diffusion(w, l, nf) == pytest.approx(extracted, rel=TOLERANCE)
