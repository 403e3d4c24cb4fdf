# ----------------------------------------------------------------------------
# check.py    model cutoff from block runs against the window
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

# the locked rows hold the specification's cutoff window
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "gyrologfilter.limits.toml"
WINDOW_ROW = "cutoff"

FIGURES = ("model_f3db_mhz", "block_q", "block_f0_mhz")


class CheckError(Exception):
    pass


def figures(text, corner):
    """Figures of the model bench's line for one corner of signoff sim."""
    lines = [line for line in text.splitlines()
             if line.startswith(f"model {corner}:")]
    if len(lines) != 1:
        raise CheckError(f"{len(lines)} lines of the model bench at {corner}")
    values = {}
    for pair in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(r"\s*(\w+)=([-+0-9.eE]+)\s*", pair)
        if not match:
            raise CheckError(f"unparsed figure '{pair.strip()}'")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise CheckError(f"missing {', '.join(missing)} at {corner}")
    return values


def window(path=LIMITS):
    """(min, max) of the cutoff row of the locked limits, MHz."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"limits unreadable: {error}") from error
    rows = [row for row in rows if row.get("name") == WINDOW_ROW]
    if len(rows) != 1:
        raise CheckError(f"{len(rows)} rows named {WINDOW_ROW} in {path}")
    row = rows[0]
    if row.get("unit") != "MHz" or "min" not in row or "max" not in row:
        raise CheckError(f"row {WINDOW_ROW} has no min and max in MHz")
    return float(row["min"]), float(row["max"])


def verdict(values, low, high):
    """Message and whether the model's cutoff lies in low to high MHz."""
    cutoff = values["model_f3db_mhz"]
    text = (f"model cutoff {cutoff:.2f} MHz from block Q {values['block_q']:.4f}"
            f" and f0 {values['block_f0_mhz']:.2f} MHz")
    if low <= cutoff <= high:
        return text + f", inside {low:g} to {high:g} MHz", True
    return text + f", outside the cutoff window {low:g} to {high:g} MHz", False


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ff_hot"
    run = subprocess.run(
        ["signoff", "sim", "signoff/gyrologfilter.toml", "model",
         "--corner", corner], capture_output=True, text=True)
    print(run.stdout, end="")
    try:
        message, inside = verdict(figures(run.stdout, corner), *window())
    except CheckError as error:
        print(run.stderr, end="", file=sys.stderr)
        print(f"model check: {error}", file=sys.stderr)
        return 1
    print(message)
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
