# ----------------------------------------------------------------------------
# measure.py    figures from ngspice wrdata records
# ----------------------------------------------------------------------------

from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

DROP_3DB            = 3.0103        # dB, half power
FIT_SPAN            = 1.5           # fit band, times f3db
FIT_MIN_POINTS      = 5
FIT_MAX_RMS         = 0.2           # relative residual of an acceptable fit
HARMONIC_MIN_POINTS = 8             # samples per period of the top harmonic
GRID_MIN_POINTS     = 1024
GRID_MAX_POINTS     = 2 ** 21
LATENCY_MIN_STEPS   = 100


class MeasureError(ValueError):
    pass


class Lowpass2(NamedTuple):
    f0_hz: float
    q: float
    k: float
    delay_s: float


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name, complex_ok=False):
    array = np.asarray(values)
    if np.iscomplexobj(array) and not complex_ok:
        raise MeasureError(f"{name} must be real")
    if not np.iscomplexobj(array):
        try:
            array = array.astype(float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _scalar(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive")
    return number


def _axis(values, name, min_points=2):
    axis = _vector(values, name)
    if axis.size < min_points:
        raise MeasureError(f"{name} has {axis.size} points, {min_points} needed")
    if not np.all(np.diff(axis) > 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return axis


def _matched(axis, values, name, complex_ok=False):
    data = _vector(values, name, complex_ok)
    if data.size != axis.size:
        raise MeasureError(f"{name} has {data.size} points, axis has {axis.size}")
    return data


def _frequency_axis(freq, name="freq"):
    axis = _axis(freq, name)
    if axis[0] <= 0:
        raise MeasureError(f"{name} must be positive for log interpolation")
    return axis


def _uniform_grid(t, max_step=None):
    span = t[-1] - t[0]
    step = float(np.median(np.diff(t)))
    if max_step is not None:
        step = min(step, max_step)
    step = min(step, span / (GRID_MIN_POINTS - 1))
    count = int(np.ceil(span / step * (1 - 1e-12))) + 1
    if count > GRID_MAX_POINTS:
        raise MeasureError(f"uniform grid would need {count} points")
    return np.linspace(t[0], t[-1], count)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_wrdata(path, ncols=None):
    """Read an ngspice wrdata file into a 2-D float array, one row a line.

    Blank lines are skipped. Every other line must hold the same number of
    finite numbers, and exactly ncols when ncols is given.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number line") from error
        if rows and len(row) != len(rows[0]):
            raise MeasureError(
                f"{path}:{number}: {len(row)} columns, {len(rows[0])} before")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if ncols is not None and data.shape[1] != ncols:
        raise MeasureError(f"{path}: {data.shape[1]} columns, {ncols} expected")
    return data


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def f3db(freq, mag):
    """First frequency where |mag| is 3.0103 dB below its lowest-frequency value.

    mag may be real or complex. The crossing is interpolated in dB against
    log frequency.
    """
    freq = _frequency_axis(freq)
    level = np.abs(_matched(freq, mag, "mag", complex_ok=True))
    if level[0] <= 0:
        raise MeasureError("mag is zero at the lowest frequency")

    target = level[0] * 10 ** (-DROP_3DB / 20)
    below = np.nonzero(level < target)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB within the sweep")

    i = below[0]
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(level[i - 1:i + 1])
    if not np.isfinite(db[1]):
        return float(freq[i])
    fraction = (20 * np.log10(target) - db[0]) / (db[1] - db[0])
    log_f = np.log10(freq[i - 1:i + 1])
    return float(10 ** (log_f[0] + fraction * (log_f[1] - log_f[0])))


def peaking_db(freq, mag):
    """Largest gain over the lowest-frequency gain, in dB, never negative."""
    freq = _frequency_axis(freq)
    level = np.abs(_matched(freq, mag, "mag", complex_ok=True))
    if level[0] <= 0:
        raise MeasureError("mag is zero at the lowest frequency")
    return max(0.0, float(20 * np.log10(level.max() / level[0])))


def _lowpass2(s, w0, q, k, delay):
    return k * np.exp(-s * delay) / (1 + s / (w0 * q) + (s / w0) ** 2)


def _f3db_ratio(q):
    a = 1 - 1 / (2 * q * q)
    return np.sqrt(a + np.sqrt(a * a + 1))


def fit_lowpass2(freq, h):
    """Fit K exp(-sT) / (1 + s/(w0 Q) + (s/w0)^2) to complex h up to 1.5 f3db.

    Returns Lowpass2(f0_hz, q, k, delay_s). The residual is relative to |h|.
    """
    freq = _frequency_axis(freq)
    h = _matched(freq, h, "h", complex_ok=True).astype(complex)
    cutoff = f3db(freq, h)

    band = freq <= FIT_SPAN * cutoff
    if np.count_nonzero(band) < FIT_MIN_POINTS:
        raise MeasureError(f"fewer than {FIT_MIN_POINTS} points below "
                           f"{FIT_SPAN} f3db")
    s = 2j * np.pi * freq[band]
    data = h[band]
    weight = 1 / np.abs(data)

    def residual(p, w_scale):
        model = _lowpass2(s, w_scale * np.exp(p[0]), np.exp(p[1]), p[2],
                          p[3] / w_scale)
        error = (model - data) * weight
        return np.concatenate([error.real, error.imag])

    # Several starting Q values, because a start on the wrong side of
    # Q = 0.707 can settle in a local minimum with the delay absorbing phase.
    best = None
    for q_start in (0.5, 0.707, 1.0, 2.0):
        w_scale = 2 * np.pi * cutoff / _f3db_ratio(q_start)
        start = [0.0, np.log(q_start), float(data[0].real), 0.0]
        result = optimize.least_squares(residual, start, args=(w_scale,),
                                        x_scale="jac", xtol=1e-12, ftol=1e-12)
        if result.success and (best is None or result.cost < best[0].cost):
            best = (result, w_scale)
    if best is None:
        raise MeasureError("second-order fit did not converge")

    result, w_scale = best
    rms = np.sqrt(2 * result.cost / data.size)
    if not np.isfinite(rms) or rms > FIT_MAX_RMS:
        raise MeasureError(f"second-order fit residual {rms:.3g} too large")
    p = result.x
    return Lowpass2(f0_hz=float(w_scale * np.exp(p[0]) / (2 * np.pi)),
                    q=float(np.exp(p[1])),
                    k=float(p[2]),
                    delay_s=float(p[3] / w_scale))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def thd_dbc(t, y, f0, nharm=7, periods=None):
    """THD of a tone at f0, harmonics 2 to nharm, in dBc.

    The last whole number of periods (or the given number) is resampled
    uniformly, so that every harmonic falls on an FFT bin.
    """
    t = _axis(t, "t")
    y = _matched(t, y, "y")
    f0 = _scalar(f0, "f0")
    if int(nharm) != nharm or nharm < 2:
        raise MeasureError("nharm must be an integer of at least 2")
    nharm = int(nharm)

    period = 1 / f0
    available = int(np.floor((t[-1] - t[0]) / period + 1e-9))
    if periods is None:
        periods = available
    elif int(periods) != periods or periods > available:
        raise MeasureError(f"{periods} periods asked, {available} in record")
    periods = int(periods)
    if periods < 2:
        raise MeasureError(f"record holds {available} periods, 2 needed")

    start = t[-1] - periods * period
    inside = t >= start - 1e-9 * period
    largest_step = np.diff(t[inside]).max() if inside.sum() > 1 else np.inf
    if largest_step > period / nharm / HARMONIC_MIN_POINTS:
        raise MeasureError(f"step {largest_step:.3g} s too coarse for "
                           f"harmonic {nharm}")

    raw_per_period = inside.sum() / periods
    per_period = int(2 ** np.ceil(np.log2(max(raw_per_period,
                                              4 * nharm * HARMONIC_MIN_POINTS))))
    grid = start + np.arange(periods * per_period) * (period / per_period)
    samples = np.interp(grid, t, y)
    samples -= samples.mean()

    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    harmonics = spectrum[periods * np.arange(2, nharm + 1)]
    return float(10 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(t, y, t0, final, tol):
    """Time after t0 at which y last leaves the band final +- tol.

    Returns 0 when y never leaves the band after t0. The exit is
    interpolated between samples.
    """
    t = _axis(t, "t")
    y = _matched(t, y, "y")
    t0 = _scalar(t0, "t0", positive=False)
    final = _scalar(final, "final", positive=False)
    tol = _scalar(tol, "tol")

    after = t >= t0
    if np.count_nonzero(after) < 2:
        raise MeasureError("record ends before t0")
    times = t[after]
    excess = np.abs(y[after] - final) - tol
    if excess[-1] > 0:
        raise MeasureError("record ends outside the band")

    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    fraction = excess[i] / (excess[i] - excess[i + 1])
    return float(times[i] + fraction * (times[i + 1] - times[i]) - t0)


# ----------------------------------------------------------------------------
# Reference responses
# ----------------------------------------------------------------------------

def butterworth2_response(t, u, fc, dc_gain):
    """Output of an ideal second-order Butterworth low-pass to u(t), on t.

    The filter starts at rest with u held at u[0], so an input offset gives
    no start-up step.
    """
    t = _axis(t, "t")
    u = _matched(t, u, "u")
    fc = _scalar(fc, "fc")
    dc_gain = _scalar(dc_gain, "dc_gain", positive=False)

    w = 2 * np.pi * fc
    system = signal.StateSpace(*signal.tf2ss([dc_gain * w * w],
                                             [1, np.sqrt(2) * w, w * w]))
    grid = _uniform_grid(t)
    drive = np.interp(grid, t, u)
    rest = -np.linalg.solve(system.A, system.B[:, 0]) * drive[0]
    _, output, _ = signal.lsim(system, drive, grid - grid[0], X0=rest)
    return np.interp(t, grid, output)


def _transfer_on(bins, freq, h):
    magnitude = np.abs(h)
    phase = np.unwrap(np.angle(h))

    # Hold DC real, at the multiple of pi nearest the lowest-frequency phase.
    dc_phase = np.pi * np.round(phase[0] / np.pi)

    log_f = np.log(freq)
    transfer = np.zeros(bins.size, dtype=complex)
    low = bins < freq[0]
    transfer[low] = magnitude[0] * np.exp(1j * (
        dc_phase + (phase[0] - dc_phase) * bins[low] / freq[0]))
    mid = ~low & (bins <= freq[-1])
    log_bins = np.log(bins[mid])
    transfer[mid] = (np.exp(np.interp(log_bins, log_f, np.log(magnitude)))
                     * np.exp(1j * np.interp(log_bins, log_f, phase)))
    transfer[0] = magnitude[0] * np.cos(dc_phase)
    return transfer


def linear_response_from_ac(t, u, freq, h):
    """Output of the linear system with measured transfer h(freq) to u(t), on t.

    Magnitude and unwrapped phase are interpolated against log frequency,
    the DC value is the lowest-frequency gain, and the transfer is zero above
    the sweep, so the sweep must cover the input's bandwidth.
    """
    t = _axis(t, "t")
    u = _matched(t, u, "u")
    freq = _frequency_axis(freq)
    h = _matched(freq, h, "h", complex_ok=True).astype(complex)
    if np.any(h == 0):
        raise MeasureError("h is zero at some frequency")

    grid = _uniform_grid(t)
    drive = np.interp(grid, t, u)
    offset = drive[0]
    drive = drive - offset

    # Pad with the last input level for one record length, then with zero,
    # so neither the end of the record nor the return to zero wraps onto it.
    count = grid.size
    length = int(2 ** np.ceil(np.log2(4 * count)))
    padded = np.zeros(length)
    padded[:count] = drive
    padded[count:2 * count] = drive[-1]

    step = grid[1] - grid[0]
    bins = np.fft.rfftfreq(length, step)
    transfer = _transfer_on(bins, freq, h)
    output = np.fft.irfft(np.fft.rfft(padded) * transfer, length)[:count]
    output += transfer[0].real * offset
    return np.interp(t, grid, output)


# ----------------------------------------------------------------------------
# Pulse error
# ----------------------------------------------------------------------------

def pulse_error_pct(t, y, y_ref, max_latency):
    """Peak error of y against y_ref in percent of max |y_ref|, and the delay.

    y lags y_ref by a delay in [0, max_latency], chosen to minimise the
    squared error. Both are compared over t[0] to t[-1] - max_latency.
    Returns (error_pct, delay_s).
    """
    t = _axis(t, "t")
    y = _matched(t, y, "y")
    y_ref = _matched(t, y_ref, "y_ref")
    max_latency = _scalar(max_latency, "max_latency")
    if max_latency >= t[-1] - t[0]:
        raise MeasureError("max_latency is not shorter than the record")

    grid = _uniform_grid(t, max_step=max_latency / LATENCY_MIN_STEPS)
    step = grid[1] - grid[0]
    later = np.interp(grid, t, y)
    reference = np.interp(grid, t, y_ref)
    shifts = int(np.floor(max_latency / step + 1e-9))
    window = grid.size - shifts
    compared = reference[:window]
    scale = np.abs(compared).max()
    if scale <= 0:
        raise MeasureError("y_ref is zero over the compared span")

    # Coarse search on whole grid steps
    cost = np.array([np.sum((later[k:k + window] - compared) ** 2)
                     for k in range(shifts + 1)])
    best = int(np.argmin(cost))
    if best == 0 or best == shifts:
        raise MeasureError("best latency is at the edge of the search range")

    # Refinement between neighbouring steps
    times = grid[:window]

    def error(delay):
        return np.interp(times + delay, t, y) - compared

    refined = optimize.minimize_scalar(
        lambda delay: np.sum(error(delay) ** 2),
        bounds=((best - 1) * step, (best + 1) * step), method="bounded",
        options={"xatol": step * 1e-4})
    delay = float(refined.x)
    return float(100 * np.abs(error(delay)).max() / scale), delay


# ----------------------------------------------------------------------------
# Worst device
# ----------------------------------------------------------------------------

def worst(values):
    """Largest value over every named array, as (value, name)."""
    if not isinstance(values, dict) or not values:
        raise MeasureError("no values")
    largest = None
    for name, data in values.items():
        array = _vector(np.ravel(data), str(name))
        peak = float(array.max())
        if largest is None or peak > largest[0]:
            largest = (peak, name)
    return largest
