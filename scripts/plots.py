#!/usr/bin/env python3
# =============================================================================
# plots.py           datasheet curves from recorded runs
# =============================================================================
"""Draw the datasheet curves and the core layout.

    python3 scripts/plots.py SWEEP_DIR MATCH_DIR CORE_GDS OUT_DIR

SWEEP_DIR holds CORNER.csv from 'make sweep', MATCH_DIR the s11_hg.txt and
s11_lg.txt of one match run, CORE_GDS the drawn core. The PNG files are
generated and are committed beside this script.
"""

import csv
import os
import sys

import gdstk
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


# layers drawn, bottom first: GDS layer, datatype, colour
LAYOUT_LAYERS = (
    ("diffusion", 65, 20, "#2e8b57"),
    ("poly",      66, 20, "#c0392b"),
    ("metal 1",   68, 20, "#2980b9"),
    ("metal 2",   69, 20, "#8e44ad"),
    ("metal 3",   70, 20, "#d35400"),
    ("metal 4",   71, 20, "#16a085"),
)

# MIM top plates are outlined over the metals
MIM = (89, 44)


def layout(gds_path, out_dir):
    library = gdstk.read_gds(source(os.path.dirname(gds_path) or ".", os.path.basename(gds_path)))
    tops = [cell for cell in library.top_level() if cell.name == "core"]
    if len(tops) != 1:
        sys.exit(f"plots: {gds_path} has no top cell core")
    core = tops[0]
    (x0, y0), (x1, y1) = core.bounding_box()
    figure, axes = plt.subplots(figsize=(7.0, 7.0 * (y1 - y0) / (x1 - x0) + 0.6), dpi=100)
    for name, layer, datatype, colour in LAYOUT_LAYERS:
        polygons = core.get_polygons(layer=layer, datatype=datatype)
        for polygon in polygons:
            axes.fill(polygon.points[:, 0], polygon.points[:, 1], color=colour, alpha=0.35, linewidth=0)
        axes.fill([], [], color=colour, alpha=0.5, label=name)
    for polygon in core.get_polygons(layer=MIM[0], datatype=MIM[1]):
        axes.fill(polygon.points[:, 0], polygon.points[:, 1], fill=False, edgecolor="black",
                  linewidth=0.6, hatch="//")
    axes.fill([], [], fill=False, edgecolor="black", hatch="//", label="MIM")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=6, ncol=8, loc="upper center", bbox_to_anchor=(0.5, -0.18), frameon=False)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "core_layout.png"))


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    sweep_dir, match_dir, gds_path, out_dir = argv[1:]
    os.makedirs(out_dir, exist_ok=True)
    compression(sweep_dir, out_dir)
    match(match_dir, out_dir)
    layout(gds_path, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
