"""The engine's own ngspice runs against the benches' runs of the same many-finger device."""

import pytest

import spice
from breve_sizer import ngspice


class RunError(Exception):
    pass


# M2C's shape: 32 low-VT fingers of 1/0.5 um, where the bin by total width differs from the bin by finger
def deck(wrdata):
    return "\n".join([
        "* one many-finger device at ss 125 C",
        f".lib {spice.pdk_root() / spice.MODELS} ss", ".temp 125",
        "Vd d 0 0.9", "Vg g 0 0.6",
        "Xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=32",
        ".control", "op", "let drain = -i(vd)",
        "wrdata drain.txt drain" if wrdata else "print drain",
        ".endc", ".end", ""])


def test_engine_and_bench_runs_give_one_current():
    text = ngspice.run(deck(True), "fingers", ["drain.txt"], RunError)["drain.txt"]
    engine = float(text.split()[-1])
    bench = spice.collect(spice.simulate(deck(False), name="fingers"), expect=("drain",))["drain"]
    assert engine > 0
    assert engine == pytest.approx(bench, rel=1e-3)
