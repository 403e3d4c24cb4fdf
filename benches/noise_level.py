# ----------------------------------------------------------------------------
# noise_level.py    output noise and quasi-static SNR from .noise
#                   (run as 'post.py noise_level')
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure                                          # noqa: E402
from measure import MeasureError                        # noqa: E402

FULL_SCALE_V  = 0.4             # peak differential input
BAND_LOW_HZ   = 10e3
BAND_HIGH_HZ  = 100e6
SPOT_HZ       = 1e6
EDGE_TOL      = 1e-6            # relative, band edges against the sweep
CYCLE_POINTS  = 4096            # phase points over a quarter period


# ----------------------------------------------------------------------------
# Noise power
# ----------------------------------------------------------------------------

def _segment_power(f1, p1, f2, p2, low, high):
    """Integral of a power law through (f1, p1) and (f2, p2) from low to high."""
    slope = np.log(p2 / p1) / np.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * np.log(high / low)
    return p1 * f1 / (slope + 1) * ((high / f1) ** (slope + 1)
                                    - (low / f1) ** (slope + 1))


def band_power(freq, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Noise power (V^2) of a density (V/rtHz) from low to high.

    The power is taken as a power law between sweep points, as ngspice
    integrates onoise_total.
    """
    freq = measure._frequency_axis(freq)
    density = measure._matched(freq, density, "density")
    if np.any(density <= 0):
        raise MeasureError("density must be positive")
    if not low < high:
        raise MeasureError("band edges out of order")
    if low < freq[0] * (1 - EDGE_TOL) or high > freq[-1] * (1 + EDGE_TOL):
        raise MeasureError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does "
                           f"not hold {low:.3g} to {high:.3g} Hz")
    power = density ** 2
    total = 0.0
    for k in range(freq.size - 1):
        start = max(freq[k], low)
        stop = min(freq[k + 1], high)
        if stop > start:
            total += _segment_power(freq[k], power[k], freq[k + 1],
                                    power[k + 1], start, stop)
    return float(total)


def spot_density(freq, density, at_hz=SPOT_HZ):
    freq = measure._frequency_axis(freq)
    density = measure._matched(freq, density, "density")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"sweep does not hold {at_hz:.3g} Hz")
    return float(np.exp(np.interp(np.log(at_hz), np.log(freq),
                                  np.log(density))))


# ----------------------------------------------------------------------------
# Quasi-static SNR
# ----------------------------------------------------------------------------

def cycle_power(levels, powers, amplitude):
    """Noise power averaged over one period of a tone of peak amplitude.

    levels are DC inputs as shares of full scale, powers the output noise
    power at each. The power is taken as even in the input and linear in
    its magnitude between levels, and is never extrapolated.
    """
    levels = measure._vector(levels, "levels")
    powers = measure._matched(levels, powers, "powers")
    order = np.argsort(levels)
    levels, powers = levels[order], powers[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels repeat")
    if levels[0] != 0:
        raise MeasureError("no noise at zero input")
    if np.any(powers <= 0):
        raise MeasureError("noise power must be positive")
    amplitude = measure._scalar(amplitude, "amplitude", positive=False)
    if not 0 <= amplitude <= levels[-1]:
        raise MeasureError(f"amplitude {amplitude:g} outside the levels "
                           f"0 to {levels[-1]:g}")
    phase = (np.arange(CYCLE_POINTS) + 0.5) * (np.pi / 2) / CYCLE_POINTS
    return float(np.mean(np.interp(amplitude * np.sin(phase), levels, powers)))


def tone_rms(gain, amplitude):
    """Output rms of a tone whose peak is amplitude times full scale."""
    return amplitude * FULL_SCALE_V / np.sqrt(2) * gain


def quasi_static_snr_db(levels, powers, gain, amplitude):
    gain = measure._scalar(gain, "gain")
    signal = tone_rms(gain, amplitude)
    if signal <= 0:
        raise MeasureError("no signal at zero amplitude")
    return float(10 * np.log10(signal ** 2
                               / cycle_power(levels, powers, amplitude)))


def idle_range_db(levels, powers, gain):
    """Full-scale tone over the noise at zero input."""
    gain = measure._scalar(gain, "gain")
    return float(10 * np.log10(tone_rms(gain, 1.0) ** 2
                               / cycle_power(levels, powers, 0.0)))


def lowest(figures):
    """Smallest value of a dict of named figures, as (value, name)."""
    if not isinstance(figures, dict) or not figures:
        raise MeasureError("no figures")
    name = min(figures, key=lambda key: figures[key])
    return float(figures[name]), name


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def read_gain(path):
    data = measure.read_wrdata(path, ncols=4)
    if data.shape[0] != 1 or data[0, 0] != data[0, 2]:
        raise MeasureError(f"{path}: one (freq, real, freq, imag) row "
                           f"expected")
    gain = float(abs(data[0, 1] + 1j * data[0, 3]))
    if gain <= 0:
        raise MeasureError(f"{path}: no gain")
    return gain


def read_density(path):
    data = measure.read_wrdata(path, ncols=2)
    return data[:, 0], data[:, 1]


def run_figures(folder):
    folder = Path(folder)
    gain = read_gain(folder / "gain.txt")
    freq, density = read_density(folder / "density.txt")
    return {"gain_5meg": gain,
            "noise_uv": np.sqrt(band_power(freq, density)) * 1e6,
            "density_1mhz_nv": spot_density(freq, density) * 1e9}
