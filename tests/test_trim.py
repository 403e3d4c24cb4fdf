# ----------------------------------------------------------------------------
# test_trim.py    known answers for the trim search and its steps
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# A bank of 18 fixed units in A, 50 in B and binary bits of one unit.
COUNTS = (18, 50, [1, 2, 4, 8, 16, 32])


def plant(unswitched, scale=6000.0, mode="long"):
    """Cutoff in MHz of a node that goes exactly as 1/C."""
    return lambda code: scale / (trim.closed_units(COUNTS, mode, code)
                                 + unswitched)


def node(unswitched, mode="long"):
    return trim.capacitance(COUNTS, mode, unswitched)


# ----------------------------------------------------------------------------
# Codes and unit counts
# ----------------------------------------------------------------------------

def test_pins_give_the_default_code_at_zero():
    assert trim.pin_code(trim.DEFAULT_CODE) == 0
    assert trim.pin_code(0) == 29
    assert trim.pin_code(63) == 34


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_pin_code_refuses(code):
    with pytest.raises(MeasureError):
        trim.pin_code(code)


def test_closed_units_of_each_mode():
    # long range doubles the trim and adds slice B's fixed part
    assert trim.closed_units(COUNTS, "long", 29) == 18 + 50 + 2 * 29
    assert trim.closed_units(COUNTS, "short", 29) == 18 + 29
    assert trim.closed_units(COUNTS, "long", 32) == 18 + 50 + 64
    with pytest.raises(MeasureError):
        trim.closed_units(COUNTS, "medium", 1)


def test_counts_of_the_schematic():
    fixed_a, fixed_b, bits = trim.bank_counts(
        (ROOT / "cells" / "gyro_core.spice").read_text())
    assert bits == [1, 2, 4, 8, 16, 32]
    assert fixed_a >= 0 and fixed_b > fixed_a


def test_counts_without_slice_a_fixed_units():
    text = "\n".join(line for line in bank_text().splitlines()
                     if not line.startswith("xc_") or "_f " not in line)
    fixed_a, fixed_b, bits = trim.bank_counts(text)
    assert (fixed_a, fixed_b) == (0, 3)
    assert bits == [1, 2, 4, 8, 16, 32]


def bank_text(extra=""):
    lines = [".subckt gyro_core vss c1p c1n c2p c2n"]
    for node in trim.NODES:
        tag = node[1:]
        lines.append(f"xc_{tag}_f {node} vss cap_cmim w=4u l=4u")
        lines += [f"xc_{tag}_bf{k} {node} p{tag}_bf cap_cmim w=4u l=4u"
                  for k in range(3)]
        for bit in range(trim.BITS):
            for slice_ in "ab":
                lines += [f"xc_{tag}_{slice_}{bit}_{k} {node} p{tag}_{slice_}{bit}"
                          f" cap_cmim w=4u l=4u" for k in range(2 ** bit)]
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_counts_of_a_small_bank():
    assert trim.bank_counts(bank_text()) == (1, 3, [1, 2, 4, 8, 16, 32])


@pytest.mark.parametrize("extra", [
    "xc_extra c2n vss cap_cmim w=4u l=4u",          # one node differs
    "xc_extra c1p p1p_c9 cap_cmim w=4u l=4u",       # unknown plate
])
def test_counts_refuse_a_garbled_bank(extra):
    with pytest.raises(MeasureError):
        trim.bank_counts(bank_text(extra))


def test_counts_refuse_an_empty_netlist():
    with pytest.raises(MeasureError):
        trim.bank_counts(".subckt gyro_core vss\n.ends\n")


# ----------------------------------------------------------------------------
# Prediction and correction
# ----------------------------------------------------------------------------

def test_weight_of_each_mode():
    # one code step over the default code's units
    assert trim.weight(COUNTS, "long", 10) == pytest.approx(2 / (126 + 10))
    assert trim.weight(COUNTS, "short", 10) == pytest.approx(1 / (47 + 10))


def test_prediction_down_and_up():
    # 60 MHz at code 29 (126 units) needs 151.2 units for 50 MHz: code 41
    # gives 150 units (50.40 MHz), code 42 gives 152 (49.74 MHz)
    assert trim.nearest_code(node(0), 29, 60.0, 50.0) == 42
    # 40 MHz needs 100.8 units: code 16 gives 100 (50.40 MHz), 17 gives
    # 102 (49.41 MHz)
    assert trim.nearest_code(node(0), 29, 40.0, 50.0) == 16


def test_prediction_clips_at_the_ends():
    assert trim.nearest_code(node(0), 29, 20.0, 50.0) == 0
    assert trim.nearest_code(node(0), 29, 200.0, 50.0) == 63


@pytest.mark.parametrize("args", [
    (29, float("nan"), 50.0),
    (29, -60.0, 50.0),
    (29, 60.0, 0.0),
    (64, 60.0, 50.0),
])
def test_prediction_refuses(args):
    with pytest.raises(MeasureError):
        trim.nearest_code(node(0), *args)


def test_prediction_refuses_a_short_table():
    with pytest.raises(MeasureError):
        trim.nearest_code(node(0)[:63], 29, 60.0, 50.0)


def test_search_corrects_a_wrong_weight():
    # The die has 40 unswitched units and the search assumes none. From
    # 54.22 MHz at code 29 it predicts code 34 (51.14 MHz on the die), and
    # the correction finds code 36, exactly 50 MHz with 180 units.
    die = plant(40.0, scale=9000.0)
    assert die(29) == pytest.approx(9000 / 166)
    found = trim.search(node(0), die, 50.0)
    assert found["predicted_code"] == 34
    best = min(range(64), key=lambda code: abs(die(code) - 50.0))
    assert best == 36
    assert found["code"] == best
    assert found["default_mhz"] == pytest.approx(die(29))
    assert found["predicted_mhz"] == pytest.approx(die(34))


def test_search_in_short_range():
    die = plant(12.0, scale=6000.0, mode="short")
    found = trim.search(node(12.0, "short"), die, 100.0)
    # 6000/100 = 60 units = 18 + code + 12
    assert found["predicted_code"] == 30
    assert found["code"] == 30


def test_unswitched_fit_known_answer():
    die = plant(25.0)
    cutoffs = {code: die(code) for code in (0, 29, 63)}
    mean, low, high = trim.unswitched_fit(COUNTS, "long", cutoffs)
    assert mean == pytest.approx(25.0)
    assert low == pytest.approx(25.0) and high == pytest.approx(25.0)


def test_unswitched_fit_needs_the_default():
    with pytest.raises(MeasureError):
        trim.unswitched_fit(COUNTS, "long", {0: 80.0, 63: 40.0})


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_steps_known_answer():
    cutoffs = {0: 100.0, 1: 98.0, 2: 96.04, 3: 95.0}
    steps = trim.steps_pct(cutoffs, codes=(0, 1, 2, 3))
    assert steps[0] == pytest.approx(2.0)
    assert steps[1] == pytest.approx(2.0)
    assert steps[2] == pytest.approx(100 * 1.04 / 96.04)
    # only neighbouring codes make a step
    assert set(trim.steps_pct({0: 10.0, 1: 9.0, 3: 8.0, 4: 7.5},
                              codes=(0, 1, 3, 4))) == {0, 3}


def test_a_rising_step_is_caught():
    cutoffs = {0: 80.0, 1: 79.0, 2: 79.5, 3: 78.0}
    steps = trim.steps_pct(cutoffs, codes=(0, 1, 2, 3))
    fall, code = trim.smallest_fall(steps)
    assert code == 1
    assert fall == pytest.approx(-100 * 0.5 / 79.0)
    assert fall < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_steps_in_both_orders(order):
    steps = dict(list({0: 1.0, 3: 3.0, 7: 0.5, 15: 2.0}.items())[::order])
    assert trim.largest_step(steps) == (3.0, 3)
    assert trim.smallest_fall(steps) == (0.5, 7)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_counts_a_rise(order):
    steps = dict(list({0: 1.0, 1: -3.0, 2: 2.0}.items())[::order])
    assert trim.largest_step(steps) == (3.0, 1)
    assert trim.smallest_fall(steps) == (-3.0, 1)


def test_steps_refuse_missing_or_garbled():
    with pytest.raises(MeasureError):
        trim.steps_pct({0: 80.0}, codes=(0, 1))
    with pytest.raises(MeasureError):
        trim.steps_pct({0: 80.0, 1: float("nan")}, codes=(0, 1))
    with pytest.raises(MeasureError):
        trim.steps_pct({0: 80.0, 2: 70.0}, codes=(0, 2))
    with pytest.raises(MeasureError):
        trim.largest_step({})


def test_parse_codes():
    assert trim.parse_codes("all") == list(range(64))
    assert trim.parse_codes("0,29,63") == [0, 29, 63]
    for text in ("0,x", "0,0", "64", ""):
        with pytest.raises(MeasureError):
            trim.parse_codes(text)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def write_record(path, fc_mhz, gain=0.08):
    freq = np.logspace(np.log10(2e6), np.log10(400e6), 93)
    s = 2j * np.pi * freq
    w = 2 * np.pi * fc_mhz * 1e6
    h = gain * w * w / (s * s + np.sqrt(2) * w * s + w * w)
    np.savetxt(path, np.column_stack([freq, h.real, freq, h.imag]))


def test_record_cutoff_known_answer(tmp_path):
    write_record(tmp_path / "r.txt", 47.0)
    assert trim.record_cutoff(tmp_path / "r.txt") == pytest.approx(47.0,
                                                                   rel=2e-3)


def test_record_cutoff_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        trim.record_cutoff(tmp_path / "absent.txt")
    (tmp_path / "g.txt").write_text("1e6 0.08 1e6\n2e6 nan 2e6 0\n")
    with pytest.raises(MeasureError):
        trim.record_cutoff(tmp_path / "g.txt")
    (tmp_path / "e.txt").write_text("")
    with pytest.raises(MeasureError):
        trim.record_cutoff(tmp_path / "e.txt")


@pytest.mark.parametrize("gain", [0.001, 0.04, 0.16])
def test_record_cutoff_refuses_a_dead_state(tmp_path, gain):
    write_record(tmp_path / "r.txt", 47.0, gain)
    with pytest.raises(MeasureError):
        trim.record_cutoff(tmp_path / "r.txt")


LOG = """\
trim-step ramp
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim-supply 3.29712
trim-step long_29_trim
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim-step long_29_corner
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
"""
STEPS = [("ramp", 27, 3.3), ("long_29_trim", 27, None),
         ("long_29_corner", -40, None)]


def test_log_check_passes_a_clean_log():
    trim.check_log(LOG, STEPS)


def test_log_check_passes_gmin_stepping_that_completes():
    trim.check_log(LOG + "Warning: Dynamic gmin stepping failed\n"
                   "Warning: singular matrix:  check node x\n"
                   "Note: True gmin stepping completed\n", STEPS)


@pytest.mark.parametrize("text", [
    LOG + "tran simulation(s) aborted\n",
    LOG + "Error: no such vector response\n",
    LOG + "Warning: source stepping failed\nNote: Transient op started\n",
    LOG.replace("TEMP = -40", "TEMP = 27"),
    LOG.replace("trim-supply 3.29712", "trim-supply 3.0"),
    LOG.replace("trim-supply 3.29712", "trim-supply 3.31"),
    LOG.replace("trim-supply 3.29712\n", ""),
    LOG.replace("trim-step long_29_corner\n", ""),
    LOG.split("trim-step long_29_corner")[0] + "trim-step long_29_corner\n",
    "",
])
def test_log_check_refuses(text):
    with pytest.raises(MeasureError):
        trim.check_log(text, STEPS)


def test_bank_levels_of_the_default_code():
    levels = trim.bank_levels("long", trim.DEFAULT_CODE)
    assert [levels[f"trim{k}"] for k in range(6)] == [0] * 6
    assert [levels[f"xdut.xtrim.ga{k}"] for k in range(6)] == [1, 0, 1, 1, 1, 0]
    assert levels["xdut.xtrim.gbf"] == 1
    short = trim.bank_levels("short", 63)
    assert [short[f"trim{k}"] for k in range(6)] == [0, 1, 0, 0, 0, 1]
    assert [short[f"xdut.xtrim.gb{k}"] for k in range(6)] == [0] * 6
    assert short["xdut.xtrim.gbf"] == 0 and short["sr"] == 1


def test_bank_hints_follow_the_code():
    params, text = trim.bank_hints(
        (ROOT / "benches" / "op_hints.inc").read_text())
    assert ".nodeset v(xdut.c1p)" in text
    assert {"sr", "trim5", "xdut.xtrim.ga0", "xdut.p1p_a0"} <= set(params)
    settings = trim.hint_settings(params, "long", 2, 3.0)
    by_net = dict(zip(params, settings))
    assert by_net["xdut.xtrim.ga1"].endswith("= 3")
    assert by_net["xdut.xtrim.ga0"].endswith("= 0")
    assert by_net["trim1"].endswith("= 3")     # 2 XOR 29 = 31
    assert by_net["xdut.p1p_a1"].endswith("= 0")


def test_bank_hints_refuse_hints_without_the_bank():
    with pytest.raises(MeasureError):
        trim.bank_hints(".param hint_0=0\n.nodeset v(en)={hint_0}\n")


# ----------------------------------------------------------------------------
# Code table
# ----------------------------------------------------------------------------

def test_code_table_known_answer(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("code,pins,long_mhz,short_mhz\n"
                    "0,29,80.0,160.0\n1,28,78.0,157.0\n2,31,78.5,154.0\n")
    text = trim.codes_table(trim.read_codes(path), "the run")
    assert "`the run`" in text
    assert "Long range: largest step 2.500 % at code 0, smallest fall " \
           "-0.641 % at code 1." in text
    assert "Short range: largest step 1.911 % at code 1" in text


@pytest.mark.parametrize("text", [
    "",
    "code,pins,long_mhz,short_mhz\n",
    "code,pins,long_mhz,short_mhz\n0,0,80.0,160.0\n",      # wrong pins
    "code,pins,long_mhz,short_mhz\n0,29,80.0\n",
    "code,pins,long_mhz,short_mhz\n0,29,eighty,160.0\n",
])
def test_code_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trim.read_codes(path)


# ----------------------------------------------------------------------------
# Search flow
# ----------------------------------------------------------------------------

class FakeSession:
    """Cutoffs of a die that goes as 1/C, 2 % lower at the corner."""

    def __init__(self):
        self.steps = []
        self.vdd, self.celsius = None, None

    def ramp(self, vdd, celsius):
        self.steps.append(("ramp", vdd, celsius))
        self.conditions(vdd, celsius)

    def conditions(self, vdd, celsius):
        self.vdd, self.celsius = vdd, celsius

    def cutoff(self, mode, code, name):
        self.steps.append((name, self.vdd, self.celsius))
        scale = 1.0 if self.celsius == 27 else 0.98
        units = trim.closed_units(trim.bank_counts(bank_text()), mode, code)
        return scale * {"long": 5000.0, "short": 5100.0}[mode] / (units + 20)


@pytest.mark.parametrize("corner", [(3.0, -40.0), (3.3, 27.0)])
def test_trim_flow(monkeypatch, corner):
    vdd, celsius = corner
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_TEMP", str(celsius))
    monkeypatch.setattr(trim, "UNSWITCHED", {"long": 20.0, "short": 20.0})
    session = FakeSession()
    figures = trim.trim(session, trim.bank_counts(bank_text()))
    # 1 + 3 fixed units, so 24 + 2 code units in long range: 5000/50
    # needs code 38, and 5100/100 needs 51 - 21 = 30 in short range
    assert figures["code"] == 38 and figures["code_short"] == 30
    assert figures["pins"] == 38 ^ 29
    at_corner = 1.0 if celsius == 27 else 0.98
    assert figures["trimmed_mhz"] == pytest.approx(100 * at_corner / 2)
    assert figures["untrimmed_mhz"] == pytest.approx(
        at_corner * 5000 / (4 + 58 + 20))
    assert session.steps[0] == ("ramp", 3.3, 27.0)
    names = [step[0] for step in session.steps]
    if celsius == 27:
        # the search's runs serve the corner, and nothing runs twice
        assert len(names) == len(set(names)) == 5
    else:
        assert ("long_29_trim", 3.3, 27.0) in session.steps
        assert session.steps[5] == ("ramp", 3.0, -40.0)
        assert ("long_38_corner", 3.0, -40.0) in session.steps
        assert len(names) == 10


def test_ramp_starts_from_the_deck_state():
    text = (ROOT / "benches" / "op_hints.inc").read_text()
    defaults = trim.hint_defaults(text)
    assert len(defaults) == text.count(".nodeset")
    commands = trim.ramp_commands(3.6, 125.0, defaults)
    reset = commands.index("reset")
    before = commands[:reset]
    assert "alterparam sr = 0" in before and "alterparam trim = 0" in before
    assert "alterparam hint_0 = 0" in before
    assert "alterparam vdd = 3.6" in before
    assert commands[reset + 1] == "option temp = 125"
    ramp = commands.index(trim.RAMP)
    assert commands[-1] == "alterparam supply_from = 1"
    assert any(line.startswith("alterparam hint_") for line in commands[ramp:])


def test_hint_defaults_refuse_an_empty_file():
    with pytest.raises(MeasureError):
        trim.hint_defaults(".nodeset v(en)=0\n")


def test_ramp_is_the_decks_own(tmp_path):
    assert trim.RAMP.startswith("tran ") and trim.RAMP.endswith(" uic")
    two = tmp_path / "two.ctl"
    two.write_text("tran 1n 10n\ntran 1n 20n\n")
    with pytest.raises(MeasureError):
        trim.powerup_ramp(two)
    none = tmp_path / "none.ctl"
    none.write_text("reset\n")
    with pytest.raises(MeasureError):
        trim.powerup_ramp(none)
