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

def bank(path, counts, skip=()):
    """A schematic with counts[group] units at each node, less those named."""
    lines = []
    for node in ("c1p", "c1n", "c2p", "c2n"):
        for group, count in counts.items():
            bottom = "vss" if group == "vss" else f"p{node[1:]}_{group}"
            for k in range(count):
                name = f"xc_{node[1:]}_{group}_{k + 1}"
                if name not in skip:
                    lines.append(f"{name:18} {node:9} {bottom:9} cap_cmim w=4.58u l=4.58u")
    path.write_text("\n".join(lines) + "\n")
    return gyro_core.cap_units(path)


def groups(grid):
    """(top, group) -> [(column, row)] of every placed unit."""
    places = {}
    for place, unit in grid.items():
        if unit:
            places.setdefault((unit.top, unit.group), []).append(place)
    return places


def pieces(sites, middle):
    """Pieces of sites joined along rows and columns, never across the channel."""
    left, count = set(sites), 0
    while left:
        count += 1
        stack = [left.pop()]
        while stack:
            c, r = stack.pop()
            for other in ((c - 1, r), (c + 1, r), (c, r - 1), (c, r + 1)):
                if other in left and (min(c, other[0]) != middle - 1 or c == other[0]):
                    left.discard(other)
                    stack.append(other)
    return count


def check_array(units, columns=gyro_core.COLUMNS):
    grid, states = gyro_core.cap_array(units, columns)
    width = max(c for c, _ in grid) + 1
    height = len(states)
    middle = width // 2

    # every unit once
    placed = sorted(unit.name for unit in grid.values() if unit)
    assert placed == sorted(unit.name for unit in units)

    # each state on its own rows, every half row of one node
    for state, (plus, minus) in gyro_core.STATES.items():
        own = [r for r in range(height) if states[r] == state]
        assert own == list(range(own[0], own[-1] + 1))
        for r in own:
            for half in (range(middle), range(middle, width)):
                tops = {grid[(c, r)].top for c in half if grid[(c, r)]}
                assert len(tops) <= 1, (r, tops)

    # - node the mirror of the + node, both centred on their state where
    # the count is even, each group a piece in each of its two quadrants
    places = groups(grid)
    for state, (plus, minus) in gyro_core.STATES.items():
        own = [r for r in range(height) if states[r] == state]
        centre = ((width - 1) / 2, (own[0] + own[-1]) / 2)
        for (top, group), sites in places.items():
            if top != plus:
                continue
            mirrored = sorted((width - 1 - c, r) for c, r in sites)
            assert mirrored == sorted(places[(minus, group)]), (plus, group)
            assert centroid(sites)[1] == centroid(places[(minus, group)])[1]
            if len(sites) % 2 == 0:
                assert centroid(sites) == centroid(places[(minus, group)]) == centre
                if group != "vss":
                    assert pieces(sites, middle) <= 2, (plus, group)

    # ring and spares on vss, each spare with only spares between it and the ring
    for (c, r), unit in grid.items():
        if c in (0, width - 1) or r in (0, height - 1):
            assert unit is None
        elif unit is None:
            outward = range(1, c) if c < width // 2 else range(c + 1, width - 1)
            assert all(grid[(k, r)] is None for k in outward)
    return grid, states


def test_snake_turns_at_every_column():
    assert gyro_core.snake(3, 2) == [(2, 1), (2, 0), (1, 0), (1, 1), (0, 1), (0, 0)]


def test_pieces_join_one_net_only():
    unit = gyro_core.Unit
    plate = {"a": unit("xa", "c1p", "p1p_a1", 4.58, "a1"),
             "b": unit("xb", "c1p", "p1p_b0", 4.58, "b0"),
             "v": unit("xv", "c1p", "vss", 4.58, "vss")}
    interior = {1: " aaab ", 2: " vaa  "}
    grid = {(c, r): plate.get(interior.get(r, "      ")[c])
            for c in range(6) for r in range(4)}
    found, links = gyro_core.plate_pieces(grid, middle=3)
    assert found[(1, 1)] == found[(2, 1)] == found[(2, 2)]
    assert found[(3, 1)] == found[(3, 2)] != found[(2, 1)]
    assert found[(4, 1)] not in (found[(3, 1)], found[(0, 0)])
    assert found[(1, 2)] == found[(4, 2)] == found[(0, 0)]
    assert sorted(links) == [((0, 2), (1, 2)), ((1, 1), (2, 1)), ((1, 2), (1, 3)),
                             ((2, 1), (2, 2)), ((3, 1), (3, 2))]


def test_every_unit_of_the_schematic_is_placed_once():
    units = gyro_core.cap_units()
    lines = gyro_core.SCHEMATIC.read_text().splitlines()
    assert len(units) == sum(1 for line in lines
                             if line.startswith("xc_") and "cap_cmim" in line)
    check_array(units)


def test_units_read_with_their_nets(tmp_path):
    units = bank(tmp_path / "bank.spice", {"vss": 1, "a0": 1, "bf": 1})
    found = {(u.name, u.top, u.bottom, u.side, u.group) for u in units}
    assert ("xc_1p_vss_1", "c1p", "vss", 4.58, "vss") in found
    assert ("xc_2n_bf_1", "c2n", "p2n_bf", 4.58, "bf") in found
    assert len(units) == 12


@pytest.mark.parametrize("counts", [
    {"vss": 18, "a0": 1, "a1": 2, "a5": 32, "bf": 54, "b0": 1, "b5": 32},
    {"vss": 12, "a0": 1, "a1": 2, "a5": 32, "bf": 55, "b0": 1, "b5": 32},
    {"vss": 17, "a0": 1, "a1": 2, "bf": 46, "b0": 1},
    {"vss": 3, "a0": 1, "bf": 5},
])
def test_counts_changed_in_the_schematic(tmp_path, counts):
    check_array(bank(tmp_path / "bank.spice", counts), columns=8)


def test_unequal_halves_fail(tmp_path):
    units = bank(tmp_path / "bank.spice", {"vss": 2, "a1": 2},
                 skip=["xc_1n_a1_2"])
    with pytest.raises(SystemExit):
        gyro_core.cap_array(units)


@pytest.mark.parametrize("line", [
    "xc_1p_a0_1 c1p p1n_a0 cap_cmim w=4.58u l=4.58u",
    "xc_1p_a0_1 c1p p1p_a0 cap_cmim w=4.58u l=4.6u",
    "xc_1p_a0_1 k_up p1p_a0 cap_cmim w=4.58u l=4.58u",
    "",
])
def test_garbled_schematic_fails(tmp_path, line):
    path = tmp_path / "bank.spice"
    path.write_text(line + "\n")
    with pytest.raises(SystemExit):
        gyro_core.cap_units(path)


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
