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
    assert "vprobe in_loop in dc 0 ac 1" in lines
    assert "iprobe 0 in_loop dc 0 ac 0" in lines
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


RECORDS = ["voltage.txt", "current.txt"]


def test_deck_moves_the_fixture_instance_once():
    loop = LOOP._replace(fixture="xone vdd 0 a b amp\nr1 a 0 1k\n")
    text = loops.deck("header.spice", "", "", loop, RECORDS)
    assert "xone vdd 0 a b amp_loop" in text
    for fixture in ("r1 a 0 1k\n", "xone vdd 0 a b amp\nxtwo vdd 0 a b amp\n"):
        with pytest.raises(MeasureError):
            loops.deck("header.spice", "", "", LOOP._replace(fixture=fixture),
                       RECORDS)


def test_deck_runs_voltage_then_current():
    loop = LOOP._replace(fixture="xone vdd 0 a b amp\n")
    lines = loops.deck("header.spice", "", "", loop, RECORDS).splitlines()
    writes = [k for k, line in enumerate(lines) if line.startswith("wrdata")]
    assert [lines[k].split()[1] for k in writes] == RECORDS
    # each record follows its own pair of probe settings, with no reset or
    # op, which would solve the operating point again
    for k, (voltage, current) in zip(writes, ((1, 0), (0, 1))):
        block = lines[k - 3:k]
        assert block[0] == f"alter @v.xone.vprobe[acmag]={voltage}"
        assert block[1] == f"alter @i.xone.iprobe[acmag]={current}"
        assert block[2].startswith("ac ")
    assert "reset" not in lines
    assert "op" not in lines


# ----------------------------------------------------------------------------
# Loops without a crossover
# ----------------------------------------------------------------------------

def test_loop_figure_crossing_and_peak():
    freq = np.logspace(3, 11, 801)
    kind, margin, crossing = loops.loop_figure(freq, two_pole(freq, 1000, 1e6,
                                                              1e9))
    assert kind == "pm"
    assert margin == pytest.approx(loops.phase_margin(
        freq, two_pole(freq, 1000, 1e6, 1e9))[0])
    # positive feedback below 1 everywhere, peaking at 1 MHz
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1e6
    resonant = -0.3 / (1 + s / (w0 * 2) + (s / w0) ** 2)
    kind, peak, where = loops.loop_figure(freq, resonant)
    assert kind == "peak"
    assert peak == pytest.approx(0.3 * 2 / np.sqrt(1 - 1 / 16), rel=0.02)
    assert where == pytest.approx(1e6, rel=0.1)
    assert loops.loop_figure(freq, 0.3 * resonant)[1] == \
        pytest.approx(0.3 * peak, rel=1e-9)


def test_loop_figure_refuses():
    freq = np.logspace(3, 11, 801)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1e6
    with pytest.raises(MeasureError):           # starts below 1, peaks above
        loops.loop_figure(freq, 0.5 / (1 + s / (w0 * 5) + (s / w0) ** 2))
    with pytest.raises(MeasureError):
        loops.loop_figure(freq, np.full(freq.size, np.nan))
    with pytest.raises(MeasureError):
        loops.loop_figure(freq[:10], two_pole(freq, 1000, 1e6, 1e9))


# ----------------------------------------------------------------------------
# Records of one run
# ----------------------------------------------------------------------------

def fake_simulate(rows_voltage, rows_current):
    def simulate(text, folder, name):
        for record, rows in zip(("voltage", "current"),
                                (rows_voltage, rows_current)):
            if rows is not None:
                np.savetxt(folder / f"{name}_{record}.txt", rows)
    return simulate


def test_measure_loop_refuses_stale_or_missing_record(tmp_path, monkeypatch):
    loop = LOOP._replace(fixture="xone vdd 0 a b amp\n")
    freq = np.logspace(3, 11, 161)
    rows = np.column_stack([freq, np.ones_like(freq), 0 * freq,
                            freq, 0 * freq, 0 * freq])
    monkeypatch.setattr(loops, "simulate", fake_simulate(rows, rows))
    with pytest.raises(MeasureError):
        loops.measure_loop(loop, "header.spice", NETLIST, "", tmp_path)
    monkeypatch.setattr(loops, "simulate", fake_simulate(rows, None))
    with pytest.raises(MeasureError):
        loops.measure_loop(loop, "header.spice", NETLIST, "", tmp_path)


def test_measure_loop_known_answer(tmp_path, monkeypatch):
    loop = LOOP._replace(fixture="xone vdd 0 a b amp\n")
    freq = np.logspace(3, 11, 801)
    h = two_pole(freq, 1000, 1e6, 1e9)
    v1, i1, v2 = injections(h, 100, 1e3)
    # the source current is recorded into its + node, the opposite of i1
    voltage = np.column_stack([freq, v1.real, v1.imag, freq, -i1.real, -i1.imag])
    current = np.column_stack([freq, v2.real, v2.imag, freq, 0 * freq, 0 * freq])
    monkeypatch.setattr(loops, "simulate", fake_simulate(voltage, current))
    (kind, margin, _), count = loops.measure_loop(loop, "header.spice",
                                                  NETLIST, "", tmp_path)
    expected, _ = loops.phase_margin(freq, h * 1e3 / 1.1e3)
    assert (kind, count) == ("pm", 2)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_deck_turns_self_heating_off():
    loop = LOOP._replace(fixture="xone vdd 0 a b amp\n")
    cells = ".param hbt_selft=1\n" + NETLIST
    text = loops.deck("header.spice", cells, "", loop, RECORDS)
    assert ".param hbt_selft=1" not in text
    assert "selft={hbt_selft}" in loops.units("xq", 2, "c b 0 0")
