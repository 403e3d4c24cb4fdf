# ----------------------------------------------------------------------------
# plots.py    response plots from the typical-corner runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post  # noqa: E402

RUNS  = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"


def run_folder(bench, corner="tt"):
    folder = RUNS / f"gyrologfilter.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing, run 'make sim' first")
    return folder


def ideal(freq, gain):
    s = 2j * np.pi * freq / (2 * np.pi * post.FC_IDEAL_HZ)
    return gain / (1 + np.sqrt(2) * s + s * s)


def gain_axis(axis, xlim, ylim):
    """Frequency axis in MHz, gain over DC gain in dB, -3 dB marked."""
    axis.axhline(-3.0103, color="grey", linewidth=0.5)
    axis.set_xlim(*xlim)
    axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain over DC gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)


def response_plot():
    freq, response = post.complex_response(
        measure.read_wrdata(run_folder("ac") / "ac.txt"))
    gain = response[0].real
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(response / gain)),
                  label="extracted core, tt")
    axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(ideal(freq, gain) / gain)),
                  "--", label="ideal 50 MHz Butterworth")
    gain_axis(axis, (1, 2000), (-60, 5))
    axis.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "response.png")


def pulse_plot():
    folder = run_folder("pulse")
    freq, response = post.complex_response(
        measure.read_wrdata(folder / "ac.txt"))
    time, (drive, output) = post.pairs(
        measure.read_wrdata(folder / "pulse.txt"), 2)
    gain = float(response[0].real)
    reference = measure.butterworth2_response(time, drive, post.FC_IDEAL_HZ,
                                              gain)
    _, latency = post.pulse_error(
        time, drive, output,
        lambda t, u: measure.butterworth2_response(t, u, post.FC_IDEAL_HZ, gain))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(time * 1e9, (output - output[0]) * 1e3, label="extracted core, tt")
    axis.plot((time + latency) * 1e9, reference * 1e3, "--",
              label=f"ideal, moved {latency * 1e9:.2f} ns")
    axis.set_xlim(10, 60)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("v(outp) - v(outn) (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "pulse.png")


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    response_plot()
    pulse_plot()
    print(f"plots written to {PLOTS.relative_to(ROOT)}")
