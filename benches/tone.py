# ----------------------------------------------------------------------------
# tone.py    full-scale tone, nominal and on one fixed mismatch sample
# ----------------------------------------------------------------------------
# Runs benches/tone.sp on the corner's own models and, beside it, once more
# with every device family on its mismatch section and a fixed seed (design
# review DR10: a split between the + and - paths of a coefficient shows as a
# second harmonic only in a mismatched sample). The nominal run's figures
# keep their names; the sample's carry _mismatch.
#
# The sample starts from a supply ramp, not from an operating point. At
# ss_cold and vcm_in 1.65 V the operating point of seed 7 failed every
# stepping method and then hung for more than 30 minutes, while the same
# sample powers up normally from 0 V. The tone is delayed until the ramp has
# settled, and the record is shifted back so post.tone reads it as usual.
#
# Under signoff's own mismatch samples (make samples) the header is already
# a sample, so the deck runs once and its figures keep their plain names.

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import loops
import measure
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# The kit's mismatch sections of every device family the macro uses.
FAMILIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
            "cornerCAP.lib", "cornerHBT.lib")
SEED = 7

# Supply ramp of the sample: the tone starts at REST_S, and the operating
# point is read REST_READ_S before it.
REST_S      = 400e-9
REST_READ_S = 5e-9

# ngspice processes of one tone job, the nominal run and the sample side by
# side. A sweep of many jobs (make samples) sets TONE_WORKERS=1.
WORKERS = int(os.environ.get("TONE_WORKERS", "2"))

# Figures of the mismatch sample that are printed, with their names.
SAMPLE_FIGURES = {"thd_dbc":        "thd_mismatch_dbc",
                  "product_x1_max": "product_x1_mismatch_max",
                  "product_x1_min": "product_x1_mismatch_min",
                  "product_x2_max": "product_x2_mismatch_max",
                  "product_x2_min": "product_x2_mismatch_min",
                  "vbn0_pp_mv":     "vbn0_pp_mismatch_mv"}


def mismatch_header(text):
    """The corner header with every device family on its mismatch section."""
    lines = []
    switched = 0
    seeded = False
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" \
                and Path(fields[1]).name in FAMILIES:
            if not fields[2].endswith("_mismatch"):
                fields[2] += "_mismatch"
            line = " ".join(fields)
            switched += 1
        elif re.match(r"\.option\s+seed\s*=", line, re.IGNORECASE):
            line = f".option seed={SEED}"
            seeded = True
        lines.append(line)
    if switched != len(FAMILIES):
        raise MeasureError(f"{switched} of {len(FAMILIES)} device libraries "
                           f"found in the header")
    if not seeded:
        lines.append(f".option seed={SEED}")
    return "\n".join(lines) + "\n"


def deck(text, header, cells):
    """The tone deck with the header and cells written in.

    The deck's own common-mode default gives way to the header's, which
    carries the value signoff sets for the row.
    """
    text = text.replace("$ROOT", str(ROOT))
    text, dropped = re.subn(r"^\.param\s+vcm_in\s*=\s*\S+\s*$\n", "", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    if dropped != 1:
        raise MeasureError(f"the tone deck sets vcm_in {dropped} times, "
                           f"1 expected")
    if not re.search(r"^\.param\s+vcm_in\s*=", header,
                     flags=re.MULTILINE | re.IGNORECASE):
        raise MeasureError("the header does not set vcm_in")
    # The harness sets its own pin defaults (sr, trim), so the header's
    # parameters are written again after it, as signoff does around a deck.
    params = "\n".join(line for line in header.splitlines()
                       if re.match(r"\.param\s", line, re.IGNORECASE))
    text, count = re.subn(r"^(\.include \S*benches/harness\.inc)$",
                          lambda match: match[1] + "\n" + params, text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasureError(f"the tone deck includes the harness {count} "
                           f"times, 1 expected")
    title, rest = text.split("\n", 1)
    return "\n".join([title, header, cells, rest])


def ramped(text):
    """The tone deck powered up from 0 V, its tone delayed by REST_S.

    The operating point goes, and rest.txt is written from the whole
    transient, so that rest_from_ramp can pick the point before the tone.
    """
    delay = f"{REST_S * 1e9:g}n"
    edits = [
        (r"^(\.include \S*benches/harness\.inc)$",
         r"\1\n.param supply_from=0"),
        (r"^(venable\s+en_drive\s+0\s+)\{vdd\}$",
         r"\1pwl(0 0 10n {vdd})"),
        (r"sin\(0 (\{0\.4 \* tone_level\}) 5meg\)", rf"sin(0 \1 5meg {delay})"),
        (r"^op\n", ""),
        (r"^(let x2_rest = .*)\n(wrdata rest\.txt .*)\n(tran \S+) (\S+)n (.*)$",
         lambda match: "\n".join([
             f"{match[3]} {float(match[4]) + REST_S * 1e9:g}n {match[5]}",
             match[1], match[2]])),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise MeasureError(f"the tone deck matches {pattern!r} {count} "
                               f"times, 1 expected")
    return text


def write_wrdata(path, time, values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def rest_from_ramp(folder):
    """Rewrite rest.txt and tone.txt of a ramped run as a plain run's.

    rest.txt keeps the one point REST_READ_S before the tone, and tone.txt
    the record from the start of the tone, with its time shifted to zero.
    """
    time, rest = post.pairs(measure.read_wrdata(folder / "rest.txt"), 7)
    before = np.nonzero(time <= REST_S - REST_READ_S)[0]
    if before.size == 0:
        raise MeasureError("the ramped record ends before the tone")
    point = before[-1]
    write_wrdata(folder / "rest.txt", time[point:point + 1],
                 [value[point:point + 1] for value in rest])
    time, tone = post.pairs(measure.read_wrdata(folder / "tone.txt"), 7)
    kept = time >= REST_S
    if time[-1] - REST_S < post.TONE_SETTLE_S:
        raise MeasureError("the ramped record ends before the tone settles")
    write_wrdata(folder / "tone.txt", time[kept] - REST_S,
                 [value[kept] for value in tone])


def simulate(text, folder):
    """One tone deck in its own folder, which it leaves tone.txt in."""
    folder.mkdir(exist_ok=True)
    loops.spiceinit(folder)
    loops.simulate(text, folder, "tone")


def ripple_mv(folder, start):
    """Peak-to-peak of the vbn0 line from start on, in mV."""
    time, (line,) = post.pairs(measure.read_wrdata(folder / "bias.txt"), 1)
    kept = time >= start
    if kept.sum() < 2:
        raise MeasureError("the vbn0 record ends before the tone settles")
    return float(np.ptp(line[kept])) * 1e3


def run(text, folder, ramp=False):
    simulate(ramped(text) if ramp else text, folder)
    if ramp:
        rest_from_ramp(folder)
    figures = post.tone(folder)
    start = post.TONE_SETTLE_S + (REST_S if ramp else 0)
    figures["vbn0_pp_mv"] = ripple_mv(folder, start)
    return figures


def run_sample(text, folder):
    """The mismatch sample from a supply ramp, else from an operating point.

    Either start can fail on the reference's cascode gate replica: the old
    seed-7 operating point hung at ss_cold, and after the reference's
    crossing repair the ramp's zero-supply start stops at ss_cold while the
    operating point solves. A ramp that fails does so within a minute.
    """
    try:
        return run(text, folder, True)
    except MeasureError as error:
        print(f"tone: ramped sample failed ({error}), "
              f"starting it from an operating point", file=sys.stderr)
    return run(text, folder)


def inputs(script):
    """The tone deck, header, cells and run folder of a command bench."""
    paths = loops.command_paths(script)
    if paths is None:
        return None
    header, netlist, folder = paths
    return ((ROOT / "benches" / "tone.sp").read_text(), header.read_text(),
            netlist.read_text(), folder)


def main():
    given = inputs("tone.py")
    if given is None:
        return 2
    source, header_text, cells, folder = given
    drawn = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        nominal_deck = deck(source, header_text, cells)
        if drawn:
            nominal, sample = run(nominal_deck, folder), None
        else:
            sample_deck = deck(source, mismatch_header(header_text), cells)
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                nominal = pool.submit(run, nominal_deck, folder)
                sample = pool.submit(run_sample, sample_deck,
                                     folder / "mismatch")
                nominal, sample = nominal.result(), sample.result()
    except MeasureError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    for name, value in nominal.items():
        print(f"{name} = {value:.6g}")
    if sample is None:
        return 0
    for name, printed in SAMPLE_FIGURES.items():
        print(f"{printed} = {sample[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
