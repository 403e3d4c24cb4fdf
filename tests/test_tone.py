# ----------------------------------------------------------------------------
# test_tone.py    known answers for the ramped tone sample
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
import tone  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def shipped_deck():
    return (ROOT / "benches" / "tone.sp").read_text().replace("$ROOT", "/project")


# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------

def test_ramped_deck_powers_up_and_delays_the_tone():
    text = tone.ramped(shipped_deck())
    lines = [line.strip() for line in text.splitlines()]
    harness = lines.index(".include /project/benches/harness.inc")
    assert lines[harness + 1] == ".param supply_from=0"
    assert "venable  en_drive 0        pwl(0 0 10n {vdd})" in lines
    assert "sin(0 {0.4 * tone_level} 5meg 400n)" in text
    assert "op" not in lines
    # the transient is longer by the rest, and the rest record follows it
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran] == "tran 0.1n 1020n 0 0.1n"
    assert lines[tran + 1].startswith("let x2_rest = 16 *")
    assert lines[tran + 2].startswith("wrdata rest.txt ")
    assert lines[tran + 3].startswith("wrdata tone.txt ")


def test_ramped_refuses_a_deck_it_cannot_edit():
    with pytest.raises(MeasureError):
        tone.ramped(shipped_deck().replace("\nop\n", "\n"))
    with pytest.raises(MeasureError):
        tone.ramped(shipped_deck().replace("sin(0 {0.4 * tone_level} 5meg)", "dc 0"))
    with pytest.raises(MeasureError):
        tone.ramped("")


# ----------------------------------------------------------------------------
# Records of a ramped run
# ----------------------------------------------------------------------------

def write_record(path, time, values):
    tone.write_wrdata(path, time, values)


def ramped_records(folder, stop):
    time = np.arange(0, stop, 1e-9)
    # rest: six voltages and the x2 current, each a ramp of time so that the
    # point picked can be told from its neighbours
    rest = [time * (k + 1) for k in range(7)]
    write_record(folder / "rest.txt", time, rest)
    signal = [np.where(time >= tone.REST_S, 1.0, 0.0) + k for k in range(7)]
    write_record(folder / "tone.txt", time, signal)
    return time


def test_rest_from_ramp_picks_the_point_before_the_tone(tmp_path):
    ramped_records(tmp_path, tone.REST_S + 650e-9)
    tone.rest_from_ramp(tmp_path)
    time, rest = post.pairs(measure.read_wrdata(tmp_path / "rest.txt"), 7)
    picked = tone.REST_S - tone.REST_READ_S
    assert time == pytest.approx([picked], abs=1e-12)
    assert [float(value[0]) for value in rest] == pytest.approx(
        [picked * (k + 1) for k in range(7)], rel=1e-9)


def test_rest_from_ramp_shifts_the_tone_to_zero(tmp_path):
    ramped_records(tmp_path, tone.REST_S + 650e-9)
    tone.rest_from_ramp(tmp_path)
    time, values = post.pairs(measure.read_wrdata(tmp_path / "tone.txt"), 7)
    assert time[0] == pytest.approx(0, abs=1e-12)
    assert time[-1] == pytest.approx(649e-9, rel=1e-6)
    # only the part after the tone's start is kept, in column order
    assert np.all(values[0] == 1.0)
    assert np.all(values[6] == 7.0)


def test_rest_from_ramp_refuses_short_or_missing_records(tmp_path):
    ramped_records(tmp_path, tone.REST_S + 100e-9)
    with pytest.raises(MeasureError):
        tone.rest_from_ramp(tmp_path)
    (tmp_path / "tone.txt").unlink()
    with pytest.raises(MeasureError):
        tone.rest_from_ramp(tmp_path)
    folder = tmp_path / "late"
    folder.mkdir()
    time = np.arange(tone.REST_S, tone.REST_S + 700e-9, 1e-9)
    write_record(folder / "rest.txt", time, [time] * 7)
    write_record(folder / "tone.txt", time, [time] * 7)
    with pytest.raises(MeasureError):
        tone.rest_from_ramp(folder)


# ----------------------------------------------------------------------------
# vbn0 ripple
# ----------------------------------------------------------------------------

def test_ripple_is_peak_to_peak_after_the_start(tmp_path):
    time = np.arange(0, 600e-9, 0.1e-9)
    # a 20 mV step before the start must not count, a 3 mV tone after it must
    line = 0.76 + np.where(time < 200e-9, 0.02, 0.0) \
        + 0.0015 * np.sin(2 * np.pi * 620e6 * time)
    tone.write_wrdata(tmp_path / "bias.txt", time, [line])
    assert tone.ripple_mv(tmp_path, 200e-9) == pytest.approx(3.0, rel=0.01)
    assert tone.ripple_mv(tmp_path, 0) == pytest.approx(23.0, rel=0.01)


def test_ripple_refuses_a_short_or_missing_record(tmp_path):
    time = np.arange(0, 100e-9, 1e-9)
    tone.write_wrdata(tmp_path / "bias.txt", time, [time])
    with pytest.raises(MeasureError):
        tone.ripple_mv(tmp_path, 200e-9)
    with pytest.raises(MeasureError):
        tone.ripple_mv(tmp_path / "none", 0)


def test_sample_keeps_the_ramped_run(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, folder, ramp=False):
        calls.append(ramp)
        return {"thd_dbc": -40.0 if ramp else -30.0}

    monkeypatch.setattr(tone, "run", fake_run)
    assert tone.run_sample("deck", tmp_path) == {"thd_dbc": -40.0}
    assert calls == [True]


def test_sample_falls_back_to_the_operating_point(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, folder, ramp=False):
        calls.append(ramp)
        if ramp:
            raise MeasureError("ngspice failed on tone")
        return {"thd_dbc": -30.0}

    monkeypatch.setattr(tone, "run", fake_run)
    assert tone.run_sample("deck", tmp_path) == {"thd_dbc": -30.0}
    assert calls == [True, False]


def test_sample_fails_when_both_starts_fail(monkeypatch, tmp_path):
    def fake_run(text, folder, ramp=False):
        raise MeasureError("ngspice failed on tone")

    monkeypatch.setattr(tone, "run", fake_run)
    with pytest.raises(MeasureError):
        tone.run_sample("deck", tmp_path)
