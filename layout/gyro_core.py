# ----------------------------------------------------------------------------
# gyro_core.py    gdstk layout of the integrator core
# ----------------------------------------------------------------------------

# The + and - groups of every coefficient sit in common-centroid quads
# (A B B A over B A A B) and the capacitors in a 4 x 4 common-centroid array.
# The centroid answers process gradients only. The kit draws the mismatch
# of every instance independently, so no placement changes a simulated
# mismatch sample.

import os
import re
import sys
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

# Capacitor array, rows from the bottom. The ring around it holds dummies.
CAP_NETS = {"A": "c1p", "B": "c1n", "C": "c2p", "D": "c2n"}
CAP_ROWS = ["ABCD", "CDAB", "BADC", "DCBA"]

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
TM2_STRAP, TM2_PITCH = 2.4, 4.8
TV2_SIZE, TV2_PITCH  = 0.9, 2.5
LINK      = 4.0         # Metal5 link between bottom plates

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


def cap_side():
    """Unit side of C1 and C2 in um, as the schematic gives them."""
    text = SCHEMATIC.read_text()
    sides = {}
    for state in ("1", "2"):
        match = re.search(rf"^xc_{state}p_1\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u",
                          text, re.MULTILINE)
        if match is None:
            sys.exit(f"{SCHEMATIC}: no capacitor unit xc_{state}p_1")
        sides[state] = float(match.group(1))
    return sides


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

def cap_net(column, row):
    if 1 <= column <= 4 and 1 <= row <= 4:
        return CAP_NETS[CAP_ROWS[row - 1][column - 1]]
    return "vss"


def draw_capacitors(top, x_start, y_mid, strap_x, sides, spans):
    side = max(sides.values())
    pitch = side + 2 * CAP_RIM + CAP_GAP
    size = 6 * pitch - CAP_GAP
    x_grid, y_grid = x_start, y_mid - size / 2

    for row in range(6):
        row_bottom = y_grid + row * pitch
        row_mid = row_bottom + pitch / 2 - CAP_GAP / 2
        for column in range(6):
            net = cap_net(column, row)
            # C1 units carry C1's side, C2 units and dummies C2's, each centred
            s = sides["1"] if net in ("c1p", "c1n") else sides["2"]
            cx = x_grid + column * pitch + (pitch - CAP_GAP) / 2
            unit(top, cx, row_mid, s)
            if column < 5:
                box(top, METAL5, cx, row_mid - LINK / 2, cx + pitch,
                    row_mid + LINK / 2)

        # bottom plates of the row into the vss strap
        first = x_grid + (pitch - CAP_GAP) / 2
        box(top, METAL5, strap_x["vss"] - STRAP / 2, row_mid - LINK / 2,
            first, row_mid + LINK / 2)
        for k in (-3, -2, -1, 1, 2, 3):
            square(top, VIA4, strap_x["vss"], row_mid + 0.5 * k, VIA)
        low, high = spans["vss"]
        spans["vss"] = [min(low, row_mid - LINK / 2), max(high, row_mid + LINK / 2)]

        # TopMetal2 straps over the row, one for each net in it
        nets = ["vss"] if row in (0, 5) else ["c1p", "c2p", "vss", "c2n", "c1n"]
        first_y = row_mid - (len(nets) - 1) * TM2_PITCH / 2
        for k, net in enumerate(nets):
            y = first_y + k * TM2_PITCH
            right = x_grid + 5 * pitch + (pitch - CAP_GAP) / 2 + side / 2
            box(top, TOPMETAL2, strap_x[net] - TM2_STRAP / 2, y - TM2_STRAP / 2,
                right, y + TM2_STRAP / 2)
            drop(top, strap_x[net], y)
            low, high = spans.get(net, [y, y])
            spans[net] = [min(low, y), max(high, y)]
            for column in range(6):
                if cap_net(column, row) != net:
                    continue
                cx = x_grid + column * pitch + (pitch - CAP_GAP) / 2
                s = sides["1"] if net in ("c1p", "c1n") else sides["2"]
                plate = s - 2 * TOP_INSET - 2 * 0.5 - TV2_SIZE
                count = int(plate // TV2_PITCH) + 1
                for v in range(count):
                    x = cx - (count - 1) * TV2_PITCH / 2 + v * TV2_PITCH
                    square(top, TOPVIA2, x, y, TV2_SIZE)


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
    square(cell, TOPVIA1, x, y, 0.42)
    square(cell, METAL5, x, y, 1.0)
    square(cell, VIA4, x, y, VIA)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def build(output=OUTPUT):
    library = gdstk.Library("gyro_core", unit=1e-6, precision=1e-9)
    npn, ptap = kit_cells(library)
    top = library.new_cell("gyro_core")
    sides = cap_side()

    # straps right of the transistor rows, vss nearest the capacitors
    rows = device_rows()
    columns = max(len(row) for row in rows)
    zone = (columns - 1) * COLUMN_PITCH + NPN_RIGHT + 3.0
    capacitors = ["c1p", "c1n", "c2p", "c2n", "vss"]
    order = strap_order([net for net in PORTS if net not in capacitors])
    order += capacitors
    strap_x = {net: zone + STRAP_PITCH * k for k, net in enumerate(order)}

    height, spans = draw_transistors(top, npn, ptap, strap_x)
    draw_capacitors(top, strap_x["vss"] + 6.0, height / 2, strap_x, sides,
                    spans)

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
