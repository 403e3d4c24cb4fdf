# ----------------------------------------------------------------------------
# netlist.py    flat HBT list of the macro's cells
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from typing import NamedTuple

from measure import MeasureError

ROOT    = Path(__file__).resolve().parents[1]
GROUNDS = {"0", "gnd"}
HBT     = "npn13g2"
PROBE   = ROOT / "benches" / "npn_vce.ctl"
SAVES   = ROOT / "benches" / "npn_nodes.inc"
HINTS   = ROOT / "benches" / "op_hints.inc"
HINTS_CONTROL = ROOT / "benches" / "op_hints.ctl"
MACRO_PORTS   = ["vdd", "0", "en", "sr", "trim0", "trim1", "trim2", "trim3",
                 "trim4", "trim5", "inp", "inn", "outp", "outn"]

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------


class Subckt(NamedTuple):
    ports: list
    instances: list     # (name, nodes, model)


class Hbt(NamedTuple):
    name: str
    collector: str
    emitter: str


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuits of a SPICE text, by lower-case name."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        fields = line.lower().split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {fields[1]} inside {current}")
            if len(fields) < 2:
                raise MeasureError(".subckt without a name")
            current = fields[1]
            ports = [f for f in fields[2:] if "=" not in f]
            subckts[current] = Subckt(ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif keyword.startswith("x") and current is not None:
            words = [f for f in fields[1:] if "=" not in f]
            if len(words) < 2:
                raise MeasureError(f"instance {keyword} has no model")
            subckts[current].instances.append((keyword, words[:-1], words[-1]))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subckts


def read_cells(folder=ROOT / "cells"):
    subckts = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for name, body in parse(path.read_text()).items():
            if name in subckts:
                raise MeasureError(f"{name} defined twice")
            subckts[name] = body
    return subckts


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def _enter(subckts, top, prefix, nets):
    """top's body, its port map and a function that names its nets as ngspice.

    prefix is the instance path of top (for example 'xdut') and nets are
    the nets that top's ports meet in the testbench.
    """
    top = top.lower()
    if top not in subckts:
        raise MeasureError(f"no subcircuit {top}")
    body = subckts[top]
    if len(nets) != len(body.ports):
        raise MeasureError(f"{top} has {len(body.ports)} ports, "
                           f"{len(nets)} nets given")
    local = dict(zip(body.ports, [n.lower() for n in nets]))

    def net(name):
        if name in GROUNDS:
            return "0"
        return local.get(name, f"{prefix}.{name}")

    return body, local, net


def flatten_hbts(subckts, top, prefix, nets):
    """Every npn13G2 below top, with the net names ngspice gives them."""
    body, _, net = _enter(subckts, top, prefix, nets)
    found = []
    for name, nodes, model in body.instances:
        path = f"{prefix}.{name}"
        if model == HBT:
            if len(nodes) != 4:
                raise MeasureError(f"{path} has {len(nodes)} nodes, 4 needed")
            found.append(Hbt(path, net(nodes[0]), net(nodes[2])))
        elif model in subckts:
            found += flatten_hbts(subckts, model, path,
                                  [net(n) for n in nodes])
    return found


def flatten_nets(subckts, top, prefix, nets):
    """Every net inside top, with the name ngspice gives it.

    Nets that top's ports meet in the testbench and ground are left out.
    """
    body, local, net = _enter(subckts, top, prefix, nets)
    found = set()
    for name, nodes, model in body.instances:
        inner = [net(n) for n in nodes]
        found |= {n for n in inner if n != "0" and n not in local.values()}
        if model in subckts:
            found |= flatten_nets(subckts, model, f"{prefix}.{name}", inner)
    return found


# ----------------------------------------------------------------------------
# Probe file
# ----------------------------------------------------------------------------

def _voltage(net):
    return None if net == "0" else f"v({net})"


def probe_text(hbts, record="vce.txt"):
    """ngspice commands that append each device's VCE range to record."""
    lines = ["* npn_vce.ctl    VCE range of every npn13G2 in the macro",
             "* Generated by benches/netlist.py from cells/. Do not edit, "
             "run 'python3 benches/netlist.py' instead.",
             ".control",
             f"echo \"\" > {record}"]
    for hbt in hbts:
        high, low = _voltage(hbt.collector), _voltage(hbt.emitter)
        if high is None and low is None:
            expression = "0"
        elif low is None:
            expression = high
        elif high is None:
            expression = f"-{low}"
        else:
            expression = f"{high} - {low}"
        lines += [f"let vce_now = {expression}",
                  "let vce_hi = vecmax(vce_now)",
                  "let vce_lo = vecmin(vce_now)",
                  f"echo \"{hbt.name} $&vce_hi $&vce_lo\" >> {record}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def save_text(hbts):
    """.save lines for every collector and emitter net of the devices."""
    nets = sorted({net for hbt in hbts for net in (hbt.collector, hbt.emitter)
                   if net != "0"})
    lines = ["* npn_nodes.inc    nets that the VCE probe reads",
             "* Generated by benches/netlist.py from cells/. Do not edit, "
             "run 'python3 benches/netlist.py' instead."]
    lines += [f".save v({net})" for net in nets]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Operating point hints
# ----------------------------------------------------------------------------

def hint_nets(subckts=None):
    """The macro's own nets and its signal ports, in a fixed order."""
    subckts = read_cells() if subckts is None else subckts
    inner = flatten_nets(subckts, "gyrologfilter", "xdut", MACRO_PORTS)
    ports = [n for n in MACRO_PORTS if n not in GROUNDS and n != "vdd"]
    return ports + sorted(inner)


def hints_text(nets):
    """A parameter and a .nodeset for every net, and a .save to read it."""
    lines = ["* op_hints.inc    operating point hints on every net of the macro",
             "* Generated by benches/netlist.py from cells/. Do not edit, "
             "run 'python3 benches/netlist.py' instead."]
    for k, net in enumerate(nets):
        lines += [f".param hint_{k}=0",
                  f".nodeset v({net})={{hint_{k}}}",
                  f".save v({net})"]
    return "\n".join(lines) + "\n"


def hints_control_text(nets):
    """ngspice commands that set every hint from the end of a transient.

    The file is read into a .control block by .include, because a file that
    ngspice sources stands as a circuit of its own and alterparam then finds
    none of the deck's parameters.
    """
    lines = ["* op_hints.ctl    hints from the last point of a transient",
             "* Generated by benches/netlist.py from cells/. Do not edit, "
             "run 'python3 benches/netlist.py' instead."]
    for k, net in enumerate(nets):
        lines += [f"let trace = v({net})",
                  "let last = trace[length(trace) - 1]",
                  f"alterparam hint_{k} = $&last"]
    return "\n".join(lines) + "\n"


def read_vce(path, expected=None):
    """Per-device (highest, lowest) VCE from a record that probe_text wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    ranges = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, 3 needed")
        try:
            high, low = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error
        if fields[0] in ranges:
            raise MeasureError(f"{path}:{number}: {fields[0]} twice")
        ranges[fields[0]] = (high, low)
    if not ranges:
        raise MeasureError(f"{path}: no devices")
    if expected is not None and len(ranges) != expected:
        raise MeasureError(f"{path}: {len(ranges)} devices, {expected} expected")
    return ranges


def macro_hbts(subckts=None):
    subckts = read_cells() if subckts is None else subckts
    return flatten_hbts(subckts, "gyrologfilter", "xdut", MACRO_PORTS)


if __name__ == "__main__":
    hbts = macro_hbts()
    PROBE.write_text(probe_text(hbts))
    SAVES.write_text(save_text(hbts))
    print(f"{PROBE.relative_to(ROOT)}: {len(hbts)} npn13G2 devices")
    nets = hint_nets()
    HINTS.write_text(hints_text(nets))
    HINTS_CONTROL.write_text(hints_control_text(nets))
    print(f"{HINTS.relative_to(ROOT)}: {len(nets)} nets")
    sys.exit(0)
