# ----------------------------------------------------------------------------
# check.py    model cutoff from block runs against the window
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

# cutoff window of the specification, MHz
LOW_MHZ = 40.0
HIGH_MHZ = 60.0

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


def verdict(values):
    """Message and whether the model's cutoff lies in the window."""
    cutoff = values["model_f3db_mhz"]
    text = (f"model cutoff {cutoff:.2f} MHz from block Q {values['block_q']:.4f}"
            f" and f0 {values['block_f0_mhz']:.2f} MHz")
    if LOW_MHZ <= cutoff <= HIGH_MHZ:
        return text + f", inside {LOW_MHZ:g} to {HIGH_MHZ:g} MHz", True
    return text + f", outside the cutoff window {LOW_MHZ:g} to {HIGH_MHZ:g} MHz", False


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ff_hot"
    run = subprocess.run(
        ["signoff", "sim", "signoff/gyrologfilter.toml", "model",
         "--corner", corner], capture_output=True, text=True)
    print(run.stdout, end="")
    try:
        message, inside = verdict(figures(run.stdout, corner))
    except CheckError as error:
        print(f"model check: {error}", file=sys.stderr)
        return 1
    print(message)
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
