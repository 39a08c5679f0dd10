#!/usr/bin/env python3
# =============================================================================
# plots.py           datasheet curves from recorded runs
# =============================================================================
"""Draw the datasheet curves and the drawn blocks.

    python3 scripts/plots.py SWEEP_DIR IF_DIR MODEL_DIR MATCH_DIR OUT_DIR
    python3 scripts/plots.py layout BLOCK_GDS [BLOCK_GDS ...] OUT_DIR
    python3 scripts/plots.py wake WINDOW_PINS HELD_PINS OUT_PNG

SWEEP_DIR holds CORNER.csv from 'make sweep' and removed_tt.csv from 'make
sweep_removed', IF_DIR tt.csv from 'make if_response', MODEL_DIR
tt/compression.csv and tt/if_response.csv from 'make model_check', MATCH_DIR
the s11_hg.txt, s11_mg.txt and s11_lg.txt of one match run. Every input is
read before any picture is drawn. The layout form draws BLOCK_layout.png from
each BLOCK.gds, whose top cell must be BLOCK. The PNG files are generated and
are committed in OUT_DIR. The wake form takes the wake_pins.txt of a wake run
at tt and of one with the settle window held closed.
"""

import csv
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = {"hg": "high gain", "lg": "low gain"}
SWEEP_MODES = {"hg": "high gain", "mg": "mid gain", "lg": "low gain"}
SWEEP_STYLES = {"hg": "-", "mg": "-.", "lg": "--"}
IF_TICKS_MHZ = (1, 2, 5, 10, 20, 40, 60)
SWEEP_COLUMNS = ("mode", "rf_dbm", "gain_i_db", "gain_q_db")
IF_COLUMNS = ("f_if_hz", "gain_i_db", "gain_q_db")


def source(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    return path


def table(folder, name, columns):
    """Rows of a CSV file with exactly these columns, numbers but for mode."""
    path = source(folder, name)
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != list(columns):
            sys.exit(f"plots: {path} has the columns {reader.fieldnames}, expected {list(columns)}")
        rows = []
        for row in reader:
            try:
                rows.append({key: value if key == "mode" else float(value) for key, value in row.items()})
            except (TypeError, ValueError):
                sys.exit(f"plots: {path} line {reader.line_num} is not a number")
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    return rows


def sweep_table(folder, name, expected=tuple(SWEEP_MODES)):
    rows = table(folder, name, SWEEP_COLUMNS)
    modes = {row["mode"] for row in rows}
    if modes != set(expected):
        sys.exit(f"plots: {os.path.join(folder, name)} has the modes {sorted(modes)}, expected {', '.join(expected)}")
    return rows


def removed_curve(rows):
    """One curve from the high- and low-gain runs of the switch-removed variant."""
    # Without the switch high and low gain are one circuit, so their runs make
    # one curve. The variant keeps the mid-gain branch, so its mid-gain runs
    # are left out.
    by_power = {}
    for row in sorted((row for row in rows if row["mode"] in MODES), key=lambda row: row["mode"] != "hg"):
        by_power.setdefault(row["rf_dbm"], row)
    return [by_power[power] for power in sorted(by_power)]


def worse(rows):
    return [min(row["gain_i_db"], row["gain_q_db"]) for row in rows]


def save(figure, axes, path, legend_size, title=None, outside=False):
    axes.grid(True, alpha=0.3)
    if outside:
        axes.legend(fontsize=legend_size, title=title, title_fontsize=legend_size,
                    loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    else:
        axes.legend(fontsize=legend_size, ncol=2 if legend_size < 7 else 1, title=title, title_fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(path)


def compression(sweeps, removed, model, out_dir):
    figure, axes = plt.subplots(figsize=(7.5, 4.0), dpi=100)
    for index, corner in enumerate(CORNERS):
        for mode, style in SWEEP_STYLES.items():
            picked = [row for row in sweeps[corner] if row["mode"] == mode]
            axes.plot([row["rf_dbm"] for row in picked], worse(picked), style, marker="o", markersize=3,
                      color=f"C{index}", label=f"{corner}, {SWEEP_MODES[mode]}")

    picked = removed_curve(removed)
    axes.plot([row["rf_dbm"] for row in picked], worse(picked), ":", marker="x", markersize=4,
              color="C4", label="tt, schematic, switch removed")

    for mode, style in (("hg", "-"), ("lg", "--")):
        picked = sorted((row for row in model if row["mode"] == mode), key=lambda row: row["rf_dbm"])
        axes.plot([row["rf_dbm"] for row in picked], worse(picked), style, linewidth=0.8, color="black",
                  label=f"tt model, {MODES[mode]}")

    axes.set_xlabel("RF power at the port (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    save(figure, axes, os.path.join(out_dir, "compression.png"), 6, "extracted core unless marked", outside=True)


def if_response(transistors, model, out_dir):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    transistors = sorted(transistors, key=lambda row: row["f_if_hz"])
    model = sorted(model, key=lambda row: row["f_if_hz"])
    for channel, marker, colour in (("i", "o", "C0"), ("q", "s", "C3")):
        axes.plot([row["f_if_hz"] / 1e6 for row in transistors], [row[f"gain_{channel}_db"] for row in transistors],
                  marker, linestyle="none", markersize=4, fillstyle="none", color=colour,
                  label=f"extracted transistors, {channel.upper()}")
    for channel, style in (("i", "-"), ("q", "--")):
        axes.plot([row["f_if_hz"] / 1e6 for row in model], [row[f"gain_{channel}_db"] for row in model], style,
                  linewidth=1.0, color="black", label=f"model, {channel.upper()}")
    axes.set_xscale("log")
    axes.set_xlim(0.9, 66)
    axes.set_xticks(IF_TICKS_MHZ)
    axes.xaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Conversion gain, high gain (dB)")
    save(figure, axes, os.path.join(out_dir, "if_response.png"), 7)


def match(s11, out_dir):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for mode in SWEEP_MODES:
        data = s11[mode]
        axes.plot(data[:, 0] / 1e9, data[:, 1], label=SWEEP_MODES[mode])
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


def top_cell(gds_path):
    """The top cell named as the GDS file, which must be the block's."""
    name = os.path.splitext(os.path.basename(gds_path))[0]
    library = gdstk.read_gds(source(os.path.dirname(gds_path) or ".", os.path.basename(gds_path)))
    tops = [cell for cell in library.top_level() if cell.name == name]
    if len(tops) != 1:
        sys.exit(f"plots: {gds_path} has no top cell {name}")
    return tops[0]


def layout(core, out_dir):
    (x0, y0), (x1, y1) = core.bounding_box()
    width = 7.0 if x1 - x0 >= y1 - y0 else max(3.0, 7.0 * (x1 - x0) / (y1 - y0))
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6), dpi=100)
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
    axes.set_title(f"{core.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    handles, labels = axes.get_legend_handles_labels()
    columns = 4 if width < 5 else 8
    figure.legend(handles, labels, fontsize=6, ncol=columns, loc="lower center", frameon=False)
    figure.tight_layout(rect=(0, 0.25 * (len(labels) + columns - 1) // columns / figure.get_figheight(), 1, 1))
    figure.savefig(os.path.join(out_dir, f"{core.name}_layout.png"))
    plt.close(figure)


WAKE_COLUMNS = 16
WAKE_PINS = ("if_ip", "if_in", "if_qp", "if_qn")


def wake_pins(path):
    """Time and the four IF pins of a wake run's wrdata file, time from enable."""
    try:
        data = np.loadtxt(source(os.path.dirname(path) or ".", os.path.basename(path)), ndmin=2)
    except ValueError:
        sys.exit(f"plots: {path} is not a table of numbers")
    if data.shape[1] != WAKE_COLUMNS or data.shape[0] < 2:
        sys.exit(f"plots: {path} has {data.shape[1]} columns, expected {WAKE_COLUMNS}")
    return data[:, 0], data[:, 1:9:2], data[:, 9]


def wake(window_path, held_path, out_path):
    runs = {"with the window": wake_pins(window_path), "window held closed": wake_pins(held_path)}
    time, _, window = runs["with the window"]
    if window.max() < 0.5:
        sys.exit(f"plots: the window never opens in {window_path}")
    start = time[np.argmax(window > 0.5 * window.max())]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (label, (time, pins, _)), style in zip(runs.items(), ("-", "--")):
        for index, pin in enumerate(WAKE_PINS):
            axes.plot(1e6 * (time - start), 1e3 * pins[:, index], style, linewidth=1,
                      label=f"{pin}, {label}" if index in (0, 3) else None)
    axes.set_xlim(-0.1, 2.05)
    axes.set_xlabel("time after enable (us)")
    axes.set_ylabel("IF pin (mV)")
    save(figure, axes, out_path, 7, title="tt, RF and LO held")
    return 0


def main(argv):
    if len(argv) == 5 and argv[1] == "wake":
        return wake(*argv[2:])
    if len(argv) >= 4 and argv[1] == "layout":
        cells = [top_cell(path) for path in argv[2:-1]]
        os.makedirs(argv[-1], exist_ok=True)
        for cell in cells:
            layout(cell, argv[-1])
        return 0
    if len(argv) != 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    sweep_dir, if_dir, model_dir, match_dir, out_dir = argv[1:]

    # inputs
    sweeps = {corner: sweep_table(sweep_dir, f"{corner}.csv") for corner in CORNERS}
    removed = sweep_table(sweep_dir, "removed_tt.csv")
    model_compression = sweep_table(os.path.join(model_dir, "tt"), "compression.csv", tuple(MODES))
    transistors_if = table(if_dir, "tt.csv", IF_COLUMNS)
    model_if = table(os.path.join(model_dir, "tt"), "if_response.csv", IF_COLUMNS)
    s11 = {mode: np.loadtxt(source(match_dir, f"s11_{mode}.txt")) for mode in SWEEP_MODES}

    # pictures
    os.makedirs(out_dir, exist_ok=True)
    compression(sweeps, removed, model_compression, out_dir)
    if_response(transistors_if, model_if, out_dir)
    match(s11, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
