# ----------------------------------------------------------------------------
# datasheet_plots.py    curves of the datasheet from its runs
# ----------------------------------------------------------------------------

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
import noise_level  # noqa: E402
import post  # noqa: E402

RUNS  = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"

SPEC_CORNERS     = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
CROSSING_CORNERS = ("ss_cold_high", "ff_hot_low", "ss_passives_low",
                    "ff_passives_high")
WAKE_CORNERS     = ("tt", "ss_cold", "ff_hot")
NOISE_CORNERS    = ("tt", "ss_cold", "ff_hot")
TONE_LEVELS      = (0.1, 0.25, 0.5, 1.0, 1.5)
NOISE_LEVELS     = (0.0, 0.5, 1.0)

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}

LABELS = {"tt":               "tt, 3.3 V, 27 C",
          "ss_cold":          "ss_cold, 3.0 V, -40 C",
          "ff_hot":           "ff_hot, 3.6 V, 125 C",
          "ss_hot":           "ss_cold at 125 C",
          "ff_cold":          "ff_hot at -40 C",
          "ss_cold_high":     "ss, 3.6 V, -40 C",
          "ff_hot_low":       "ff, 3.0 V, 125 C",
          "ss_passives_low":  "ss, low passives, 27 C",
          "ff_passives_high": "ff, high passives, 27 C"}


def run_folder(bench, name):
    folder = RUNS / f"datasheet.sim.{bench}" / "spec" / bench / name
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing, run 'make datasheet-plots'")
    return folder


def level_name(corner, parameter, level):
    return f"{corner}_{parameter}_{float(level)}"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def response_panel(axis, corners, title):
    for corner in corners:
        freq, response = post.complex_response(
            measure.read_wrdata(run_folder("ac", corner) / "ac.txt"))
        gain = response[0].real
        axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(response / gain)),
                      label=LABELS[corner], linewidth=1)
    axis.axhline(-3.0103, color="grey", linewidth=0.5)
    axis.axvspan(40, 60, color="grey", alpha=0.15, linewidth=0)
    axis.set_xlim(5, 500)
    axis.set_ylim(-30, 2)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("frequency (MHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")


def response_plot():
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    response_panel(left, SPEC_CORNERS, "corners and temperature ends")
    response_panel(right, ("tt",) + CROSSING_CORNERS, "crossings")
    left.set_ylabel("gain over DC gain (dB)")
    save(figure, "response_corners.png")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_plot():
    figure, (whole, first) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in WAKE_CORNERS:
        folder = run_folder("wake", corner)
        time, (output, _) = post.pairs(
            measure.read_wrdata(folder / "wake.txt"), 2)
        for axis in (whole, first):
            axis.plot(time * 1e9, output * 1e3, linewidth=1,
                      label=LABELS[corner])
    first.set_xlim(90, 300)
    whole.set_title("two wake-ups, en rises at 100 and 1700 ns", fontsize=9)
    first.set_title("first wake-up", fontsize=9)
    whole.set_ylabel("v(outp) - v(outn) (mV)")
    for axis in (whole, first):
        axis.set_xlabel("time (ns)")
        axis.grid(True, linewidth=0.3)
    first.legend(fontsize=7, loc="lower right")
    save(figure, "wake.png")


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def tone_thd(folder):
    time, (drive, outp, outn, *_) = post.pairs(
        measure.read_wrdata(folder / "tone.txt"), 7)
    kept = time >= post.TONE_SETTLE_S
    return measure.thd_dbc(time[kept], (outp - outn)[kept], post.TONE_HZ,
                           periods=post.TONE_PERIODS)


def thd_plot():
    figures = [tone_thd(run_folder("tone", level_name("tt", "tone_level",
                                                       level)))
               for level in TONE_LEVELS]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(TONE_LEVELS, figures, "o-", linewidth=1, label="tt, 5 MHz")
    axis.axhline(-35, color="grey", linewidth=0.8, linestyle="--",
                 label="specification, full scale")
    axis.set_xlabel("tone peak over full scale (0.4 V)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "thd_amplitude.png")
    return dict(zip(TONE_LEVELS, figures))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_plot():
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in NOISE_CORNERS:
        for level, style in zip(NOISE_LEVELS, ("-", "--", ":")):
            if level and corner != "tt":
                continue
            folder = run_folder("noise_level",
                                level_name(corner, "dc_level", level))
            freq, density = noise_level.read_density(folder / "density.txt")
            label = LABELS[corner] + ("" if not level else
                                      f", DC {level:g} of full scale")
            left.loglog(freq / 1e6, density * 1e9, style, linewidth=1,
                        color=COLOURS[corner], label=label)
    left.axvline(100, color="grey", linewidth=0.5)
    left.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    left.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    left.set_yticks([2, 5, 10, 20])
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("output noise (nV/rtHz)")
    left.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=6)

    amplitudes = np.linspace(0.05, 1.0, 40)
    for corner in NOISE_CORNERS:
        runs = [noise_level.run_figures(
                    run_folder("noise_level",
                               level_name(corner, "dc_level", level)))
                for level in NOISE_LEVELS]
        powers = [(figures["noise_uv"] * 1e-6) ** 2 for figures in runs]
        gain = runs[0]["gain_5meg"]
        snr = [noise_level.quasi_static_snr_db(NOISE_LEVELS, powers, gain,
                                               amplitude)
               for amplitude in amplitudes]
        right.plot(amplitudes, snr, linewidth=1, color=COLOURS[corner],
                   label=LABELS[corner])
    right.set_xlabel("tone peak over full scale (0.4 V)")
    right.set_ylabel("SNR, quasi-static (dB)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    save(figure, "noise.png")


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    response_plot()
    wake_plot()
    for level, value in thd_plot().items():
        print(f"thd at {level:g} of full scale = {value:.2f} dBc")
    noise_plot()
    print(f"plots written to {PLOTS.relative_to(ROOT)}")
