# ----------------------------------------------------------------------------
# tone_mismatch.py    full-scale tone on one fixed mismatch sample
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import loops
import post
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# The kit's mismatch sections of every device family the macro uses.
FAMILIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
            "cornerCAP.lib", "cornerHBT.lib")
SEED = 7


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


def deck(header, cells):
    """benches/tone.sp with the mismatch header and the cells written in."""
    text = (ROOT / "benches" / "tone.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    return "\n".join([title, header, cells, rest])


def main():
    paths = loops.command_paths("tone_mismatch.py")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        text = deck(mismatch_header(header.read_text()), netlist.read_text())
        loops.spiceinit(folder)
        loops.simulate(text, folder, "tone")
        figures = post.tone(folder)
    except MeasureError as error:
        print(f"tone_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"thd_mismatch_dbc = {figures['thd_dbc']:.6g}")
    print(f"product_x1_mismatch_max = {figures['product_x1_max']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
