#!/usr/bin/env python3
# =============================================================================
# iq_check.py        I/Q model spread against transient mismatch runs
# =============================================================================
"""Spread of the model's I/Q imbalance against the transient conversion bench.

    python3 scripts/iq_check.py MODEL_RUNS TRANSIENT_RUNS

MODEL_RUNS holds the sample folders of the iq_model bench (command.log with
imbalance_db) and TRANSIENT_RUNS those of the conversion bench (post.log with
iq_gain_error_db), as signoff sim --samples leaves them.
"""

import glob
import math
import os
import re
import statistics
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CheckError(Exception):
    pass


def figure(path, name):
    """The one value printed as 'name = number' in a log."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        words = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", handle.read())
    if len(words) != 1:
        raise CheckError(f"{path}: {name} is printed {len(words)} times, not once")
    if not re.fullmatch(NUMBER, words[0]) or not math.isfinite(float(words[0])):
        raise CheckError(f"{path}: {name} = {words[0]} is not a number")
    return float(words[0])


def samples(folder, log, name):
    """The figure of every sample folder, in the order of the samples."""
    numbered = []
    for path in glob.glob(os.path.join(folder, "*_sample_*")):
        if match := re.search(r"_sample_(\d+)$", path):
            numbered.append((int(match[1]), path))
    if len(numbered) < 2:
        raise CheckError(f"{folder}: {len(numbered)} sample folders, a spread needs two or more")
    return [figure(os.path.join(path, log), name) for _, path in sorted(numbered)]


def spread(model, transient):
    """Means and sample standard deviations of both sets, and the ratio of the deviations."""
    figures = {}
    for label, values in (("model", model), ("transient", transient)):
        if len(values) < 2:
            raise CheckError(f"the {label} set has {len(values)} values, a spread needs two or more")
        figures[f"{label}_samples"] = len(values)
        figures[f"{label}_mean_db"] = statistics.fmean(values)
        figures[f"{label}_sigma_db"] = statistics.stdev(values)
    if figures["transient_sigma_db"] == 0:
        raise CheckError("every transient sample gave the same gain error")
    figures["sigma_ratio"] = figures["model_sigma_db"] / figures["transient_sigma_db"]
    return figures


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        figures = spread(samples(argv[1], "command.log", "imbalance_db"),
                         samples(argv[2], "post.log", "iq_gain_error_db"))
    except CheckError as error:
        print(f"iq_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
