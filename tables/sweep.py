#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py    device sizing tables from ngspice corner sweeps
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT         = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS      = KIT / "models"
TABLES      = Path(__file__).resolve().parent
TIMEOUT_S   = 300

CORNERS = {
    #  name        hbt        mos       temp_c
    "tt":      ("hbt_typ", "mos_tt",   27.0),
    "ss_cold": ("hbt_wcs", "mos_ss",  -40.0),
    "ff_hot":  ("hbt_bcs", "mos_ff",  125.0),
}

DESIGN_POINTS_A = [2.5e-6, 40e-6, 170e-6]
CURRENTS_A      = sorted(set(np.round(10.0 ** np.arange(-6.0, -2.99, 0.25), 12))
                         | set(DESIGN_POINTS_A))

VCE_V           = 0.8
VBE_START_V     = 0.40
VBE_STOP_V      = 1.05
VBE_STEP_V      = 0.5e-3

VDS_V           = 1.0
VGS_STOP_V      = 3.3
VGS_STEP_V      = 1e-3

MOS_SIZES = [
    # w_um  l_um  ng
    (4.0,  0.5,  1),
    (8.0,  2.0,  2),
]

ZERO_CELSIUS    = 273.15


class SweepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice runner
# ----------------------------------------------------------------------------

def spiceinit_text():
    source = (KIT / ".spiceinit").read_text().splitlines()
    lines = [line.strip() for line in source if line.strip().startswith("osdi")]
    if not lines:
        raise SweepError(f"no osdi lines in {KIT / '.spiceinit'}")
    kit_path = str(PDK_ROOT / "ihp-sg13g2")
    lines = [line.replace("$PDK_ROOT/$PDK", kit_path).replace("$PDK_ROOT", str(PDK_ROOT))
             for line in lines]
    return "\n".join(lines) + "\n"


def corner_header(corner, libraries):
    temp_c = CORNERS[corner][2]
    lines = [f".lib {MODELS / file} {section}" for file, section in libraries]
    lines.append(f".temp {temp_c:g}")
    lines.append(".options tnom=27")
    return "\n".join(lines)


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal"))
              or "not available" in line or "simulation(s) aborted" in line]
    if result.returncode != 0 or failed:
        detail = "\n".join(failed[:10]) or log[-2000:]
        raise SweepError(f"{name}: ngspice failed (exit {result.returncode})\n{detail}")
    return log


def read_wrdata(path, columns):
    if not path.is_file():
        raise SweepError(f"missing ngspice output {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SweepError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SweepError(f"{path.name}: unparsable value") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name}: malformed or non-finite data")
    table = {}
    for column in columns:
        if column not in names:
            raise SweepError(f"{path.name}: no column {column}")
        table[column] = data[:, names.index(column)]
    return table


def crossing(x, y, target, name):
    """x at which monotonic y reaches target, interpolated in log y."""
    order = np.argsort(y)
    y, x = y[order], x[order]
    if not (y[0] <= target <= y[-1]) or np.any(np.diff(y) <= 0):
        raise SweepError(f"{name}: {target:.4g} outside the swept range or not monotonic")
    return float(np.interp(np.log(target), np.log(y), x))


# ----------------------------------------------------------------------------
# npn13G2
# ----------------------------------------------------------------------------

WRDATA_SETTINGS = "set wr_singlescale\nset wr_vecnames\nset numdgt=12"

# records of one bias point
POINT_COLUMNS = ("ic", "ib", "vbe", "re", "xre", "tnom")
SWEEP_COLUMNS = ("frequency", "ic1", "h21")


def hbt_bias(folder, corner):
    header = corner_header(corner, [("cornerHBT.lib", CORNERS[corner][0])])
    deck = f"""npn13G2 bias sweep {corner}
{header}
vc c 0 {VCE_V}
vb b 0 {VBE_START_V}
xq c b 0 0 npn13G2 Nx=1
.control
set num_threads=1
{WRDATA_SETTINGS}
dc vb {VBE_START_V} {VBE_STOP_V} {VBE_STEP_V}
let ic = -i(vc)
let ib = -i(vb)
wrdata bias.dat ic ib
.endc
.end
"""
    run_deck(folder, f"hbt_bias_{corner}", deck)
    table = read_wrdata(folder / "bias.dat", ["v-sweep", "ic"])
    (folder / "bias.dat").unlink()
    return [crossing(table["v-sweep"], table["ic"], current, f"npn13G2 {corner} ic")
            for current in CURRENTS_A]


def hbt_points(folder, corner, vbe_values):
    # Device 1 is driven at the base by a voltage for gm. Device 2 is fed by an
    # AC current through a large choke so that h21 can be taken for fT.
    header = corner_header(corner, [("cornerHBT.lib", CORNERS[corner][0])])
    steps = []
    for index, vbe in enumerate(vbe_values):
        steps.append(f"""alter vb1 dc = {vbe:.9f}
alter vb2 dc = {vbe:.9f}
op
let ic = -i(vc1)
let ib = -i(vb1)
let vbe = v(b1)
let re = @xq1:npn13g2_nx_vbic[re]
let xre = @xq1:npn13g2_nx_vbic[xre]
let tnom = @xq1:npn13g2_nx_vbic[tnom]
wrdata op{index}.dat ic ib vbe re xre tnom
ac dec 20 1 1e12
let ic1 = mag(i(vc1))
let h21 = mag(i(vc2))
wrdata ac{index}.dat ic1 h21
destroy all""")
    body = "\n".join(steps)
    deck = f"""npn13G2 small signal {corner}
{header}
vc1 c1 0 {VCE_V}
vb1 b1 0 {VBE_START_V} ac 1
xq1 c1 b1 0 0 npn13G2 Nx=1
vc2 c2 0 {VCE_V}
vb2 f2 0 {VBE_START_V}
lb2 f2 b2 1e6
iin 0 b2 dc 0 ac 1
xq2 c2 b2 0 0 npn13G2 Nx=1
.control
set num_threads=1
{WRDATA_SETTINGS}
{body}
.endc
.end
"""
    run_deck(folder, f"hbt_points_{corner}", deck)

    rows = []
    for index, current in enumerate(CURRENTS_A):
        point = read_wrdata(folder / f"op{index}.dat", list(POINT_COLUMNS))
        sweep = read_wrdata(folder / f"ac{index}.dat", list(SWEEP_COLUMNS))
        rows.append(hbt_row(corner, current, point, sweep))
    return rows


def transit_frequency(frequency, h21, label):
    """f |h21| at the first point where |h21| has fallen a decade below beta."""
    frequency = np.asarray(frequency, dtype=float)
    h21 = np.asarray(h21, dtype=float)
    if frequency.shape != h21.shape or frequency.ndim != 1 or frequency.size < 2 \
            or np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{label}: h21 is not a rising frequency sweep")
    beta_ac = float(h21[0])
    above = np.nonzero(h21 <= beta_ac / 10)[0]
    if above.size == 0 or h21[above[0]] < 3:
        raise SweepError(f"{label}: no -20 dB/decade region")
    return float(frequency[above[0]] * h21[above[0]])


def hot_resistance(re, xre, tnom_c, temp_c):
    """RE of the model card at temp_c, scaled from tnom_c by XRE."""
    return re * ((temp_c + ZERO_CELSIUS) / (tnom_c + ZERO_CELSIUS)) ** xre


def hbt_row(corner, current, point, sweep):
    """One npn13G2 table row from its operating point and ac records."""
    label = f"npn13G2 {corner} at {current:.4g} A"
    ic, ib, vbe, re, xre, tnom = (float(point[key][0]) for key in POINT_COLUMNS)
    if abs(ic / current - 1) > 2e-3 or ib <= 0 or re <= 0:
        raise SweepError(f"{label}: bias missed")
    gm = float(sweep["ic1"][0])
    ft = transit_frequency(sweep["frequency"], sweep["h21"], label)
    re_hot = hot_resistance(re, xre, tnom, CORNERS[corner][2])
    return [corner, current * 1e6, vbe, gm * 1e3, ic / ib, ft * 1e-9, re_hot]


# ----------------------------------------------------------------------------
# sg13_hv_nmos / sg13_hv_pmos
# ----------------------------------------------------------------------------

def mos_rows(folder, corner):
    header = corner_header(corner, [("cornerMOShv.lib", CORNERS[corner][1])])

    # PMOS is placed with its source at ground and driven by sources of
    # inverted polarity, so both sweeps run over positive values.
    devices = []
    for index, (width, length, fingers) in enumerate(MOS_SIZES):
        size = f"w={width}u l={length}u ng={fingers}"
        devices.append(f"vdn{index} dn{index} 0 {VDS_V}\n"
                       f"xn{index} dn{index} gn 0 0 sg13_hv_nmos {size}\n"
                       f"vdp{index} 0 dp{index} {VDS_V}\n"
                       f"xp{index} dp{index} gp 0 0 sg13_hv_pmos {size}")
    currents_n = " ".join(f"i(vdn{index})" for index in range(len(MOS_SIZES)))
    currents_p = " ".join(f"i(vdp{index})" for index in range(len(MOS_SIZES)))
    device_text = "\n".join(devices)
    deck = f"""hv MOS sweep {corner}
{header}
vgn gn 0 0
vsg 0 gp 0
{device_text}
.control
set num_threads=1
{WRDATA_SETTINGS}
dc vgn 0 {VGS_STOP_V} {VGS_STEP_V}
wrdata nmos.dat {currents_n}
destroy all
dc vsg 0 {VGS_STOP_V} {VGS_STEP_V}
wrdata pmos.dat {currents_p}
.endc
.end
"""
    run_deck(folder, f"mos_{corner}", deck)

    rows = []
    for kind, source, prefix in (("sg13_hv_nmos", "nmos.dat", "vdn"),
                                 ("sg13_hv_pmos", "pmos.dat", "vdp")):
        names = [f"i({prefix}{index})" for index in range(len(MOS_SIZES))]
        table = read_wrdata(folder / source, ["v-sweep"] + names)
        vgs = table["v-sweep"]
        for (width, length, fingers), name in zip(MOS_SIZES, names):
            label = f"{kind} {width}/{length} {corner}"
            for current in CURRENTS_A:
                found = mos_point(vgs, table[name], current, label)
                if found is None:
                    print(f"{label}: {current * 1e6:.4g} uA needs |VGS| above "
                          f"{VGS_STOP_V} V, row left out", flush=True)
                    continue
                gate, gm = found
                rows.append([corner, kind, width, length, current * 1e6, gate,
                             gm * 1e3, gm / current])
    return rows


def mos_point(vgs, drain, current, label):
    """|VGS| and gm at a drain current, or None above the largest |Id|."""
    vgs = np.asarray(vgs, dtype=float)
    drain = np.abs(np.asarray(drain, dtype=float))
    if vgs.shape != drain.shape or vgs.ndim != 1 or vgs.size < 3:
        raise SweepError(f"{label}: |VGS| and |Id| do not pair up")
    order = np.argsort(vgs)
    vgs, drain = vgs[order], drain[order]
    if current > drain.max():
        return None
    slope = np.gradient(drain, vgs)
    gate = crossing(vgs, drain, current, label)
    gm = float(np.interp(gate, vgs, slope))
    if gm <= 0:
        raise SweepError(f"{label}: gm not positive at {current:.4g} A")
    return gate, gm


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

NPN_HEADER = f"""\
# Generated by tables/sweep.py. Do not edit, run the script again instead.
# npn13G2 Nx=1, VCE = {VCE_V} V, emitter and substrate at ground, bias set by VBE.
# gm_ms   dIc/dVBE at the terminals (AC, 1 Hz)
# beta    Ic/Ib at DC
# ft_ghz  f*|h21| one decade above the beta corner, collector AC-shorted
# re_ohm  emitter resistance of the model (RE of the corner card, scaled to
#         the corner temperature by XRE). The extracted slope dVBE/dIc - VT/Ic
#         is not used because the emission coefficient of 1.018 swamps it at
#         low current.
# Corners: tt hbt_typ 27 C, ss_cold hbt_wcs -40 C, ff_hot hbt_bcs 125 C.
"""

MOS_HEADER = f"""\
# Generated by tables/sweep.py. Do not edit, run the script again instead.
# sg13_hv_nmos and sg13_hv_pmos, |VDS| = {VDS_V} V, source and bulk at ground.
# vgs_v is |VGS|, gm_ms is d|Id|/d|VGS| at DC and gm_id is gm/|Id|.
# Currents that need |VGS| above {VGS_STOP_V} V are left out.
# Corners: tt mos_tt 27 C, ss_cold mos_ss -40 C, ff_hot mos_ff 125 C.
"""

NPN_COLUMNS = ["corner", "ic_ua", "vbe_v", "gm_ms", "beta", "ft_ghz", "re_ohm"]
NPN_FORMATS = ["{}", "{:.4g}", "{:.4f}", "{:.4g}", "{:.1f}", "{:.1f}", "{:.1f}"]
MOS_COLUMNS = ["corner", "device", "w_um", "l_um", "id_ua", "vgs_v", "gm_ms", "gm_id"]
MOS_FORMATS = ["{}", "{}", "{:g}", "{:g}", "{:.4g}", "{:.4f}", "{:.4g}", "{:.2f}"]


def table_text(header, columns, formats, rows):
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(form.format(value) for form, value in zip(formats, row)))
    return header + "\n".join(lines) + "\n"


def write_atomic(path, text):
    scratch = path.with_suffix(path.suffix + ".tmp")
    scratch.write_text(text)
    os.replace(scratch, path)


def main():
    npn, mos = [], []
    with tempfile.TemporaryDirectory(prefix="gyro_sweep_") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(spiceinit_text())
        for corner in CORNERS:
            vbe_values = hbt_bias(folder, corner)
            npn += hbt_points(folder, corner, vbe_values)
            mos += mos_rows(folder, corner)
            print(f"{corner} done", flush=True)

    npn_text = table_text(NPN_HEADER, NPN_COLUMNS, NPN_FORMATS, npn)
    mos_text = table_text(MOS_HEADER, MOS_COLUMNS, MOS_FORMATS, mos)
    write_atomic(TABLES / "npn13g2.csv", npn_text)
    write_atomic(TABLES / "hv_mos.csv", mos_text)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"sweep.py: {error}")
