# ----------------------------------------------------------------------------
# test_post.py    known answers for the whole-filter figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import netlist  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Netlist flattening
# ----------------------------------------------------------------------------

def test_flatten_hierarchy():
    subckts = netlist.parse((CASES / "hierarchy.spice").read_text())
    hbts = netlist.flatten_hbts(subckts, "gyrologfilter", "xdut",
                                netlist.MACRO_PORTS)
    found = {h.name: (h.collector, h.emitter) for h in hbts}
    assert found == {
        "xdut.xleft.xq_top": ("vdd", "xdut.mid"),
        "xdut.xleft.xq_low": ("xdut.mid", "0"),
        "xdut.xright.xq_top": ("vdd", "outp"),
        "xdut.xright.xq_low": ("outp", "0"),
        "xdut.xq_out": ("outn", "0"),
    }


def test_flatten_refuses_wrong_port_count():
    subckts = netlist.parse((CASES / "hierarchy.spice").read_text())
    with pytest.raises(MeasureError):
        netlist.flatten_hbts(subckts, "gyrologfilter", "xdut", ["vdd", "0"])


@pytest.mark.parametrize("text", [
    ".subckt a x\nxq1 x x x npn13G2\n",          # no .ends
    ".ends\n",
    "+ continued\n",
    ".subckt a x\nxq1 x x 0 npn13G2\n.ends\n",     # three nodes on an HBT
])
def test_parse_refuses(text):
    with pytest.raises(MeasureError):
        netlist.flatten_hbts(netlist.parse(text), "a", "xdut", ["n"])


def test_probe_files_are_current():
    hbts = netlist.macro_hbts()
    assert netlist.PROBE.read_text() == netlist.probe_text(hbts), \
        "run python3 benches/netlist.py"
    assert netlist.SAVES.read_text() == netlist.save_text(hbts), \
        "run python3 benches/netlist.py"


def test_hint_nets_of_hierarchy():
    subckts = netlist.parse((CASES / "hierarchy.spice").read_text())
    assert netlist.hint_nets(subckts) == [
        "en", "sr", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5",
        "inp", "inn", "outp", "outn", "xdut.mid"]


def test_flatten_nets_finds_inner_nets():
    text = (".subckt leaf a\nxq1 a inner 0 0 npn13G2\n.ends\n"
            ".subckt top p\nxl1 p leaf\nxl2 middle leaf\n"
            "xr middle p rppd\n.ends\n")
    nets = netlist.flatten_nets(netlist.parse(text), "top", "xdut", ["port"])
    assert nets == {"xdut.middle", "xdut.xl1.inner", "xdut.xl2.inner"}


def test_flatten_nets_refuses_wrong_port_count():
    subckts = netlist.parse((CASES / "hierarchy.spice").read_text())
    with pytest.raises(MeasureError):
        netlist.flatten_nets(subckts, "gyrologfilter", "xdut", ["vdd"])


def test_hint_files_are_current():
    nets = netlist.hint_nets()
    assert netlist.HINTS.read_text() == netlist.hints_text(nets), \
        "run python3 benches/netlist.py"
    assert netlist.HINTS_CONTROL.read_text() == \
        netlist.hints_control_text(nets), "run python3 benches/netlist.py"
    assert "xdut.xreference.core_g" in nets


def test_hint_text_pairs_names():
    text = netlist.hints_text(["a", "xdut.b"])
    assert ".nodeset v(xdut.b)={hint_1}" in text
    control = netlist.hints_control_text(["a", "xdut.b"])
    assert "let trace = v(xdut.b)\nlet last = trace[length(trace) - 1]\n" \
           "alterparam hint_1 = $&last" in control
    assert ".control" not in control


def test_probe_text_expressions():
    hbts = [netlist.Hbt("x.q1", "c", "e"), netlist.Hbt("x.q2", "c", "0")]
    text = netlist.probe_text(hbts)
    assert "let vce_now = v(c) - v(e)" in text
    assert "let vce_now = v(c)\n" in text


def test_read_vce():
    ranges = netlist.read_vce(CASES / "vce_record.txt", expected=2)
    assert ranges["xdut.xleft.xq_top"] == (1.2, 0.3)
    with pytest.raises(MeasureError):
        netlist.read_vce(CASES / "vce_record.txt", expected=3)
    with pytest.raises(MeasureError):
        netlist.read_vce(CASES / "vce_garbled.txt")
    with pytest.raises(MeasureError):
        netlist.read_vce(CASES / "missing.txt")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_pairs_split_and_refuse():
    scale = np.arange(4.0)
    data = np.column_stack([scale, scale * 2, scale, scale * 3])
    time, (a, b) = post.pairs(data, 2)
    assert np.array_equal(b, scale * 3)
    with pytest.raises(MeasureError):
        post.pairs(data, 3)
    data[1, 2] = 7
    with pytest.raises(MeasureError):
        post.pairs(data, 2)


def test_ac_figures_butterworth():
    freq = np.logspace(5, 10, 201)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 48.8e6
    response = 0.08 / (1 + s / (w0 * 0.7071) + (s / w0) ** 2)
    figures = post.ac_figures(freq, response)
    assert figures["f3db_mhz"] == pytest.approx(48.8, rel=1e-3)
    assert figures["q"] == pytest.approx(0.7071, rel=1e-3)
    assert figures["peaking_db"] < 1e-3
    assert figures["gain_dc"] == pytest.approx(0.08, rel=1e-3)


# ----------------------------------------------------------------------------
# I0 and capacitor probes
# ----------------------------------------------------------------------------

def capacitor_current(freq, capacitance):
    return 1e-12 - 2j * np.pi * freq * capacitance


def test_probe_capacitance_known_answer():
    freq = np.logspace(5, 10, 201)
    assert post.probe_capacitance(freq, capacitor_current(freq, 1.17e-12)) == \
        pytest.approx(1.17e-12, rel=1e-6)


def test_probe_capacitance_refuses():
    freq = np.logspace(5, 10, 201)
    with pytest.raises(MeasureError):           # current of the wrong sign
        post.probe_capacitance(freq, np.conj(capacitor_current(freq, 1e-12)))
    with pytest.raises(MeasureError):           # sweep starts above the read point
        post.probe_capacitance(freq[41:], capacitor_current(freq[41:], 1e-12))
    with pytest.raises(MeasureError):
        post.probe_capacitance(freq, np.full(freq.size, np.nan))


def test_fc_normalised_known_answer():
    current, capacitance = 10e-6, 1.17e-12
    for celsius in (-40, 27, 125):
        vt = post.BOLTZMANN_Q * (celsius + 273.15)
        ideal = current / (2 * np.pi * capacitance * vt)
        assert post.fc_normalised(ideal, current, capacitance, celsius) == \
            pytest.approx(1, rel=1e-9)
        assert post.fc_normalised(ideal, 2 * current, capacitance, celsius) == \
            pytest.approx(0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        post.fc_normalised(50e6, -current, capacitance, 27)


def write_probes(folder, unit_text, capacitance=1.17e-12):
    freq = np.logspace(5, 10, 201)
    current = capacitor_current(freq, capacitance)
    rows = np.column_stack([freq, current.real, freq, current.imag])
    np.savetxt(folder / "cunit.txt", rows)
    (folder / "unit.txt").write_text(unit_text)


def test_probe_figures_known_answer(tmp_path):
    write_probes(tmp_path, " 1.18e+00  1.0e-05 \n")
    vt = post.BOLTZMANN_Q * 300.15
    f3db = 0.93 * 10e-6 / (2 * np.pi * 1.17e-12 * vt)
    figures = post.probe_figures(tmp_path, f3db, 27)
    assert figures["i0_ua"] == pytest.approx(40, rel=1e-9)
    assert figures["c_pf"] == pytest.approx(4.68, rel=1e-6)
    assert figures["fc_norm"] == pytest.approx(0.93, rel=1e-6)


@pytest.mark.parametrize("unit_text", [
    "",                                         # empty record
    " 1.18e+00 -1.0e-05 \n",                    # current out of the probe
    " 1.18e+00  1.0e-05 \n 1.18e+00  1.0e-05 \n",  # two rows
    " 1.18e+00  garbled \n",
])
def test_probe_figures_refuse(tmp_path, unit_text):
    write_probes(tmp_path, unit_text)
    with pytest.raises(MeasureError):
        post.probe_figures(tmp_path, 48e6, 27)


def test_probe_figures_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.probe_figures(tmp_path, 48e6, 27)


def lossy_integrator(freq, excess_deg, leak_hz, scale=3.0):
    """(j w C + G) exp(j phi), phi growing in proportion to frequency."""
    w = 2 * np.pi * freq
    c = 1e-12 * scale
    phi = np.radians(excess_deg) * freq / 50e6
    return (1j * w * c + 2 * np.pi * leak_hz * c) * np.exp(1j * phi)


def test_integrator_excess_known_answer():
    freq = np.logspace(5, 10, 201)
    for excess, leak in ((1.66, 0.36e6), (3.32, 0.72e6)):
        phi, corner = post.integrator_excess(freq, lossy_integrator(freq, excess, leak))
        assert phi == pytest.approx(excess, abs=0.02)
        assert corner == pytest.approx(leak, rel=0.01)


def test_integrator_excess_sign_and_inverse():
    freq = np.logspace(5, 10, 201)
    ratio = lossy_integrator(freq, 1.5, 0.4e6)
    # a lead reads negative, not as a lag
    phi, _ = post.integrator_excess(freq, lossy_integrator(freq, -1.5, 0.4e6))
    assert phi == pytest.approx(-1.5, abs=0.02)
    # state over input is not an integrator's ratio
    with pytest.raises(MeasureError):
        post.integrator_excess(freq, 1 / ratio)
    with pytest.raises(MeasureError):
        post.integrator_excess(freq, -ratio)


def test_integrator_excess_refuses_short_sweep_and_bad_input():
    freq = np.logspace(6.5, 10, 101)
    with pytest.raises(MeasureError):
        post.integrator_excess(freq, lossy_integrator(freq, 1.5, 0.4e6))
    freq = np.logspace(5, 7, 101)
    with pytest.raises(MeasureError):
        post.integrator_excess(freq, lossy_integrator(freq, 1.5, 0.4e6))
    freq = np.logspace(5, 10, 201)
    ratio = lossy_integrator(freq, 1.5, 0.4e6)
    ratio[50] = np.nan
    with pytest.raises(MeasureError):
        post.integrator_excess(freq, ratio)
    with pytest.raises(MeasureError):
        post.integrator_excess(freq, ratio[:-1])


# ----------------------------------------------------------------------------
# Tone figures
# ----------------------------------------------------------------------------

def test_product_range_known_answer():
    vt = post.thermal_voltage(27)
    time = np.linspace(0, 1e-6, 1001)
    # the sum of the two nodes rises by VT ln 2 late in the record only
    swing = np.where(time > 0.5e-6, vt * np.log(2), -vt * np.log(1.5))
    high, low = post.product_range(time, 0.8 + swing, 0.8 + 0 * time, 1.6, 27,
                                   0.6e-6)
    assert high == pytest.approx(2.0, rel=1e-9)
    assert low == pytest.approx(2.0, rel=1e-9)
    high, low = post.product_range(time, 0.8 + swing, 0.8 + 0 * time, 1.6, 27, 0)
    assert low == pytest.approx(1 / 1.5, rel=1e-9)
    with pytest.raises(MeasureError):
        post.product_range(time, time, time, 0, 27, 2e-6)


def test_full_scale_over_iq():
    output = 200 * 160e-6 * np.sin(np.linspace(0, 2 * np.pi, 101))
    assert post.full_scale_over_iq(output, 40e-6) == pytest.approx(4.0, rel=1e-3)
    assert post.full_scale_over_iq(output, 80e-6) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError):
        post.full_scale_over_iq(output, -40e-6)


# ----------------------------------------------------------------------------
# Pulse figures
# ----------------------------------------------------------------------------

def test_pulse_error_removes_latency_of_either_sign():
    time = np.linspace(0, 100e-9, 4001)
    drive = np.exp(-0.5 * ((time - 20e-9) / 1.7e-9) ** 2)

    def reference(t, u):
        return measure.butterworth2_response(t, u, 50e6, 0.08)

    for shift in (0.7e-9, -0.5e-9):
        output = np.interp(time - shift, time, reference(time, drive))
        error, latency = post.pulse_error(time, drive, output, reference)
        assert latency == pytest.approx(shift, abs=2e-11)
        assert error < 0.5


def test_pulse_error_sees_gain_error():
    time = np.linspace(0, 100e-9, 4001)
    drive = np.exp(-0.5 * ((time - 20e-9) / 1.7e-9) ** 2)

    def reference(t, u):
        return measure.butterworth2_response(t, u, 50e6, 0.08)

    output = 0.5 * reference(time, drive)
    error, _ = post.pulse_error(time, drive, output, reference)
    assert error == pytest.approx(50, abs=1)


# ----------------------------------------------------------------------------
# Wake figures
# ----------------------------------------------------------------------------

def wake_record(first_tau, second_tau, final=0.016):
    time = np.linspace(0, 2600e-9, 26001)
    enable = np.where(((time > 100e-9) & (time < 900e-9)) | (time > 1900e-9),
                      3.3, 0.0)
    output = np.zeros_like(time)
    for start, stop, tau in ((100e-9, 900e-9, first_tau),
                             (1900e-9, 2600e-9, second_tau)):
        inside = (time > start) & (time <= stop)
        output[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
    return time, output, enable


def test_wake_settling_both_orders():
    # band is 1% of 32 mV, so ln(16 / 0.32) tau
    factor = np.log(0.016 / 0.00032)
    for first, second in ((20e-9, 60e-9), (60e-9, 20e-9)):
        time, output, enable = wake_record(first, second)
        times = post.wake_settling(time, output, enable, 3.3, 0.016)
        assert times[0] == pytest.approx(factor * first, rel=0.01)
        assert times[1] == pytest.approx(factor * second, rel=0.01)


def test_wake_settling_refuses_late_or_missing():
    time, output, enable = wake_record(20e-9, 400e-9)
    with pytest.raises(MeasureError):
        post.wake_settling(time, output, enable, 3.3, 0.016)
    time, output, enable = wake_record(20e-9, 20e-9)
    with pytest.raises(MeasureError):
        post.wake_settling(time, output, 0 * enable, 3.3, 0.016)


# ----------------------------------------------------------------------------
# Mode change figures
# ----------------------------------------------------------------------------

def mode_record(taus, final=0.016, events=(100e-9, 700e-9, 1300e-9)):
    """Output that steps away by a quarter of full scale at each event and
    settles back with its own time constant."""
    time = np.linspace(0, 1900e-9, 19001)
    output = np.zeros_like(time)
    for k, (start, tau) in enumerate(zip(events, taus)):
        stop = events[k + 1] if k + 1 < len(events) else time[-1] + 1
        inside = (time >= start) & (time < stop)
        output[inside] = final - 0.008 * np.exp(-(time[inside] - start) / tau)
    return time, output


def test_mode_settling_known_answer_in_both_orders():
    # a 8 mV step into a 0.32 mV band settles in ln(25) tau
    factor = np.log(0.008 / 0.00032)
    events = [100e-9, 700e-9, 1300e-9]
    for taus in ((10e-9, 30e-9, 60e-9), (60e-9, 30e-9, 10e-9)):
        time, output = mode_record(taus)
        found = post.mode_settling(time, output, events, 0.016)
        assert found == pytest.approx([factor * tau for tau in taus], rel=0.01)


def test_mode_settling_refuses_disorder_and_late_settling():
    time, output = mode_record((10e-9, 30e-9, 60e-9))
    with pytest.raises(MeasureError):
        post.mode_settling(time, output, [700e-9, 100e-9, 1300e-9], 0.016)
    with pytest.raises(MeasureError):
        post.mode_settling(time, output, [], 0.016)
    time, output = mode_record((10e-9, 30e-9, 400e-9))
    with pytest.raises(MeasureError):
        post.mode_settling(time, output, [100e-9, 700e-9, 1300e-9], 0.016)


def test_one_edge_finds_the_right_edge():
    time = np.linspace(0, 1e-6, 1001)
    level = np.where(time < 0.5e-6, 3.3, 0.0)
    assert post.one_edge(time, level, 1.65, rising=False) == pytest.approx(0.5e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        post.one_edge(time, level, 1.65, rising=True)
    twice = np.where((time < 0.3e-6) | ((time > 0.6e-6) & (time < 0.8e-6)), 3.3, 0.0)
    with pytest.raises(MeasureError):
        post.one_edge(time, twice, 1.65, rising=False)


def test_check_final():
    post.check_final(0.016)
    for wrong in (0.0, 0.008, -0.016, 0.032):
        with pytest.raises(MeasureError):
            post.check_final(wrong)


# ----------------------------------------------------------------------------
# Noise contributors
# ----------------------------------------------------------------------------

NOISE_LISTING = """inoise_total = 1e-3
onoise_total = 4e-05
onoise_total_q.x.qa = 3e-06
onoise_total_q.x.qa_ic = 2.9e-06
onoise_total_n.x.m_b.nmos = 5e-06
onoise_total_n.x.m_b.nmos_flicker = 9e-06
onoise_total_r.x.r1 = 1e-06
"""


def test_contributors_rank_devices_not_parts():
    ranked = post.contributors(NOISE_LISTING, count=2)
    assert ranked == [("n.x.m_b.nmos", 5e-06), ("q.x.qa", 3e-06)]
    reordered = "\n".join(reversed(NOISE_LISTING.splitlines()))
    assert post.contributors(reordered, count=2) == ranked


def test_contributors_refuse_garbled():
    with pytest.raises(MeasureError):
        post.contributors("onoise_total = 1e-5\n")
    with pytest.raises(MeasureError):
        post.contributors("onoise_total_q.x = none\n")


# ----------------------------------------------------------------------------
# Integrator block figures
# ----------------------------------------------------------------------------

def test_excess_phase_known_answer():
    import integ
    freq = np.logspace(5, 9, 401)
    tau = 1 / (2 * np.pi * 48.8e6)
    for lag in (2.0, -1.0):
        ratio = 0.05 + 2j * np.pi * freq * tau * np.exp(1j * np.radians(lag))
        assert integ.excess_phase_deg(freq, ratio) == pytest.approx(lag, abs=0.1)


def test_thermal_voltage_includes_emission():
    assert post.thermal_voltage(27) == pytest.approx(1.018 * 0.025865, rel=1e-3)
    assert post.thermal_voltage(125) > 1.33 * post.thermal_voltage(27) * 1.01
