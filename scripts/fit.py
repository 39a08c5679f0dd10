#!/usr/bin/env python3
# =============================================================================
# fit.py             IF and RF tone fits for transient benches
# =============================================================================
"""Least-squares tone fits for the Kanrix transient benches.

    python3 scripts/fit.py conversion DIR
    python3 scripts/fit.py step DIR
    python3 scripts/fit.py gain DIR
    python3 scripts/fit.py compression DIR
    python3 scripts/fit.py enable DIR
    python3 scripts/fit.py mode DIR
    python3 scripts/fit.py sweep DIR
    python3 scripts/fit.py if_response DIR
    python3 scripts/fit.py low_power DIR

DIR holds the ngspice wrdata files that the bench wrote (DIR defaults to
$SIGNOFF_DIR). Figures are printed as 'name = value'. Any missing, empty or
garbled file ends the run with a non-zero exit and no figure.
"""

import glob
import math
import os
import re
import sys

import numpy as np

RF_HZ = 2.441e9
IF_HZ = 20e6

# fit window of the 250 ns runs
SETTLE_S = 50e-9
WINDOW_S = 200e-9

# wake-up fit window opens 1.0 us after the enable edge at 20 ns
WAKE_START_S = 1.02e-6

# mode-walk fit windows open 0.5 us after the mid_gain edge at 1.52 us and
# the low_gain edge at 2.27 us
MODE_START_S = {"mg": 2.02e-6, "lg": 2.77e-6}

# IF response droop, the 60 MHz gain against the 20 MHz one
DROOP_MHZ = (20, 60)

# gain modes of the compression sweep, in the order of sweep.csv
SWEEP_MODES = ("hg", "mg", "lg")

# window of the mid-gain step, by which the worse of I and Q is picked
MID_STEP_DB = (5.0, 10.0)

# vectors written by the decks, each after its own time column
COLUMNS = ("rfin", "if_ip", "if_in", "if_qp", "if_qn", "isupply")


class FitError(Exception):
    pass


# =============================================================================
# Tone fit
# =============================================================================

def fit_tone(time, signal, frequency, start, stop):
    """Fit offset + slope*t + a*cos(wt) + b*sin(wt) over [start, stop].

    Returns (amplitude, phase_deg, offset) with signal ~ amplitude*cos(wt + phase).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise FitError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise FitError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not increase")

    pick = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise FitError(f"waveform spans {time[0]:.3g} to {time[-1]:.3g} s, fit needs {start:.3g} to {stop:.3g} s")
    t = time[pick]
    if t.size < 8 * frequency * (stop - start) + 8:
        raise FitError(f"{t.size} samples are too few for a {frequency:.4g} Hz fit")

    omega = 2 * math.pi * frequency
    centre = t - 0.5 * (start + stop)
    basis = np.column_stack([np.ones_like(t), centre, np.cos(omega * t), np.sin(omega * t)])
    coefficients, *_ = np.linalg.lstsq(basis, signal[pick], rcond=None)
    offset, _slope, cosine, sine = coefficients
    amplitude = math.hypot(cosine, sine)
    phase = math.degrees(math.atan2(-sine, cosine))
    return amplitude, phase, offset


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def db(ratio):
    if ratio <= 0:
        raise FitError("a gain of zero has no value in dB")
    return 20 * math.log10(ratio)


# =============================================================================
# Waveform files
# =============================================================================

def read_wave(path, columns=COLUMNS):
    """Read a wrdata file: a scale column before each vector."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: unreadable ({error})") from None
    if data.size == 0:
        raise FitError(f"{path}: empty")
    if data.shape[1] != 2 * len(columns):
        raise FitError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    time = data[:, 0]
    for k in range(1, len(columns)):
        if not np.allclose(data[:, 2 * k], time):
            raise FitError(f"{path}: scale of column {columns[k]} differs from the first")
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}
    wave["time"] = time
    for name in ("i", "q"):
        if f"if_{name}p" in wave:
            wave[f"if_{name}"] = wave[f"if_{name}p"] - wave[f"if_{name}n"]
            wave[f"cm_{name}"] = 0.5 * (wave[f"if_{name}p"] + wave[f"if_{name}n"])
    return wave


def channel_gains(wave, start, stop, if_hz=IF_HZ):
    """Conversion gain of I and Q (linear) and the phase by which Q leads I."""
    rf_amplitude, _, _ = fit_tone(wave["time"], wave["rfin"], RF_HZ, start, stop)
    if rf_amplitude <= 0:
        raise FitError("no RF tone at the port")
    fits = {name: fit_tone(wave["time"], wave[f"if_{name}"], if_hz, start, stop) for name in ("i", "q")}
    gains = {name: fits[name][0] / rf_amplitude for name in fits}
    lead = wrap_degrees(fits["q"][1] - fits["i"][1])
    return gains, lead, rf_amplitude


def mean_over(wave, name, start, stop):
    pick = (wave["time"] >= start) & (wave["time"] <= stop)
    return float(np.mean(wave[name][pick]))


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise FitError("SIGNOFF_VDD is not a voltage, so supply power is unknown") from None


def supply_power(wave, vdd):
    """Mean supply power over the fit window, in mW."""
    return 1e3 * vdd * abs(mean_over(wave, "isupply", *window(wave)))


def worst_by_magnitude(values):
    """The value of largest magnitude; on a tie the first."""
    return max(values, key=abs)


def worst_in_window(values, low, high):
    """The value nearest to either edge of [low, high], or furthest outside it; on a tie the first."""
    if not low < high:
        raise FitError(f"window {low:g} to {high:g} is empty")
    return min(values, key=lambda value: min(value - low, high - value))


# =============================================================================
# Benches
# =============================================================================

def window(wave):
    start = wave["time"][0] + SETTLE_S
    return start, start + WINDOW_S


def gain(folder):
    """High-gain run alone: gains, quadrature and power."""
    high = read_wave(os.path.join(folder, "conversion_hg.txt"))
    gains_high, lead, rf_amplitude = channel_gains(high, *window(high))
    figures = {f"gain_hg_{name}_db": db(gains_high[name]) for name in ("i", "q")}
    figures["gain_hg_db"] = min(figures["gain_hg_i_db"], figures["gain_hg_q_db"])
    figures["iq_phase_deg"] = lead
    figures["iq_gain_error_db"] = figures["gain_hg_q_db"] - figures["gain_hg_i_db"]
    figures["rf_port_mv"] = 1e3 * rf_amplitude
    figures["power_mw"] = supply_power(high, supply_voltage())
    return figures


def step(folder):
    """High- and low-gain runs alone: gains, step, quadrature and power."""
    high = read_wave(os.path.join(folder, "conversion_hg.txt"))
    low = read_wave(os.path.join(folder, "conversion_lg.txt"))
    gains_high, lead, rf_amplitude = channel_gains(high, *window(high))
    gains_low, _, _ = channel_gains(low, *window(low))
    vdd = supply_voltage()

    figures = {}
    for name in ("i", "q"):
        figures[f"gain_hg_{name}_db"] = db(gains_high[name])
        figures[f"gain_lg_{name}_db"] = db(gains_low[name])
        figures[f"step_{name}_db"] = figures[f"gain_hg_{name}_db"] - figures[f"gain_lg_{name}_db"]
    figures["gain_hg_db"] = min(figures["gain_hg_i_db"], figures["gain_hg_q_db"])
    figures["gain_lg_db"] = min(figures["gain_lg_i_db"], figures["gain_lg_q_db"])
    figures["step_db"] = min(figures["step_i_db"], figures["step_q_db"])
    figures["iq_phase_deg"] = lead
    figures["iq_gain_error_db"] = figures["gain_hg_q_db"] - figures["gain_hg_i_db"]
    figures["rf_port_mv"] = 1e3 * rf_amplitude
    figures["power_mw"] = supply_power(high, vdd)
    figures["power_lg_mw"] = supply_power(low, vdd)
    return figures


def conversion(folder):
    figures = step(folder)
    mid = read_wave(os.path.join(folder, "conversion_mg.txt"))
    low_power_run = read_wave(os.path.join(folder, "conversion_lp.txt"))
    gains_mid, _, _ = channel_gains(mid, *window(mid))
    gains_low_power, _, _ = channel_gains(low_power_run, *window(low_power_run))
    vdd = supply_voltage()

    for name in ("i", "q"):
        figures[f"gain_mg_{name}_db"] = db(gains_mid[name])
        figures[f"mg_step_{name}_db"] = figures[f"gain_hg_{name}_db"] - figures[f"gain_mg_{name}_db"]
        figures[f"lp_gain_{name}_db"] = db(gains_low_power[name])
    figures["gain_mg_db"] = min(figures["gain_mg_i_db"], figures["gain_mg_q_db"])
    figures["mg_step_db"] = worst_in_window([figures["mg_step_i_db"], figures["mg_step_q_db"]], *MID_STEP_DB)
    figures["power_mg_mw"] = supply_power(mid, vdd)
    figures["lp_gain_db"] = min(figures["lp_gain_i_db"], figures["lp_gain_q_db"])
    figures["lp_power_lo_mw"] = supply_power(low_power_run, vdd)
    return figures


def compression_pair(folder, small_name, large_name, prefix, small_dbm, large_dbm):
    """Gain at two RF levels, its change and the swing at rf on the larger."""
    columns = COLUMNS + ("rf_node",)
    small = read_wave(os.path.join(folder, small_name), columns)
    large = read_wave(os.path.join(folder, large_name), columns)
    gains_small, _, _ = channel_gains(small, *window(small))
    gains_large, _, _ = channel_gains(large, *window(large))
    swing, _, _ = fit_tone(large["time"], large["rf_node"], RF_HZ, *window(large))
    figures = {f"rf_swing_{prefix}{large_dbm}_mv": 1e3 * swing}
    for name in ("i", "q"):
        gain_small = db(gains_small[name])
        gain_large = db(gains_large[name])
        figures[f"gain_{prefix}{small_dbm}_{name}_db"] = gain_small
        figures[f"gain_{prefix}{large_dbm}_{name}_db"] = gain_large
        figures[f"{prefix}delta_{name}_db"] = gain_large - gain_small
    figures[f"{prefix}delta_db"] = worst_by_magnitude([figures[f"{prefix}delta_i_db"],
                                                       figures[f"{prefix}delta_q_db"]])
    return figures


def compression(folder):
    figures = compression_pair(folder, "compression_50.txt", "compression_34.txt", "", 50, 34)
    figures.update(compression_pair(folder, "compression_mg_50.txt", "compression_mg_30.txt", "mg_", 50, 30))
    figures.update(compression_pair(folder, "compression_lp_50.txt", "compression_lp_34.txt", "lp_", 50, 34))
    return figures


def low_power(folder):
    figures = compression_pair(folder, "full_hg_-60.txt", "full_hg_-40.txt", "hg_", 60, 40)
    figures.update(compression_pair(folder, "lp_hg_-60.txt", "lp_hg_-40.txt", "lp_hg_", 60, 40))
    figures.update(compression_pair(folder, "lp_mg_-50.txt", "lp_mg_-30.txt", "lp_mg_", 50, 30))

    columns = COLUMNS + ("rf_node",)
    vdd = supply_voltage()
    gains = {}
    for mode in ("hg", "mg", "lg"):
        wave = read_wave(os.path.join(folder, f"lp_{mode}_-60.txt"), columns)
        channels, _, _ = channel_gains(wave, *window(wave))
        gains[mode] = {name: db(channels[name]) for name in ("i", "q")}
        figures[f"lp_gain_{mode}_db"] = min(gains[mode].values())
        figures[f"lp_power_{mode}_mw"] = supply_power(wave, vdd)
    figures["lp_step_db"] = min(gains["hg"][name] - gains["lg"][name] for name in ("i", "q"))
    figures["lp_mg_step_db"] = worst_in_window([gains["hg"][name] - gains["mg"][name] for name in ("i", "q")],
                                               *MID_STEP_DB)

    wave = read_wave(os.path.join(folder, "full_hg_-60.txt"), columns)
    figures["power_hg_mw"] = supply_power(wave, vdd)
    return figures


def enable(folder):
    reference = read_wave(os.path.join(folder, "enable_ref.txt"))
    wake = read_wave(os.path.join(folder, "enable_wake.txt"))
    start, stop = window(reference)
    gains_reference, _, _ = channel_gains(reference, start, stop)
    wake_start, wake_stop = WAKE_START_S, WAKE_START_S + WINDOW_S
    gains_wake, _, _ = channel_gains(wake, wake_start, wake_stop)
    figures = {}
    for name in ("i", "q"):
        figures[f"gain_delta_{name}_db"] = db(gains_wake[name]) - db(gains_reference[name])
        settled = mean_over(reference, f"cm_{name}", start, stop)
        figures[f"cm_error_{name}_mv"] = 1e3 * (mean_over(wake, f"cm_{name}", wake_start, wake_stop) - settled)
    figures["gain_delta_db"] = worst_by_magnitude([figures["gain_delta_i_db"], figures["gain_delta_q_db"]])
    figures["cm_error_mv"] = worst_by_magnitude([figures["cm_error_i_mv"], figures["cm_error_q_mv"]])
    return figures


def mode(folder):
    walk = read_wave(os.path.join(folder, "mode_walk.txt"))
    figures = {}
    for state, start in MODE_START_S.items():
        reference = read_wave(os.path.join(folder, f"mode_ref_{state}.txt"))
        gains_reference, _, _ = channel_gains(reference, *window(reference))
        gains_walk, _, _ = channel_gains(walk, start, start + WINDOW_S)
        for name in ("i", "q"):
            figures[f"mode_delta_{state}_{name}_db"] = db(gains_walk[name]) - db(gains_reference[name])
    figures["mode_delta_db"] = worst_by_magnitude(list(figures.values()))
    return figures


def compression_point(powers, gains_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below its value at the lowest power."""
    order = np.argsort(powers)
    powers = np.asarray(powers, dtype=float)[order]
    gains_db = np.asarray(gains_db, dtype=float)[order]
    target = gains_db[0] - drop_db
    for k in range(1, len(powers)):
        if gains_db[k] <= target:
            share = (gains_db[k - 1] - target) / (gains_db[k - 1] - gains_db[k])
            return powers[k - 1] + share * (powers[k] - powers[k - 1])
    raise FitError(f"the gain stays within {drop_db:g} dB up to {powers[-1]:g} dBm")


def sweep(folder):
    runs = {}
    for path in glob.glob(os.path.join(folder, "sweep_*.txt")):
        match = re.fullmatch(r"sweep_(hg|mg|lg)_(-?\d+(?:\.\d+)?)\.txt", os.path.basename(path))
        if not match:
            raise FitError(f"{path}: name does not give a mode and a power")
        runs.setdefault(match.group(1), []).append((float(match.group(2)), path))

    figures = {}
    rows = []
    for mode in SWEEP_MODES:
        if len(runs.get(mode, [])) < 3:
            raise FitError(f"the {mode} sweep has fewer than three powers")
        powers, worst = [], []
        for power, path in sorted(runs[mode]):
            wave = read_wave(path)
            gains, _, _ = channel_gains(wave, *window(wave))
            gain_i, gain_q = db(gains["i"]), db(gains["q"])
            powers.append(power)
            worst.append(min(gain_i, gain_q))
            rows.append(f"{mode},{power:g},{gain_i:.4f},{gain_q:.4f}")
        figures[f"p1db_{mode}_dbm"] = compression_point(powers, worst)
        figures[f"gain_{mode}_small_db"] = worst[0]

    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("mode,rf_dbm,gain_i_db,gain_q_db\n" + "\n".join(rows) + "\n")
    return figures


def if_response(folder):
    runs = []
    for path in glob.glob(os.path.join(folder, "if_response_*.txt")):
        match = re.fullmatch(r"if_response_(\d+(?:\.\d+)?)mhz\.txt", os.path.basename(path))
        if not match or float(match.group(1)) <= 0:
            raise FitError(f"{path}: name does not give an IF")
        runs.append((float(match.group(1)), path))
    found = {mhz for mhz, _ in runs}
    if len(found) < len(runs):
        raise FitError(f"two files in {folder} give the same IF")
    for mhz in DROOP_MHZ:
        if mhz not in found:
            raise FitError(f"no if_response_{mhz:g}mhz.txt in {folder}")

    figures = {}
    rows = []
    worst = {}
    for mhz, path in sorted(runs):
        wave = read_wave(path)
        frequency = 1e6 * mhz
        start = wave["time"][0] + SETTLE_S
        gains, _, _ = channel_gains(wave, start, start + max(WINDOW_S, 1 / frequency), frequency)
        gain_i, gain_q = db(gains["i"]), db(gains["q"])
        worst[mhz] = min(gain_i, gain_q)
        figures[f"gain_{mhz:g}mhz_db".replace(".", "p")] = worst[mhz]
        rows.append(f"{frequency:.0f},{gain_i:.4f},{gain_q:.4f}")
    reference, edge = DROOP_MHZ
    figures[f"droop_{edge:g}mhz_db"] = worst[edge] - worst[reference]

    with open(os.path.join(folder, "if_response.csv"), "w") as handle:
        handle.write("f_if_hz,gain_i_db,gain_q_db\n" + "\n".join(rows) + "\n")
    return figures


BENCHES = {"conversion": conversion, "step": step, "gain": gain, "compression": compression, "enable": enable, "mode": mode,
           "sweep": sweep, "if_response": if_response, "low_power": low_power}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("fit: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except FitError as error:
        print(f"fit: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
