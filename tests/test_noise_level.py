# ----------------------------------------------------------------------------
# test_noise_level.py    known answers for the noise and SNR figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import noise_level  # noqa: E402
import noise_snr  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# dec 20 from 10 kHz to 1 GHz, as the deck sweeps
SWEEP = 10e3 * 10 ** (np.arange(101) / 20)


# ----------------------------------------------------------------------------
# Noise power
# ----------------------------------------------------------------------------

def test_white_density():
    density = np.full(SWEEP.size, 10e-9)
    power = noise_level.band_power(SWEEP, density)
    assert power == pytest.approx(1e-16 * (100e6 - 10e3), rel=1e-9)


def test_flicker_density():
    density = 1e-6 / np.sqrt(SWEEP)
    power = noise_level.band_power(SWEEP, density)
    assert power == pytest.approx(1e-12 * np.log(100e6 / 10e3), rel=1e-9)


def test_single_pole_density():
    corner = 20e6
    density = 10e-9 / np.sqrt(1 + (SWEEP / corner) ** 2)
    exact = 1e-16 * corner * (np.arctan(100e6 / corner)
                              - np.arctan(10e3 / corner))
    assert noise_level.band_power(SWEEP, density) == pytest.approx(exact,
                                                                   rel=0.01)


def test_band_between_sweep_points():
    density = np.full(SWEEP.size, 10e-9)
    power = noise_level.band_power(SWEEP, density, 15e3, 25e6)
    assert power == pytest.approx(1e-16 * (25e6 - 15e3), rel=1e-9)


def test_band_outside_sweep_fails():
    density = np.full(SWEEP.size, 10e-9)
    with pytest.raises(MeasureError):
        noise_level.band_power(SWEEP, density, 1e3, 100e6)
    with pytest.raises(MeasureError):
        noise_level.band_power(SWEEP[:60], density[:60])


def test_zero_density_fails():
    density = np.full(SWEEP.size, 10e-9)
    density[5] = 0
    with pytest.raises(MeasureError):
        noise_level.band_power(SWEEP, density)


def test_spot_density():
    density = 1e-6 / np.sqrt(SWEEP)
    assert noise_level.spot_density(SWEEP, density) == pytest.approx(1e-9,
                                                                     rel=1e-9)


# ----------------------------------------------------------------------------
# Quasi-static SNR
# ----------------------------------------------------------------------------

def test_cycle_power_constant():
    assert noise_level.cycle_power([0, 0.5, 1], [2e-9] * 3, 1.0) == \
        pytest.approx(2e-9, rel=1e-9)


def test_cycle_power_linear_in_magnitude():
    # the mean of |sin| over a period is 2/pi
    levels = [0, 0.5, 1]
    powers = [1e-9 + 3e-9 * level for level in levels]
    for amplitude in (0.5, 1.0):
        expected = 1e-9 + 3e-9 * amplitude * 2 / np.pi
        assert noise_level.cycle_power(levels, powers, amplitude) == \
            pytest.approx(expected, rel=1e-6)
        assert noise_level.cycle_power(levels[::-1], powers[::-1],
                                       amplitude) == \
            pytest.approx(expected, rel=1e-6)


def test_cycle_power_refuses_what_it_cannot_interpolate():
    with pytest.raises(MeasureError):
        noise_level.cycle_power([0, 0.5, 1], [1, 2, 3], 1.5)
    with pytest.raises(MeasureError):
        noise_level.cycle_power([0.5, 1], [2, 3], 0.7)
    with pytest.raises(MeasureError):
        noise_level.cycle_power([0, 0.5, 0.5], [1, 2, 3], 0.3)
    with pytest.raises(MeasureError):
        noise_level.cycle_power([0, 0.5, 1], [1, 0, 3], 0.3)
    with pytest.raises(MeasureError):
        noise_level.cycle_power([0, 0.5, 1], [1, 2], 0.3)


def test_snr_known_answer():
    # 0.4 V / sqrt(2) times 0.08 over 50 uV rms
    powers = [(50e-6) ** 2] * 3
    expected = 20 * np.log10(0.4 / np.sqrt(2) * 0.08 / 50e-6)
    assert noise_level.quasi_static_snr_db([0, 0.5, 1], powers, 0.08, 1.0) \
        == pytest.approx(expected, abs=1e-6)
    assert noise_level.idle_range_db([0, 0.5, 1], powers, 0.08) == \
        pytest.approx(expected, abs=1e-6)
    half = noise_level.quasi_static_snr_db([0, 0.5, 1], powers, 0.08, 0.5)
    assert half == pytest.approx(expected - 20 * np.log10(2), abs=1e-6)


def test_snr_falls_with_noise():
    quiet = noise_level.quasi_static_snr_db([0, 1], [1e-9, 1e-9], 0.08, 1.0)
    loud = noise_level.quasi_static_snr_db([0, 1], [1e-9, 4e-9], 0.08, 1.0)
    twice = noise_level.quasi_static_snr_db([0, 1], [4e-9, 4e-9], 0.08, 1.0)
    assert quiet - twice == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert twice < loud < quiet


def test_lowest_in_both_orders():
    assert noise_level.lowest({"tt": 53.1, "ff_hot": 52.4}) == (52.4, "ff_hot")
    assert noise_level.lowest({"ff_hot": 52.4, "tt": 53.1}) == (52.4, "ff_hot")
    with pytest.raises(MeasureError):
        noise_level.lowest({})


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def write_run(folder, gain, density):
    folder.mkdir(parents=True)
    (folder / "gain.txt").write_text(f" 5e6 {gain:.9e} 5e6 0.0\n")
    np.savetxt(folder / "density.txt",
               np.column_stack([SWEEP, np.full(SWEEP.size, density)]))


def write_runs(folder, corners=noise_snr.CORNERS, levels=(0.0, 0.5, 1.0)):
    # white noise that doubles in power from idle to full scale
    for number, corner in enumerate(corners):
        for level in levels:
            density = 5e-9 * (1 + number) * np.sqrt(1 + level)
            write_run(folder / f"{corner}_dc_level_{level:.1f}", 0.08, density)


def test_run_figures(tmp_path):
    write_run(tmp_path / "run", 0.08, 5e-9)
    figures = noise_level.run_figures(tmp_path / "run")
    assert figures["gain_5meg"] == pytest.approx(0.08)
    assert figures["noise_uv"] == pytest.approx(
        5e-9 * np.sqrt(100e6 - 10e3) * 1e6, rel=1e-9)
    assert figures["density_1mhz_nv"] == pytest.approx(5.0, rel=1e-9)


def test_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise_level.read_density(CASES / "noise_density_text.txt")
    with pytest.raises(MeasureError):
        noise_level.read_density(CASES / "wrdata_empty.txt")
    with pytest.raises(MeasureError):
        noise_level.read_gain(CASES / "wrdata_text.txt")
    with pytest.raises(MeasureError):
        noise_level.read_gain(CASES / "wrdata_ragged.txt")
    with pytest.raises(MeasureError):
        noise_level.run_figures(tmp_path / "missing")


def test_gain_needs_one_row(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" 5e6 0.08 5e6 0.0\n 6e6 0.08 6e6 0.0\n")
    with pytest.raises(MeasureError):
        noise_level.read_gain(path)


def test_report_of_known_runs(tmp_path):
    write_runs(tmp_path)
    rows = noise_snr.summary(noise_snr.collect(tmp_path))
    for number, corner in enumerate(noise_snr.CORNERS):
        noise = 5e-9 * (1 + number) * np.sqrt(100e6 - 10e3)
        idle = 20 * np.log10(0.4 / np.sqrt(2) * 0.08 / noise)
        # power 1 + |x| averages to 1 + 2/pi over a full-scale tone
        full = idle - 10 * np.log10(1 + 2 / np.pi)
        assert rows[corner]["idle_range_db"] == pytest.approx(idle, abs=1e-4)
        assert rows[corner]["snr_full_db"] == pytest.approx(full, abs=1e-4)
    text = noise_snr.report(noise_snr.collect(tmp_path))
    assert "lowest snr_full_db" in text
    assert text.rstrip().endswith(f"({noise_snr.CORNERS[-1]})")


def test_collect_needs_every_run(tmp_path):
    write_runs(tmp_path / "short", levels=(0.0, 1.0))
    with pytest.raises(MeasureError):
        noise_snr.collect(tmp_path / "short")
    write_runs(tmp_path / "extra", corners=noise_snr.CORNERS + ("ss_hot",))
    with pytest.raises(MeasureError):
        noise_snr.collect(tmp_path / "extra")
    with pytest.raises(MeasureError):
        noise_snr.collect(tmp_path / "missing")


def test_main_writes_nothing_on_failure(tmp_path):
    write_runs(tmp_path / "runs", levels=(0.0, 0.5))
    target = tmp_path / "noise_snr.txt"
    assert noise_snr.main(["noise_snr.py", str(tmp_path / "runs"),
                           str(target)]) == 1
    assert not target.exists()
