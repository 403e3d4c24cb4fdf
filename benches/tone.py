# ----------------------------------------------------------------------------
# tone.py    full-scale tone with the damping sink line's ripple
# ----------------------------------------------------------------------------
# Runs benches/tone.sp once on the header signoff gives, the corner's own
# models or one of its mismatch samples (make samples).

import re
import sys
from pathlib import Path

import numpy as np

import loops
import measure
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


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


def run(text, folder):
    simulate(text, folder)
    figures = post.tone(folder)
    figures["vbn0_pp_mv"] = ripple_mv(folder, post.TONE_SETTLE_S)
    return figures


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
    try:
        figures = run(deck(source, header_text, cells), folder)
    except MeasureError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
