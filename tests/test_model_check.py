# ----------------------------------------------------------------------------
# test_model_check.py    parsing and verdict of the model check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import check  # noqa: E402

LINE = ("model ff_hot: fc_error_pct=0.4, model_f3db_mhz={cutoff}, "
        "model_q=0.86, block_f0_mhz=59.0, block_q={q}")


WINDOW = (40.0, 60.0)


def verdict(text):
    return check.verdict(check.figures(text, "ff_hot"), *WINDOW)


def output(cutoff, q=0.7071):
    return "\n".join(["signoff 1.6c", LINE.format(cutoff=cutoff, q=q),
                      "row model, met"])


def test_cutoff_inside_passes():
    message, inside = verdict(output(59.4))
    assert inside
    assert "59.40 MHz" in message


def test_moved_cutoff_fails_and_prints_q():
    message, inside = verdict(output(69.0, 0.8588))
    assert not inside
    assert "0.8588" in message
    assert "outside the cutoff window" in message


def test_both_edges_of_the_window():
    assert not verdict(output(39.9))[1]
    assert verdict(output(40.1))[1]
    assert verdict(output(59.9))[1]
    assert not verdict(output(60.1))[1]


def test_half_and_double_cutoff_fail():
    assert not verdict(output(24.4))[1]
    assert not verdict(output(97.5))[1]


def test_other_corner_line_is_not_read():
    with pytest.raises(check.CheckError):
        check.figures(output(50.0), "tt")


def test_missing_figure_fails():
    text = "model ff_hot: fc_error_pct=0.4, model_f3db_mhz=50.0"
    with pytest.raises(check.CheckError):
        check.figures(text, "ff_hot")


def test_garbled_figure_fails():
    text = output("5O.0")
    with pytest.raises(check.CheckError):
        check.figures(text, "ff_hot")


def test_empty_output_fails():
    with pytest.raises(check.CheckError):
        check.figures("", "ff_hot")


def test_window_is_the_locked_cutoff_row():
    assert check.window() == WINDOW


def test_window_follows_the_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "cutoff"\nmin = 45\nmax = 55\nunit = "MHz"\n')
    assert check.window(path) == (45.0, 55.0)
    assert not check.verdict(check.figures(output(44.0), "ff_hot"),
                             *check.window(path))[1]


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(check.CheckError):
        check.window(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = cutoff\n")
    with pytest.raises(check.CheckError):
        check.window(path)
    path.write_text('[[spec]]\nname = "peaking"\nmax = 1.0\nunit = "dB"\n')
    with pytest.raises(check.CheckError):
        check.window(path)
