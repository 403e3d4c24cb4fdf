# ----------------------------------------------------------------------------
# plot.py    THD against amplitude from the model sweeps
# ----------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT   = Path(__file__).resolve().parents[1]
TABLE  = ROOT / "doc" / "model_sweeps.csv"
FIGURE = ROOT / "doc" / "plots" / "model_thd_amplitude.png"
LIMIT  = -35                   # dBc, the specification's THD at full scale


def main():
    if not TABLE.is_file():
        print(f"{TABLE} is missing, run 'make model-sweeps' first", file=sys.stderr)
        return 1
    lines = [line for line in TABLE.read_text().splitlines()
             if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines)
            if row["sweep"] == "thd_amplitude" and row["status"] == "ok"]
    if not rows:
        print(f"{TABLE} holds no THD against amplitude", file=sys.stderr)
        return 1
    amplitude = [float(row["amplitude_fs"]) for row in rows]
    thd = [float(row["thd_dbc"]) for row in rows]

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(amplitude, thd, "o-", label="model, 5 MHz")
    axis.axhline(LIMIT, color="grey", linestyle="--", label="limit at full scale")
    axis.set_xlabel("amplitude (of full scale, 0.4 V peak)")
    axis.set_ylabel("THD (dBc)")
    axis.set_title("THD against amplitude, Verilog-A model, tt", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
