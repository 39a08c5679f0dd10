#!/usr/bin/env python3
# =============================================================================
# plots.py           datasheet curves from recorded runs
# =============================================================================
"""Draw the datasheet curves.

    python3 scripts/plots.py SWEEP_DIR MATCH_DIR OUT_DIR

SWEEP_DIR holds CORNER.csv from 'make sweep', MATCH_DIR the s11_hg.txt and
s11_lg.txt of one match run. The PNG files are generated and are committed
beside this script.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = {"hg": "high gain", "lg": "low gain"}


def source(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    return path


def save(figure, axes, path, legend_size):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=legend_size, ncol=2 if legend_size < 7 else 1)
    figure.tight_layout()
    figure.savefig(path)


def compression(sweep_dir, out_dir):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        with open(source(sweep_dir, f"{corner}.csv")) as handle:
            rows = list(csv.DictReader(handle))
        for mode, style in (("hg", "-"), ("lg", "--")):
            picked = [row for row in rows if row["mode"] == mode]
            power = [float(row["rf_dbm"]) for row in picked]
            gain = [min(float(row["gain_i_db"]), float(row["gain_q_db"])) for row in picked]
            axes.plot(power, gain, style, marker="o", markersize=3, color=f"C{index}",
                      label=f"{corner}, {MODES[mode]}")
    axes.set_xlabel("RF power at the port (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    save(figure, axes, os.path.join(out_dir, "compression.png"), 6)


def match(match_dir, out_dir):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for mode in MODES:
        data = np.loadtxt(source(match_dir, f"s11_{mode}.txt"))
        axes.plot(data[:, 0] / 1e9, data[:, 1], label=MODES[mode])
    axes.axvspan(2.400, 2.4835, color="0.9")
    axes.axhline(-9, color="0.5", linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    save(figure, axes, os.path.join(out_dir, "s11.png"), 7)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    sweep_dir, match_dir, out_dir = argv[1:]
    os.makedirs(out_dir, exist_ok=True)
    compression(sweep_dir, out_dir)
    match(match_dir, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
