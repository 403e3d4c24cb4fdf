# ----------------------------------------------------------------------------
# test_idle.py    known answers for the idle-current bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import idle  # noqa: E402
import tone  # noqa: E402
from measure import MeasureError  # noqa: E402

TOP = """.subckt gyrologfilter vdd vss en inp inn outp outn
xfirst     vdd vss en a        cell_a
xsecond    vdd vss a outp      cell_b
cwire      a   vss 8f
.ends
"""


def test_split_supply_meters_every_block():
    text, meters = idle.split_supply(TOP)
    assert meters == ["vmeter_xfirst", "vmeter_xsecond"]
    lines = text.splitlines()
    assert "xfirst vdd_xfirst vss en a cell_a" in lines
    assert "vmeter_xsecond vdd vdd_xsecond dc 0" in lines
    assert lines.index("vmeter_xsecond vdd vdd_xsecond dc 0") < lines.index(".ends")
    assert "cwire      a   vss 8f" in lines


def test_split_supply_refuses_no_block():
    with pytest.raises(MeasureError):
        idle.split_supply(".subckt t vdd vss\nr1 vdd vss 1k\n.ends\n")


def test_averages_after_settling():
    time = np.linspace(0, 1.5e-6, 301)
    first = np.where(time < 1e-6, 5.0, 2.0)
    second = np.where(time < 1e-6, -1.0, 3.0)
    data = np.column_stack([time, first, time, second])
    assert idle.averages(data, 2, 1e-6) == pytest.approx([2.0, 3.0])
    with pytest.raises(MeasureError):
        idle.averages(data, 2, 1.49e-6)


# ----------------------------------------------------------------------------
# Tone deck under a command bench
# ----------------------------------------------------------------------------

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp -40
"""


DECK = """title line
.param vcm_in=1.5
.include $ROOT/benches/harness.inc
vdrive drive 0 dc 0
.end
"""


def test_deck_takes_the_common_mode_from_the_header():
    text = tone.deck(DECK, HEADER + ".param vcm_in=1.35\n", "* cells\n")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".param vcm_in=1.35" in lines
    assert ".param vcm_in=1.5" not in lines
    assert lines.index("* cells") < lines.index("vdrive drive 0 dc 0")
    assert f".include {tone.ROOT}/benches/harness.inc" in lines


def test_deck_refuses_a_header_without_common_mode():
    with pytest.raises(MeasureError):
        tone.deck(DECK, HEADER, "* cells\n")


def test_deck_refuses_a_deck_without_or_with_two_defaults():
    header = HEADER + ".param vcm_in=1.35\n"
    with pytest.raises(MeasureError):
        tone.deck(DECK.replace(".param vcm_in=1.5\n", ""), header, "")
    with pytest.raises(MeasureError):
        tone.deck(DECK.replace(".param vcm_in=1.5\n",
                               ".param vcm_in=1.5\n.param vcm_in=1.6\n"),
                  header, "")


def test_group_currents_sums_each_group():
    block = {name: 0.0 for group in idle.GROUPS.values() for name in group}
    block["xinteg1"], block["xinteg2"] = 0.3, 0.5
    groups = idle.group_currents(block)
    assert groups["integrators"] == pytest.approx(0.8)
    assert groups["reference"] == 0.0


def test_group_currents_refuses_a_missing_block():
    block = {name: 0.1 for group in idle.GROUPS.values() for name in group}
    del block["xinteg2"]
    with pytest.raises(MeasureError):
        idle.group_currents(block)


def test_group_currents_refuses_an_unknown_block():
    block = {name: 0.1 for group in idle.GROUPS.values() for name in group}
    block["xcore"] = 0.1
    with pytest.raises(MeasureError):
        idle.group_currents(block)
