# ----------------------------------------------------------------------------
# test_tone.py    known answers for the tone bench's vbn0 ripple
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tone  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_bias(folder, time, line):
    np.savetxt(folder / "bias.txt", np.column_stack([time, line]), fmt="%.12e")


def test_ripple_is_peak_to_peak_after_the_start(tmp_path):
    time = np.arange(0, 600e-9, 0.1e-9)
    # a 20 mV step before the start must not count, a 3 mV tone after it must
    line = 0.76 + np.where(time < 200e-9, 0.02, 0.0) \
        + 0.0015 * np.sin(2 * np.pi * 620e6 * time)
    write_bias(tmp_path, time, line)
    assert tone.ripple_mv(tmp_path, 200e-9) == pytest.approx(3.0, rel=0.01)
    assert tone.ripple_mv(tmp_path, 0) == pytest.approx(23.0, rel=0.01)


def test_ripple_refuses_a_short_or_missing_record(tmp_path):
    time = np.arange(0, 100e-9, 1e-9)
    write_bias(tmp_path, time, time)
    with pytest.raises(MeasureError):
        tone.ripple_mv(tmp_path, 200e-9)
    with pytest.raises(MeasureError):
        tone.ripple_mv(tmp_path / "none", 0)
