# ----------------------------------------------------------------------------
# test_tables.py    known answers for the sizing table measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tables"))

import sweep  # noqa: E402
from sweep import SweepError  # noqa: E402

VT = 0.025852    # kT/q at 27 C


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_wrdata_picks_columns_by_name(tmp_path):
    path = tmp_path / "op.dat"
    write_record(path, ["v-sweep", "ic", "ib"], [[0.7, 1e-5, 2e-8], [0.8, 4e-4, 6e-7]])
    table = sweep.read_wrdata(path, ["ib", "v-sweep"])
    assert sorted(table) == ["ib", "v-sweep"]
    assert table["ib"] == pytest.approx([2e-8, 6e-7])
    assert table["v-sweep"] == pytest.approx([0.7, 0.8])


@pytest.mark.parametrize("names, rows", [
    (["ic", "ib"], []),
    (["ic", "ib"], [[1e-5, "x"]]),
    (["ic", "ib"], [[1e-5, float("nan")]]),
    (["ic", "ib"], [[1e-5]]),
    (["ic", "ib"], [[1e-5, 2e-8], [1e-5]]),
    (["ic", "vbe"], [[1e-5, 0.7]]),
])
def test_read_wrdata_refuses_garbled_records(tmp_path, names, rows):
    path = tmp_path / "op.dat"
    write_record(path, names, rows)
    with pytest.raises(SweepError):
        sweep.read_wrdata(path, ["ic", "ib"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SweepError):
        sweep.read_wrdata(tmp_path / "none.dat", ["ic"])


# ----------------------------------------------------------------------------
# Bias crossing
# ----------------------------------------------------------------------------

def diode(vbe, saturation=1e-16):
    return saturation * np.exp(vbe / VT)


def test_crossing_inverts_the_diode_law_in_both_orders():
    vbe = np.arange(0.40, 1.05, 0.5e-3)
    expected = VT * np.log(40e-6 / 1e-16)
    assert sweep.crossing(vbe, diode(vbe), 40e-6, "q") == pytest.approx(expected, abs=1e-9)
    assert sweep.crossing(vbe[::-1], diode(vbe)[::-1], 40e-6, "q") \
        == pytest.approx(expected, abs=1e-9)


def test_crossing_refuses_targets_outside_or_a_bent_curve():
    vbe = np.arange(0.40, 0.80, 1e-3)
    current = diode(vbe)
    with pytest.raises(SweepError):
        sweep.crossing(vbe, current, current.max() * 2, "q")
    with pytest.raises(SweepError):
        sweep.crossing(vbe, current, current.min() / 2, "q")
    current[100] = current[99]
    with pytest.raises(SweepError):
        sweep.crossing(vbe, current, current[200], "q")


# ----------------------------------------------------------------------------
# npn13G2 rows
# ----------------------------------------------------------------------------

FREQUENCY = 10.0 ** np.arange(0, 12.001, 0.05)    # ac dec 20 1 1e12


def h21_single_pole(beta, ft):
    return np.abs(beta / (1 + 1j * FREQUENCY * beta / ft))


def records(current, beta=800.0, ft=40e9, re=20.0, xre=1.0, tnom=27.0):
    gm = current / VT
    point = {"ic": [current], "ib": [current / beta], "vbe": [0.83],
             "re": [re], "xre": [xre], "tnom": [tnom]}
    # gm rolls off a little at high frequency, so only the lowest point is gm
    sweep_record = {"frequency": FREQUENCY,
                    "ic1": np.abs(gm / (1 + 1j * FREQUENCY / 20e9)),
                    "h21": h21_single_pole(beta, ft)}
    return point, sweep_record


@pytest.mark.parametrize("ft", [10e9, 40e9])
def test_transit_frequency_of_a_single_pole(ft):
    # one point past the beta corner's decade reads 0.995 to 0.996 of fT
    found = sweep.transit_frequency(FREQUENCY, h21_single_pole(800, ft), "q")
    assert found == pytest.approx(ft, rel=0.006)


def test_transit_frequency_refuses_garbled_sweeps():
    h21 = h21_single_pole(800, 40e9)
    with pytest.raises(SweepError):
        sweep.transit_frequency(FREQUENCY[::-1], h21[::-1], "q")
    with pytest.raises(SweepError):
        sweep.transit_frequency(FREQUENCY[:-1], h21, "q")
    with pytest.raises(SweepError):
        sweep.transit_frequency(FREQUENCY, np.full(FREQUENCY.size, 800.0), "q")
    # a beta of 20 has fallen under 3 where it is a decade down
    with pytest.raises(SweepError):
        sweep.transit_frequency(FREQUENCY, h21_single_pole(20, 40e9), "q")


def test_hot_resistance_follows_xre():
    assert sweep.hot_resistance(20.0, 1.5, 27.0, 27.0) == pytest.approx(20.0)
    assert sweep.hot_resistance(20.0, 1.5, 27.0, 125.0) \
        == pytest.approx(20.0 * (398.15 / 300.15) ** 1.5, rel=1e-12)
    assert sweep.hot_resistance(20.0, 1.5, 27.0, -40.0) \
        == pytest.approx(20.0 * (233.15 / 300.15) ** 1.5, rel=1e-12)


def test_hbt_row_from_ideal_records():
    point, sweep_record = records(40e-6, beta=800.0, ft=40e9, re=20.0, xre=1.0)
    corner, ic_ua, vbe, gm_ms, beta, ft_ghz, re_ohm = \
        sweep.hbt_row("ff_hot", 40e-6, point, sweep_record)
    assert corner == "ff_hot"
    assert ic_ua == pytest.approx(40.0)
    assert vbe == pytest.approx(0.83)
    assert gm_ms == pytest.approx(40e-6 / VT * 1e3, rel=1e-9)
    assert beta == pytest.approx(800.0, rel=1e-12)
    assert ft_ghz == pytest.approx(40.0, rel=0.006)
    assert re_ohm == pytest.approx(20.0 * 398.15 / 300.15, rel=1e-12)


def test_hbt_row_scales_with_current():
    low = sweep.hbt_row("tt", 10e-6, *records(10e-6, beta=700.0))
    high = sweep.hbt_row("tt", 170e-6, *records(170e-6, beta=900.0))
    assert high[3] / low[3] == pytest.approx(17.0, rel=1e-9)
    assert (low[4], high[4]) == pytest.approx((700.0, 900.0))


@pytest.mark.parametrize("key, value", [
    ("ic", 40.4e-6),
    ("ib", -40e-6 / 800),
    ("re", 0.0),
])
def test_hbt_row_refuses_a_missed_bias(key, value):
    point, sweep_record = records(40e-6)
    point[key] = [value]
    with pytest.raises(SweepError):
        sweep.hbt_row("tt", 40e-6, point, sweep_record)


# ----------------------------------------------------------------------------
# sg13_hv MOS rows
# ----------------------------------------------------------------------------

VGS = np.arange(0, 3.3 + 0.5e-3, 1e-3)    # dc 0 3.3 1m


def test_mos_point_of_an_exponential_law_gives_gm_over_id():
    slope_v = 1.4 * VT
    drain = 1e-9 * np.exp(VGS / slope_v)
    gate, gm = sweep.mos_point(VGS, drain, 2.5e-6, "n")
    assert gate == pytest.approx(slope_v * np.log(2.5e3), abs=1e-6)
    assert gm / 2.5e-6 == pytest.approx(1 / slope_v, rel=1e-3)


def test_mos_point_of_a_square_law_in_both_orders():
    # 100 uA at |VGS| = 0.8 V, where gm = 2 k (VGS + 0.2)
    drain = 1e-4 * (VGS + 0.2) ** 2
    for vgs, current in ((VGS, drain), (VGS[::-1], drain[::-1])):
        gate, gm = sweep.mos_point(vgs, current, 100e-6, "n")
        assert gate == pytest.approx(0.8, abs=1e-6)
        assert gm == pytest.approx(2e-4, rel=1e-4)


def test_mos_point_takes_the_magnitude_of_a_pmos_current():
    drain = 1e-4 * (VGS + 0.2) ** 2
    assert sweep.mos_point(VGS, -drain, 100e-6, "p") \
        == pytest.approx(sweep.mos_point(VGS, drain, 100e-6, "n"))


def test_mos_point_leaves_out_currents_above_the_sweep():
    drain = 1e-4 * (VGS + 0.2) ** 2
    assert sweep.mos_point(VGS, drain, 2e-3, "n") is None
    assert sweep.mos_point(VGS[::-1], drain[::-1], 2e-3, "n") is None


def test_mos_point_refuses_garbled_sweeps():
    drain = 1e-4 * (VGS + 0.2) ** 2
    with pytest.raises(SweepError):
        sweep.mos_point(VGS[:-1], drain, 100e-6, "n")
    with pytest.raises(SweepError):
        sweep.mos_point(np.vstack([VGS, VGS]), np.vstack([drain, drain]), 100e-6, "n")
    # a current that falls as the gate rises has no positive gm
    with pytest.raises(SweepError):
        sweep.mos_point(VGS, drain[::-1], 100e-6, "n")
