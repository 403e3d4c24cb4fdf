# ----------------------------------------------------------------------------
# post.py    figures of the whole-filter benches
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

import measure
import netlist
import noise_level
from measure import MeasureError

# ----------------------------------------------------------------------------
# Interface of the macro
# ----------------------------------------------------------------------------

FULL_SCALE_V    = 0.4           # peak differential input
GAIN_NOMINAL    = 200 / 2.5e3   # 200 ohm load over 2.5 kohm V-to-I
LOAD_OHM        = 200
LOAD_RETURN_V   = 1.2
TONE_HZ         = 5e6
TONE_SETTLE_S   = 200e-9
TONE_PERIODS    = 2
FC_IDEAL_HZ     = 50e6
PULSE_ADVANCE_S = 2e-9          # reference moved earlier, so latency is inside
PULSE_SEARCH_S  = 4e-9
WAKE_TOL        = 0.01          # of full scale
WAKE_FINAL_TOL  = 0.25          # final value against half of full scale
BOLTZMANN_Q     = 8.617333e-5   # V/K
NF              = 1.018         # emission coefficient of npn13G2 at 27 C
NF_TC           = 1.5e-4        # its temperature coefficient, 1/K
EXCESS_HZ       = 50e6          # where an integrator's excess phase is read
LEAK_HZ         = 1e6           # where its loss is read
PROBE_UNITS     = 4             # I0 and C in units of the ac bench's probes
CAP_READ_HZ     = 1e6           # where the capacitor probe is read


def thermal_voltage(celsius):
    """n VT of npn13G2, the slope of VBE against ln(Ic)."""
    celsius = float(celsius)
    return NF * (1 + NF_TC * (celsius - 27)) * BOLTZMANN_Q * (celsius + 273.15)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def pairs(data, count):
    """Split a wrdata record of count (scale, value) pairs into scale, values."""
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{data.shape[1]} columns, {2 * count} expected")
    scale = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], scale):
            raise MeasureError("columns do not share one scale")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def complex_response(data):
    freq, (real, imag) = pairs(data, 2)
    return freq, real + 1j * imag


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def ac_figures(freq, response):
    fit = measure.fit_lowpass2(freq, response)
    return {"f3db_mhz": measure.f3db(freq, response) / 1e6,
            "peaking_db": measure.peaking_db(freq, response),
            "q": fit.q,
            "f0_mhz": fit.f0_hz / 1e6,
            "gain_dc": float(response[0].real)}


def product_range(time, positive, negative, rest_sum, celsius, start):
    """Largest and smallest x+ x- over its rest value, from the two node voltages."""
    after = time >= start
    if not np.any(after):
        raise MeasureError("record ends before the tone settles")
    exponent = (positive[after] + negative[after] - rest_sum) / thermal_voltage(celsius)
    product = np.exp(exponent)
    return float(product.max()), float(product.min())


def full_scale_over_iq(output, rest_current):
    """Peak differential output current over the rest current of one half."""
    if rest_current <= 0:
        raise MeasureError("no rest current in the state")
    return float(np.abs(output).max() / LOAD_OHM / rest_current)


def pulse_error(time, drive, output, reference):
    """Peak error of output against reference(drive), latency removed.

    reference is a function of (time, drive). It is moved PULSE_ADVANCE_S
    earlier, so that a latency of either sign lies inside the search.
    Returns (error_pct, latency_s).
    """
    output = output - output[0]
    expected = reference(time, drive)
    kept = time <= time[-1] - PULSE_ADVANCE_S
    advanced = np.interp(time[kept] + PULSE_ADVANCE_S, time, expected)
    error, delay = measure.pulse_error_pct(time[kept], output[kept], advanced,
                                           PULSE_SEARCH_S)
    return error, delay - PULSE_ADVANCE_S


def rising_edges(time, level, threshold):
    above = level > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(time[i + 1]) for i in crossings]


def falling_edges(time, level, threshold):
    above = level > threshold
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    return [float(time[i + 1]) for i in crossings]


def wake_settling(time, output, enable, supply, final, wakes=2):
    """Settling time after each rising edge of enable, to 1% of full scale.

    Each wake is judged up to the next falling edge of enable or the end of
    the record, and must end inside the band.
    """
    threshold = 0.5 * supply
    rises = rising_edges(time, enable, threshold)
    falls = falling_edges(time, enable, threshold)
    if len(rises) != wakes:
        raise MeasureError(f"{len(rises)} enable edges, {wakes} expected")
    tolerance = WAKE_TOL * FULL_SCALE_V * GAIN_NOMINAL
    times = []
    for rise in rises:
        ends = [fall for fall in falls if fall > rise]
        inside = time >= rise
        if ends:
            inside &= time < ends[0]
        times.append(measure.settle_time(time[inside], output[inside], rise,
                                         final, tolerance))
    return times


def check_final(final, level=0.5):
    expected = level * FULL_SCALE_V * GAIN_NOMINAL
    if abs(final / expected - 1) > WAKE_FINAL_TOL:
        raise MeasureError(f"enabled output {final * 1e3:.3f} mV, expected "
                           f"{expected * 1e3:.3f} mV within "
                           f"{100 * WAKE_FINAL_TOL:.0f}%")


def vce_figures(folder):
    ranges = netlist.read_vce(folder / "vce.txt",
                              expected=len(netlist.macro_hbts()))
    highest, device = measure.worst({name: hi for name, (hi, lo) in ranges.items()})
    lowest = min(lo for hi, lo in ranges.values())
    return {"vce_max_v": highest, "vce_min_v": lowest}, device


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def integrator_excess(freq, ratio, at_hz=EXCESS_HZ, low_hz=LEAK_HZ):
    """Excess phase (degrees) and leak corner (Hz) of a lossy integrator.

    ratio is input over state, (j w C + G) exp(j phi(w)) with phi growing
    with frequency. G/C is read from the angle at low_hz, where phi is
    negligible, and phi is what the angle at at_hz exceeds 90 degrees less
    the leak's share, atan(G / (w C)).
    """
    freq = measure._frequency_axis(freq)
    ratio = measure._matched(freq, ratio, "ratio", complex_ok=True)
    if freq[0] > low_hz or freq[-1] < at_hz:
        raise MeasureError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not "
                           f"hold {low_hz:.3g} and {at_hz:.3g} Hz")
    angle = np.unwrap(np.angle(ratio))
    low = float(np.interp(np.log(low_hz), np.log(freq), angle))
    high = float(np.interp(np.log(at_hz), np.log(freq), angle))
    if not 0 < low < np.pi / 2:
        raise MeasureError(f"angle {np.degrees(low):.1f} deg at {low_hz:.3g} Hz, "
                           f"not an integrator with a loss")
    leak_hz = low_hz / np.tan(low)
    phi = high - np.pi / 2 + np.arctan(leak_hz / at_hz)
    return float(np.degrees(phi)), float(leak_hz)


def probe_capacitance(freq, current, at_hz=CAP_READ_HZ):
    """Capacitance from the AC current of a 1 V source across it.

    The current is the source's own, which flows out of the capacitor into
    the + terminal, so it reads -j w C.
    """
    freq = measure._frequency_axis(freq)
    current = measure._matched(freq, current, "current", complex_ok=True)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"sweep does not hold {at_hz:.3g} Hz")
    susceptance = -float(np.interp(np.log(at_hz), np.log(freq), current.imag))
    if susceptance <= 0:
        raise MeasureError("capacitor probe draws no capacitive current")
    return susceptance / (2 * np.pi * at_hz)


def fc_normalised(f3db_hz, current, capacitance, celsius):
    """fc over I0/(2 pi C VT), with VT = kT/q and I0 and C of one probe unit.

    The loops cancel the emission coefficient of their own junctions, so
    with exact coefficients this reads 1 and any drift over temperature is
    the loops' effective n VT against kT/q.
    """
    if current <= 0 or capacitance <= 0:
        raise MeasureError("I0 and C must be positive")
    kelvin = float(celsius) + 273.15
    return f3db_hz * 2 * np.pi * capacitance * BOLTZMANN_Q * kelvin / current


def probe_figures(folder, f3db_hz, celsius):
    unit = measure.read_wrdata(folder / "unit.txt")
    if unit.shape != (1, 2):
        raise MeasureError(f"unit.txt holds {unit.shape[0]} rows of "
                           f"{unit.shape[1]} columns, one (index, current) "
                           f"row expected")
    current = float(unit[0, 1])
    if current <= 0:
        raise MeasureError("no current in the I0 probe")
    freq, (real, imag) = pairs(measure.read_wrdata(folder / "cunit.txt"), 2)
    capacitance = probe_capacitance(freq, real + 1j * imag)
    return {"i0_ua": PROBE_UNITS * current * 1e6,
            "c_pf": PROBE_UNITS * capacitance * 1e12,
            "fc_norm": fc_normalised(f3db_hz, current, capacitance, celsius)}


def ac(folder):
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    freq, response = complex_response(measure.read_wrdata(folder / "ac.txt"))
    figures = ac_figures(freq, response)
    figures.update(probe_figures(folder, figures["f3db_mhz"] * 1e6, celsius))
    # integrator 2 alone: x1 over x2, both read as capacitor voltages
    states_freq, (r1, i1, r2, i2) = pairs(
        measure.read_wrdata(folder / "states.txt"), 4)
    excess, leak = integrator_excess(states_freq, (r1 + 1j * i1) / (r2 + 1j * i2))
    figures["excess2_deg"] = excess
    figures["leak2_mhz"] = leak / 1e6
    return figures


def tone(folder):
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    rest = measure.read_wrdata(folder / "rest.txt")
    _, rest_values = pairs(rest, 7)
    rest_values = [float(v[0]) for v in rest_values]
    time, (drive, outp, outn, c1p, c1n, c2p, c2n) = pairs(
        measure.read_wrdata(folder / "tone.txt"), 7)
    output = outp - outn
    start = TONE_SETTLE_S
    kept = time >= start
    figures = {"thd_dbc": measure.thd_dbc(time[kept], output[kept], TONE_HZ,
                                          periods=TONE_PERIODS),
               "fs_over_iq": full_scale_over_iq(output[kept], rest_values[6]),
               "x2_rest_ua": rest_values[6] * 1e6}
    for name, positive, negative, rest_sum in (
            ("x1", c1p, c1n, rest_values[2] + rest_values[3]),
            ("x2", c2p, c2n, rest_values[4] + rest_values[5])):
        high, low = product_range(time, positive, negative, rest_sum, celsius,
                                  start)
        figures[f"product_{name}_max"] = high
        figures[f"product_{name}_min"] = low
    vce, device = vce_figures(folder)
    figures.update(vce)
    print(f"largest VCE in {device}", file=sys.stderr)
    return figures


def pulse(folder):
    freq, response = complex_response(measure.read_wrdata(folder / "ac.txt"))
    time, (drive, output) = pairs(measure.read_wrdata(folder / "pulse.txt"), 2)
    gain = float(response[0].real)

    def ideal(t, u):
        return measure.butterworth2_response(t, u, FC_IDEAL_HZ, gain)

    def linear(t, u):
        return measure.linear_response_from_ac(t, u, freq, response)

    error, latency = pulse_error(time, drive, output, ideal)
    fit_error, fit_latency = pulse_error(time, drive, output, linear)
    return {"error_pct": error, "latency_ns": latency * 1e9,
            "fit_error_pct": fit_error, "fit_latency_ns": fit_latency * 1e9}


def wake(folder):
    supply, final = supply_and_final(folder)
    time, (output, enable) = pairs(measure.read_wrdata(folder / "wake.txt"), 2)
    first, second = wake_settling(time, output, enable, supply, final)
    return with_vce(folder, {"settle_ns": max(first, second) * 1e9,
                             "settle_first_ns": first * 1e9,
                             "settle_second_ns": second * 1e9,
                             "final_mv": final * 1e3})


def supply_and_final(folder):
    """The run's supply and the enabled output from its final.txt."""
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    _, (outp, outn) = pairs(measure.read_wrdata(folder / "final.txt"), 2)
    final = float(outp[0] - outn[0])
    check_final(final)
    return float(supply), final


def with_vce(folder, figures):
    vce, device = vce_figures(folder)
    figures.update(vce)
    print(f"largest VCE in {device}", file=sys.stderr)
    return figures


def mode_settling(time, output, events, final):
    """Settling time after each event, to 1% of full scale.

    Each event is judged up to the next one or the end of the record, and
    must end inside the band.
    """
    if len(events) == 0 or any(b <= a for a, b in zip(events, events[1:])):
        raise MeasureError(f"events {list(events)} are not in order")
    tolerance = WAKE_TOL * FULL_SCALE_V * GAIN_NOMINAL
    times = []
    for k, start in enumerate(events):
        inside = time >= start
        if k + 1 < len(events):
            inside &= time < events[k + 1]
        times.append(measure.settle_time(time[inside], output[inside], start,
                                         final, tolerance))
    return times


def one_edge(time, level, threshold, rising):
    edges = (rising_edges if rising else falling_edges)(time, level, threshold)
    if len(edges) != 1:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"{len(edges)} {kind} edges, 1 expected")
    return edges[0]


def mode(folder):
    supply, final = supply_and_final(folder)
    threshold = 0.5 * supply
    time, (output, enable, short, bit5) = pairs(
        measure.read_wrdata(folder / "mode.txt"), 4)
    events = [one_edge(time, enable, threshold, rising=True),
              one_edge(time, short, threshold, rising=False),
              one_edge(time, bit5, threshold, rising=True)]
    wake, mode_fall, carry = mode_settling(time, output, events, final)
    return with_vce(folder, {"settle_ns": max(wake, mode_fall, carry) * 1e9,
                             "settle_wake_ns": wake * 1e9,
                             "settle_sr_ns": mode_fall * 1e9,
                             "settle_carry_ns": carry * 1e9,
                             "final_mv": final * 1e3})


def contributors(text, count=5):
    """Largest per-device entries of an ngspice noise2 listing, largest first.

    An entry whose name extends another entry's name by a suffix is one part
    of that device and is left out.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("onoise_total_"):
            continue
        if " = " not in line:
            raise MeasureError(f"line {number}: not 'name = value'")
        name, value = line.rsplit(" = ", 1)
        try:
            values[name[len("onoise_total_"):].strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"line {number}: not a number") from error
    if not values:
        raise MeasureError("no per-device noise")
    devices = [name for name in values
               if not any(name[:k] in values
                          for k, letter in enumerate(name) if letter == "_")]
    ranked = sorted(devices, key=lambda name: -values[name])
    return [(name, values[name]) for name in ranked[:count]]


def noise(folder):
    path = folder / "contributors.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    for rank, (name, value) in enumerate(contributors(text), start=1):
        print(f"noise contributor {rank}: {name} {value:.4g}", file=sys.stderr)
    return {}


BENCHES = {"ac": ac, "tone": tone, "pulse": pulse, "wake": wake, "mode": mode,
           "noise": noise, "noise_level": noise_level.run_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
