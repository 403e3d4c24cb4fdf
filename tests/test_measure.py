# ----------------------------------------------------------------------------
# test_measure.py    known answers for the bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

RC_F3DB = 1 / (2 * np.pi * 1e3 * 1e-9)     # rc_lowpass.sp, 1 kohm and 1 nF
FC      = 50e6


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def lowpass2(freq, f0, q, k=1.0, delay=0.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return k * np.exp(-s * delay) / (1 + s / (w0 * q) + (s / w0) ** 2)


def sweep(start=1e5, stop=1e10, per_decade=40):
    return np.logspace(np.log10(start), np.log10(stop),
                       int(round(np.log10(stop / start) * per_decade)) + 1)


def gaussian(t, centre, fwhm):
    sigma = fwhm / (2 * np.sqrt(2 * np.log(2)))
    return np.exp(-0.5 * ((t - centre) / sigma) ** 2)


def uneven_grid(stop, step):
    # Steps vary from 0.6 to 1.4 times nominal, as a SPICE transient's do.
    base = np.arange(0, stop, step)
    return base + 2.9 * step * np.sin(base / (7.3 * step))


def tone(t, f0, harmonics, offset=0.0):
    y = offset + np.sin(2 * np.pi * f0 * t)
    for order, amplitude in harmonics.items():
        y = y + amplitude * np.sin(2 * np.pi * order * f0 * t + 0.3 * order)
    return y


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_read_wrdata_ngspice_record():
    data = measure.read_wrdata(CASES / "rc_lowpass_ac.txt", ncols=4)
    assert data.shape == (51, 4)
    assert data[0, 0] == pytest.approx(1e3)
    assert data[-1, 0] == pytest.approx(1e8)
    np.testing.assert_array_equal(data[:, 0], data[:, 2])

    h = data[:, 1] + 1j * data[:, 3]
    assert measure.f3db(data[:, 0], h) == pytest.approx(RC_F3DB, rel=2e-3)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "wrdata_text.txt",
    "wrdata_ragged.txt",
    "wrdata_nan.txt",
    "wrdata_empty.txt",
])
def test_read_wrdata_refuses(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_column_count():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "rc_lowpass_ac.txt", ncols=2)


# ----------------------------------------------------------------------------
# f3db and peaking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q, ratio", [
    (1 / np.sqrt(2), 1.0),
    (1.0, np.sqrt(0.5 + np.sqrt(1.25))),
    (0.5, np.sqrt(np.sqrt(2) - 1)),
])
def test_f3db_second_order(q, ratio):
    freq = sweep()
    assert measure.f3db(freq, np.abs(lowpass2(freq, FC, q))) == \
        pytest.approx(ratio * FC, rel=1e-3)


def test_f3db_gain_and_sign_do_not_matter():
    freq = sweep()
    h = lowpass2(freq, FC, 0.9, k=-7.5, delay=2e-9)
    assert measure.f3db(freq, h) == pytest.approx(
        measure.f3db(freq, lowpass2(freq, FC, 0.9)), rel=1e-9)


def test_f3db_takes_first_crossing():
    freq = sweep(1e6, 1e9)
    mag = np.ones_like(freq)
    mag[(freq > 20e6) & (freq < 30e6)] = 0.5
    assert 15e6 < measure.f3db(freq, mag) < 21e6


@pytest.mark.parametrize("freq, mag", [
    (sweep()[::-1], np.abs(lowpass2(sweep()[::-1], FC, 0.707))),
    (sweep(), np.where(sweep() > 1e8, np.nan, 1.0)),
    ([], []),
    (sweep(), np.ones(sweep().size)),
    (sweep(), np.ones(sweep().size - 1)),
    (np.linspace(0, 1e9, 11), np.linspace(1, 0.1, 11)),
])
def test_f3db_refuses(freq, mag):
    with pytest.raises(MeasureError):
        measure.f3db(freq, mag)


@pytest.mark.parametrize("q, peaking", [
    (1 / np.sqrt(2), 0.0),
    (0.5, 0.0),
    (1.0, 20 * np.log10(1 / np.sqrt(0.75))),
    (2.0, 20 * np.log10(2 / np.sqrt(1 - 1 / 16))),
])
def test_peaking_second_order(q, peaking):
    freq = sweep(per_decade=400)
    assert measure.peaking_db(freq, lowpass2(freq, FC, q, k=3.0)) == \
        pytest.approx(peaking, abs=1e-4)


def test_peaking_falling_response_is_zero():
    freq = sweep()
    assert measure.peaking_db(freq, 1 / (1 + freq / 1e7)) == 0.0


def test_peaking_refuses():
    with pytest.raises(MeasureError):
        measure.peaking_db(sweep(), np.zeros(sweep().size))
    with pytest.raises(MeasureError):
        measure.peaking_db([], [])


# ----------------------------------------------------------------------------
# fit_lowpass2
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f0, q, k, delay", [
    (50e6, 0.707, 2.5, 1.2e-9),
    (42e6, 1.0, -0.8, 0.3e-9),
    (61e6, 0.55, 1.0, 0.0),
])
def test_fit_lowpass2_recovers(f0, q, k, delay):
    freq = sweep(1e5, 1e10, 20)
    fit = measure.fit_lowpass2(freq, lowpass2(freq, f0, q, k, delay))
    assert fit.f0_hz == pytest.approx(f0, rel=1e-4)
    assert fit.q == pytest.approx(q, rel=1e-4)
    assert fit.k == pytest.approx(k, rel=1e-4)
    assert fit.delay_s == pytest.approx(delay, abs=1e-13)
    f0_hz, q_fit, k_fit, delay_s = fit
    assert (f0_hz, q_fit, k_fit, delay_s) == tuple(fit)


def test_fit_lowpass2_ignores_far_stopband():
    # A parasitic pole at 2 GHz barely touches the band up to 1.5 f3db.
    freq = sweep(1e5, 1e10, 20)
    h = lowpass2(freq, FC, 0.707) / (1 + 1j * freq / 2e9)
    fit = measure.fit_lowpass2(freq, h)
    assert fit.f0_hz == pytest.approx(FC, rel=0.01)
    assert fit.q == pytest.approx(0.707, rel=0.02)


def test_fit_lowpass2_refuses():
    freq = sweep(1e5, 1e10, 20)
    h = lowpass2(freq, FC, 0.707)
    with pytest.raises(MeasureError):
        measure.fit_lowpass2(freq, np.where(freq > 1e9, np.nan, h))
    sparse = sweep(1e5, 1e10, 1)
    with pytest.raises(MeasureError):
        measure.fit_lowpass2(sparse, lowpass2(sparse, FC, 0.707))
    with pytest.raises(MeasureError):
        measure.fit_lowpass2(freq, np.ones(freq.size, dtype=complex))


# ----------------------------------------------------------------------------
# thd_dbc
# ----------------------------------------------------------------------------

F_TONE = 5e6


def test_thd_third_harmonic():
    t = uneven_grid(2.05e-6, 0.5e-9)
    y = tone(t, F_TONE, {3: 0.01}, offset=0.7)
    assert measure.thd_dbc(t, y, F_TONE) == pytest.approx(-40.0, abs=0.02)


def test_thd_sums_harmonics_up_to_nharm_only():
    t = uneven_grid(2.05e-6, 0.5e-9)
    y = tone(t, F_TONE, {2: 0.01, 7: 0.02, 8: 0.3})
    expected = 10 * np.log10(0.01 ** 2 + 0.02 ** 2)
    assert measure.thd_dbc(t, y, F_TONE) == pytest.approx(expected, abs=0.02)
    assert measure.thd_dbc(t, y, F_TONE, nharm=6) == \
        pytest.approx(-40.0, abs=0.02)


def test_thd_uses_last_periods():
    t = uneven_grid(2.05e-6, 0.5e-9)
    y = tone(t, F_TONE, {3: 0.01})
    y[t < 0.04e-6] = 3.0
    assert measure.thd_dbc(t, y, F_TONE) == pytest.approx(-40.0, abs=0.02)

    early = t < 0.3e-6
    y[early] += 0.5 * np.sin(2 * np.pi * 2 * F_TONE * t[early])
    assert measure.thd_dbc(t, y, F_TONE, periods=4) == \
        pytest.approx(-40.0, abs=0.02)
    assert measure.thd_dbc(t, y, F_TONE, periods=10) > -30


@pytest.mark.parametrize("stop, step, periods", [
    (0.35e-6, 0.5e-9, None),
    (2.05e-6, 10e-9, None),
    (2.05e-6, 0.5e-9, 20),
    (0.0, 0.5e-9, None),
])
def test_thd_refuses_short_or_coarse(stop, step, periods):
    t = np.arange(0, stop, step)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, tone(t, F_TONE, {3: 0.01}), F_TONE, periods=periods)


def test_thd_refuses_garbled():
    t = np.arange(0, 2e-6, 0.5e-9)
    y = tone(t, F_TONE, {3: 0.01})
    y[100] = np.nan
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, y, F_TONE)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t[::-1], y[::-1], F_TONE)


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

T0  = 100e-9
TAU = 20e-9


def first_order(t, tau, start, final):
    return np.where(t < T0, start,
                    final + (start - final) * np.exp(-(t - T0) / tau))


@pytest.mark.parametrize("start, final", [(0.0, 1.0), (2.0, 1.0), (0.5, -1.5)])
def test_settle_first_order(start, final):
    t = np.arange(0, 400e-9, 0.1e-9)
    tol = 0.01 * abs(final - start)
    y = first_order(t, TAU, start, final)
    assert measure.settle_time(t, y, T0, final, tol) == \
        pytest.approx(TAU * np.log(100), rel=1e-3)


def test_settle_counts_last_exit():
    t = np.arange(0, 400e-9, 0.1e-9)
    y = first_order(t, TAU, 0.0, 1.0)
    y[(t > 299.95e-9) & (t < 301.05e-9)] = 1.05
    assert measure.settle_time(t, y, T0, 1.0, 0.01) == \
        pytest.approx(201.08e-9, abs=1e-12)


def test_settle_inside_from_start():
    t = np.arange(0, 400e-9, 0.1e-9)
    assert measure.settle_time(t, np.ones(t.size), T0, 1.0, 0.01) == 0.0


def test_settle_refuses():
    t = np.arange(0, 400e-9, 0.1e-9)
    slow = first_order(t, 200e-9, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, slow, T0, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(t.size), 500e-9, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time([], [], T0, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(t.size), T0, 1.0, -0.01)
    y = np.ones(t.size)
    y[50] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(t, y, T0, 1.0, 0.01)


# ----------------------------------------------------------------------------
# butterworth2_response
# ----------------------------------------------------------------------------

def butterworth_step(t, fc, gain):
    a = 2 * np.pi * fc / np.sqrt(2)
    return np.where(t < 0, 0.0,
                    gain * (1 - np.exp(-a * t) * (np.cos(a * t) + np.sin(a * t))))


def test_butterworth_step():
    t = uneven_grid(100e-9, 10e-12)
    u = 0.25 + (t >= 10e-9)
    y = measure.butterworth2_response(t, u, FC, 2.0)
    expected = 0.5 + butterworth_step(t - 10e-9, FC, 2.0)
    np.testing.assert_allclose(y, expected, atol=3e-3)
    assert y.max() == pytest.approx(0.5 + 2.0 * (1 + np.exp(-np.pi)), rel=1e-3)


def test_butterworth_tone_at_cutoff():
    t = np.arange(0, 200e-9, 10e-12)
    u = np.sin(2 * np.pi * FC * t)
    y = measure.butterworth2_response(t, u, FC, -3.0)
    late = t > 150e-9
    expected = -3.0 / np.sqrt(2) * np.sin(2 * np.pi * FC * t[late] - np.pi / 2)
    np.testing.assert_allclose(y[late], expected, atol=2e-3)


def test_butterworth_refuses():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.butterworth2_response(t, np.ones(t.size - 1), FC, 1.0)
    with pytest.raises(MeasureError):
        measure.butterworth2_response(t, np.ones(t.size), 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.butterworth2_response(t[:1], [1.0], FC, 1.0)
    with pytest.raises(MeasureError):
        measure.butterworth2_response(t, np.full(t.size, np.inf), FC, 1.0)


# ----------------------------------------------------------------------------
# linear_response_from_ac
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [1.5, -1.5])
def test_linear_response_matches_butterworth(gain):
    t = uneven_grid(100e-9, 20e-12)
    u = 0.3 + gaussian(t, 20e-9, 4e-9)
    delay = 1e-9
    freq = sweep(1e4, 2e10, 50)
    h = lowpass2(freq, FC, 1 / np.sqrt(2), gain, delay)
    y = measure.linear_response_from_ac(t, u, freq, h)
    expected = measure.butterworth2_response(t, u, FC, gain)
    expected = np.interp(t - delay, t, expected)
    np.testing.assert_allclose(y, expected, atol=2e-3 * abs(gain))
    assert y[0] == pytest.approx(0.3 * gain, rel=1e-3)


def test_linear_response_rc_record():
    data = measure.read_wrdata(CASES / "rc_lowpass_ac.txt", ncols=4)
    h = data[:, 1] + 1j * data[:, 3]
    tau = 1e3 * 1e-9
    t = np.arange(0, 10e-6, 2e-9)
    u = (t >= 1e-6).astype(float)
    y = measure.linear_response_from_ac(t, u, data[:, 0], h)
    expected = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    np.testing.assert_allclose(y, expected, atol=0.01)


def test_linear_response_refuses():
    t = np.arange(0, 100e-9, 20e-12)
    u = gaussian(t, 20e-9, 4e-9)
    freq = sweep()
    h = lowpass2(freq, FC, 0.707)
    with pytest.raises(MeasureError):
        measure.linear_response_from_ac(t, u, freq[::-1], h)
    with pytest.raises(MeasureError):
        measure.linear_response_from_ac(t, u, freq, h[:-1])
    with pytest.raises(MeasureError):
        measure.linear_response_from_ac(t, u, freq, np.where(freq > 1e9, np.nan, h))
    with pytest.raises(MeasureError):
        measure.linear_response_from_ac(t, u, [], [])


# ----------------------------------------------------------------------------
# pulse_error_pct
# ----------------------------------------------------------------------------

def pulse_pair(delay, scale=1.0):
    t = uneven_grid(60e-9, 20e-12)
    return t, scale * gaussian(t, 20e-9 + delay, 4e-9), gaussian(t, 20e-9, 4e-9)


def test_pulse_delayed_copy():
    t, y, y_ref = pulse_pair(1.37e-9)
    error, delay = measure.pulse_error_pct(t, y, y_ref, 5e-9)
    assert delay == pytest.approx(1.37e-9, abs=2e-12)
    assert error < 0.1


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_pulse_scaled_copy(scale):
    t, y, y_ref = pulse_pair(2.6e-9, scale)
    error, delay = measure.pulse_error_pct(t, y, y_ref, 5e-9)
    assert delay == pytest.approx(2.6e-9, abs=2e-12)
    assert error == pytest.approx(10.0, abs=0.05)


def test_pulse_error_is_peak_not_mean():
    t, y, y_ref = pulse_pair(1e-9)
    y = y + 0.05 * gaussian(t, 40e-9, 0.5e-9)
    error, _ = measure.pulse_error_pct(t, y, y_ref, 5e-9)
    assert error == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("delay", [0.0, -1.5e-9, 6e-9])
def test_pulse_refuses_latency_at_edge(delay):
    t, y, y_ref = pulse_pair(delay)
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(t, y, y_ref, 5e-9)


def test_pulse_refuses_garbled():
    t, y, y_ref = pulse_pair(1e-9)
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(t, y[:-1], y_ref, 5e-9)
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(t, y, np.zeros(t.size), 5e-9)
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(t, y, y_ref, 100e-9)
    y[10] = np.nan
    with pytest.raises(MeasureError):
        measure.pulse_error_pct(t, y, y_ref, 5e-9)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("xq1", "xq2"), ("xq2", "xq1")])
def test_worst_either_order(order):
    vce = {"xq1": np.array([0.2, 1.31, 0.9]), "xq2": np.array([0.1, 1.42, 0.3])}
    assert measure.worst({name: vce[name] for name in order}) == (1.42, "xq2")


def test_worst_negative_values():
    assert measure.worst({"a": [-0.3, -0.2], "b": [-0.1, -0.5]}) == (-0.1, "b")


@pytest.mark.parametrize("values", [
    {},
    {"xq1": [0.2, np.nan]},
    {"xq1": [0.2], "xq2": []},
    {"xq1": ["high"]},
    [0.2, 0.3],
])
def test_worst_refuses(values):
    with pytest.raises(MeasureError):
        measure.worst(values)
