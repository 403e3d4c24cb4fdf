# ----------------------------------------------------------------------------
# test_layout.py    placement rules of the gyro_core layout
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import gyro_core  # noqa: E402
import selft  # noqa: E402


def centroid(points):
    return (sum(p[0] for p in points) / len(points),
            sum(p[1] for p in points) / len(points))


# ----------------------------------------------------------------------------
# Transistor quads
# ----------------------------------------------------------------------------

def unit_places():
    """(group, half) -> [(x, row)] with the mirrored rows' half-column shift."""
    places = {}
    for index, row in enumerate(gyro_core.device_rows()):
        shift = 0.5 if index % 2 else 0.0
        for column, group, half in row:
            places.setdefault((group, half), []).append((column - shift, index))
    return places


def test_every_group_has_a_common_centroid():
    places = unit_places()
    for group in gyro_core.GROUPS:
        assert centroid(places[(group, 1)]) == centroid(places[(group, 2)]), group


def test_counts_match_the_groups():
    places = unit_places()
    for group, (count, _, _) in gyro_core.GROUPS.items():
        assert len(places[(group, 1)]) == count
        assert len(places[(group, 2)]) == count


def test_a_lost_quad_is_refused(monkeypatch):
    rows = [list(quads) for quads in gyro_core.DOUBLE_ROWS]
    rows[0][rows[0].index("cc1")] = "dm1"
    monkeypatch.setattr(gyro_core, "DOUBLE_ROWS", rows)
    with pytest.raises(SystemExit):
        gyro_core.device_rows()


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

def test_capacitor_nets_share_the_centre():
    for net in gyro_core.CAP_NETS.values():
        units = [(c, r) for c in range(6) for r in range(6)
                 if gyro_core.cap_net(c, r) == net]
        assert len(units) == 4
        assert centroid(units) == (2.5, 2.5), net


def test_ring_is_dummies():
    ring = [(c, r) for c in range(6) for r in range(6)
            if c in (0, 5) or r in (0, 5)]
    assert {gyro_core.cap_net(c, r) for c, r in ring} == {"vss"}


# ----------------------------------------------------------------------------
# Capacitor size from the schematic
# ----------------------------------------------------------------------------

def test_side_read_from_schematic(tmp_path, monkeypatch):
    schematic = tmp_path / "gyro_core.spice"
    schematic.write_text("xc_1p_1      c1p       vss       cap_cmim w=28.5u l=28.5u\n"
                         "xc_2p_1      c2p       vss       cap_cmim w=27.1u l=27.1u\n")
    monkeypatch.setattr(gyro_core, "SCHEMATIC", schematic)
    assert gyro_core.cap_side() == {"1": 28.5, "2": 27.1}


def test_missing_capacitor_fails(tmp_path, monkeypatch):
    schematic = tmp_path / "gyro_core.spice"
    schematic.write_text("xc_1p_1      c1p       vss       cap_cmim w=28.5u l=28.5u\n")
    monkeypatch.setattr(gyro_core, "SCHEMATIC", schematic)
    with pytest.raises(SystemExit):
        gyro_core.cap_side()


# ----------------------------------------------------------------------------
# Self-heating switch on the extracted netlist
# ----------------------------------------------------------------------------


EXTRACTED = """* gyro_core, extracted by Magic
.subckt gyro_core vss c1p c1n
X0 c1p vss cap_cmim l=27u w=27u
X36 c1n c1p vss vss npn13g2 nx=1
X37 c1p c1n vss vss npn13g2 nx=1
Cw0 c1n c1p 9.6e-14
.ends gyro_core
"""


def test_selft_goes_on_every_hbt_only():
    text, devices = selft.restore(EXTRACTED)
    assert devices == 2
    lines = text.splitlines()
    assert lines[1] == ".param hbt_selft=1"
    assert "X36 c1n c1p vss vss npn13g2 nx=1 selft={hbt_selft}" in lines
    assert "X0 c1p vss cap_cmim l=27u w=27u" in lines
    assert "Cw0 c1n c1p 9.6e-14" in lines


@pytest.mark.parametrize("text", [
    "",
    EXTRACTED.replace("npn13g2", "npn13g2v"),
    EXTRACTED.replace("nx=1\nX37", "nx=1 selft=0\nX37"),
    EXTRACTED.replace(".subckt gyro_core", ".subckt other"),
])
def test_garbled_extraction_fails(text):
    with pytest.raises(ValueError):
        selft.restore(text)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit):
        selft.main(tmp_path / "none.spice", tmp_path / "out.spice")
