# ----------------------------------------------------------------------------
# sweeps.py    long distortion sweeps on the Verilog-A model
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure                                          # noqa: E402
import model                                            # noqa: E402
import post                                             # noqa: E402
from measure import MeasureError                        # noqa: E402

FULL_SCALE_V = post.FULL_SCALE_V
TONE_HZ      = 5e6
LEAD_S       = 50e-9           # start transient, about ten of its 4.6 ns
HARMONICS    = 7
AMPLITUDES   = [round(0.1 * k, 1) for k in range(1, 16)]
FREQUENCIES  = [1e6, 2e6, 5e6, 10e6, 15e6, 20e6, 25e6, 30e6]
TWO_TONE_HZ  = (9e6, 10e6)     # each at half of full scale
SPECTRUM_PERIODS = 20
POINTS_PER_PERIOD = 1000
RUN_LIMIT_S  = 300

COLUMNS = ["sweep", "amplitude_fs", "frequency_mhz", "thd_dbc", "hd3_dbc",
           "im3_dbc", "spur_dbc", "status"]

# ----------------------------------------------------------------------------
# Parameters and decks
# ----------------------------------------------------------------------------


def read_parameters(path):
    """The model bench's model.params, one 'name value' a line."""
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            value = float(fields[1]) if len(fields) == 2 else None
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a 'name value' line")
        parameters[fields[0]] = value
    for name in ("fc", "q", "a3", "rin", "iq", "gain"):
        if name not in parameters:
            raise MeasureError(f"{path}: no {name}")
    return parameters


def tone_deck(parameters, osdi, tones, window_s, step_s):
    """The model with the filter's source and load, and a sum of tones."""
    sources = []
    node = "drive"
    for k, (amplitude, frequency) in enumerate(tones):
        below = "0" if k == len(tones) - 1 else f"drive{k + 1}"
        sources.append(f"vdrive{k} {node} {below} dc 0 "
                       f"sin(0 {amplitude:g} {frequency:g} 0)")
        node = below
    length = LEAD_S + window_s
    return "\n".join([
        "gyrologfilter model sweep",
        ".param vdd=3.3 vcm_in=1.5",
        (ROOT / "benches" / "harness.inc").read_text(),
        model.model_wrapper(parameters),
        "venable  en_drive 0        {vdd}",
        *sources,
        ".option reltol=1e-6 abstol=1e-15",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        "set num_threads=1",
        f"tran {step_s:g} {length:g} 0 {step_s:g}",
        "wrdata tone.txt v(outp) - v(outn)",
        ".endc",
        ".end", ""])


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tone.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"ngspice ran past {RUN_LIMIT_S} s") from error
    (folder / "tone.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed, see {folder / 'tone.log'}")
    data = measure.read_wrdata(folder / "tone.txt", ncols=2)
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def spectrum(t, y, base_hz, start, points=4096):
    """Amplitudes at multiples of base_hz over exactly one base period."""
    period = 1 / base_hz
    if start < t[0] or start + period > t[-1] + 1e-6 * period:
        raise MeasureError("record does not hold the window")
    grid = start + np.arange(points) * (period / points)
    return np.abs(np.fft.rfft(np.interp(grid, t, y))) * 2 / points


def harmonic_figures(t, y, frequency, periods=1):
    bins = spectrum(t, y, frequency / periods, LEAD_S)
    fundamental = bins[periods]
    harmonics = bins[periods * np.arange(2, HARMONICS + 1)]
    thd = 10 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2)
    hd3 = 20 * np.log10(bins[3 * periods] / fundamental)
    return thd, hd3, bins


def two_tone_figures(t, y):
    low, high = TWO_TONE_HZ
    spacing = high - low
    bins = spectrum(t, y, spacing, LEAD_S)
    tones = bins[[round(low / spacing), round(high / spacing)]]
    products = bins[[round((2 * low - high) / spacing),
                     round((2 * high - low) / spacing)]]
    return 20 * np.log10(products.max() / tones.min())


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def row(sweep, amplitude, frequency, thd="", hd3="", im3="", spur="",
        status="ok"):
    def text(value):
        return value if isinstance(value, str) else f"{value:.2f}"
    return [sweep, f"{amplitude:g}", f"{frequency / 1e6:g}", text(thd),
            text(hd3), text(im3), text(spur), status]


def single(parameters, osdi, folder, sweep, amplitude, frequency):
    step = 1 / frequency / POINTS_PER_PERIOD
    try:
        t, y = simulate(tone_deck(parameters, osdi,
                                  [(amplitude * FULL_SCALE_V, frequency)],
                                  1 / frequency, step), folder)
        thd, hd3, _ = harmonic_figures(t, y, frequency)
    except MeasureError as error:
        return row(sweep, amplitude, frequency, status=f"failed: {error}")
    return row(sweep, amplitude, frequency, thd, hd3)


def run_sweeps(parameters, osdi, work):
    rows = []
    for amplitude in AMPLITUDES:
        rows.append(single(parameters, osdi, work / f"amplitude_{amplitude:g}",
                           "thd_amplitude", amplitude, TONE_HZ))
    for frequency in FREQUENCIES:
        rows.append(single(parameters, osdi,
                           work / f"frequency_{frequency / 1e6:g}",
                           "thd_frequency", 1.0, frequency))

    # two tones of half scale each
    low, high = TWO_TONE_HZ
    window = 1 / (high - low)
    try:
        t, y = simulate(tone_deck(parameters, osdi,
                                  [(FULL_SCALE_V / 2, low),
                                   (FULL_SCALE_V / 2, high)],
                                  window, 1 / high / POINTS_PER_PERIOD),
                        work / "two_tone")
        rows.append(row("two_tone", 0.5, low, im3=two_tone_figures(t, y)))
    except MeasureError as error:
        rows.append(row("two_tone", 0.5, low, status=f"failed: {error}"))

    # long spectrum of the full-scale tone
    try:
        t, y = simulate(tone_deck(parameters, osdi,
                                  [(FULL_SCALE_V, TONE_HZ)],
                                  SPECTRUM_PERIODS / TONE_HZ,
                                  1 / TONE_HZ / POINTS_PER_PERIOD),
                        work / "spectrum")
        thd, hd3, bins = harmonic_figures(t, y, TONE_HZ, SPECTRUM_PERIODS)
        tone_bins = SPECTRUM_PERIODS * np.arange(1, 40)
        spurs = np.delete(bins[1:SPECTRUM_PERIODS * 40], tone_bins - 1)
        floor = 20 * np.log10(spurs.max() / bins[SPECTRUM_PERIODS])
        rows.append(row("spectrum", 1.0, TONE_HZ, thd, hd3, spur=floor))
    except MeasureError as error:
        rows.append(row("spectrum", 1.0, TONE_HZ, status=f"failed: {error}"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="model.params of a model bench run")
    parser.add_argument("--run", default="", help="the run that wrote them")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_sweeps.csv"))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_sweeps"))
    arguments = parser.parse_args(argv)

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_parameters(arguments.parameters)
        osdi = model.compile_model(work)
    except MeasureError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    rows = run_sweeps(parameters, osdi, work)

    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    lines = ["# Generated by model/sweeps.py from the Verilog-A model, not from transistors.",
             f"# Parameters from {arguments.run or arguments.parameters}: {values}",
             "# Full scale is 0.4 V peak differential. THD counts harmonics 2 to 7 over one",
             "# period after a 50 ns lead-in. two_tone holds IM3 of 9 and 10 MHz at half scale each,",
             "# and spectrum the largest bin off the harmonics over 20 periods (spur_dbc).",
             ",".join(COLUMNS)]
    lines += [",".join(fields) for fields in rows]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    failed = [fields for fields in rows if fields[-1].startswith("failed")]
    for fields in failed:
        print(f"sweeps: {fields[0]} at {fields[1]} of full scale, "
              f"{fields[2]} MHz: {fields[-1]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
