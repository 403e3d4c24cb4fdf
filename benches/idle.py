# ----------------------------------------------------------------------------
# idle.py    supply current of the macro and of each block
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import loops
import measure
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Idle current targets at tt, 3.3 V, 27 C, in mA. The integrators' target
# covers both chains and the core.
BUDGET_MA = {
    "reference":   0.35,
    "vtoi":        0.40,
    "split":       0.30,
    "integrators": 1.50,
    "out":         0.25,
}
GROUPS = {
    "enable":      ["xenable"],
    "reference":   ["xreference"],
    "vtoi":        ["xvtoi"],
    "split":       ["xsplit"],
    "integrators": ["xinteg1", "xinteg2"],
    "out":         ["xout"],
    "trim":        ["xtrim"],
}

# Cascode replica feeds whose headroom is printed, as (name, gate, drain)
# nets of the top level, each a single hv PMOS with its source on vdd. The
# margin is VSD less (VSG - |VT|), with |VT| = 0.7 V taken for the hv PMOS,
# a plain estimate of the distance from triode.
FEEDS = [("vcn", "xdut.vbpq", "xdut.vcn"), ("vcn1", "xdut.vbpq", "xdut.vcn1")]
VT_PMOS = 0.7


def split_supply(top_text):
    """The top level with each block's vdd pin on its own metered net."""
    lines = top_text.splitlines()
    out = []
    meters = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 2 \
                and fields[1].lower() == "vdd":
            net = f"vdd_{fields[0].lower()}"
            fields[1] = net
            meters.append(f"vmeter_{fields[0].lower()} vdd {net} dc 0")
            line = " ".join(fields)
        out.append(line)
    if not meters:
        raise MeasureError("no block instance has vdd as its first pin")
    ends = max(k for k, line in enumerate(out)
               if line.strip().lower().startswith(".ends"))
    out[ends:ends] = meters
    return "\n".join(out) + "\n", [m.split()[0] for m in meters]


def deck(header, cells, top, meters, record):
    harness = (ROOT / "benches" / "harness.inc").read_text()
    currents = " ".join(f"i(v.xdut.{m})" for m in meters)
    nets = " ".join(f"v({net})" for _, gate, drain in FEEDS
                    for net in (gate, drain))
    return "\n".join([
        "gyrologfilter idle supply current",
        f".include {header}",
        ".param vcm_in=1.5",
        cells, top, harness,
        # supply and en ramp together from 0 V, so the reference starts as
        # it does at power-up and no operating point is trusted
        ".param supply_from=0",
        "venable en_drive 0 pwl(0 0 10n {vdd})",
        "vdrive drive 0 dc 0",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save i(vsupply) v(vdd) {currents} {nets}",
        "tran 0.5n 1500n 0 2n",
        "linearize",
        f"wrdata {record} i(vsupply) v(vdd) {currents} {nets}",
        ".endc",
        ".end", ""])


def group_currents(block):
    """Supply current of each group from the metered block currents."""
    grouped = {i for group in GROUPS.values() for i in group}
    unknown = set(block) - grouped
    if unknown:
        raise MeasureError(f"blocks with no group: {sorted(unknown)}")
    missing = grouped - set(block)
    if missing:
        raise MeasureError(f"grouped blocks with no supply pin: {sorted(missing)}")
    return {group: sum(block[i] for i in instances)
            for group, instances in GROUPS.items()}


def averages(data, count, start):
    time, values = post.pairs(data, count)
    kept = time >= start
    if kept.sum() < 10:
        raise MeasureError("too few points after settling")
    return [float(v[kept].mean()) for v in values]


def main():
    paths = loops.command_paths("idle.py")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        top, meters = split_supply(
            (ROOT / "cells" / "gyrologfilter.spice").read_text())
        loops.spiceinit(folder)
        loops.simulate(deck(header, netlist.read_text(), top, meters,
                            "idle.txt"), folder, "idle")
        count = 2 + len(meters) + 2 * len(FEEDS)
        values = averages(measure.read_wrdata(folder / "idle.txt"), count,
                          1000e-9)
    except MeasureError as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    total = -values[0] * 1e3
    supply = values[1]
    block = {m[len("vmeter_"):]: v * 1e3 for m, v in
             zip(meters, values[2:2 + len(meters)])}
    try:
        groups = group_currents(block)
    except MeasureError as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    print(f"idd_ma = {total:.5g}")
    for group, current in groups.items():
        print(f"idd_{group}_ma = {current:.4g}")
        if group in BUDGET_MA:
            print(f"{group}: {current:.3f} mA against {BUDGET_MA[group]:.2f} mA",
                  file=sys.stderr)
    feeds = values[2 + len(meters):]
    for k, (name, _, _) in enumerate(FEEDS):
        gate, drain = feeds[2 * k], feeds[2 * k + 1]
        margin = (supply - drain) - (supply - gate - VT_PMOS)
        print(f"feed_{name}_margin_v = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
