# ----------------------------------------------------------------------------
# bank_plots.py    capacitor bank curves of the datasheet
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import plots  # noqa: E402
import post  # noqa: E402

BUILD = ROOT / "build"
PLOTS = ROOT / "doc" / "plots"

# The sign-off run, make trim-codes and the corner code runs of the bank
SIGNOFF = BUILD / "signoff" / "gyrologfilter" / "spec"
CODES   = {"tt":      BUILD / "trim_codes" / "spec" / "trim_codes" / "tt",
           "ss_cold": BUILD / "trim_codes_corners" / "spec" / "trim_codes" / "ss_cold"}

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
LABELS  = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss_cold, 3.0 V, -40 C",
           "ff_hot": "ff_hot, 3.6 V, 125 C"}


def folder(path):
    if not path.is_dir():
        raise SystemExit(f"{path} is missing, run the bank's runs first")
    return path


def code_cutoffs(path):
    """{code: (long MHz, short MHz)} from a trim_codes run's command log."""
    text = (folder(path) / "command.log").read_text()
    long = {int(m[1]): float(m[2])
            for m in re.finditer(r"^code_(\d+)_mhz = (\S+)$", text, re.M)}
    short = {int(m[1]): float(m[2])
             for m in re.finditer(r"^code_(\d+)_short_mhz = (\S+)$", text, re.M)}
    if not long or long.keys() != short.keys():
        raise SystemExit(f"{path}: no matching cutoffs of both modes")
    return {code: (long[code], short[code]) for code in sorted(long)}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Cutoff against code
# ----------------------------------------------------------------------------

def code_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, path in CODES.items():
        cutoffs = code_cutoffs(path)
        codes = list(cutoffs)
        for index, style in ((0, "-"), (1, "--")):
            axis.plot(codes, [cutoffs[c][index] for c in codes], style,
                      color=COLOURS[corner], linewidth=1,
                      label=f"{LABELS[corner]}, {'long' if index == 0 else 'short'}")
    for target in (50, 100):
        axis.axhspan(target * 0.97, target * 1.03, color="grey", alpha=0.2,
                     linewidth=0)
    axis.axvline(29, color="grey", linewidth=0.5)
    axis.set_yscale("log")
    axis.set_yticks([30, 40, 50, 60, 80, 100, 120, 150])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlim(0, 63)
    axis.set_xlabel("code (trim pins XOR 29)")
    axis.set_ylabel("-3 dB cutoff (MHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "bank_codes.png")


# ----------------------------------------------------------------------------
# Short-range response
# ----------------------------------------------------------------------------

def short_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in ("tt", "ss_cold", "ff_hot"):
        for suffix, style in (("", "--"), ("_sr_1", "-")):
            freq, response = post.complex_response(measure.read_wrdata(
                folder(SIGNOFF / "ac" / f"{corner}{suffix}") / "ac.txt"))
            gain = response[0].real
            axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(response / gain)),
                          style, color=COLOURS[corner], linewidth=1,
                          label=f"{LABELS[corner]}, {'short' if suffix else 'long'}")
    plots.gain_axis(axis, (5, 1000), (-30, 2))
    axis.legend(fontsize=7, loc="lower left")
    save(figure, "bank_short_range.png")


if __name__ == "__main__":
    code_plot()
    short_plot()
