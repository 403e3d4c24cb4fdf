# ----------------------------------------------------------------------------
# noise_snr.py    noise and quasi-static SNR table of the datasheet
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_level  # noqa: E402
from measure import MeasureError  # noqa: E402

RUNS    = ROOT / "build" / "signoff" / "datasheet.sim.noise_level" / "spec" / "noise_level"
RESULTS = ROOT / "doc" / "results" / "noise_snr.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS  = (0.0, 0.5, 1.0)

HEADER = """\
# gyrologfilter output noise and quasi-static SNR
# Run: make noise-snr, which is signoff sim benches/datasheet.toml
# noise_level at tt, ss_cold and ff_hot with dc_level 0, 0.5 and 1. The
# core is extracted from its layout (capacitance only), every other block
# is schematic, and npn13G2 self-heating is off.
# Noise is the differential output's, integrated from 10 kHz to 100 MHz.
# The SNR of a 5 MHz tone averages the noise power over one period at the
# DC levels its input passes through. It is a quasi-static estimate, since
# ngspice has no periodic noise analysis.
"""


def collect(folder):
    """Figures of every run, as {corner: {dc_level: figures}}.

    Exactly the corners in CORNERS and the levels in LEVELS must be there.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing, run 'make noise-snr'")
    pattern = re.compile(r"^(\w+?)_dc_level_([0-9.]+)$")
    runs = {}
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        if not run.is_dir() or match is None:
            continue
        corner, level = match[1], float(match[2])
        runs.setdefault(corner, {})[level] = noise_level.run_figures(run)
    for corner in CORNERS:
        found = sorted(runs.get(corner, {}))
        if found != sorted(LEVELS):
            raise MeasureError(f"{corner}: dc_level {found}, "
                               f"{list(LEVELS)} expected")
    extra = sorted(set(runs) - set(CORNERS))
    if extra:
        raise MeasureError(f"runs of other corners: {', '.join(extra)}")
    return runs


def summary(runs):
    """Idle dynamic range and quasi-static SNR at half and full scale."""
    rows = {}
    for corner, levels in runs.items():
        ordered = sorted(levels)
        powers = [(levels[level]["noise_uv"] * 1e-6) ** 2 for level in ordered]
        gain = levels[0.0]["gain_5meg"]
        rows[corner] = {
            "idle_range_db": noise_level.idle_range_db(ordered, powers, gain),
            "snr_half_db": noise_level.quasi_static_snr_db(ordered, powers,
                                                           gain, 0.5),
            "snr_full_db": noise_level.quasi_static_snr_db(ordered, powers,
                                                           gain, 1.0)}
    return rows


def report(runs):
    rows = summary(runs)
    lines = [HEADER, "# Noise at a DC input",
             f"{'corner':<10}{'dc_level':>9}{'gain_5meg':>11}"
             f"{'noise_uv':>10}{'density_1mhz_nv':>17}"]
    for corner in CORNERS:
        for level in LEVELS:
            figures = runs[corner][level]
            lines.append(f"{corner:<10}{level:>9.1f}"
                         f"{figures['gain_5meg']:>11.5f}"
                         f"{figures['noise_uv']:>10.2f}"
                         f"{figures['density_1mhz_nv']:>17.3f}")
    lines += ["", "# Dynamic range at idle and SNR of a 5 MHz tone (dB)",
              f"{'corner':<10}{'idle_range_db':>14}{'snr_half_db':>13}"
              f"{'snr_full_db':>13}"]
    for corner in CORNERS:
        row = rows[corner]
        lines.append(f"{corner:<10}{row['idle_range_db']:>14.2f}"
                     f"{row['snr_half_db']:>13.2f}{row['snr_full_db']:>13.2f}")
    idle, idle_corner = noise_level.lowest(
        {corner: row["idle_range_db"] for corner, row in rows.items()})
    full, full_corner = noise_level.lowest(
        {corner: row["snr_full_db"] for corner, row in rows.items()})
    lines += ["", f"lowest idle_range_db = {idle:.2f} ({idle_corner})",
              f"lowest snr_full_db = {full:.2f} ({full_corner})"]
    return "\n".join(lines) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else RUNS
    target = Path(argv[2]) if len(argv) > 2 else RESULTS
    try:
        text = report(collect(folder))
    except MeasureError as error:
        print(f"noise_snr: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
