# ----------------------------------------------------------------------------
# sensitivity.py    second harmonic of the full-scale tone per unit step
# ----------------------------------------------------------------------------
# A split between a + path and its - twin turns the pair's common part into
# a second harmonic (design review DR10). This bench adds one unit to one
# group of a + path at a time, on the corner's own models, runs the tone of
# benches/tone.sp and prints the second harmonic that the step gives. Scaled
# to one sigma of the split between two groups under the kit's mismatch, it
# is each path's share of the second harmonic of a mismatched part.
#
# Not part of the sign-off: run it with make sensitivity.

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loops
import measure
import post
import tone
from measure import MeasureError

# (cell, group prefix, what the group does)
# gyro_integ serves both chains, so its steps move the x1 and the x2 chain
# together.
PATHS = [
    ("gyro_split", "xq_ma",    "turning mirror of side a, onto n2"),
    ("gyro_split", "xq_d1_",   "diode of u+ on n1"),
    ("gyro_split", "xq_f1_",   "follower onto n1"),
    ("gyro_split", "xq_cu",    "copy of u+ into its chain"),
    ("gyro_split", "xq_du",    "junction of the u+ chain"),
    ("gyro_split", "xq_ku",    "follower of the u+ chain"),
    ("gyro_core",  "xq_fu1p_", "follower of u+ onto C1+"),
    ("gyro_core",  "xq_fx1p_", "follower of x2- onto C1+"),
    ("gyro_core",  "xq_cp1p_", "copy of x1+ into chain 1"),
    ("gyro_core",  "xq_cc1n_", "cross copy of x1+ onto C1-"),
    ("gyro_core",  "xq_dm1p_", "damping sink on C1+"),
    ("gyro_core",  "xq_cp2p_", "copy of x2+ into chain 2"),
    ("gyro_core",  "xq_fx2p_", "follower of x1+ onto C2+"),
    ("gyro_core",  "xq_cc2n_", "cross copy of x2+ onto C2-"),
    ("gyro_integ", "xq_dp",    "junction of both chains, plus half"),
    ("gyro_integ", "xq_kp",    "follower of both chains, plus half"),
    ("gyro_out",   "xq_p",     "output copy of x2+"),
]

# Paths to run, as group prefixes, from the SENSITIVITY_PATHS environment
# variable (comma separated); every path when it is unset.
CHOSEN = [name for name in os.environ.get("SENSITIVITY_PATHS", "").split(",")
          if name]

# Area sigma of one npn13G2 instance in the kit's mismatch library (qarea),
# whatever its emitter length.
UNIT_SIGMA = 0.10
WORKERS = 2


def add_unit(text, cell, prefix):
    """The netlist with one more unit in a group of one subcircuit.

    The group is every device of cell named prefix followed by digits; the
    new unit copies its last line under that name with an x appended.
    Returns the text and the group's former size.
    """
    lines = text.splitlines()
    start, end = loops.subckt_span(lines, cell)
    pattern = re.compile(re.escape(prefix) + r"\d+$", re.IGNORECASE)
    group = [k for k in range(start + 1, end)
             if lines[k].split() and pattern.match(lines[k].split()[0])]
    if not group:
        raise MeasureError(f"no group {prefix} in {cell}")
    last = lines[group[-1]]
    name = last.split()[0]
    lines.insert(group[-1] + 1, name + "x" + last[len(name):])
    return "\n".join(lines) + "\n", len(group)


def per_sigma_dbc(step_dbc, units):
    """The step's harmonic scaled to one sigma of the split of two groups."""
    sigma = UNIT_SIGMA * np.sqrt(2 / units)
    return step_dbc + 20 * np.log10(sigma * units)


def second_harmonic(folder):
    time, values = post.pairs(measure.read_wrdata(folder / "tone.txt"), 7)
    output = values[1] - values[2]
    kept = time >= post.TONE_SETTLE_S
    return measure.thd_dbc(time[kept], output[kept], post.TONE_HZ, nharm=2,
                           periods=post.TONE_PERIODS)


def run(name, text, folder):
    tone.simulate(text, folder / name)
    return second_harmonic(folder / name)


def main():
    given = tone.inputs("sensitivity.py")
    if given is None:
        return 2
    source, header_text, cells, folder = given
    try:
        jobs = {"nominal": (tone.deck(source, header_text, cells), 0)}
        unknown = set(CHOSEN) - {prefix for _, prefix, _ in PATHS}
        if unknown:
            raise MeasureError(f"unknown paths {sorted(unknown)}")
        for cell, prefix, _ in PATHS:
            if CHOSEN and prefix not in CHOSEN:
                continue
            stepped, units = add_unit(cells, cell, prefix)
            name = prefix.removeprefix("xq_").rstrip("_")
            jobs[name] = (tone.deck(source, header_text, stepped), units)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run, name, text, folder)
                       for name, (text, _) in jobs.items()}
            results = {name: future.result() for name, future in futures.items()}
    except MeasureError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    print(f"h2_nominal_dbc = {results.pop('nominal'):.4g}")
    for name, step in results.items():
        units = jobs[name][1]
        print(f"units_{name} = {units}")
        print(f"h2_step_{name}_dbc = {step:.4g}")
        print(f"h2_sigma_{name}_dbc = {per_sigma_dbc(step, units):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
