# ----------------------------------------------------------------------------
# trim.py    capacitor bank search, steps and code sweep
# ----------------------------------------------------------------------------
# Every run is one ngspice process in pipe mode, so that the code chosen
# from one analysis sets the next while the sample's mismatch stays the
# same. The search itself stays in Python beside measure.py.

import os
import re
import resource
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import loops
import measure
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

CODES        = 64
PIN_XOR      = 29           # effective code = trim pins XOR 29
DEFAULT_CODE = PIN_XOR      # pins tied to vss
NODES        = ("c1p", "c1n", "c2p", "c2n")
BITS         = 6

MODES   = ("long", "short")
SR      = {"long": 0, "short": 1}
TARGET  = {"long": 50.0, "short": 100.0}     # MHz
SUFFIX  = {"long": "", "short": "_short"}

# Node capacitance that no code switches, in units of the node's own unit,
# so that the cutoff goes as 1 / (closed units + unswitched units). Fitted
# to codes 0, 29 and 63 of each mode in one codes run at tt on the
# extracted core (TRIM_CODES=0,29,63 signoff sim benches/datasheet.toml
# trim_codes --corner tt): 78.91, 48.94 and 34.09 MHz in long range,
# 164.78, 98.22 and 67.48 MHz in short range. Codes 0 and 63 alone give
# 47.72 and 51.01 units in long range, 42.80 and 45.63 in short, and the
# means give weights of 0.01296 (long) and 0.01366 (short) per code step at
# the default code with no fixed units in slice A and 47 in slice B.
UNSWITCHED = {"long": 49.37, "short": 44.22}

# Trimming is done at test at 27 C and 3.3 V.
TRIM_TEMP = 27.0
TRIM_VDD  = 3.3

# Long-range codes at the carry into each bit and at the major carry. Each
# step runs from a code to the next one up.
STEP_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32)

# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

# The sweep starts far enough below every cutoff that its first point is the
# DC gain within 0.001 dB.
SWEEP        = "ac dec 40 2meg 400meg"
GAIN_TOLERANCE = 0.2
SUPPLY_DROP  = 0.01         # of vdd, across the harness's 1 ohm
STEP_TIMEOUT = 600          # s, one analysis with its reset
RUN_TIMEOUT  = 3600         # s, a whole ngspice run


def powerup_ramp(path=ROOT / "benches" / "powerup.ctl"):
    """The power-up transient of the other decks, so that both ramp alike."""
    ramps = [line.strip() for line in Path(path).read_text().splitlines()
             if line.strip().startswith("tran ")]
    if len(ramps) != 1:
        raise MeasureError(f"{Path(path).name} holds {len(ramps)} tran "
                           f"lines, 1 expected")
    return ramps[0]


RAMP = powerup_ramp()


def pin_code(code):
    """Pins that give an effective code."""
    if not 0 <= int(code) < CODES or int(code) != code:
        raise MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    return int(code) ^ PIN_XOR


# ----------------------------------------------------------------------------
# Unit counts of the schematic
# ----------------------------------------------------------------------------

def bank_counts(text):
    """Fixed and trim unit counts of one node of gyro_core's schematic.

    Returns (fixed_a, fixed_b, bits), bits being slice A's units for bits
    0 to 5. Every node must hold the same counts, and slice B's bits those
    of slice A.
    """
    inside = False
    counts = {node: {} for node in NODES}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == "gyro_core"
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or not word.startswith("x") or "cap_cmim" not in fields:
            continue
        if len(fields) < 4 or fields[1] not in counts:
            continue
        node, plate = fields[1], fields[2]
        if plate == "vss":
            group = "fixed_a"
        else:
            match = re.fullmatch(rf"p{node[1:]}_(a[0-5]|b[0-5]|bf)", plate)
            if not match:
                raise MeasureError(f"unit {fields[0]} has bottom plate {plate}")
            group = "fixed_b" if match[1] == "bf" else match[1]
        counts[node][group] = counts[node].get(group, 0) + 1

    first = counts[NODES[0]]
    if not first:
        raise MeasureError("no capacitor units found in gyro_core")
    for node in NODES[1:]:
        if counts[node] != first:
            raise MeasureError(f"node {node} holds other counts than "
                               f"{NODES[0]}")
    # Slice A may have no fixed part, every other group must be there.
    groups = ["fixed_b"] + [f"{s}{k}" for s in "ab" for k in range(BITS)]
    missing = [group for group in groups if not first.get(group)]
    if missing:
        raise MeasureError(f"no units in {', '.join(missing)}")
    bits = [first[f"a{k}"] for k in range(BITS)]
    if bits != [first[f"b{k}"] for k in range(BITS)]:
        raise MeasureError("slices A and B hold different trim bits")
    return first.get("fixed_a", 0), first["fixed_b"], bits


def closed_units(counts, mode, code):
    """Units on one node at an effective code."""
    fixed_a, fixed_b, bits = counts
    pin_code(code)
    trim = sum(units for k, units in enumerate(bits) if int(code) >> k & 1)
    if mode == "long":
        return fixed_a + fixed_b + 2 * trim
    if mode == "short":
        return fixed_a + trim
    raise MeasureError(f"no mode {mode!r}")


def capacitance(counts, mode, unswitched):
    """Node capacitance in units at every code, 0 to 63."""
    return [closed_units(counts, mode, code) + unswitched
            for code in range(CODES)]


def weight(counts, mode, unswitched):
    """Capacitance of one code step relative to the default code's."""
    fixed_a, fixed_b, bits = counts
    step = bits[0] * (2 if mode == "long" else 1)
    return step / (closed_units(counts, mode, DEFAULT_CODE) + unswitched)


def unswitched_fit(counts, mode, cutoffs):
    """Unswitched units from cutoffs at the default code and others.

    cutoffs maps code to MHz and must hold the default code and at least
    one other. Each other code gives its own value, and their mean is
    returned with the spread, as (mean, low, high).
    """
    if DEFAULT_CODE not in cutoffs or len(cutoffs) < 2:
        raise MeasureError("the fit needs the default code and another")
    default = closed_units(counts, mode, DEFAULT_CODE)
    reference = measure._scalar(cutoffs[DEFAULT_CODE], "default cutoff")
    found = []
    for code, cutoff in cutoffs.items():
        if code == DEFAULT_CODE:
            continue
        ratio = reference / measure._scalar(cutoff, f"cutoff at {code}")
        if abs(ratio - 1) < 1e-6:
            raise MeasureError(f"code {code} gives the default cutoff")
        units = closed_units(counts, mode, code)
        found.append((units - ratio * default) / (ratio - 1))
    return sum(found) / len(found), min(found), max(found)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def nearest_code(node, code, cutoff, target):
    """Code whose cutoff, scaled as 1/C from a measured code, is nearest target.

    node is the node capacitance at every code, code the measured code and
    cutoff its -3 dB point. A tie goes to the lower code.
    """
    if len(node) != CODES:
        raise MeasureError(f"{len(node)} capacitances, {CODES} expected")
    pin_code(code)
    cutoff = measure._scalar(cutoff, "cutoff")
    target = measure._scalar(target, "target")
    if min(node) <= 0:
        raise MeasureError("node capacitance must be positive")
    predicted = [cutoff * node[code] / value for value in node]
    return min(range(CODES), key=lambda k: (abs(predicted[k] - target), k))


def search(node, measure_at, target):
    """Default code, then the prediction, then one correction.

    measure_at(code) returns the cutoff at a code. Returns a dict of the
    codes and the cutoffs measured on the way.
    """
    default = measure_at(DEFAULT_CODE)
    predicted = nearest_code(node, DEFAULT_CODE, default, target)
    at_predicted = measure_at(predicted)
    chosen = nearest_code(node, predicted, at_predicted, target)
    return {"default_mhz": default, "predicted_code": predicted,
            "predicted_mhz": at_predicted, "code": chosen}


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def steps_pct(cutoffs, codes=STEP_CODES):
    """Fall of the cutoff from each code to the next, in % of the lower code's.

    cutoffs maps code to MHz. Every code whose next one up is also in codes
    gives a step. Returns {code: fall_pct}; a rise is negative.
    """
    steps = {}
    for code in codes:
        if code + 1 not in codes:
            continue
        for each in (code, code + 1):
            if each not in cutoffs:
                raise MeasureError(f"no cutoff at code {each}")
        low = measure._scalar(cutoffs[code], f"cutoff at {code}")
        high = measure._scalar(cutoffs[code + 1], f"cutoff at {code + 1}")
        steps[code] = 100 * (low - high) / low
    if not steps:
        raise MeasureError("no pair of neighbouring codes")
    return steps


def largest_step(steps):
    """Largest step by size, rise or fall, as (pct, code)."""
    if not steps:
        raise MeasureError("no steps")
    code = max(steps, key=lambda k: (abs(steps[k]), -k))
    return abs(steps[code]), code


def smallest_fall(steps):
    """Smallest fall, negative where the cutoff rises, as (pct, code)."""
    if not steps:
        raise MeasureError("no steps")
    code = min(steps, key=lambda k: (steps[k], k))
    return steps[code], code


# ----------------------------------------------------------------------------
# Deck and ngspice session
# ----------------------------------------------------------------------------

DECK_BODY = """\
.include {root}/benches/harness.inc
.param supply_from=0
.include {root}/cells/gyrologfilter.spice

venable  en_drive 0        pwl(0 {{vdd * supply_from}} 10n {{vdd}})
vdrive   drive    0        dc 0 ac 1

{hints}
.save v(vdd)
.option method=gear reltol=1e-4
"""

# Nets whose operating point follows the code and the mode
BANK_NET = re.compile(r"sr|trim[0-5]|xdut\.xtrim\.\w+|xdut\.p[12][np]_\w+")
HINT = re.compile(r"^\.nodeset\s+v\(([^)]+)\)\s*=\s*\{(hint_\d+)\}\s*$",
                  re.IGNORECASE)


def bank_levels(mode, code):
    """Logic level, 0 or 1, of each bank net at a mode and effective code.

    The bottom plates are at vss whether their switch is open or closed,
    because an open plate has no DC path but its switch's leakage to vss.
    A decode net not named here gets no hint.
    """
    pins = pin_code(code)
    sr = SR[mode]
    levels = {"sr": sr, "xdut.xtrim.sr_d": sr, "xdut.xtrim.sr_b": 1 - sr,
              "xdut.xtrim.gbf": 1 - sr}
    for k in range(BITS):
        pin = pins >> k & 1
        bit = code >> k & 1
        levels[f"trim{k}"] = pin
        levels[f"xdut.xtrim.t{k}_d"] = pin
        levels[f"xdut.xtrim.t{k}_b"] = 1 - pin
        levels[f"xdut.xtrim.ga{k}"] = bit
        levels[f"xdut.xtrim.gb{k}"] = bit * (1 - sr)
        levels[f"xdut.xtrim.gb{k}_m"] = bit
    return levels


def bank_hints(text):
    """Hint parameters of the bank's nets, and the hints text without the
    .nodeset of any bank net that bank_levels does not know.

    The ramp runs at one code, and its last point on the pins, the decode
    and the bottom plates conflicts with any other code: a switch that
    closes on a plate that the ramp left near 1 V stopped the operating
    point at code 63. So every code sets these hints itself.
    """
    known = bank_levels("long", DEFAULT_CODE)
    params = {}
    kept = []
    for line in text.splitlines():
        match = HINT.match(line)
        if match and BANK_NET.fullmatch(match[1]):
            net = match[1]
            if net in known or re.fullmatch(r"xdut\.p[12][np]_\w+", net):
                params[net] = match[2]
            else:
                continue
        kept.append(line)
    if "sr" not in params or not any(net.startswith("xdut.p") for net in params):
        raise MeasureError("the hints hold no pin or bottom plate of the bank")
    return params, "\n".join(kept)


def hint_settings(params, mode, code, vdd):
    """alterparam commands that give the bank's nets their levels."""
    levels = bank_levels(mode, code)
    return [f"alterparam {param} = {vdd * levels.get(net, 0):g}"
            for net, param in params.items()]


def deck(header, cells):
    """The trim deck, its analyses sent later through the pipe."""
    _, hints = bank_hints((ROOT / "benches" / "op_hints.inc").read_text())
    body = DECK_BODY.format(root=ROOT, hints=hints)
    return "\n".join(["gyrologfilter capacitor bank trim", ".param vcm_in=1.5",
                      header, cells, body, ".end", ""])


def hint_defaults(text):
    """The hint parameters with the values that the hints file gives them."""
    found = re.findall(r"^\.param\s+(hint_\d+)\s*=\s*(\S+)\s*$", text,
                       flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError("the hints file sets no hint parameter")
    return dict(found)


def ramp_commands(vdd, celsius, defaults):
    """Commands of a power-up ramp from the deck's own starting state.

    The code, the mode and every hint go back to the deck's values first.
    A second ramp at 125 C that kept the hints of one at 27 C stopped at
    its initial timepoint with 'timestep too small'.
    """
    commands = ["alterparam supply_from = 0", "alterparam sr = 0",
                "alterparam trim = 0"]
    commands += [f"alterparam {name} = {value}"
                 for name, value in defaults.items()]
    commands += [f"alterparam vdd = {vdd:g}", "reset",
                 f"option temp = {celsius:g}"]
    commands += ["echo trim-step ramp", "destroy all", RAMP,
                 "let supply_end = v(vdd)[length(v(vdd)) - 1]",
                 "echo trim-supply $&supply_end"]
    commands += hint_commands()
    commands += ["alterparam supply_from = 1"]
    return commands


def record_cutoff(path):
    """-3 dB point in MHz of a wrdata record of the real and imaginary parts.

    The gain at the first point must lie within GAIN_TOLERANCE of the
    nominal, because an operating point in the zero-current state of the
    reference still gives a response.
    """
    freq, response = post.complex_response(measure.read_wrdata(path))
    gain = abs(response[0])
    if abs(gain / post.GAIN_NOMINAL - 1) > GAIN_TOLERANCE:
        raise MeasureError(f"{Path(path).name}: gain {gain:.4g} against "
                           f"{post.GAIN_NOMINAL:g} nominal")
    return measure.f3db(freq, response) / 1e6


def hint_commands():
    return (ROOT / "benches" / "op_hints.ctl").read_text().splitlines()


class Session:
    """One ngspice process in pipe mode, fed one step at a time.

    A step ends with a marker file that ngspice touches itself, because its
    standard output is buffered. Output vectors are destroyed before each
    analysis, so that a failed one leaves no record of the one before.
    """

    def __init__(self, folder, text, name="trim"):
        self.folder = Path(folder)
        self.count = 0
        self.expected = []
        self.times = []
        hints_text = (ROOT / "benches" / "op_hints.inc").read_text()
        self.hints, _ = bank_hints(hints_text)
        self.defaults = hint_defaults(hints_text)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", path.name], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=self.log, stderr=subprocess.STDOUT)

    def send(self, commands, timeout=STEP_TIMEOUT):
        self.count += 1
        marker = self.folder / f"step{self.count}.done"
        marker.unlink(missing_ok=True)
        text = "\n".join(list(commands) + [f"shell touch {marker.name}", ""])
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError as error:
            raise MeasureError(f"ngspice stopped: {error}") from error
        start = time.monotonic()
        while not marker.exists():
            if self.process.poll() is not None:
                raise MeasureError(f"ngspice ended early, see "
                                   f"{self.log_path.name}")
            if time.monotonic() - start > timeout:
                raise MeasureError(f"step {self.count} ran over {timeout} s")
            time.sleep(0.05)
        marker.unlink()
        self.times.append(time.monotonic() - start)

    def conditions(self, vdd, celsius):
        """Supply and temperature of the next analyses.

        option temp goes after the reset, because a reset reads the deck's
        own options again.
        """
        self.vdd, self.celsius = vdd, celsius
        return [f"alterparam vdd = {vdd:g}", "reset",
                f"option temp = {celsius:g}"]

    def ramp(self, vdd, celsius):
        """Power-up ramp at these conditions, its last point as the hints."""
        self.conditions(vdd, celsius)
        self.expected.append(("ramp", celsius, vdd))
        self.send(ramp_commands(vdd, celsius, self.defaults))

    def cutoff(self, mode, code, name):
        """-3 dB point in MHz of one mode and code at the set conditions."""
        record = self.folder / f"{name}.txt"
        record.unlink(missing_ok=True)
        commands = [f"alterparam sr = {SR[mode]}",
                    f"alterparam trim = {pin_code(code)}"]
        commands += hint_settings(self.hints, mode, code, self.vdd)
        commands += self.conditions(self.vdd, self.celsius)
        commands += [f"echo trim-step {name}", "destroy all", SWEEP,
                     "let response = v(outp) - v(outn)",
                     f"wrdata {record.name} real(response) imag(response)"]
        self.expected.append((name, self.celsius, None))
        self.send(commands)
        return record_cutoff(record)

    def close(self):
        """Quits ngspice and checks every step's log. Returns its rusage."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()
        check_log(self.log_path.read_text(), self.expected)
        return resource.getrusage(resource.RUSAGE_CHILDREN)


# A singular matrix or a failed gmin stepping is only a warning while a
# later method completes. The transient operating point that ngspice falls
# back on last can leave the reference in its zero-current state.
ERRORS = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small"
                    r"|.*no such vector|.*transient op started)",
                    re.IGNORECASE | re.MULTILINE)


def check_log(text, expected):
    """Every step ran once, at its temperature, with no error in the log.

    expected lists (name, celsius, vdd) in the order of the steps. A step
    with a supply echoes the supply at its end, which must lie within
    SUPPLY_DROP of it.
    """
    found = ERRORS.search(text)
    if found:
        raise MeasureError(f"ngspice reported: {found[0].strip()}")
    parts = re.split(r"^trim-step (\S+)\s*$", text, flags=re.MULTILINE)
    names = parts[1::2]
    if names != [name for name, _, _ in expected]:
        raise MeasureError(f"steps in the log {names}, expected "
                           f"{[name for name, _, _ in expected]}")
    for (name, celsius, vdd), body in zip(expected, parts[2::2]):
        temps = re.findall(r"Doing analysis at TEMP = (\S+)", body)
        if not temps:
            raise MeasureError(f"step {name} ran no analysis")
        if any(abs(float(value) - celsius) > 1e-6 for value in temps):
            raise MeasureError(f"step {name} ran at {temps[0]} C, not "
                               f"{celsius:g} C")
        if vdd is None:
            continue
        supply = re.findall(r"^trim-supply (\S+)\s*$", body, re.MULTILINE)
        try:
            value = float(supply[-1])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"step {name} echoed no supply") from error
        if not 0 <= vdd - value <= SUPPLY_DROP * vdd:
            raise MeasureError(f"step {name} ended at {value:g} V, not "
                               f"{vdd:g} V")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def corner_conditions():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be set") \
            from error


def trim(session, counts):
    """The search in both modes at 27 C and 3.3 V, then both at the corner.

    Each set of conditions gets its own ramp. Operating points at 27 C from
    the hints of a ramp at 125 C needed gmin stepping at every code, and
    one fast sample failed every stepping method there.
    """
    vdd, celsius = corner_conditions()
    same = abs(vdd - TRIM_VDD) < 1e-9 and abs(celsius - TRIM_TEMP) < 1e-9
    figures = {}

    # search at 27 C and 3.3 V
    session.ramp(TRIM_VDD, TRIM_TEMP)
    chosen = {}
    measured = {}
    for mode in MODES:
        node = capacitance(counts, mode, UNSWITCHED[mode])
        suffix = SUFFIX[mode]
        found = search(node, lambda code: session.cutoff(
            mode, code, f"{mode}_{code}_trim"), TARGET[mode])
        chosen[mode] = found["code"]
        measured[mode] = {DEFAULT_CODE: found["default_mhz"],
                          found["predicted_code"]: found["predicted_mhz"]}
        figures[f"default_27c{suffix}_mhz"] = found["default_mhz"]
        figures[f"predicted_code{suffix}"] = found["predicted_code"]
        figures[f"predicted{suffix}_mhz"] = found["predicted_mhz"]
        figures[f"code{suffix}"] = found["code"]
        figures[f"pins{suffix}"] = pin_code(found["code"])
        figures[f"weight{suffix}"] = weight(counts, mode, UNSWITCHED[mode])

    # chosen and default codes at the corner
    if not same:
        session.ramp(vdd, celsius)
    for mode in MODES:
        suffix = SUFFIX[mode]
        for code, name in ((chosen[mode], "trimmed"),
                           (DEFAULT_CODE, "untrimmed")):
            if same and code in measured[mode]:
                value = measured[mode][code]
            else:
                value = session.cutoff(mode, code, f"{mode}_{code}_corner")
            figures[f"{name}{suffix}_mhz"] = value
    return figures


def cutoffs_at(session, mode, codes, label):
    return {code: session.cutoff(mode, code, f"{mode}_{code}_{label}")
            for code in codes}


def steps(session):
    """Cutoff at the carries in both modes, at the corner's conditions."""
    vdd, celsius = corner_conditions()
    session.ramp(vdd, celsius)
    figures = {}
    for mode in MODES:
        suffix = SUFFIX[mode]
        cutoffs = cutoffs_at(session, mode, STEP_CODES, "step")
        for code, value in cutoffs.items():
            figures[f"code_{code}{suffix}_mhz"] = value
        found = steps_pct(cutoffs)
        for code, value in found.items():
            figures[f"step_{code}{suffix}_pct"] = value
        figures[f"largest_step{suffix}_pct"] = largest_step(found)[0]
        figures[f"smallest_fall{suffix}_pct"] = smallest_fall(found)[0]
    return figures


def parse_codes(text):
    """A list of codes from 'all' or '0,29,63'."""
    if text.strip() == "all":
        return list(range(CODES))
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError as error:
        raise MeasureError(f"codes {text!r} are not a list of integers") \
            from error
    for code in codes:
        pin_code(code)
    if len(set(codes)) != len(codes):
        raise MeasureError(f"codes {text!r} repeat")
    return codes


def codes_sweep(session, counts, codes, folder):
    """Cutoff at the given codes in both modes, a table in codes.csv."""
    vdd, celsius = corner_conditions()
    session.ramp(vdd, celsius)
    found = {mode: cutoffs_at(session, mode, codes, "code") for mode in MODES}
    lines = ["code,pins,long_mhz,short_mhz"]
    figures = {}
    for code in codes:
        lines.append(f"{code},{pin_code(code)},{found['long'][code]:.4f},"
                     f"{found['short'][code]:.4f}")
        for mode in MODES:
            figures[f"code_{code}{SUFFIX[mode]}_mhz"] = found[mode][code]
    (folder / "codes.csv").write_text("\n".join(lines) + "\n")
    if DEFAULT_CODE in codes and len(codes) > 1:
        for mode in MODES:
            mean, low, high = unswitched_fit(counts, mode, found[mode])
            figures[f"unswitched{SUFFIX[mode]}_units"] = mean
            figures[f"unswitched{SUFFIX[mode]}_low_units"] = low
            figures[f"unswitched{SUFFIX[mode]}_high_units"] = high
            figures[f"weight{SUFFIX[mode]}"] = weight(counts, mode, mean)
    return figures


def read_codes(path):
    """Cutoffs of both modes from codes.csv, as {mode: {code: MHz}}."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if lines[0] != "code,pins,long_mhz,short_mhz":
        raise MeasureError(f"{path}: not a table of codes")
    found = {mode: {} for mode in MODES}
    for line in filter(None, lines[1:]):
        fields = line.split(",")
        try:
            code, pins = int(fields[0]), int(fields[1])
            values = [measure._scalar(field, f"code {code}")
                      for field in fields[2:]]
        except (ValueError, MeasureError) as error:
            raise MeasureError(f"{path}: garbled line {line!r}") from error
        if len(values) != 2 or pin_code(code) != pins:
            raise MeasureError(f"{path}: garbled line {line!r}")
        for mode, value in zip(MODES, values):
            found[mode][code] = value
    if not found["long"]:
        raise MeasureError(f"{path}: no codes")
    return found


def codes_table(found, command):
    """The code table of doc/, with each step to the next code up."""
    codes = sorted(found["long"])
    steps = {mode: steps_pct(found[mode], codes) for mode in MODES}
    intro = (f"The cutoffs below come from one run of `{command}`, both "
             f"modes in one ngspice run, tabulated by benches/trim.py table. "
             f"A step is the fall of the cutoff to the next code up, in % of "
             f"the cutoff at the code.")
    lines = ["Cutoff at every trim code", "=========================", ""]
    lines += textwrap.wrap(intro, 72, break_on_hyphens=False)
    lines += ["", "Code  Pins  Long MHz   Step %   Short MHz  Step %"]
    for code in codes:
        cells = [f"{code:<4}", f"{pin_code(code):<4}"]
        for mode in MODES:
            step = steps[mode].get(code)
            cells.append(f"{found[mode][code]:<9.3f}")
            cells.append(f"{step:<7.3f}" if step is not None else " " * 7)
        lines.append("  ".join(cells).rstrip())
    lines.append("")
    for mode in MODES:
        largest, at = largest_step(steps[mode])
        fall, where = smallest_fall(steps[mode])
        lines.append(f"{mode.capitalize()} range: largest step {largest:.3f} % "
                     f"at code {at}, smallest fall {fall:.3f} % at code "
                     f"{where}.")
    return "\n".join(lines) + "\n"


def main(argv):
    task = argv[1] if len(argv) > 1 else "trim"
    if task == "table":
        if len(argv) != 4:
            print("usage: trim.py table CODES_CSV COMMAND", file=sys.stderr)
            return 2
        try:
            sys.stdout.write(codes_table(read_codes(argv[2]), argv[3]))
        except MeasureError as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        return 0
    if task not in ("trim", "steps", "codes"):
        print(f"trim: no task {task!r}", file=sys.stderr)
        return 2
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    paths = [os.environ.get(name) for name in names]
    if not all(paths):
        print(f"trim.py runs under signoff, which sets {', '.join(names)}",
              file=sys.stderr)
        return 2
    header, netlist, folder = (Path(path) for path in paths)
    session = None
    try:
        counts = bank_counts((ROOT / "cells" / "gyro_core.spice").read_text())
        codes = parse_codes(os.environ.get("TRIM_CODES", "all"))
        loops.spiceinit(folder)
        session = Session(folder, deck(header.read_text(),
                                       netlist.read_text()))
        if task == "trim":
            figures = trim(session, counts)
        elif task == "steps":
            figures = steps(session)
        else:
            figures = codes_sweep(session, counts, codes, folder)
        times = session.times
        usage = session.close()
        session = None
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.process.kill()
            session.process.wait()
            session.log.close()
    print(f"trim: {task} took {usage.ru_utime + usage.ru_stime:.1f} CPU s "
          f"in ngspice, steps of {', '.join(f'{t:.1f}' for t in times)} s",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
