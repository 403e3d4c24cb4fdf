# ----------------------------------------------------------------------------
# test_sensitivity.py    known answers for the unit-step bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sensitivity  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = """.subckt other vdd vss
xq_p1 a b vss vss npn13G2 Nx=1
.ends
.subckt gyro_out vdd vss x2p
xq_p1 o1 x2p vss vss npn13G2 Nx=1 selft={hbt_selft}
xq_p2 o1 x2p vss vss npn13G2 Nx=1 selft={hbt_selft}
xq_pb1 o2 x2p vss vss npn13G2 Nx=1
.ends
"""


def test_add_unit_copies_the_last_unit_of_the_group_only():
    text, units = sensitivity.add_unit(CELLS, "gyro_out", "xq_p")
    assert units == 2
    lines = text.splitlines()
    assert lines[lines.index("xq_p2 o1 x2p vss vss npn13G2 Nx=1 selft={hbt_selft}") + 1] \
        == "xq_p2x o1 x2p vss vss npn13G2 Nx=1 selft={hbt_selft}"
    # the other subcircuit and the other group are untouched
    assert text.count("xq_p1 a b vss vss") == 1
    assert "xq_pb1x" not in text
    assert len(lines) == len(CELLS.splitlines()) + 1


def test_add_unit_refuses_a_missing_group_or_cell():
    with pytest.raises(MeasureError):
        sensitivity.add_unit(CELLS, "gyro_out", "xq_q")
    with pytest.raises(MeasureError):
        sensitivity.add_unit(CELLS, "gyro_core", "xq_p")


def test_per_sigma_scales_by_the_split_of_two_groups():
    # 16 units: a step of 1/16 against a sigma of 0.1 sqrt(2/16) = 0.0354
    assert sensitivity.per_sigma_dbc(-40.0, 16) == pytest.approx(-44.95, abs=0.01)
    # 4 units: a step of 1/4 against 0.0707, a factor 3.54 less
    assert sensitivity.per_sigma_dbc(-40.0, 4) == pytest.approx(-50.97, abs=0.01)
