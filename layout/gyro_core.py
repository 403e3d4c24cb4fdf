# ----------------------------------------------------------------------------
# gyro_core.py    gdstk layout of the integrator core
# ----------------------------------------------------------------------------

# The + and - groups of every coefficient sit in common-centroid quads
# (A B B A over B A A B), and every capacitor unit of the schematic in one
# array inside a ring of dummies, each state common-centroid on its own
# rows. The centroid answers process gradients only. The kit draws the
# mismatch of every instance independently, so no placement changes a
# simulated mismatch sample.

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "gyro_core.spice"
OUTPUT    = ROOT / "build" / "gds" / "gyro_core.gds"
KIT_GDS   = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5         = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1                 = (125, 0), (126, 0)
TOPVIA2, TOPMETAL2                 = (133, 0), (134, 0)
MIM, VMIM                          = (36, 0), (129, 0)
PIN_TEXT                           = (50, 25)

# ----------------------------------------------------------------------------
# Unit groups
# ----------------------------------------------------------------------------

# name: units a half, (collector, base, emitter) of the + and - halves
GROUPS = {
    "cp1": (16, ("e_1p", "c1p",  "vss"), ("e_1n", "c1n",  "vss")),
    "fu1": (16, ("f_u1", "k_up", "c1p"), ("f_u1", "k_un", "c1n")),
    "fx1": (16, ("f_x1", "k_2n", "c1p"), ("f_x1", "k_2p", "c1n")),
    "cc1": (8,  ("c1p",  "c1n",  "vss"), ("c1n",  "c1p",  "vss")),
    "dm1": (24, ("c1p",  "vbn0", "vss"), ("c1n",  "vbn0", "vss")),
    "cp2": (16, ("e_2p", "c2p",  "vss"), ("e_2n", "c2n",  "vss")),
    "fx2": (16, ("f_x2", "k_1p", "c2p"), ("f_x2", "k_1n", "c2n")),
    "cc2": (16, ("c2p",  "c2n",  "vss"), ("c2n",  "c2p",  "vss")),
}

# Quads of each double row, left to right. Each state keeps its own rows.
# The groups on chain nodes sit next to the straps on the right, the copies
# (E nodes, the most sensitive) nearest, which keeps those tracks short.
DOUBLE_ROWS = [
    ["dm1", "dm1", "dm1", "cc1", "fu1", "fu1", "fx1", "fx1", "cp1", "cp1"],
    ["dm1", "dm1", "dm1", "cc1", "fu1", "fu1", "fx1", "fx1", "cp1", "cp1"],
    ["cc2", "cc2", "fx2", "fx2", "cp2", "cp2"],
    ["cc2", "cc2", "fx2", "fx2", "cp2", "cp2"],
]

# Tracks of quiet nets go between those of chain nodes.
QUIET = ["vss", "c1p", "c1n", "c2p", "c2n", "vbn0", "f_u1", "f_x1", "f_x2"]

QUAD_TOP    = "ABBA"
QUAD_BOTTOM = "BAAB"

# Capacitor nodes of each state, + first. The first state's rows sit above
# the second's.
STATES  = {"1": ("c1p", "c1n"), "2": ("c2p", "c2n")}
COLUMNS = 28            # units a row inside the ring, even

PORTS = ["vss", "c1p", "c1n", "c2p", "c2n", "k_up", "k_un", "k_1p", "k_1n",
         "k_2p", "k_2n", "e_1p", "e_1n", "e_2p", "e_2n", "vbn0",
         "f_u1", "f_x1", "f_x2"]

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# npn13G2 cell: E on Metal2 at the origin, B and C bars on Metal1
NPN_LEFT, NPN_RIGHT   = -3.35, 3.35
NPN_BOTTOM, NPN_TOP   = -3.33, 3.78
COLUMN_PITCH          = 6.7
COLLECTOR_Y, BASE_Y   = 1.14, -1.13
COLLECTOR_X, EMITTER_X, BASE_X = -0.6, 0.6, 0.0
EMITTER_PAD_TOP       = 0.7

VIA     = 0.19
STUB    = 0.29          # Metal2 stub, 0.05 each side of a via
TRACK   = 0.4           # Metal3 track width
TRACK_PITCH = 1.0
STRAP   = 1.0           # Metal4 strap width
STRAP_PITCH = 3.0

CAP_GAP    = 2.0        # between Metal5 bottom plates
CAP_RIM    = 0.6        # Metal5 beyond MIM
TOP_INSET  = 0.345      # TopMetal1 inside MIM
VMIM_SIZE, VMIM_PITCH, VMIM_MARGIN = 0.42, 1.26, 0.765
TM2_STRAP, TM2_SPACE = 2.4, 2.0
MEET_SPACE = 10.0       # between the two states' straps where they meet
TV2_SIZE, TV2_OFFSET = 0.9, 0.8   # TopVia2 off the unit centre, toward its strap
TAB       = 2.0         # TopMetal2 from a unit to its strap
PLATE_TRACK, PLATE_PITCH = 0.22, 0.8    # Metal4 bottom-plate tracks
PLATE_SPACE = 1.0       # between runs that share a track
PLATE_STUB = 0.3        # Metal5 from a plate to a track outside it
TRACK_CLEAR = 0.9       # from a plate's edge to the nearest track
LINK      = 1.0         # Metal5 between plates of one net
STUB_OFFSET = 1.2       # channel stubs off the row's centre
BUS, BUS_PITCH = 0.22, 1.2              # Metal3 bottom-plate buses
TV1_SIZE  = 0.42
VSS_BAR   = 2.0         # Metal5 from the ring to the vss strap

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def kit_cells(library):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    kit = gdstk.read_gds(str(Path(pdk) / KIT_GDS))
    found = {cell.name: cell for cell in kit.cells}
    wanted = {}
    for name in ("npn13G2", "ptap1"):
        top = found[name]
        wanted[name] = top
        for child in top.dependencies(True):
            wanted[child.name] = child
    for cell in wanted.values():
        library.add(cell)
    return found["npn13G2"], found["ptap1"]


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

def device_rows():
    """Rows from the top, each a list of (column, group, half).

    Rows are right-aligned on the widest one, next to the straps.
    """
    widest = 4 * max(len(quads) for quads in DOUBLE_ROWS)
    rows = []
    for quads in DOUBLE_ROWS:
        shift = widest - 4 * len(quads)
        for pattern in (QUAD_TOP, QUAD_BOTTOM):
            row = []
            for position, group in enumerate(quads):
                for offset, letter in enumerate(pattern):
                    half = 1 if letter == "A" else 2
                    row.append((shift + 4 * position + offset, group, half))
            rows.append(row)
    for group, (count, _, _) in GROUPS.items():
        placed = sum(1 for row in rows for _, g, _ in row if g == group)
        if placed != 2 * count:
            sys.exit(f"{group}: {placed} units placed, {2 * count} needed")
    return rows


def terminals(group, half):
    collector, base, emitter = GROUPS[group][half]
    return collector, base, emitter


def side_nets(row, index, upward):
    """Nets that leave a row on one side.

    Even rows have C and E up and B down. Odd rows are mirrored, so the two
    rows of a quad face each other across one channel of base nets, and
    they sit half a column to the left, so that facing stubs never meet.
    """
    collector_side = upward == (index % 2 == 0)
    nets = set()
    for _, group, half in row:
        collector, base, emitter = terminals(group, half)
        nets.update((collector, emitter) if collector_side else (base,))
    return nets


def partner(net):
    """The same net of the other half, or None."""
    if re.fullmatch(r"(c[12]|k_u|k_[12]|e_[12])[pn]", net):
        return net[:-1] + ("n" if net.endswith("p") else "p")
    return None


def track_order(nets):
    """Tracks of a channel, mirrored so that both halves see alike neighbours.

    The + halves' nets fill the left, the - halves' the right in mirror
    order, and nets of neither half sit in the middle. On each side the
    chain nodes alternate with quiet nets.
    """
    pairs = sorted(n for n in nets if partner(n) in nets and n.endswith("p"))
    singles = sorted(n for n in nets if partner(n) not in nets)
    quiet = [n for n in pairs if n in QUIET]
    busy = [n for n in pairs if n not in QUIET]
    left = []
    while quiet or busy:
        if busy:
            left.append(busy.pop(0))
        if quiet:
            left.append(quiet.pop(0))
    return left + singles + [partner(n) for n in reversed(left)]


def strap_order(nets):
    """Straps of the chain nodes, each pair around one quiet net."""
    pairs = sorted(n for n in nets if partner(n) in nets and n.endswith("p"))
    singles = sorted(n for n in nets if partner(n) not in nets)
    order = []
    for net in pairs:
        order += [net] + singles[:1] + [partner(net)]
        singles = singles[1:]
    return order + singles


def channel_nets(rows):
    """Nets of each channel from the top."""
    channels = []
    for index in range(len(rows) + 1):
        nets = set()
        if index < len(rows):
            nets |= side_nets(rows[index], index, upward=True)
        if index > 0:
            nets |= side_nets(rows[index - 1], index - 1, upward=False)
        channels.append(track_order(nets))
    return channels


def draw_transistors(top, npn, ptap, strap_x):
    rows = device_rows()
    channels = channel_nets(rows)

    # rows and channels from the bottom
    track_y = [dict() for _ in channels]
    row_y = [0.0] * len(rows)
    y = 0.0
    for index in range(len(channels) - 1, -1, -1):
        for k, net in enumerate(channels[index]):
            track_y[index][net] = y + TRACK_PITCH * (k + 1)
        y += TRACK_PITCH * (len(channels[index]) + 1)
        if index > 0:
            mirrored = (index - 1) % 2 == 1
            below, above = (NPN_TOP, -NPN_BOTTOM) if mirrored else (-NPN_BOTTOM, NPN_TOP)
            row_y[index - 1] = y + below
            y = row_y[index - 1] + above
    height = y

    # devices and their stubs, noting how far left each track must reach
    reach = [dict() for _ in channels]
    for index, row in enumerate(rows):
        y0 = row_y[index]
        sign = -1 if index % 2 else 1
        up, down = track_y[index], track_y[index + 1]
        c_side, b_side = (up, down) if sign > 0 else (down, up)
        c_reach, b_reach = (reach[index], reach[index + 1]) if sign > 0 \
            else (reach[index + 1], reach[index])
        for column, group, half in row:
            x0 = column * COLUMN_PITCH - (COLUMN_PITCH / 2 if sign < 0 else 0)
            top.add(gdstk.Reference(npn, (x0, y0), x_reflection=sign < 0))
            collector, base, emitter = terminals(group, half)

            x = x0 + COLLECTOR_X
            square(top, VIA1, x, y0 + sign * COLLECTOR_Y, VIA)
            stub(top, x, y0 + sign * (COLLECTOR_Y - VIA / 2 - 0.005),
                 c_side[collector])
            note(c_reach, collector, x)

            x = x0 + EMITTER_X
            stub(top, x, y0 + sign * EMITTER_PAD_TOP, c_side[emitter])
            note(c_reach, emitter, x)

            x = x0 + BASE_X
            square(top, VIA1, x, y0 + sign * BASE_Y, VIA)
            stub(top, x, y0 + sign * (BASE_Y + VIA / 2 + 0.005), b_side[base])
            note(b_reach, base, x)

        # substrate tap under the vss strap
        tap_x = strap_x["vss"]
        top.add(gdstk.Reference(ptap, (tap_x - 0.39, y0 - 0.39)))
        square(top, VIA1, tap_x, y0, VIA)
        square(top, METAL2, tap_x, y0, 0.4)
        square(top, VIA2, tap_x, y0, VIA)
        square(top, METAL3, tap_x, y0, 0.4)
        square(top, VIA3, tap_x, y0, VIA)

    # tracks from their leftmost stub into their straps
    spans = {"vss": [min(row_y), max(row_y)]}
    for index, tracks in enumerate(track_y):
        for net, y in tracks.items():
            x = strap_x[net]
            box(top, METAL3, reach[index][net] - 0.3, y - TRACK / 2,
                x + STRAP / 2, y + TRACK / 2)
            square(top, VIA3, x, y, VIA)
            low, high = spans.get(net, [y, y])
            spans[net] = [min(low, y), max(high, y)]

    return height, spans


def note(reach, net, x):
    reach[net] = min(reach.get(net, x), x - STUB / 2)


def stub(cell, x, y_from, y_track):
    """Metal2 from a terminal to its Metal3 track, with the Via2 there."""
    reach = VIA / 2 + 0.05
    y_end = y_track + reach if y_track > y_from else y_track - reach
    box(cell, METAL2, x - STUB / 2, y_from, x + STUB / 2, y_end)
    square(cell, VIA2, x, y_track, VIA)


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

Unit  = namedtuple("Unit", "name top bottom side group")
Array = namedtuple("Array", "grid states")

CAP_UNIT  = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u",
                       re.IGNORECASE | re.MULTILINE)
PLATE_NET = re.compile(r"p(\d[pn])_(\w+)")


def cap_units(schematic=None):
    """Every cap_cmim of the schematic, top plate first, with its group.

    The group is the bottom-plate net without its node (a3, bf), or vss for
    the units that have no switch.
    """
    path = Path(schematic or SCHEMATIC)
    nodes = {node for pair in STATES.values() for node in pair}
    units = []
    for name, top, bottom, width, length in CAP_UNIT.findall(path.read_text()):
        if top not in nodes:
            sys.exit(f"{path}: {name} has its top plate on {top}, no capacitor node")
        if width != length:
            sys.exit(f"{path}: {name} is not square")
        group = bottom
        if bottom != "vss":
            match = PLATE_NET.fullmatch(bottom)
            if match is None or "c" + match.group(1) != top:
                sys.exit(f"{path}: {name} has its bottom plate on {bottom}, "
                         f"no plate net of {top}")
            group = match.group(2)
        units.append(Unit(name, top, bottom, float(width), group))
    if not units:
        sys.exit(f"{path}: no cap_cmim units")
    return units


def snake(half, rows):
    """A quadrant's sites in filling order, from the channel outward.

    The column beside the channel starts at the centre line and each column
    runs back the other way, so any run of the order is one piece joined
    plate to plate.
    """
    order = []
    for k, column in enumerate(range(half - 1, -1, -1)):
        sites = range(rows - 1, -1, -1) if k % 2 == 0 else range(rows)
        order += [(column, row) for row in sites]
    return order


def state_sites(units, plus, minus, half):
    """One state's sites in its own rows, {(column, row): Unit or None}.

    Sites come in orbits of four, mirrored about both centre lines. The +
    node takes a site and its point reflection, the - node the other two,
    so the - node is the + node mirrored about the vertical centre line and
    each group of either node is centred. Each half row holds one node.
    The orbits fill one quadrant along its snake, smallest groups first
    next to the channel and the centre line, so each group is one short
    run of the snake. Groups with an odd count share orbits in pairs, and
    the last odd one takes the ring column next to its own run. Spare
    sites take the ring end of the outermost row.
    """
    groups = {}
    for unit in units:
        if unit.top in (plus, minus):
            groups.setdefault(unit.group, {plus: [], minus: []})[unit.top].append(unit)
    if not groups:
        sys.exit(f"no capacitor units on {plus} and {minus}")

    # smallest groups first, the unswitched units last, next to the ring
    orbits, odd = [], []
    for group in sorted(groups, key=lambda g: (g == "vss", len(groups[g][plus]), g)):
        count = len(groups[group][plus])
        if count != len(groups[group][minus]):
            sys.exit(f"group {group}: {count} units on {plus}, "
                     f"{len(groups[group][minus])} on {minus}")
        if count % 2:
            odd.append(group)
        orbits += [(group, group)] * (count // 2)
    shared = [(odd[k], odd[k + 1]) for k in range(0, len(odd) - 1, 2)]
    kinds = shared + orbits
    used = len(kinds) + len(odd) % 2
    rows = -(-used // half)
    spare = rows * half - used

    # spare orbits at the ring end of the outermost row
    spares = [(column, 0) for column in range(spare)]
    path = [place for place in snake(half, rows) if place not in spares]

    # the odd orbit leaves two spare sites in the mirrored rows, so it needs
    # the ring column, taken where its own group's run passes closest
    if len(odd) % 2:
        group = odd[-1]
        run = [k for k, kind in enumerate(kinds) if kind[0] == group] or [0]
        edge = [k for k, (column, row) in enumerate(path)
                if column == 0 and not (spare and row == 0)]
        if not edge:
            sys.exit(f"{plus}, {minus}: no ring column left for the odd group "
                     f"{group}, change COLUMNS")
        middle = (run[0] + run[-1]) / 2
        kinds.insert(min(edge, key=lambda k: (abs(k - middle), k)), (group, None))

    sites = {}
    rows_both = 2 * rows
    for place, (first, second) in zip(spares + path, [(None, None)] * spare + kinds):
        column, row = place
        mirror_column, mirror_row = 2 * half - 1 - column, rows_both - 1 - row
        corners = [(column, row), (mirror_column, mirror_row),
                   (mirror_column, row), (column, mirror_row)]
        owners = [(plus, first), (plus, second), (minus, first), (minus, second)]
        for corner, (node, group) in zip(corners, owners):
            sites[corner] = groups[group][node].pop(0) if group else None
    return sites, rows_both


def cap_array(units, columns=COLUMNS):
    """Every unit's site, ring included, and the state of each row.

    The grid maps (column, row) to a Unit, or to None for a dummy on vss.
    The ring's rows have no state. The states are stacked, the last one at
    the bottom, each centred on its own rows.
    """
    if columns % 2:
        sys.exit(f"COLUMNS = {columns}, must be even")
    states = [None]
    grid = {}
    for state, nodes in reversed(STATES.items()):
        sites, count = state_sites(units, *nodes, columns // 2)
        for (column, row), unit in sites.items():
            grid[(column + 1, row + len(states))] = unit
        states += [state] * count
    states.append(None)
    for column in range(columns + 2):
        for row in range(len(states)):
            grid.setdefault((column, row), None)
    return Array(grid, states)


def plate_pieces(grid, middle):
    """Sites joined plate to plate, {site: piece}, and the Metal5 links.

    Neighbouring sites on one bottom-plate net are joined along a row and
    across a row gap, never across the channel. Spares and the ring count
    as vss and are joined already.
    """
    def net(site):
        found = grid[site]
        return found.bottom if found else "vss"

    parent = {site: site for site in grid}

    def root(site):
        while parent[site] != site:
            parent[site] = parent[parent[site]]
            site = parent[site]
        return site

    links = []
    for (c, r) in grid:
        for other in ((c + 1, r), (c, r + 1)):
            if other not in grid or net(other) != net((c, r)):
                continue
            if other[0] == middle and c == middle - 1:
                continue
            parent[root(other)] = root((c, r))
            if grid[(c, r)] or grid[other]:
                links.append(((c, r), other))
    for site in grid:
        if grid[site] is None:
            parent[root(site)] = root((0, 0))
    return {site: root(site) for site in grid}, links


def draw_capacitors(top, x_start, y_mid, strap_x, spans, array):
    grid, states = array
    columns, rows = max(c for c, _ in grid) + 1, len(states)
    middle = columns // 2
    units = [unit for unit in grid.values() if unit]
    side = max(unit.side for unit in units)
    plate = side / 2 + CAP_RIM
    inset = side / 2 - TOP_INSET
    pitch_x = 2 * plate + CAP_GAP

    # columns, the bottom-plate buses in a channel down the middle. Each
    # state's buses stay within its own rows, so the states share places.
    plate_nets = {unit.bottom for unit in units} - {"vss"}
    places = sorted({net[2:] for net in plate_nets})
    channel = len(places) * BUS_PITCH
    x = [snap(x_start + plate + c * pitch_x + (channel if c >= middle else 0))
         for c in range(columns)]
    centre_x = (x[middle - 1] + x[middle]) / 2
    bus_x = {net: snap(centre_x + (places.index(net[2:]) - (len(places) - 1) / 2)
                       * BUS_PITCH) for net in plate_nets}

    # centre line of each row's state, and the gap on its side
    toward, centre_row = {}, {}
    for state in set(states) - {None}:
        own = [r for r in range(rows) if states[r] == state]
        for k, r in enumerate(own):
            toward[r] = r + 1 if k < len(own) // 2 else r
            centre_row[r] = (own[0] + own[-1]) / 2

    # one connection a piece: a stub across the channel from a site beside
    # it, else a Metal4 track in a row gap from the site nearest the channel,
    # or for vss nearest the ring, which it joins
    pieces, links = plate_pieces(grid, middle)
    members = {}
    for site, piece in pieces.items():
        if grid[site]:
            members.setdefault(piece, []).append(site)
    ring = pieces[(0, 0)]
    stubs, runs = [], {}
    for piece, sites in members.items():
        net = grid[sites[0]].bottom
        if piece == ring:
            continue
        left = sites[0][0] < middle
        if net == "vss":
            c, r = min(sites, key=lambda s: (min(s[0], columns - 1 - s[0]),
                                             abs(s[1] - centre_row[s[1]])))
            end = x[0] if left else x[-1]
            runs.setdefault(toward[r], []).append((net, x[c], end, r))
            continue
        beside = [s for s in sites if s[0] in (middle - 1, middle)]
        if beside:
            c, r = min(beside, key=lambda s: abs(s[1] - centre_row[s[1]]))
            stubs.append((net, c, r))
            continue
        nearest = min(abs(s[0] - (middle - 0.5)) for s in sites)
        choices = [(gap, s) for s in sites if abs(s[0] - (middle - 0.5)) == nearest
                   for gap in (s[1], s[1] + 1) if states[gap - 1] == states[gap]]
        gap, (c, r) = min(choices, key=lambda choice: (
            len(runs.get(choice[0], [])), abs(choice[0] - 0.5 - centre_row[choice[1][1]]),
            choice[1][1]))
        runs.setdefault(gap, []).append((net, x[c], bus_x[net], r))

    # runs of a gap packed onto as few tracks as they allow. Where both
    # rows tie into one gap, the lower row's tracks sit below the upper
    # row's, because their stubs would cross.
    slots = {}
    for gap, found in runs.items():
        placed, base = [], 0
        for r in sorted({run[3] for run in found}):
            ends = []
            for net, start, end, _ in sorted((run for run in found if run[3] == r),
                                             key=lambda run: min(run[1:3])):
                low, high = min(start, end) - 0.3, max(start, end) + 0.3
                free = [k for k, last in enumerate(ends) if last + PLATE_SPACE <= low]
                k = free[0] if free else len(ends)
                ends[k:k + 1] = [high]
                placed.append((base + k, net, start, end, r, low, high))
            base += len(ends)
        slots[gap] = (base, placed)

    # rows from the bottom, each gap wide enough for its tracks and the
    # same as its mirror in each state beside it, two straps where the
    # states meet
    def width(gap):
        count = slots.get(gap, (0, []))[0]
        return max(pitch_x, 2 * plate + 2 * TRACK_CLEAR + PLATE_TRACK
                   + max(count - 1, 0) * PLATE_PITCH)

    def mirrors(gap):
        found = [gap]
        for state in {states[gap - 1], states[gap]} - {None}:
            own = [r for r in range(rows) if states[r] == state]
            found.append(own[0] + own[-1] + 1 - gap)
        return found

    gaps = [width(r) if r else 0.0 for r in range(rows)]
    for _ in range(2):
        gaps = [max(gaps[m] for m in mirrors(r)) if r else 0.0 for r in range(rows)]
    y = [0.0]
    for r in range(1, rows):
        meet = states[r - 1] and states[r] and states[r - 1] != states[r]
        y.append(y[-1] + gaps[r] + (TM2_STRAP + MEET_SPACE if meet else 0.0))
    y = [snap(value - y[-1] / 2 + y_mid) for value in y]

    # TopMetal2 straps. Each half row holds one node, so a state's lower
    # half has the + node left and the - node right, and its upper half the
    # reverse. Every other gap of a half carries a strap on each side, the
    # left part run to the Metal4 straps and the right part to a spine
    # beyond the ring. The spine of the lower half turns along the state's
    # bottom gap and that of the upper half along its top gap, so each
    # quadrant's straps carry one node and only the half rows' ends face
    # the other node.
    spine = x[-1] + plate + TM2_SPACE + TM2_STRAP / 2

    def strap_y(gap, state):
        return y[gap] - gaps[gap] / 2 if states[gap] == state else y[gap - 1] + gaps[gap] / 2

    straps, beside, spines = [], {}, []
    for state, (plus, minus) in STATES.items():
        own = [r for r in range(rows) if states[r] == state]
        lower, upper = own[:len(own) // 2], own[len(own) // 2:]
        if len(lower) < 2:
            sys.exit(f"state {state}: {len(own)} rows, at least 4 needed")
        for half, left, right, turn in ((lower, plus, minus, own[0]),
                                        (upper, minus, plus, own[-1] + 1)):
            turn_y = strap_y(turn, state)
            full = [right, turn_y, strap_x[right], spine]
            straps.append(full)
            ends = [turn_y]
            for k, r in enumerate(half):
                pair = min(2 * (k // 2), len(half) - 2)
                gap = half[pair] + 1
                if (gap, "left") not in beside:
                    level = strap_y(gap, state)
                    beside[(gap, "left")] = [left, level, strap_x[left], strap_x[left]]
                    beside[(gap, "right")] = [right, level, spine, spine]
                    straps += [beside[(gap, "left")], beside[(gap, "right")]]
                    ends.append(level)
                for edge in ("left", "right"):
                    beside[(r, edge)] = beside[(gap, edge)]
            spines.append((min(ends), max(ends)))

    # units, each top plate to its strap
    for (c, r), found in grid.items():
        unit(top, x[c], y[r], found.side if found else side)
        if found is None:
            if 0 < c < columns - 1 and 0 < r < rows - 1:
                join_ring(top, x[c], x[0] if c < middle else x[-1], y[r],
                          plate, inset)
            continue

        strap = beside[(r, "left" if c < middle else "right")]
        if strap[0] != found.top:
            sys.exit(f"{found.name}: no {found.top} strap beside row {r}")
        strap[2], strap[3] = min(strap[2], x[c]), max(strap[3], x[c])
        offset = min(TV2_OFFSET, found.side / 2 - TOP_INSET - TV2_SIZE / 2 - 0.5)
        sign = 1 if strap[1] > y[r] else -1
        via = y[r] + sign * offset
        square(top, TOPVIA2, x[c], via, TV2_SIZE)
        box(top, TOPMETAL2, x[c] - TAB / 2, via - sign * (TV2_SIZE / 2 + 0.5),
            x[c] + TAB / 2, strap[1])

    # bottom plates of one net joined across the gaps between them
    for (c, r), (c2, r2) in links:
        box(top, METAL5, x[c] - LINK / 2, y[r] - LINK / 2, x[c2] + LINK / 2,
            y[r2] + LINK / 2)

    # ring: its plates joined into bands, both tied to vss by TopVia1
    for cx in (x[0], x[-1]):
        box(top, METAL5, cx - plate, y[0] - plate, cx + plate, y[-1] + plate)
        box(top, TOPMETAL1, cx - inset, y[0] - inset, cx + inset, y[-1] + inset)
        for r in range(rows - 1):
            square(top, TOPVIA1, cx, (y[r] + y[r + 1]) / 2, TV1_SIZE)
    for cy in (y[0], y[-1]):
        box(top, METAL5, x[0] - plate, cy - plate, x[-1] + plate, cy + plate)
        box(top, TOPMETAL1, x[0] - inset, cy - inset, x[-1] + inset, cy + inset)
        for c in range(columns - 1):
            square(top, TOPVIA1, (x[c] + x[c + 1]) / 2, cy, TV1_SIZE)

    # ring to the vss strap at every row
    vss = strap_x["vss"]
    for cy in y:
        box(top, METAL5, vss - STRAP / 2, cy - VSS_BAR / 2, x[0] - plate,
            cy + VSS_BAR / 2)
        for k in (-1, 0, 1):
            square(top, VIA4, vss, cy + 0.5 * k, VIA)
    low, high = spans["vss"]
    spans["vss"] = [min(low, y[0] - VSS_BAR / 2), max(high, y[-1] + VSS_BAR / 2)]

    # node straps over their units, down to the Metal4 straps on the left
    for net, level, low, high in straps:
        box(top, TOPMETAL2, low - TAB / 2, level - TM2_STRAP / 2, high + TAB / 2,
            level + TM2_STRAP / 2)
        if low == strap_x[net]:
            drop(top, strap_x[net], level)
            first, last = spans.get(net, [level, level])
            spans[net] = [min(first, level), max(last, level)]
    for low, high in spines:
        box(top, TOPMETAL2, spine - TM2_STRAP / 2, low - TM2_STRAP / 2,
            spine + TM2_STRAP / 2, high + TM2_STRAP / 2)

    # channel stubs under the plate's inner edge, the left ones above the
    # row's centre and the right ones below it, so they never cross
    bus_span = {}
    for net, c, r in stubs:
        sign = 1 if c < middle else -1
        via_x = x[c] + sign * (grid[(c, r)].side / 2 + CAP_RIM - 0.4)
        track = y[r] + sign * STUB_OFFSET
        box(top, METAL4, via_x - sign * 0.3, track - PLATE_TRACK / 2,
            bus_x[net] + sign * 0.3, track + PLATE_TRACK / 2)
        square(top, VIA4, via_x, track, VIA)
        square(top, VIA3, bus_x[net], track, VIA)
        first, last = bus_span.get(net, [track, track])
        bus_span[net] = [min(first, track), max(last, track)]

    # gap tracks, each with a Metal5 stub up from its plate, and a Via3
    # onto its bus or a Via4 into the ring
    for gap, (count, placed) in slots.items():
        centre = (y[gap - 1] + y[gap]) / 2
        for k, net, start, end, r, low, high in placed:
            track = snap(centre + (k - (count - 1) / 2) * PLATE_PITCH)
            box(top, METAL4, low, track - PLATE_TRACK / 2, high,
                track + PLATE_TRACK / 2)
            box(top, METAL5, start - PLATE_STUB / 2, y[r], start + PLATE_STUB / 2,
                track + (0.2 if track > y[r] else -0.2))
            square(top, VIA4, start, track, VIA)
            square(top, VIA4 if net == "vss" else VIA3, end, track, VIA)
            if net != "vss":
                first, last = bus_span.get(net, [track, track])
                bus_span[net] = [min(first, track), max(last, track)]

    for net, (low, high) in bus_span.items():
        box(top, METAL3, bus_x[net] - BUS / 2, low - 0.5, bus_x[net] + BUS / 2,
            high + 0.5)
        top.add(gdstk.Label(net, (bus_x[net], low), layer=PIN_TEXT[0],
                            texttype=PIN_TEXT[1]))


def join_ring(cell, cx, ring_x, cy, plate, inset):
    """Both plates of a spare unit merged into the ring, over any spares
    between."""
    box(cell, METAL5, cx, cy - plate, ring_x, cy + plate)
    box(cell, TOPMETAL1, cx, cy - inset, ring_x, cy + inset)


def unit(cell, cx, cy, side):
    """One MIM unit centred on (cx, cy), plates as the kit's cmim draws them."""
    half = side / 2
    box(cell, MIM, cx - half, cy - half, cx + half, cy + half)
    box(cell, METAL5, cx - half - CAP_RIM, cy - half - CAP_RIM,
        cx + half + CAP_RIM, cy + half + CAP_RIM)
    box(cell, TOPMETAL1, cx - half + TOP_INSET, cy - half + TOP_INSET,
        cx + half - TOP_INSET, cy + half - TOP_INSET)
    count = int((side - 2 * VMIM_MARGIN - VMIM_SIZE) // VMIM_PITCH) + 1
    span = (count - 1) * VMIM_PITCH
    for i in range(count):
        for j in range(count):
            square(cell, VMIM, cx - span / 2 + i * VMIM_PITCH,
                   cy - span / 2 + j * VMIM_PITCH, VMIM_SIZE)


def drop(cell, x, y):
    """TopMetal2 down to a Metal4 strap."""
    square(cell, TOPVIA2, x, y, TV2_SIZE)
    square(cell, TOPMETAL1, x, y, 2.0)
    square(cell, TOPVIA1, x, y, TV1_SIZE)
    square(cell, METAL5, x, y, 1.0)
    square(cell, VIA4, x, y, VIA)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def build(output=OUTPUT):
    library = gdstk.Library("gyro_core", unit=1e-6, precision=1e-9)
    npn, ptap = kit_cells(library)
    top = library.new_cell("gyro_core")
    array = cap_array(cap_units())

    # straps right of the transistor rows, vss nearest the capacitors
    rows = device_rows()
    columns = max(len(row) for row in rows)
    zone = (columns - 1) * COLUMN_PITCH + NPN_RIGHT + 3.0
    capacitors = ["c1p", "c1n", "c2p", "c2n", "vss"]
    order = strap_order([net for net in PORTS if net not in capacitors])
    order += capacitors
    strap_x = {net: zone + STRAP_PITCH * k for k, net in enumerate(order)}

    height, spans = draw_transistors(top, npn, ptap, strap_x)
    draw_capacitors(top, strap_x["vss"] + 6.0, height / 2, strap_x, spans, array)

    # straps over the span of their own tracks, each labelled at its top
    for net, x in strap_x.items():
        low, high = spans[net]
        box(top, METAL4, x - STRAP / 2, low - 1.0, x + STRAP / 2, high + 1.0)
        top.add(gdstk.Label(net, (x, high + 0.5),
                            layer=PIN_TEXT[0], texttype=PIN_TEXT[1]))

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    return top


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
