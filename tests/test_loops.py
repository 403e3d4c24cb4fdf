# ----------------------------------------------------------------------------
# test_loops.py    known answers for the loop-gain bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loops  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """.subckt amp vdd vss in out
xq_a1 out in vss vss npn13G2 Nx=1
xq_a2 out in vss vss npn13G2 Nx=1
xq_b1 vdd out in vss npn13G2 Nx=1
.ends
"""

TOP = """.subckt gyrologfilter vdd vss en inp inn outp outn
xone vdd vss inp
+ outp amp
.ends
"""

LOOP = loops.Loop("test", "amp", "xone", r"xq_a\d+", 1, "in")


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def injections(h, z_out, z_load):
    """Both injections at a cut with a driver of gain -h and output z_out."""
    d = 1 + h + z_out / z_load
    return 1 / d, 1 / (z_load * d), z_out / d


@pytest.mark.parametrize("h, z_out, z_load", [(10, 100, 1e3), (10, 1e3, 100),
                                               (-0.3, 50, 5e3)])
def test_return_ratio_known_answer(h, z_out, z_load):
    expected = h * z_load / (z_load + z_out)
    assert loops.return_ratio(*injections(h, z_out, z_load)) == \
        pytest.approx(expected, rel=1e-12)


def two_pole(freq, dc, first, second):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_two_poles():
    freq = np.logspace(3, 11, 801)
    dc, first, second = 1000, 1e6, 1e9
    margin, crossing = loops.phase_margin(freq, two_pole(freq, dc, first, second))
    # crossing where |T| = 1, margin 180 minus both pole phases there
    f = np.logspace(8, 10, 200001)
    g = np.abs(two_pole(f, dc, first, second))
    f1 = f[np.argmin(np.abs(g - 1))]
    expected = 180 - np.degrees(np.arctan(f1 / first) + np.arctan(f1 / second))
    assert crossing == pytest.approx(f1, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    # a third pole costs margin
    worse, _ = loops.phase_margin(freq, two_pole(freq, dc, first, second)
                                  / (1 + 1j * freq / 2e9))
    assert worse < margin - 10


def test_phase_margin_refuses():
    freq = np.logspace(3, 11, 801)
    with pytest.raises(MeasureError):          # positive feedback
        loops.phase_margin(freq, -two_pole(freq, 100, 1e6, 1e9))
    with pytest.raises(MeasureError):          # never above 1
        loops.phase_margin(freq, two_pole(freq, 0.5, 1e6, 1e9))
    with pytest.raises(MeasureError):          # never falls through 1
        loops.phase_margin(freq, 100 + 0 * freq)
    with pytest.raises(MeasureError):
        loops.phase_margin(freq, np.full(freq.size, np.nan))


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def test_cut_copy_opens_only_the_listed_terminals():
    copy, count = loops.cut_copy(NETLIST, LOOP)
    lines = copy.splitlines()
    assert lines[0].split()[1] == "amp_loop"
    assert count == 2
    assert "xq_a1 out in_loop vss vss npn13G2 Nx=1" in lines
    assert "xq_b1 vdd out in vss npn13G2 Nx=1" in lines
    assert "vprobe in_loop in dc 0 ac {probe_v}" in lines
    assert "iprobe 0 in_loop dc 0 ac {probe_i}" in lines
    assert lines[-1] == ".ends"


def test_cut_copy_refuses():
    with pytest.raises(MeasureError):
        loops.cut_copy(NETLIST, LOOP._replace(cell="nothing"))
    with pytest.raises(MeasureError):
        loops.cut_copy(NETLIST, LOOP._replace(devices=r"xq_z\d+"))
    with pytest.raises(MeasureError):           # terminal on another net
        loops.cut_copy(NETLIST, LOOP._replace(terminal=0))


def test_retarget_follows_continuation():
    text = loops.retarget(TOP, "xone", "amp")
    assert "+ outp amp_loop" in text
    with pytest.raises(MeasureError):
        loops.retarget(TOP, "xtwo", "amp")


def test_deck_moves_the_fixture_instance_once():
    loop = LOOP._replace(fixture="xone vdd 0 a b amp\nr1 a 0 1k\n")
    text = loops.deck("header.spice", "", "", loop, 1, 0, "record.txt")
    assert "xone vdd 0 a b amp_loop" in text
    for fixture in ("r1 a 0 1k\n", "xone vdd 0 a b amp\nxtwo vdd 0 a b amp\n"):
        with pytest.raises(MeasureError):
            loops.deck("header.spice", "", "", LOOP._replace(fixture=fixture),
                       1, 0, "record.txt")
