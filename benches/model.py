# ----------------------------------------------------------------------------
# model.py    Verilog-A model from block runs, against the transistors
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

import loops
import measure
import post
from measure import MeasureError

ROOT   = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "gyrologfilter.va"
PLATES = " ".join(f"p{node}_{group}" for node in ("1p", "1n", "2p", "2n")
                  for group in ("a0", "a1", "a2", "a3", "a4", "a5", "bf",
                                "b0", "b1", "b2", "b3", "b4", "b5"))

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TONE_HZ        = 5e6
FULL_SCALE_V   = post.FULL_SCALE_V
BLOCK_LEAD_S   = 40e-9         # block tone, before its one period
QUIET_S        = 50e-9         # filter tone, idle time before the tone
FILTER_LEAD_S  = 50e-9         # filter tone, after its start
IDLE_FROM_S    = 10e-9         # supply current averaged from here to QUIET_S
FILTER_STEP    = "0.2n"        # filter tone, largest time step
KNEE_A         = 240e-6        # class-A limit of u in the model
CORE_SWEEP     = "dec 50 1meg 1g"
FILTER_SWEEP   = "dec 40 100k 10g"
PHASE_LIMIT    = 30.0          # deg, largest excess phase taken as real
SINK_NODES     = ("c1p", "vbn0", "vss")   # damping sink of C1+, C B E
FOLLOWER_NODES = ("f_x1", "k_2n", "c1p")  # follower of the x2 chain onto C1+
PROBE_UNITS    = 4             # P units per I0 or Iq
HOLD_IQ        = 40e-6         # held follower node of the split bench
WORKERS        = 2
RUN_LIMIT_S    = 1800          # one ngspice run

# ----------------------------------------------------------------------------
# Tone phasors
# ----------------------------------------------------------------------------


def one_period(t, y, frequency, start, harmonics=3, points=512):
    """Complex amplitudes of harmonics 1 to harmonics over one period from start.

    The period is resampled on points uniform samples, so every harmonic
    falls on its own bin. A phasor X_k stands for Re(X_k exp(j k w t))
    with t counted from start.
    """
    t = measure._axis(t, "t")
    y = measure._matched(t, y, "y")
    frequency = measure._scalar(frequency, "frequency")
    start = measure._scalar(start, "start", positive=False)
    period = 1 / frequency
    if start < t[0] or start + period > t[-1] + 1e-6 * period:
        raise MeasureError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not hold "
                           f"the period from {start:.4g} s")
    inside = (t >= start) & (t <= start + period)
    if inside.sum() < 8 * harmonics:
        raise MeasureError(f"{inside.sum()} samples in the period, "
                           f"{8 * harmonics} needed")
    grid = start + np.arange(points) * (period / points)
    spectrum = np.fft.rfft(np.interp(grid, t, y)) * 2 / points
    return spectrum[1:harmonics + 1]


def signed_hd3(phasors):
    """Third harmonic over the fundamental, its sign that of a cubic term.

    The third harmonic is referred to three times the fundamental's phase,
    which a pure delay leaves unchanged, so u + a3 u^3 gives the sign of a3.
    """
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.size < 3:
        raise MeasureError("three harmonics needed")
    first = abs(phasors[0])
    if first == 0:
        raise MeasureError("no fundamental")
    third = phasors[2] * np.exp(-3j * np.angle(phasors[0]))
    return float(third.real / first)


def hd3_dbc(phasors):
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.size < 3 or abs(phasors[0]) == 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(abs(phasors[2]), 1e-300) / abs(phasors[0])))


# ----------------------------------------------------------------------------
# Cubic coefficient
# ----------------------------------------------------------------------------

def input_chain(u, a3, knee=KNEE_A):
    """The model's input current: knee, then the cubic term."""
    ratio = u / knee
    limited = u / (1 + ratio ** 16) ** (1 / 16)
    return limited + a3 * limited ** 3


def chain_hd3(a3, amplitude, knee=KNEE_A, points=512):
    theta = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(input_chain(amplitude * np.cos(theta), a3, knee))
    return signed_hd3(spectrum[1:4])


def fit_cubic(ratio, amplitude, knee=KNEE_A):
    """a3 that gives the signed third harmonic ratio at amplitude, knee in place."""
    ratio = measure._scalar(ratio, "ratio", positive=False)
    amplitude = measure._scalar(amplitude, "amplitude")
    bound = 0.3 / amplitude ** 2
    low, high = (chain_hd3(a, amplitude, knee) - ratio for a in (-bound, bound))
    if low * high > 0:
        raise MeasureError(f"third harmonic ratio {ratio:.3g} out of reach of "
                           f"a cubic term at {amplitude * 1e6:.4g} uA")
    return float(optimize.brentq(
        lambda a: chain_hd3(a, amplitude, knee) - ratio, -bound, bound,
        xtol=1e-12 / amplitude ** 2))


# ----------------------------------------------------------------------------
# Integrators
# ----------------------------------------------------------------------------

def damping(sink, follower, x1_plus, x2_minus):
    """Damping sink current over I0, where the follower onto C1 carries I0 x2-/x1+."""
    sink, follower, x1_plus, x2_minus = (
        measure._scalar(value, name) for value, name in
        ((sink, "sink"), (follower, "follower"), (x1_plus, "x1_plus"),
         (x2_minus, "x2_minus")))
    return sink / (follower * x1_plus / x2_minus)


def core_units(cells, nodes):
    """npn13G2 units of gyro_core whose collector, base and emitter are nodes.

    The damping ratio scales one replica unit by the units that the simulated
    netlist holds, so a core drawn with another count is measured as it is.
    """
    match = re.search(r"^\.subckt\s+gyro_core\b(.*?)^\.ends", cells,
                      flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise MeasureError("no gyro_core subcircuit in the netlist")
    wanted = tuple(node.lower() for node in nodes)
    count = 0
    for line in match.group(1).splitlines():
        words = line.lower().split()
        if len(words) >= 6 and words[0].startswith("x") and "npn13g2" in words:
            if tuple(words[1:4]) == wanted:
                count += 1
    if count == 0:
        raise MeasureError(f"no gyro_core unit on {' '.join(nodes)}")
    return count


def _at(freq, values, at_hz):
    log_f = np.log(freq)
    where = np.log(at_hz)
    return complex(np.interp(where, log_f, values.real),
                   np.interp(where, log_f, values.imag))


def biquad(freq, drive_x1, drive_x2, inject_x1, inject_x2, damping_ratio):
    """f0, Q and each integrator's unity-gain frequency and excess phase.

    drive_* are the states with the input driven, inject_* with a current
    injected on the x2 capacitors and no input. The loop is
    s x1 = -d w1 x1 - C1 x2 and s x2 = C2 x1, with C1 and C2 carrying each
    integrator's excess phase. C2 follows from the driven run alone, C1
    from the injected run and d. f0 is where the real part of the
    characteristic s^2 + d w1 s + C1 C2 vanishes, and Q is f0^2 over its
    imaginary part there, both in rad/s.
    """
    freq = measure._frequency_axis(freq)
    arrays = [measure._matched(freq, values, name, complex_ok=True).astype(complex)
              for values, name in ((drive_x1, "drive_x1"), (drive_x2, "drive_x2"),
                                   (inject_x1, "inject_x1"),
                                   (inject_x2, "inject_x2"))]
    drive_x1, drive_x2, inject_x1, inject_x2 = arrays
    damping_ratio = measure._scalar(damping_ratio, "damping")
    if np.any(drive_x1 == 0) or np.any(inject_x1 == 0):
        raise MeasureError("x1 vanishes in the sweep")
    omega = 2 * np.pi * freq

    second = 1j * omega * drive_x2 / drive_x1
    ratio = -inject_x2 / inject_x1
    excess = np.abs(ratio) ** 2 - damping_ratio ** 2
    if np.any(excess <= 0):
        raise MeasureError("injected run below the damping, x2 path not seen")
    w1 = omega / np.sqrt(excess)
    first = (1j * omega + damping_ratio * w1) / ratio
    real = -omega ** 2 + (first * second).real

    falls = np.nonzero((real[:-1] > 0) & (real[1:] <= 0))[0]
    if falls.size != 1:
        raise MeasureError(f"characteristic crosses zero {falls.size} times")
    k = falls[0]
    share = real[k] / (real[k] - real[k + 1])
    f0 = float(np.exp(np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k])))
    w0 = 2 * np.pi * f0

    c1, c2 = _at(freq, first, f0), _at(freq, second, f0)
    w1_at = float(np.interp(np.log(f0), np.log(freq), w1))
    imag = w0 * damping_ratio * w1_at + (c1 * c2).imag
    if imag <= 0:
        raise MeasureError("no damping left at f0")
    phase1, phase2 = -np.degrees(np.angle(c1)), -np.degrees(np.angle(c2))
    if max(abs(phase1), abs(phase2)) > PHASE_LIMIT:
        raise MeasureError(f"excess phase {phase1:.3g} and {phase2:.3g} deg, "
                           f"a path has the wrong sign")
    return {"f0_mhz": f0 / 1e6,
            "q": w0 ** 2 / imag,
            "w1_mhz": abs(c1) / (2 * np.pi * 1e6),
            "w2_mhz": abs(c2) / (2 * np.pi * 1e6),
            "excess1_deg": float(phase1),
            "excess2_deg": float(phase2)}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def selft_off(cells):
    return re.sub(r"^\.param hbt_selft=1$", ".param hbt_selft=0", cells,
                  flags=re.MULTILINE)


def core_deck(header, cells):
    """Both integrators on the drawn core, fed by an ideal split of u."""
    currents = ("i(vmeter_enable) i(vmeter_reference) i(vmeter_integrators) "
                "i(vmeter_out) i(vmeter_e1p) i(vmeter_e1n) i(vmeter_e2p) "
                "i(vmeter_e2n) i(esink_c) i(efollow_e) i(vmeter_outp) "
                "i(vmeter_outn) i(vunit0)")
    states = ("let x1 = i(vmeter_e1p) - i(vmeter_e1n)\n"
              "let x2 = i(vmeter_e2p) - i(vmeter_e2n)\n"
              "let u = i(vmeter_eup) - i(vmeter_eun)\n"
              "let out = i(vmeter_outp) - i(vmeter_outn)")
    record = "real(x1) imag(x1) real(x2) imag(x2) real(u) imag(u) real(out) imag(out)"
    wires = "\n".join(f"cw_{net} {net} 0 8f" for net in
                      ("kup", "kun", "k1p", "k1n", "k2p", "k2n",
                       "e1p", "e1n", "e2p", "e2n"))
    wires += "\n" + "\n".join(f"cw_{net} {net} 0 2f" for net in PLATES.split())
    return "\n".join([
        "gyrologfilter model bench, integrators on the drawn core",
        f".include {header}",
        selft_off(cells),
        ".param hbt_selft=0 probe_drive=1 probe_inject=0",
        "",
        "* supply, enable and block ammeters",
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "renable vdd en 100",
        "vmeter_enable vdd vdd_enable 0",
        "vmeter_reference vdd vdd_reference 0",
        "vmeter_integrators vdd vdd_integrators 0",
        "vmeter_out vdd vdd_out 0",
        "",
        "* blocks",
        "xenable vdd_enable 0 en pd pd_b gyro_enable",
        "xreference vdd_reference 0 pd pd_b vbp0 vbpq vbn0 vbnq vcn vcn1 gyro_ptat",
        "xinteg1 vdd_integrators 0 pd pd_b k1p k1n e1p e1n vbp0 vcn vcn1",
        "+ c1p c1n f_u1 f_x1 f_x2 gyro_integ",
        "xinteg2 vdd_integrators 0 pd pd_b k2p k2n e2p e2n vbp0 vcn vcn1",
        "+ c2p c2n f_u1 f_x1 f_x2 gyro_integ",
        "xcore 0 c1p c1n c2p c2n kup kun k1p k1n k2p k2n",
        "+ e1p_core e1n_core e2p_core e2n_core vbn0 f_u1 f_x1_core f_x2",
        f"+ {PLATES} gyro_core",
        "",
        "* bank at the default code, trim pins and sr on vss",
        f"xtrim vdd 0 0 0 0 0 0 0 0 {PLATES} gyro_trim",
        "xout vdd_out 0 pd c2p c2n outp outn vbpq gyro_out",
        wires,
        "",
        "* state copies and follower collectors",
        "vmeter_e1p e1p e1p_core 0",
        "vmeter_e1n e1n e1n_core 0",
        "vmeter_e2p e2p e2p_core 0",
        "vmeter_e2n e2n e2n_core 0",
        "vmeter_fx1 f_x1 f_x1_core 0",
        "",
        "* I0 and Iq, one P unit each",
        "xunit0 unit0 vbp0 vdd vdd sg13_hv_pmos w=8u l=2u ng=2",
        "vunit0 unit0 0 1.5",
        "xunitq unitq vbpq vdd vdd sg13_hv_pmos w=8u l=2u ng=2",
        "vunitq unitq 0 1.5",
        "",
        "* input u as volts on uin, split exactly about the reference's Iq",
        "vu uin 0 dc 0 ac {probe_drive}",
        f"bup 0 s_up i = 0.5*(v(uin) + sqrt(v(uin)*v(uin) + 4*({PROBE_UNITS}*i(vunitq))^2))",
        f"bun 0 s_un i = 0.5*(-v(uin) + sqrt(v(uin)*v(uin) + 4*({PROBE_UNITS}*i(vunitq))^2))",
        loops.units("xq_sup", 16, "s_up s_up 0 0"),
        loops.units("xq_sun", 16, "s_un s_un 0 0"),
        loops.units("xq_cup", 16, "e_up_copy s_up 0 0"),
        loops.units("xq_cun", 16, "e_un_copy s_un 0 0"),
        "vmeter_eup e_up e_up_copy 0",
        "vmeter_eun e_un e_un_copy 0",
        "xchain_u vdd 0 pd pd_b kup kun e_up e_un vbp0 vcn vcn1 0 0 vdd vdd vdd gyro_integ",
        "",
        "* replicas of one sink and one follower unit of C1+, terminals held",
        "esink_c sink_c 0 c1p 0 1",
        "esink_b sink_b 0 vbn0 0 1",
        "xq_sink sink_c sink_b 0 0 npn13G2 Nx=1 selft={hbt_selft}",
        "efollow_c follow_c 0 f_x1 0 1",
        "efollow_b follow_b 0 k2n 0 1",
        "efollow_e follow_e 0 c1p 0 1",
        "xq_follow follow_c follow_b follow_e 0 npn13G2 Nx=1 selft={hbt_selft}",
        "",
        "* differential injection onto the x2 capacitors",
        "iinjp 0 c2p dc 0 ac {probe_inject}",
        "iinjn c2n 0 dc 0 ac {probe_inject}",
        "",
        "* ADC driver input",
        "vadc adc 0 1.2",
        "vmeter_outp load_p outp 0",
        "vmeter_outn load_n outn 0",
        "rloadp load_p adc 200",
        "rloadn load_n adc 200",
        "cloadp load_p adc 0.5p",
        "cloadn load_n adc 0.5p",
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save {currents} i(vmeter_eup) i(vmeter_eun) i(vunitq)",
        "op",
        f"wrdata core_op.txt {currents} i(vunitq)",
        f"ac {CORE_SWEEP}",
        states,
        f"wrdata core_drive.txt {record}",
        "alterparam probe_drive=0",
        "alterparam probe_inject=1",
        "reset",
        "op",
        f"ac {CORE_SWEEP}",
        states,
        f"wrdata core_inject.txt {record}",
        ".endc",
        ".end", ""])


def split_deck(header, cells):
    """The split bench's circuit, its small-signal gain and a full-scale tone.

    The DC sweep runs first, as in the split bench, because the operating
    point at zero input solves from its last point and not from nothing.
    """
    text = (ROOT / "benches" / "split.sp").read_text()
    body, found = re.subn(r"^\.control$.*", "", text,
                          flags=re.MULTILINE | re.DOTALL)
    if found != 1:
        raise MeasureError("the split deck has no control section")
    title, body = body.split("\n", 1)

    # The fixture's own units carry the kit's default self-heating, whose
    # thermal nodes went to nan in the operating point.
    body = re.sub(r"(npn13G2 Nx=1)\s*$", r"\1 selft={hbt_selft}", body,
                  flags=re.MULTILINE)
    length = f"{(BLOCK_LEAD_S + 1 / TONE_HZ) * 1e9:g}n"
    return "\n".join([
        title, f".include {header}", selft_off(cells), body,
        ".control",
        "set num_threads=1",
        "save i(vcolu) i(vcoln) i(vblk) i(vunit0) i(vunitq)",
        "dc vdiff -0.4 0.4 0.05",
        "op",
        "wrdata split_op.txt i(vblk) i(vunit0) i(vunitq) i(vcolu) i(vcoln)",
        f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}",
        "let u = i(vcoln) - i(vcolu)",
        "wrdata split_ac.txt real(u) imag(u)",
        f"tran 0.1n {length} 0 0.1n",
        "wrdata split_tone.txt i(vcolu) i(vcoln)",
        ".endc",
        ".end", ""])


def compose(text, header, cells):
    """A filter deck with the header and cells written in after its title.

    The deck's own vcm_in moves ahead of the header, so that a value the
    header carries for a row wins.
    """
    text = text.replace("$ROOT", str(ROOT))
    pattern = r"^\.param\s+vcm_in\s*=\s*\S+\s*$\n"
    defaults = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(defaults) != 1:
        raise MeasureError(f"the deck sets vcm_in {len(defaults)} times, "
                           f"1 expected")
    text = re.sub(pattern, "", text, flags=re.MULTILINE | re.IGNORECASE)
    title, rest = text.split("\n", 1)
    return "\n".join([title, defaults[0].rstrip(), header, cells, rest])


def common_mode(text):
    """vcm_in of a composed deck: its last .param vcm_in, which ngspice keeps."""
    values = re.findall(r"^\.param\s+vcm_in\s*=\s*(\S+)\s*$", text,
                        flags=re.MULTILINE | re.IGNORECASE)
    if not values:
        raise MeasureError("the deck sets no vcm_in")
    try:
        return float(values[-1])
    except ValueError as error:
        raise MeasureError(f"vcm_in '{values[-1]}' is not a number") from error


def filter_ac_deck(header, cells):
    return compose((ROOT / "benches" / "ac.sp").read_text(), header, cells)


def tone_source(amplitude_v):
    length = f"{(QUIET_S + FILTER_LEAD_S + 1 / TONE_HZ) * 1e9:g}n"
    return "\n".join([
        "vdrive   drive    0        dc 0 "
        f"sin(0 {amplitude_v:g} {TONE_HZ:g} {QUIET_S:g})",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) i(vsupply)",
        f"tran {FILTER_STEP} {length} 0 {FILTER_STEP}",
        "wrdata tone.txt v(outp) v(outn) i(vsupply)",
        ".endc"])


def filter_tone_deck(header, cells, amplitude_v=FULL_SCALE_V):
    """The filter from its operating point, quiet, then a tone."""
    text = "\n".join([
        "gyrologfilter model bench, filter tone",
        ".param vcm_in=1.5",
        f".include {ROOT}/benches/harness.inc",
        f".include {ROOT}/cells/gyrologfilter.spice",
        "venable  en_drive 0        {vdd}",
        ".option method=gear reltol=1e-4",
        tone_source(amplitude_v),
        ".end", ""])
    return compose(text, header, cells)


def model_wrapper(parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return "\n".join([
        ".subckt gyrologfilter vdd vss en sr trim0 trim1 trim2 trim3 trim4 trim5",
        "+ inp inn outp outn",
        "* The model holds the default code in long range; sr and trim are",
        "* not read yet.",
        "ndut vdd vss en inp inn outp outn gyromodel",
        f".model gyromodel gyrologfilter {values}",
        ".ends"])


def model_decks(parameters, supply, common, osdi):
    """The model's ac and tone decks, with the filter's source and load."""
    load = f"pre_osdi {Path(osdi).resolve()}"
    head = "\n".join([
        f".param vdd={supply:g} vcm_in={common:g}",
        (ROOT / "benches" / "harness.inc").read_text(),
        model_wrapper(parameters),
        "venable  en_drive 0        {vdd}",
        ".option reltol=1e-6 abstol=1e-15"])
    ac = "\n".join([
        "gyrologfilter model ac", head,
        "vdrive   drive    0        dc 0 ac 1",
        ".control",
        load,
        "set num_threads=1",
        f"ac {FILTER_SWEEP}",
        "let response = v(outp) - v(outn)",
        "wrdata ac.txt real(response) imag(response)",
        ".endc", ".end", ""])
    tone_text = "\n".join([
        "gyrologfilter model tone", head,
        tone_source(FULL_SCALE_V).replace(".control", f".control\n{load}"),
        ".end", ""])
    return ac, tone_text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_row(path, count):
    """The values of a one-point wrdata record of count vectors."""
    data = measure.read_wrdata(path, ncols=2 * count)
    if data.shape[0] != 1:
        raise MeasureError(f"{path}: {data.shape[0]} rows, 1 expected")
    return data[0, 1::2]


def read_complex(path, count):
    freq, values = post.pairs(measure.read_wrdata(path), 2 * count)
    return freq, [values[2 * k] + 1j * values[2 * k + 1] for k in range(count)]


def core_figures(folder, cells):
    (enable, reference, integrators, out, e1p, e1n, e2p, e2n, sink, follower,
     outp, outn, unit0, unitq) = read_row(folder / "core_op.txt", 14)
    i0 = PROBE_UNITS * unit0
    figures = {
        "d": damping(core_units(cells, SINK_NODES) * abs(sink),
                     core_units(cells, FOLLOWER_NODES) * abs(follower),
                     e1p, e2n),
        "i0_ua": i0 * 1e6,
        "idd_core_ma": (enable + reference + integrators + out) * 1e3,
    }
    freq, (x1, x2, u, output) = read_complex(folder / "core_drive.txt", 4)
    inject_freq, (y1, y2, _, _) = read_complex(folder / "core_inject.txt", 4)
    if not np.array_equal(freq, inject_freq):
        raise MeasureError("the two core sweeps differ")
    figures.update(biquad(freq, x1, x2, y1, y2, figures["d"]))

    # output copies, DC gain from u and bias per side
    gain = float(-(output[0] / u[0]).real)
    figures["gain"] = gain
    figures["ibias_ua"] = (outp - gain * e2n) * 1e6
    return figures


def split_figures(folder):
    block, unit0, unitq, colu, coln = read_row(folder / "split_op.txt", 5)
    i0, iq_line = PROBE_UNITS * unit0, PROBE_UNITS * unitq

    # the followers carry u+- times I0 over the held 40 uA
    scale = HOLD_IQ / i0
    iq = float(np.sqrt(colu * coln)) * scale
    _, (small,) = read_complex(folder / "split_ac.txt", 1)
    rin = 1 / (abs(small[0]) * scale)

    time, (col_u, col_n) = post.pairs(
        measure.read_wrdata(folder / "split_tone.txt"), 2)
    phasors = one_period(time, (col_n - col_u) * scale, TONE_HZ, BLOCK_LEAD_S)
    amplitude = FULL_SCALE_V / rin
    return {"rin_ohm": rin,
            "iq_ua": iq * 1e6,
            "iq_line_ua": iq_line * 1e6,
            "hd3_split_dbc": hd3_dbc(phasors),
            "a3_per_ma2": fit_cubic(signed_hd3(phasors), amplitude) * 1e-6,
            "idd_split_ma": block * 1e3}


def filter_tone_figures(folder):
    time, (outp, outn, supply) = post.pairs(
        measure.read_wrdata(folder / "tone.txt"), 3)
    quiet = (time >= IDLE_FROM_S) & (time <= QUIET_S)
    if quiet.sum() < 10:
        raise MeasureError("too few points before the tone")
    phasors = one_period(time, outp - outn, TONE_HZ, QUIET_S + FILTER_LEAD_S)
    return {"idd_ma": float(-supply[quiet].mean()) * 1e3,
            "hd3_dbc": hd3_dbc(phasors)}


def response_figures(path):
    """-3 dB frequency and fitted Q of a differential ac record."""
    freq, response = post.complex_response(measure.read_wrdata(path))
    fit = measure.fit_lowpass2(freq, response)
    return {"f3db_mhz": measure.f3db(freq, response) / 1e6, "q": fit.q}


def filter_ac_figures(folder):
    return response_figures(folder / "ac.txt")


def model_parameters(core, split):
    """The model's parameters, each from a block run."""
    return {"fc":       core["f0_mhz"] * 1e6,
            "q":        core["q"],
            "a3":       split["a3_per_ma2"] * 1e6,
            "rin":      split["rin_ohm"],
            "knee":     KNEE_A,
            "iq":       split["iq_ua"] * 1e-6,
            "i0":       core["i0_ua"] * 1e-6,
            "gain":     core["gain"],
            "ibias":    core["ibias_ua"] * 1e-6,
            "isupply":  (core["idd_core_ma"] + split["idd_split_ma"]) * 1e-3}


def error_pct(model, reference):
    return (model - reference) / reference * 100


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(text, folder, name):
    """One deck in its own folder. A run past RUN_LIMIT_S counts as failed."""
    folder.mkdir(parents=True, exist_ok=True)
    loops.spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=RUN_LIMIT_S,
                                env={**os.environ, "ROOT": str(ROOT)})
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"ngspice on {name} ran past {RUN_LIMIT_S} s") \
            from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")


def compile_model(folder):
    target = folder / "gyrologfilter.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError("openvaf failed, see openvaf.log")
    return target


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters from the block runs at {corner}"]
    lines += [f"{name:<10} {value:.8g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    paths = loops.command_paths("model.py")
    if paths is None:
        return 2
    header, netlist, folder = paths
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("model: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    header_text = header.read_text()
    cells = netlist.read_text()

    try:
        osdi = compile_model(folder)
        runs = {"core": (core_deck(header, cells),
                         lambda path: core_figures(path, cells)),
                "split": (split_deck(header, cells), split_figures),
                "ac": (filter_ac_deck(header_text, cells), filter_ac_figures),
                "tone": (filter_tone_deck(header_text, cells),
                         filter_tone_figures)}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {name: pool.submit(run_deck, text, folder / name, name)
                    for name, (text, _) in runs.items()}
            for job in jobs.values():
                job.result()
        figures = {name: reader(folder / name)
                   for name, (_, reader) in runs.items()}

        parameters = model_parameters(figures["core"], figures["split"])
        write_parameters(folder / "model.params", parameters, corner)
        ac_text, tone_text = model_decks(parameters, supply,
                                         common_mode(runs["ac"][0]), osdi)
        run_deck(ac_text, folder / "model_ac", "ac")
        run_deck(tone_text, folder / "model_tone", "tone")
        model_ac = filter_ac_figures(folder / "model_ac")
        model_tone = filter_tone_figures(folder / "model_tone")
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    core, split = figures["core"], figures["split"]
    reference_ac, reference_tone = figures["ac"], figures["tone"]
    printed = {
        "fc_error_pct":     abs(error_pct(model_ac["f3db_mhz"],
                                          reference_ac["f3db_mhz"])),
        "fc_offset_pct":    error_pct(model_ac["f3db_mhz"],
                                      reference_ac["f3db_mhz"]),
        "q_error_pct":      error_pct(model_ac["q"], reference_ac["q"]),
        "hd3_error_db":     model_tone["hd3_dbc"] - reference_tone["hd3_dbc"],
        "supply_error_pct": error_pct(model_tone["idd_ma"],
                                      reference_tone["idd_ma"]),
        "f3db_mhz":         reference_ac["f3db_mhz"],
        "q":                reference_ac["q"],
        "hd3_dbc":          reference_tone["hd3_dbc"],
        "idd_ma":           reference_tone["idd_ma"],
        "model_f3db_mhz":   model_ac["f3db_mhz"],
        "model_q":          model_ac["q"],
        "model_hd3_dbc":    model_tone["hd3_dbc"],
        "model_idd_ma":     model_tone["idd_ma"],
        "block_f0_mhz":     core["f0_mhz"],
        "block_q":          core["q"],
        "block_d":          core["d"],
        "block_w1_mhz":     core["w1_mhz"],
        "block_w2_mhz":     core["w2_mhz"],
        "block_excess1_deg": core["excess1_deg"],
        "block_excess2_deg": core["excess2_deg"],
        "block_a3_per_ma2": split["a3_per_ma2"],
        "block_hd3_dbc":    split["hd3_split_dbc"],
        "block_rin_ohm":    split["rin_ohm"],
        "block_iq_ua":      split["iq_ua"],
        "block_i0_ua":      core["i0_ua"],
        "block_gain":       core["gain"],
        "block_idd_ma":     parameters["isupply"] * 1e3,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
