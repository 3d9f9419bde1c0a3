"""The trim calibration state machine against its Icarus testbench."""

import re
import shutil
import subprocess
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DECISION = "above ? trial & ~bit_under_test : trial"
INVERTED = "above ? trial : trial & ~bit_under_test"


def run_testbench(design, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed on PATH"
    binary = folder / "tb"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(design), str(RTL / "trim_cal_tb.v")],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def test_testbench_passes(tmp_path):
    lines = run_testbench(RTL / "trim_cal.v", tmp_path)
    assert "trim_cal_tb: PASS" in lines
    assert not [line for line in lines if "FAIL" in line]


def test_inverted_decision_is_caught(tmp_path):
    text = (RTL / "trim_cal.v").read_text()
    assert text.count(DECISION) == 1
    design = tmp_path / "trim_cal.v"
    design.write_text(text.replace(DECISION, INVERTED))
    lines = run_testbench(design, tmp_path)
    assert any(line.startswith("trim_cal_tb: FAIL") for line in lines)
    assert "trim_cal_tb: PASS" not in lines


# The same searches co-simulated through d_cosim

def test_cosimulated_search_ends_where_icarus_does(tmp_path):
    """above held at 1 and then at 0: Icarus and the Verilator build through d_cosim end at the same codes."""
    lines = run_testbench(RTL / "trim_cal.v", tmp_path)
    icarus = {}
    for held, line in (("high", "above held at 1"), ("low", "above held at 0")):
        found = [text for text in lines if line in text and text.startswith("PASS")]
        assert found, lines
        icarus[held] = tuple(int(value) for value in re.findall(r"trim[pn]=(\d+)", found[0]))
    assert (ROOT / "build" / "cosim" / "trim_cal.so").is_file(), "no build/cosim/trim_cal.so: run make cosim"
    deck = (ROOT / "benches" / "cosim_check.sp").read_text().replace("$ROOT", str(ROOT))
    figures = spice.collect(spice.run_in(tmp_path, deck, "cosim_check"),
                            expect=[f"trim{half}_above_{held}" for half in "pn" for held in ("high", "low")])
    for held in ("high", "low"):
        assert (round(figures[f"trimp_above_{held}"]), round(figures[f"trimn_above_{held}"])) == icarus[held]
