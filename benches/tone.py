# ----------------------------------------------------------------------------
# tone.py    full-scale tone, nominal and on one fixed mismatch sample
# ----------------------------------------------------------------------------
# Runs benches/tone.sp on the corner's own models and, at the typical
# corner, once more with every device family on its mismatch section
# and a fixed seed (design review DR10: a split between the + and - paths of
# a coefficient shows as a second harmonic only in a mismatched sample).
# The nominal run's figures keep their names; the sample's carry _mismatch.
# The sample runs at the typical corner only, where signoff's own mismatch
# samples run too: at ss_cold and vcm_in 1.65 V it had not finished after 30
# minutes in the sign-off run, which stands in signoff/pending.

import os
import re
import sys
from pathlib import Path

import loops
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

SAMPLE_CORNER = "tt"

# The kit's mismatch sections of every device family the macro uses.
FAMILIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
            "cornerCAP.lib", "cornerHBT.lib")
SEED = 7

# Figures of the mismatch sample that are printed, with their names.
SAMPLE_FIGURES = {"thd_dbc":        "thd_mismatch_dbc",
                  "product_x1_max": "product_x1_mismatch_max",
                  "product_x1_min": "product_x1_mismatch_min",
                  "product_x2_max": "product_x2_mismatch_max",
                  "product_x2_min": "product_x2_mismatch_min"}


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
    title, rest = text.split("\n", 1)
    return "\n".join([title, header, cells, rest])


def simulate(text, folder):
    """One tone deck in its own folder, which it leaves tone.txt in."""
    folder.mkdir(exist_ok=True)
    loops.spiceinit(folder)
    loops.simulate(text, folder, "tone")


def run(text, folder):
    simulate(text, folder)
    return post.tone(folder)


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
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        print("tone: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2
    try:
        nominal = run(deck(source, header_text, cells), folder)
        sample = None
        if corner == SAMPLE_CORNER:
            sample = run(deck(source, mismatch_header(header_text), cells),
                         folder / "mismatch")
    except MeasureError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    for name, value in nominal.items():
        print(f"{name} = {value:.6g}")
    if sample is None:
        print(f"tone: no mismatch sample at {corner}, only at {SAMPLE_CORNER}",
              file=sys.stderr)
        return 0
    for name, printed in SAMPLE_FIGURES.items():
        print(f"{printed} = {sample[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
