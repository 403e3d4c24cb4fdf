# ----------------------------------------------------------------------------
# loops.py    loop gain of every feedback loop by double injection
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------


class Loop(NamedTuple):
    name: str
    cell: str           # subcircuit that holds the loop
    instance: str       # its instance in the top level, or in the fixture
    devices: str        # regular expression of the devices cut from the net
    terminal: int       # terminal of those devices that is cut
    net: str            # net they are cut from
    fixture: str = ""   # testbench lines for a loop taken out of the macro


def units(prefix, count, nodes):
    return "\n".join(f"{prefix}{k} {nodes} npn13G2 Nx=1 selft={{hbt_selft}}"
                      for k in range(1, count + 1))


def chain_fixture(state_current):
    """A chain on its own, its E node sunk by a 16-unit copy at state_current.

    Its K node drives a 16-unit follower onto a node held one VBE up, with
    the collector held near 1.5 V as a cascode would. In the macro the same
    cut also closes the filter's own loop through the other integrator,
    which hides the local loop's margin.
    """
    return "\n".join([
        "xenable vdd 0 vdd pd pd_b gyro_enable",
        "xreference vdd 0 pd pd_b vbp0 vbpq vbn0 vbnq vcn vcn1 gyro_ptat",
        "xchain vdd 0 pd pd_b kp kn ep en vbp0 vcn vcn1 0 0 vdd vdd vdd gyro_integ",
        f"ibias vdd state {state_current}",
        units("xq_state", 16, "state state 0 0"),
        units("xq_copyp", 16, "ep state 0 0"),
        units("xq_copyn", 16, "en state 0 0"),
        "ehold held 0 state 0 1",
        "vcollector collector 0 1.5",
        units("xq_followp", 16, "collector kp held 0"),
        units("xq_follown", 16, "collector kn held 0"),
        ""])


# One of each kind stands for its copies. The cut opens the listed
# terminals from the net, so those terminals are the loop's load side.
# The chain is also run at 10 uA, the smallest state current of a
# full-scale tone, where its follower's emitter pole is lowest.
LOOPS = [
    Loop("chain", "gyro_integ", "xchain", r"xq_kp\d+", 1, "k_p",
         chain_fixture("40u")),
    Loop("chain_low", "gyro_integ", "xchain", r"xq_kp\d+", 1, "k_p",
         chain_fixture("10u")),
    Loop("split", "gyro_split", "xsplit", r"xq_ku\d+", 1, "kup"),
    # reference, in the macro so that every gate and base line is loaded
    Loop("ptat", "gyro_ptat", "xreference", r"xmp_cm\d+", 1, "vbp0"),
    Loop("vbe", "gyro_ptat", "xreference", r"xq_vf", 1, "vbe_c"),
    Loop("helper0", "gyro_ptat", "xreference", r"xq_nf", 1, "n0_c"),
    Loop("helperq", "gyro_ptat", "xreference", r"xq_qf", 1, "nq_c"),
    Loop("kick", "gyro_ptat", "xreference", r"xmn_su", 1, "su_g"),
]

SWEEP = "dec 10 1k 200g"

# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------


def subckt_span(lines, name):
    """Indices of the .subckt line and its .ends line."""
    start = None
    for k, line in enumerate(lines):
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            start = k
        elif fields[0] == ".ends" and start is not None:
            return start, k
    raise MeasureError(f"no subcircuit {name}")


def cut_copy(text, loop, suffix="_loop"):
    """A copy of loop.cell, named with suffix, with probe sources at the cut.

    The probe sources are vprobe (AC voltage, + on the load side) and
    iprobe (AC current into the load side), set up for the voltage injection.
    """
    lines = text.splitlines()
    start, end = subckt_span(lines, loop.cell)
    body = lines[start:end + 1]
    pattern = re.compile(loop.devices + r"$", re.IGNORECASE)
    load = f"{loop.net}{suffix}"
    cut = 0
    copy = []
    for k, line in enumerate(body):
        fields = line.split()
        if k == 0:
            fields[1] = loop.cell + suffix
        elif fields and pattern.match(fields[0]):
            if fields[1 + loop.terminal].lower() != loop.net:
                raise MeasureError(f"{fields[0]} terminal {loop.terminal} is "
                                   f"on {fields[1 + loop.terminal]}, not "
                                   f"{loop.net}")
            fields[1 + loop.terminal] = load
            cut += 1
        copy.append(" ".join(fields))
    if cut == 0:
        raise MeasureError(f"no device of {loop.cell} matches {loop.devices}")
    copy[-1:-1] = [f"vprobe {load} {loop.net} dc 0 ac 1",
                   f"iprobe 0 {load} dc 0 ac 0"]
    return "\n".join(copy) + "\n", cut


def retarget(top_text, instance, cell, suffix="_loop"):
    """The top level with one instance moved to the cut copy of its cell."""
    lines = top_text.splitlines()
    found = False
    for k, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance:
            # the model name may sit on a continuation line
            j = k
            while True:
                words = lines[j].split()
                if words and words[-1].lower() == cell:
                    words[-1] = cell + suffix
                    lines[j] = " ".join(words)
                    found = True
                    break
                j += 1
                if j >= len(lines) or not lines[j].lstrip().startswith("+"):
                    break
    if not found:
        raise MeasureError(f"no instance {instance} of {cell} in the top level")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def return_ratio(v_voltage, i_voltage, v_current):
    """Loop gain from the two injections at one cut.

    v_voltage and i_voltage are the load-side voltage and the current from
    the driver side into the load side with a unit voltage in series;
    v_current is the load-side voltage with a unit current injected there.
    A unilateral driver is assumed: T = V1 / (V1^2 + I1 V2) - 1.
    """
    return v_voltage / (v_voltage ** 2 + i_voltage * v_current) - 1


def loop_figure(freq, gain):
    """Phase margin of a loop that crosses 1, or the peak |T| of one that never does.

    Returns ("pm", margin_deg, crossing_hz) or ("peak", largest |T|, its
    frequency). A loop whose |T| stays below 1 is stable whatever its phase,
    and one that starts below 1 and rises through it is refused.
    """
    freq = measure._frequency_axis(freq)
    gain = measure._matched(freq, gain, "gain", complex_ok=True)
    magnitude = np.abs(gain)
    if magnitude[0] > 1:
        margin, crossing = phase_margin(freq, gain)
        return "pm", margin, crossing
    k = int(np.argmax(magnitude))
    if magnitude[k] >= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest "
                           f"frequency rises to {magnitude[k]:.3g} at "
                           f"{freq[k]:.3g} Hz")
    return "peak", float(magnitude[k]), float(freq[k])


def phase_margin(freq, gain):
    """Phase margin in degrees at the first fall of |T| through 1.

    Returns (margin, crossing_hz). The phase is unwrapped from the lowest
    frequency, where T of a negative-feedback loop is near 0 degrees.
    """
    freq = measure._frequency_axis(freq)
    gain = measure._matched(freq, gain, "gain", complex_ok=True)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest "
                           f"frequency, no crossing to judge")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase {phase[0]:.1f} deg at the lowest frequency, "
                           f"the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain stays above 1 in the sweep")
    k = below[0]
    log_m = np.log(magnitude[k - 1:k + 1])
    share = -log_m[0] / (log_m[1] - log_m[0])
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    log_f = np.log(freq[k - 1:k + 1])
    crossing = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    return float(180 + crossing_phase), crossing


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

INJECTIONS = (("voltage", 1, 0), ("current", 0, 1))


def deck(header, cells, top, loop, records):
    if loop.fixture:
        fixture, moved = re.subn(rf"\b{loop.cell}$", f"{loop.cell}_loop",
                                 loop.fixture, flags=re.MULTILINE)
        if moved != 1:
            raise MeasureError(f"{loop.name}: the fixture holds {moved} "
                               f"instances of {loop.cell}, 1 needed")
        circuit = [fixture,
                   "vsupply vdd 0 {vdd}"]
        path = loop.instance
        powerup = []
    else:
        # The macro's operating point starts from the hints of a power-up
        # ramp, as in the ac decks. With the bank in place the plain one of
        # the split loop at tt ran for more than 30 minutes, and that of the
        # ptat loop for more than 12.
        circuit = [top, (ROOT / "benches" / "harness.inc").read_text(),
                   f".include {ROOT}/benches/powerup.inc", "vdrive drive 0 dc 0"]
        path = f"xdut.{loop.instance}"
        powerup = [f".include {ROOT}/benches/powerup.ctl"]
    node = f"{path}.{loop.net}_loop"
    source = f"v.{path}.vprobe"
    # Both injections share one run. Each ac solves its own operating point
    # (about 16 s of the macro at tt), so no op or reset goes before it. A
    # trial gave the same records with alter as with alterparam and reset.
    runs = []
    for (_, probe_v, probe_i), record in zip(INJECTIONS, records):
        runs += [f"alter @{source}[acmag]={probe_v}",
                 f"alter @i.{path}.iprobe[acmag]={probe_i}",
                 f"ac {SWEEP}",
                 f"wrdata {record} v({node}) i({source})"]
    # Self-heating off, as in harness.inc. The cells set it on, and their
    # setting stood in the fixture decks, where the thermal nodes of the
    # fixture's own units went to nan at ss_cold and the operating point failed.
    cells = re.sub(r"^\.param hbt_selft=1$", ".param hbt_selft=0", cells,
                   flags=re.MULTILINE)
    return "\n".join([
        f"gyrologfilter loop {loop.name}",
        f".include {header}",
        ".param vcm_in=1.5",
        ".param hbt_selft=0",
        cells, *circuit,
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        *powerup,
        f"save v({node}) i({source})",
        *runs,
        ".endc",
        ".end", ""])


OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def spiceinit(folder):
    """The kit's compiled models, which ngspice loads from .spiceinit."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (models / name).is_file():
            raise MeasureError(f"{models / name} is missing")
        lines.append(f"osdi {models / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    # Included files such as benches/powerup.inc name $ROOT in their own
    # .include lines, which ngspice reads from the environment.
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800,
                            env={**os.environ, "ROOT": str(ROOT)})
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")


def measure_loop(loop, header, cells_text, top_text, folder):
    cut, count = cut_copy(cells_text, loop)
    top = "" if loop.fixture else retarget(top_text, loop.instance, loop.cell)
    names = [f"{loop.name}_{run}.txt" for run, _, _ in INJECTIONS]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    simulate(deck(header, cells_text + cut, top, loop, names), folder,
             loop.name)
    data_v, data_i = (measure.read_wrdata(folder / name) for name in names)
    # a failed second analysis would leave the first one's vectors behind
    if np.array_equal(data_v, data_i):
        raise MeasureError(f"{loop.name}: both injections gave one record")
    if data_v.shape != (data_v.shape[0], 6) or data_i.shape != data_v.shape:
        raise MeasureError(f"{loop.name}: records are not complex pairs")
    freq = data_v[:, 0]
    if not np.array_equal(freq, data_i[:, 0]):
        raise MeasureError(f"{loop.name}: sweeps differ")
    v1 = data_v[:, 1] + 1j * data_v[:, 2]
    # ngspice's source current flows in at its + node, the load side
    i1 = -(data_v[:, 4] + 1j * data_v[:, 5])
    v2 = data_i[:, 1] + 1j * data_i[:, 2]
    return loop_figure(freq, return_ratio(v1, i1, v2)), count


def command_paths(script):
    """Header, netlist and run folder of a signoff command bench, or None."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        print(f"{script} runs under signoff, which sets {', '.join(names)}",
              file=sys.stderr)
        return None
    return [Path(value) for value in values]


def main():
    paths = command_paths("loops.py")
    if paths is None:
        return 2
    header, netlist, folder = paths
    cells_text = netlist.read_text()
    top_text = (ROOT / "cells" / "gyrologfilter.spice").read_text()
    margins = {}
    peaks = {}
    try:
        spiceinit(folder)
        for loop in LOOPS:
            (kind, value, where), count = measure_loop(loop, header,
                                                       cells_text, top_text,
                                                       folder)
            if kind == "pm":
                margins[loop.name] = value
                print(f"loop {loop.name}: {count} terminals cut, crossing "
                      f"{where / 1e9:.3g} GHz", file=sys.stderr)
            else:
                peaks[loop.name] = value
                print(f"loop {loop.name}: {count} terminals cut, no "
                      f"crossover, largest |T| {value:.3g} at "
                      f"{where / 1e6:.3g} MHz", file=sys.stderr)
        if not margins:
            raise MeasureError("no loop crosses unity gain")
    except MeasureError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for name, margin in margins.items():
        print(f"pm_{name}_deg = {margin:.4g}")
    # A loop with no crossover prints its peak |T| in place of a margin.
    for name, peak in peaks.items():
        print(f"tmax_{name} = {peak:.4g}")
    print(f"pm_min_deg = {min(margins.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
