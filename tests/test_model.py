# ----------------------------------------------------------------------------
# test_model.py    known answers for the model bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

TONE = 5e6
FULL = 160e-6


def tone_record(amplitude, a3=0.0, delay=0.0, start=0.0, length=240e-9,
                step=0.1e-9):
    """u + a3 u^3 of a sine tone of amplitude, delayed by delay."""
    t = np.arange(start, start + length + step / 2, step)
    u = amplitude * np.sin(2 * np.pi * TONE * (t - delay))
    return t, u + a3 * u ** 3


# ----------------------------------------------------------------------------
# One-period phasors
# ----------------------------------------------------------------------------

def test_one_period_reads_amplitude_and_phase():
    t = np.arange(0, 300e-9, 0.1e-9)
    y = 2.0 * np.cos(2 * np.pi * TONE * (t - 40e-9) + 0.3) \
        + 0.5 * np.cos(3 * 2 * np.pi * TONE * (t - 40e-9) - 1.0)
    phasors = model.one_period(t, y, TONE, 40e-9)
    assert abs(phasors[0]) == pytest.approx(2.0, rel=1e-3)
    assert np.angle(phasors[0]) == pytest.approx(0.3, abs=1e-3)
    assert abs(phasors[1]) < 1e-3
    assert abs(phasors[2]) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(phasors[2]) == pytest.approx(-1.0, abs=1e-3)


def test_one_period_ignores_what_lies_outside_its_period():
    t = np.arange(0, 300e-9, 0.1e-9)
    y = np.sin(2 * np.pi * TONE * t)
    y[t < 40e-9] += 5 * np.exp(-t[t < 40e-9] / 4.6e-9)
    phasors = model.one_period(t, y, TONE, 40e-9)
    assert abs(phasors[2]) < 1e-4


def test_one_period_refuses_a_short_record():
    t, y = tone_record(FULL, length=200e-9)
    with pytest.raises(MeasureError):
        model.one_period(t, y, TONE, 40e-9)


def test_one_period_refuses_a_garbled_record():
    t, y = tone_record(FULL)
    y[100] = np.nan
    with pytest.raises(MeasureError):
        model.one_period(t, y, TONE, 40e-9)
    with pytest.raises(MeasureError):
        model.one_period(t[::-1], y, TONE, 40e-9)


def test_one_period_refuses_a_sparse_record():
    t, y = tone_record(FULL, step=20e-9)
    with pytest.raises(MeasureError):
        model.one_period(t, y, TONE, 40e-9)


# ----------------------------------------------------------------------------
# Cubic coefficient
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [2e5, -2e5])
def test_signed_hd3_has_the_sign_of_the_cubic(a3):
    t, y = tone_record(FULL, a3, delay=0.6e-9)
    ratio = model.signed_hd3(model.one_period(t, y, TONE, 40e-9))
    expected = (a3 * FULL ** 2 / 4) / (1 + 3 * a3 * FULL ** 2 / 4)
    assert ratio == pytest.approx(expected, rel=1e-3)
    assert np.sign(ratio) == np.sign(a3)


def test_signed_hd3_keeps_its_sign_under_inversion():
    t, y = tone_record(FULL, -2e5)
    ratio = model.signed_hd3(model.one_period(t, y, TONE, 40e-9))
    inverted = model.signed_hd3(model.one_period(t, -y, TONE, 40e-9))
    assert inverted == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("a3", [1.5e5, -1.5e5, 3e5])
def test_fit_cubic_recovers_a3_through_a_delay(a3):
    t, y = tone_record(FULL, a3, delay=0.6e-9)
    ratio = model.signed_hd3(model.one_period(t, y, TONE, 40e-9))
    # the knee adds its own small third harmonic, which the fit takes out
    assert model.fit_cubic(ratio, FULL, knee=1.0) == pytest.approx(a3, rel=1e-3)
    assert model.fit_cubic(ratio, FULL) == pytest.approx(a3, rel=0.05)


def test_fit_cubic_refuses_an_unreachable_ratio():
    with pytest.raises(MeasureError):
        model.fit_cubic(0.5, FULL)
    with pytest.raises(MeasureError):
        model.fit_cubic(float("nan"), FULL)


def test_knee_alone_is_near_minus_91_dbc_at_full_scale():
    ratio = model.chain_hd3(0.0, FULL)
    assert 20 * np.log10(abs(ratio)) == pytest.approx(-91, abs=1)
    assert 20 * np.log10(abs(model.chain_hd3(0.0, 1.5 * FULL))) > -45


def test_hd3_dbc_of_a_known_ratio():
    assert model.hd3_dbc([1.0, 0.0, 0.01j]) == pytest.approx(-40, abs=1e-9)
    with pytest.raises(MeasureError):
        model.hd3_dbc([0.0, 0.0, 0.01])


# ----------------------------------------------------------------------------
# Integrators
# ----------------------------------------------------------------------------

def loop_runs(freq, w1, w2, d, delay1, delay2):
    """States of s x1 = -d w1 x1 - C1 x2 + w1 u, s x2 = C2 x1 + j.

    Returns the driven run (u = 1, j = 0) and the injected run (u = 0, j = 1).
    """
    s = 2j * np.pi * freq
    c1 = w1 * np.exp(-s * delay1)
    c2 = w2 * np.exp(-s * delay2)
    runs = []
    for u, j in ((1.0, 0.0), (0.0, 1.0)):
        det = (s + d * w1) * s + c1 * c2
        x1 = (w1 * u * s - c1 * j) / det
        x2 = (c2 * w1 * u + (s + d * w1) * j) / det
        runs.append((x1, x2))
    return runs


def expected_biquad(w1, w2, d, phase):
    w0 = np.sqrt(w1 * w2 * np.cos(phase))
    return w0, w0 / (d * w1 - w1 * w2 * np.sin(phase) / w0)


def test_biquad_without_excess_phase():
    freq = np.logspace(6, 9, 151)
    w1, w2, d = 2 * np.pi * 47e6, 2 * np.pi * 49e6, 1.5
    (x1, x2), (y1, y2) = loop_runs(freq, w1, w2, d, 0.0, 0.0)
    figures = model.biquad(freq, x1, x2, y1, y2, d)
    assert figures["f0_mhz"] == pytest.approx(np.sqrt(47 * 49), rel=2e-3)
    assert figures["q"] == pytest.approx(np.sqrt(w2 / w1) / d, rel=2e-3)
    assert figures["w1_mhz"] == pytest.approx(47, rel=1e-3)
    assert figures["w2_mhz"] == pytest.approx(49, rel=1e-3)
    assert abs(figures["excess1_deg"]) < 0.05
    assert abs(figures["excess2_deg"]) < 0.05


def test_biquad_counts_each_integrators_own_delay():
    freq = np.logspace(6, 9, 151)
    w1, w2, d = 2 * np.pi * 47e6, 2 * np.pi * 49e6, 1.5
    delay1, delay2 = 160e-12, 45e-12
    (x1, x2), (y1, y2) = loop_runs(freq, w1, w2, d, delay1, delay2)
    figures = model.biquad(freq, x1, x2, y1, y2, d)
    w0 = 2 * np.pi * figures["f0_mhz"] * 1e6
    assert figures["excess1_deg"] == pytest.approx(np.degrees(w0 * delay1), rel=1e-2)
    assert figures["excess2_deg"] == pytest.approx(np.degrees(w0 * delay2), rel=1e-2)
    w0_expected, q_expected = expected_biquad(w1, w2, d, w0 * (delay1 + delay2))
    assert figures["f0_mhz"] == pytest.approx(w0_expected / (2 * np.pi * 1e6), rel=3e-3)
    assert figures["q"] == pytest.approx(q_expected, rel=3e-3)
    # the delays raise Q by several percent, so a dropped term shows
    assert figures["q"] > 1.03 * np.sqrt(w2 / w1) / d


def test_biquad_moves_with_the_damping_it_is_given():
    freq = np.logspace(6, 9, 151)
    w1, w2 = 2 * np.pi * 47e6, 2 * np.pi * 49e6
    (x1, x2), (y1, y2) = loop_runs(freq, w1, w2, 1.5, 0.0, 0.0)
    low = model.biquad(freq, x1, x2, y1, y2, 1.5)
    (x1, x2), (y1, y2) = loop_runs(freq, w1, w2, 0.75, 0.0, 0.0)
    high = model.biquad(freq, x1, x2, y1, y2, 0.75)
    assert high["q"] == pytest.approx(2 * low["q"], rel=5e-3)


def test_biquad_refuses_a_swapped_path():
    freq = np.logspace(6, 9, 151)
    w1, w2, d = 2 * np.pi * 47e6, 2 * np.pi * 49e6, 1.5
    (x1, x2), (y1, y2) = loop_runs(freq, w1, w2, d, 0.0, 0.0)
    with pytest.raises(MeasureError):
        model.biquad(freq, x1, -x2, y1, y2, d)
    with pytest.raises(MeasureError):
        model.biquad(freq, x1, x2, y1, -y2, d)


def test_biquad_refuses_garbled_records():
    freq = np.logspace(6, 9, 151)
    w1, w2, d = 2 * np.pi * 47e6, 2 * np.pi * 49e6, 1.5
    (x1, x2), (y1, y2) = loop_runs(freq, w1, w2, d, 0.0, 0.0)
    with pytest.raises(MeasureError):
        model.biquad(freq, x1[:-1], x2, y1, y2, d)
    broken = x1.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        model.biquad(freq, broken, x2, y1, y2, d)
    with pytest.raises(MeasureError):
        model.biquad(freq, x1, x2, y1, y2, 10.0)


def test_damping_is_the_sink_over_the_followers_i0():
    assert model.damping(60e-6, 40e-6, 40e-6, 40e-6) == pytest.approx(1.5)
    # a follower at I0 x2-/x1+ with x2- twice x1+ carries 2 I0
    assert model.damping(60e-6, 80e-6, 20e-6, 40e-6) == pytest.approx(1.5)
    assert model.damping(30e-6, 40e-6, 40e-6, 40e-6) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        model.damping(60e-6, 0.0, 40e-6, 40e-6)


# ----------------------------------------------------------------------------
# Records and decks
# ----------------------------------------------------------------------------

def test_response_figures_of_a_butterworth_record():
    figures = model.response_figures(CASES / "butterworth_ac.txt")
    assert figures["f3db_mhz"] == pytest.approx(48.0, rel=1e-3)
    assert figures["q"] == pytest.approx(1 / np.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("name", ["wrdata_text.txt", "wrdata_nan.txt",
                                  "wrdata_empty.txt", "wrdata_ragged.txt",
                                  "missing.txt"])
def test_response_figures_refuse_a_garbled_record(name):
    with pytest.raises(MeasureError):
        model.response_figures(CASES / name)


def test_read_row_refuses_a_sweep(tmp_path):
    path = tmp_path / "row.txt"
    path.write_text("0 1 0 2\n0 3 0 4\n")
    with pytest.raises(MeasureError):
        model.read_row(path, 2)
    path.write_text("0 1 0 2\n")
    assert list(model.read_row(path, 2)) == [1, 2]


def test_common_mode_is_the_header_value_when_it_sets_one():
    text = "title\n.param vcm_in=1.5\n.include x\n.end\n"
    assert model.common_mode(model.compose(text, ".param vcm_in=1.35",
                                           "* cells")) == 1.35
    assert model.common_mode(model.compose(text, "* header", "* cells")) == 1.5


def test_common_mode_refuses_a_missing_or_garbled_value():
    with pytest.raises(MeasureError):
        model.common_mode("title\n.end\n")
    with pytest.raises(MeasureError):
        model.common_mode("title\n.param vcm_in={vdd/2}\n.end\n")


def test_compose_puts_the_common_mode_ahead_of_the_header():
    text = "title\n.param vcm_in=1.5\n.include x\n.end\n"
    lines = model.compose(text, ".param vcm_in=1.35", "* cells").splitlines()
    assert lines[:3] == ["title", ".param vcm_in=1.5", ".param vcm_in=1.35"]
    with pytest.raises(MeasureError):
        model.compose("title\n.end\n", "* header", "* cells")


# ----------------------------------------------------------------------------
# Unit count of the simulated core
# ----------------------------------------------------------------------------

CORE_TEXT = """
.subckt other c1p vbn0 vss
X1 c1p vbn0 vss vss npn13g2 nx=1
.ends other
.subckt gyro_core vss c1p vbn0 f_x1 k_2n
X1 c1p vbn0 vss vss npn13g2 nx=1 selft={hbt_selft}
xq_dm1p_2    c1p       vbn0      vss       vss       npn13G2 Nx=1
X3 vbn0 c1p vss vss npn13g2 nx=1
X4 f_x1 k_2n c1p vss npn13g2 nx=1
.ends gyro_core
"""


def test_core_units_counts_only_gyro_core_and_terminal_order():
    assert model.core_units(CORE_TEXT, model.SINK_NODES) == 2
    assert model.core_units(CORE_TEXT, model.FOLLOWER_NODES) == 1


def test_core_units_of_the_schematic():
    text = (Path(__file__).resolve().parents[1] / "cells" / "gyro_core.spice").read_text()
    assert model.core_units(text, model.SINK_NODES) == 24
    assert model.core_units(text, model.FOLLOWER_NODES) == 16


def test_core_units_without_core_or_units_fail():
    with pytest.raises(MeasureError):
        model.core_units(".subckt other a b\n.ends other\n", model.SINK_NODES)
    with pytest.raises(MeasureError):
        model.core_units(CORE_TEXT, ("c1n", "vbn0", "vss"))


# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sweeps  # noqa: E402


def test_harmonic_figures_of_a_known_cubic():
    t, y = tone_record(FULL, 2e5, start=0.0, length=300e-9)
    thd, hd3, _ = sweeps.harmonic_figures(t, y, TONE)
    expected = 20 * np.log10((2e5 * FULL ** 2 / 4) / (1 + 3 * 2e5 * FULL ** 2 / 4))
    assert hd3 == pytest.approx(expected, abs=0.05)
    assert thd == pytest.approx(expected, abs=0.05)


def test_two_tone_im3_of_a_known_cubic():
    low, high = sweeps.TWO_TONE_HZ
    t = np.arange(0, 1.1e-6, 0.1e-9)
    u = FULL / 2 * (np.sin(2 * np.pi * low * t) + np.sin(2 * np.pi * high * t))
    im3 = sweeps.two_tone_figures(t, u + 2e5 * u ** 3)
    # 3/4 a3 A^3 against A for two tones of amplitude A
    assert im3 == pytest.approx(20 * np.log10(0.75 * 2e5 * (FULL / 2) ** 2), abs=0.1)


def test_spectrum_refuses_a_short_record():
    t, y = tone_record(FULL, length=200e-9)
    with pytest.raises(MeasureError):
        sweeps.spectrum(t, y, TONE, sweeps.LEAD_S)


def test_read_parameters_takes_the_bench_file_and_refuses_garbage(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# at tt\nfc 4.8e7\nq 0.71\na3 -1.6e5\nrin 2530\n"
                    "iq 4e-5\ngain 0.98\n")
    assert sweeps.read_parameters(path)["a3"] == pytest.approx(-1.6e5)
    path.write_text("fc 4.8e7\nq 0.71\n")
    with pytest.raises(MeasureError):
        sweeps.read_parameters(path)
    path.write_text("fc 4.8e7 Hz\nq 0.71\na3 0\nrin 2530\niq 4e-5\ngain 1\n")
    with pytest.raises(MeasureError):
        sweeps.read_parameters(path)
    with pytest.raises(MeasureError):
        sweeps.read_parameters(tmp_path / "missing.params")
