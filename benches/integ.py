# ----------------------------------------------------------------------------
# integ.py    figures of the integrator block bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure                                          # noqa: E402

IQ           = 40e-6
TONE_HZ      = 5e6
EXCESS_HZ    = 50e6
LOW_HZ       = 1e6
BOLTZMANN_Q  = 8.617333e-5       # V/K
NF           = 1.018             # emission coefficient of npn13G2 at 27 C
NF_TC        = 1.5e-4            # its temperature coefficient, 1/K


def emission_voltage(celsius):
    return NF * (1 + NF_TC * (celsius - 27)) * BOLTZMANN_Q * (celsius + 273.15)


def record(path, count):
    data = measure.read_wrdata(path, ncols=2 * count)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def show(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Response to u
# ----------------------------------------------------------------------------

def excess_phase_deg(freq, ratio):
    """Phase lag of an integrator whose inverse gain is ratio = s tau + loss.

    The loss is read at the lowest frequency and taken as constant, so what
    the real part loses by EXCESS_HZ is the excess phase times |s tau|.
    """
    low = np.interp(LOW_HZ, freq, ratio.real)
    high = np.interp(EXCESS_HZ, freq, ratio.real)
    imag = np.interp(EXCESS_HZ, freq, ratio.imag)
    return float(np.degrees((low - high) / imag))


def response(folder):
    freq, (hr, hi, x1r, x1i, kr, ki, sr, si) = record(folder / "integ_ac.txt", 8)
    h = hr + 1j * hi
    x1 = x1r + 1j * x1i
    chain = kr + 1j * ki

    # u after the pole of the input state nodes, scaled to 1 at the lowest
    # frequency, because a 1% slope error there swamps the loss term
    u = sr + 1j * si
    u = u / abs(u[0])

    show("h0", abs(h[0]))
    show("f3db_mhz", measure.f3db(freq, h) / 1e6)
    show("peaking_db", measure.peaking_db(freq, h))
    fit = measure.fit_lowpass2(freq, h)
    show("q_fit", fit.q)
    show("f0_fit_mhz", fit.f0_hz / 1e6)
    show("delay_fit_ps", fit.delay_s * 1e12)

    # x1 is read as a voltage difference, so only ratios with one x1 are used
    show("input_lag_deg", float(-np.degrees(np.interp(EXCESS_HZ, freq, np.angle(u)))))
    show("excess1_deg", excess_phase_deg(freq, (u - h) / x1))
    show("excess2_deg", excess_phase_deg(freq, x1 / h))

    gain = 20 * np.log10(np.abs(chain))
    show("chain_peaking_db", float(gain.max() - gain[0]))
    show("chain_phase_50m_deg",
         float(np.degrees(np.interp(EXCESS_HZ, freq, np.angle(chain)))))


# ----------------------------------------------------------------------------
# Full-scale tone
# ----------------------------------------------------------------------------

def tone(folder, celsius):
    t, v = record(folder / "integ_tone.txt", 43)
    y, x2p, x2n, c1p, c1n, c2p, c2n = v[:7]
    show("thd_dbc", measure.thd_dbc(t, y, TONE_HZ))
    show("y_peak_ua", float(np.abs(y).max() * 1e6))

    nvt = emission_voltage(celsius)
    product2 = x2p * x2n / IQ ** 2
    product1 = product2 * np.exp((c1p + c1n - c2p - c2n) / nvt)
    x1p = x2p * np.exp((c1p - c2p) / nvt)
    x1n = x2n * np.exp((c1n - c2n) / nvt)
    show("p1_max", float(product1.max()))
    show("p1_min", float(product1.min()))
    show("p2_max", float(product2.max()))
    show("p2_min", float(product2.min()))
    halves = np.concatenate([x1p, x1n]) / IQ
    show("x1_half_min", float(halves.min()))
    show("x1_half_max", float(halves.max()))
    halves = np.concatenate([x2p, x2n]) / IQ
    show("x2_half_min", float(halves.min()))
    show("x2_half_max", float(halves.max()))

    # collector-emitter voltages, emitter at vss unless a pair is given
    grounded = np.array(v[3:19])
    chain = np.array(v[19:25]) - np.array(v[25:31])
    followers = np.array(v[31:37]) - np.array(v[37:43])
    vce = np.concatenate([grounded, chain, followers])
    show("vce_max_v", float(vce.max()))
    show("vce_min_v", float(vce.min()))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    celsius = os.environ.get("SIGNOFF_TEMP")
    if folder is None or celsius is None:
        print("integ.py runs under signoff, which sets SIGNOFF_DIR and "
              "SIGNOFF_TEMP", file=sys.stderr)
        return 2
    try:
        response(Path(folder))
        tone(Path(folder), float(celsius))
    except measure.MeasureError as error:
        print(f"integ: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
