#!/usr/bin/env python3
# =============================================================================
# model_check.py     model against transistor sweeps, outside CI
# =============================================================================
"""Compare the front-end model with the transistors where CI does not.

    python3 scripts/model_check.py MODEL_DIR SWEEP_DIR IF_DIR OUT_DIR

MODEL_DIR holds CORNER/model.json from the model bench, SWEEP_DIR the
compression curves CORNER.csv of 'make sweep', IF_DIR tt.csv of 'make
if_response'. The model's curves at the same points go to OUT_DIR/CORNER/,
and the largest difference of each comparison is printed and written to
OUT_DIR/check.csv. A missing or garbled input ends the run with no result.
"""

import csv
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import frontend  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
IF_CORNER = "tt"

# The model has no mid-gain branch, so the sweep's mid-gain rows get no model
# curve and are reported as not compared.
UNMODELLED = ("mg",)


class CheckError(Exception):
    pass


def read_rows(path, columns):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != list(columns):
            raise CheckError(f"{path}: columns {reader.fieldnames}, expected {list(columns)}")
        rows = list(reader)
    if not rows:
        raise CheckError(f"{path}: no rows")
    try:
        for row in rows:
            for name in columns:
                if name != "mode":
                    row[name] = float(row[name])
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    return rows


def load_model(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path) as handle:
            return frontend.from_data(json.load(handle)["parameters"])
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: {error!r}") from None


def largest_difference(pairs):
    """(model, transistors) pairs in dB: the difference of largest magnitude, with its index; the first on a tie."""
    if not pairs:
        raise CheckError("nothing to compare")
    differences = [model - transistors for model, transistors in pairs]
    index = max(range(len(differences)), key=lambda k: abs(differences[k]))
    return differences[index], index


def compression_rows(model, sweep):
    rows = []
    for row in sweep:
        if row["mode"] not in frontend.MODES:
            raise CheckError(f"mode {row['mode']!r} is not a gain mode")
        gains = [frontend.db(frontend.large_signal_gain(row["rf_dbm"], model, row["mode"], path))
                 for path in frontend.PATHS]
        rows.append({"mode": row["mode"], "rf_dbm": row["rf_dbm"], "gain_i_db": gains[0], "gain_q_db": gains[1]})
    return rows


def if_rows(model, sweep):
    return [{"f_if_hz": row["f_if_hz"],
             **{f"gain_{path}_db": frontend.db(frontend.conversion_gain(row["f_if_hz"], model, "hg", path))
                for path in frontend.PATHS}} for row in sweep]


def compare(model_rows, transistor_rows, where):
    """Largest model-less-transistor difference of each path and point."""
    pairs, labels = [], []
    for model, transistors in zip(model_rows, transistor_rows):
        for path in frontend.PATHS:
            pairs.append((model[f"gain_{path}_db"], transistors[f"gain_{path}_db"]))
            labels.append(f"{where(model)}, {path.upper()}")
    difference, index = largest_difference(pairs)
    return difference, labels[index]


def write_rows(path, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (row[name] if name == "mode" else f"{row[name]:.4f}") for name in columns})


def check(model_dir, sweep_dir, if_dir, out_dir):
    results = []
    columns = ("mode", "rf_dbm", "gain_i_db", "gain_q_db")
    for corner in CORNERS:
        model = load_model(os.path.join(model_dir, corner, "model.json"))
        sweep = read_rows(os.path.join(sweep_dir, f"{corner}.csv"), columns)
        for mode in UNMODELLED:
            if any(row["mode"] == mode for row in sweep):
                results.append((corner, f"compression {mode}", None, "no model"))
        sweep = [row for row in sweep if row["mode"] not in UNMODELLED]
        rows = compression_rows(model, sweep)
        write_rows(os.path.join(out_dir, corner, "compression.csv"), columns, rows)
        for mode in frontend.MODES:
            picked = [k for k, row in enumerate(sweep) if row["mode"] == mode]
            if not picked:
                raise CheckError(f"the {corner} sweep has no {mode} points")
            difference, where = compare([rows[k] for k in picked], [sweep[k] for k in picked],
                                        lambda row: f"{row['rf_dbm']:g} dBm")
            results.append((corner, f"compression {mode}", difference, where))

    columns = ("f_if_hz", "gain_i_db", "gain_q_db")
    model = load_model(os.path.join(model_dir, IF_CORNER, "model.json"))
    sweep = read_rows(os.path.join(if_dir, f"{IF_CORNER}.csv"), columns)
    rows = if_rows(model, sweep)
    write_rows(os.path.join(out_dir, IF_CORNER, "if_response.csv"), columns, rows)
    difference, where = compare(rows, sweep, lambda row: f"{row['f_if_hz'] / 1e6:g} MHz")
    results.append((IF_CORNER, "IF response", difference, where))

    with open(os.path.join(out_dir, "check.csv"), "w") as handle:
        handle.write("corner,curve,largest_difference_db,at\n")
        for corner, curve, difference, where in results:
            handle.write(f"{corner},{curve},{'' if difference is None else f'{difference:.3f}'},{where}\n")
    return results


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        results = check(*argv[1:])
    except (CheckError, frontend.ModelError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    for corner, curve, difference, where in results:
        if difference is None:
            print(f"{corner:8s} {curve:16s} not compared, the model has no mid-gain mode")
        else:
            print(f"{corner:8s} {curve:16s} largest model less transistors {difference:+.2f} dB at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
