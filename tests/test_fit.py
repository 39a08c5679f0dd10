# =============================================================================
# test_fit.py        tests of the transient tone fits
# =============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = 10e-12


def tone(time, amplitude, phase_deg, frequency, offset=0.0, slope=0.0):
    return offset + slope * time + amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def write_wave(path, *args, **keywords):
    """A wrdata file as the decks write it: RF at the port and the two IF outputs."""
    np.savetxt(path, wave_data(*args, **keywords), fmt="%.9e")


def wave_data(start, stop, rf_mv, gain_i, gain_q, lead_deg=90.0, current_ma=2.0,
              cm_i=0.9, cm_q=0.9, step=STEP, rf_node_mv=None, if_hz=fit.IF_HZ):
    time = np.arange(start, stop + step / 2, step)
    rf = 1e-3 * rf_mv
    if_i = tone(time, rf * gain_i, 30.0, if_hz, slope=2e4)
    if_q = tone(time, rf * gain_q, 30.0 + lead_deg, if_hz, slope=-1e4)
    columns = [
        tone(time, rf, 10.0, fit.RF_HZ),
        cm_i + 0.5 * if_i + 0.01,
        cm_i - 0.5 * if_i + 0.01,
        cm_q + 0.5 * if_q - 0.02,
        cm_q - 0.5 * if_q - 0.02,
        np.full_like(time, -1e-3 * current_ma),
    ]
    if rf_node_mv is not None:
        columns.append(0.9 + tone(time, 1e-3 * rf_node_mv, 75.0, fit.RF_HZ))
    return np.column_stack([item for column in columns for item in (time, column)])


def run(bench, folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "fit.py"), bench, str(folder)],
                          capture_output=True, text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# =============================================================================
# Tone fit
# =============================================================================

def test_tone_amplitude_and_phase():
    time = np.arange(0, 250e-9, STEP)
    signal = tone(time, 0.25, 40.0, fit.IF_HZ, offset=0.3, slope=5e5)
    amplitude, phase, offset = fit.fit_tone(time, signal, fit.IF_HZ, 50e-9, 250e-9 - STEP)
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert phase == pytest.approx(40.0, abs=0.1)
    assert offset == pytest.approx(0.3 + 5e5 * 150e-9, abs=1e-3)


def test_tone_ignores_carrier_feedthrough():
    time = np.arange(0, 250e-9, STEP)
    signal = tone(time, 0.01, -20.0, fit.IF_HZ) + tone(time, 0.05, 0.0, 2.421e9)
    amplitude, phase, _ = fit.fit_tone(time, signal, fit.IF_HZ, 50e-9, 250e-9 - STEP)
    assert amplitude == pytest.approx(0.01, rel=1e-2)
    assert phase == pytest.approx(-20.0, abs=0.5)


def test_tone_window_outside_waveform_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(fit.FitError):
        fit.fit_tone(time, tone(time, 1, 0, fit.IF_HZ), fit.IF_HZ, 50e-9, 250e-9)


# =============================================================================
# Benches
# =============================================================================

def conversion_case(folder, gain_i_hg, gain_q_hg, gain_i_lg, gain_q_lg, lead=90.0, mid=(4.0, 4.0),
                    low_power=(7.0, 7.0), low_power_ma=1.1):
    write_wave(folder / "conversion_hg.txt", 0, 250e-9, 0.632, gain_i_hg, gain_q_hg, lead_deg=lead)
    write_wave(folder / "conversion_lg.txt", 0, 250e-9, 0.632, gain_i_lg, gain_q_lg, lead_deg=lead)
    write_wave(folder / "conversion_mg.txt", 0, 250e-9, 0.632, mid[0], mid[1], lead_deg=lead)
    write_wave(folder / "conversion_lp.txt", 0, 250e-9, 0.632, low_power[0], low_power[1], lead_deg=lead,
               current_ma=low_power_ma)


def test_conversion_known_gains(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    result = run("conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_hg_db"] == pytest.approx(20.0, abs=0.02)
    assert values["gain_lg_db"] == pytest.approx(0.0, abs=0.02)
    assert values["step_db"] == pytest.approx(20.0, abs=0.03)
    assert values["iq_phase_deg"] == pytest.approx(90.0, abs=0.2)
    assert values["rf_port_mv"] == pytest.approx(0.632, rel=1e-3)
    assert values["power_mw"] == pytest.approx(3.6, rel=1e-3)


@pytest.mark.parametrize("lead", [90.0, -90.0])
def test_conversion_phase_sign(tmp_path, lead):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0, lead=lead)
    values = figures(run("conversion", tmp_path).stdout)
    assert values["iq_phase_deg"] == pytest.approx(lead, abs=0.2)


@pytest.mark.parametrize("gains", [(10.0, 5.0, 1.0, 2.0), (5.0, 10.0, 2.0, 1.0)])
def test_conversion_picks_worst_channel(tmp_path, gains):
    conversion_case(tmp_path, *gains)
    values = figures(run("conversion", tmp_path).stdout)
    assert values["gain_hg_db"] == pytest.approx(20 * math.log10(5.0), abs=0.02)
    assert values["step_db"] == pytest.approx(20 * math.log10(2.5), abs=0.03)
    sign = 1 if gains[1] > gains[0] else -1
    assert values["iq_gain_error_db"] == pytest.approx(sign * 20 * math.log10(2.0), abs=0.03)


def mid_conversion_steps(folder, step_i_db, step_q_db):
    conversion_case(folder, 10.0, 10.0, 1.0, 1.0,
                    mid=(10.0 * 10 ** (-step_i_db / 20), 10.0 * 10 ** (-step_q_db / 20)))
    return figures(run("conversion", folder).stdout)


def test_conversion_mid_gain_known_step(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0, mid=(4.0, 4.0))
    result = run("conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_mg_db"] == pytest.approx(20 * math.log10(4.0), abs=0.02)
    assert values["mg_step_db"] == pytest.approx(20 * math.log10(2.5), abs=0.03)
    assert values["mg_step_i_db"] == pytest.approx(values["mg_step_q_db"], abs=0.01)


@pytest.mark.parametrize("steps", [(6.0, 9.5), (9.5, 6.0)])
def test_conversion_mid_step_nearer_the_edge(tmp_path, steps):
    values = mid_conversion_steps(tmp_path, *steps)
    assert values["mg_step_db"] == pytest.approx(9.5, abs=0.03)


@pytest.mark.parametrize("steps", [(4.0, 7.0), (7.0, 4.0)])
def test_conversion_mid_step_outside_the_window(tmp_path, steps):
    values = mid_conversion_steps(tmp_path, *steps)
    assert values["mg_step_db"] == pytest.approx(4.0, abs=0.03)


@pytest.mark.parametrize("steps", [(6.5, 11.0), (11.0, 6.5)])
def test_conversion_mid_step_above_the_window(tmp_path, steps):
    values = mid_conversion_steps(tmp_path, *steps)
    assert values["mg_step_db"] == pytest.approx(11.0, abs=0.03)


def test_window_pick_needs_a_window():
    with pytest.raises(fit.FitError):
        fit.worst_in_window([6.0, 7.0], 10.0, 5.0)


@pytest.mark.parametrize("gains", [(10.0, 5.0, 1.0, 2.0), (5.0, 10.0, 2.0, 1.0)])
def test_step_matches_conversion(tmp_path, gains):
    conversion_case(tmp_path, *gains)
    step = figures(run("step", tmp_path).stdout)
    full = figures(run("conversion", tmp_path).stdout)
    assert step["gain_hg_db"] == pytest.approx(20 * math.log10(5.0), abs=0.02)
    assert step["step_db"] == pytest.approx(20 * math.log10(2.5), abs=0.03)
    assert "mg_step_db" not in step and "lp_gain_db" not in step
    for name, value in step.items():
        assert full[name] == value


@pytest.mark.parametrize("gains", [(10.0, 5.0, 1.0, 2.0), (5.0, 10.0, 2.0, 1.0)])
def test_gain_matches_conversion(tmp_path, gains):
    conversion_case(tmp_path, *gains)
    gain = figures(run("gain", tmp_path).stdout)
    full = figures(run("conversion", tmp_path).stdout)
    assert gain["gain_hg_db"] == pytest.approx(20 * math.log10(5.0), abs=0.02)
    assert "step_db" not in gain
    for name, value in gain.items():
        assert full[name] == value


def test_gain_needs_only_the_high_gain_run(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    for name in ("conversion_lg.txt", "conversion_mg.txt", "conversion_lp.txt"):
        (tmp_path / name).unlink()
    values = figures(run("gain", tmp_path).stdout)
    assert values["gain_hg_db"] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("garble", [False, True])
def test_gain_without_a_good_run_fails(tmp_path, garble):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    target = tmp_path / "conversion_hg.txt"
    if garble:
        shutil.copy(os.path.join(CASES, "garbled_wave.txt"), target)
    else:
        target.unlink()
    result = run("gain", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_step_needs_no_mid_gain_run(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    (tmp_path / "conversion_mg.txt").unlink()
    (tmp_path / "conversion_lp.txt").unlink()
    values = figures(run("step", tmp_path).stdout)
    assert values["step_db"] == pytest.approx(20.0, abs=0.03)


@pytest.mark.parametrize("name", ["conversion_hg.txt", "conversion_lg.txt"])
def test_step_without_a_run_fails(tmp_path, name):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    (tmp_path / name).unlink()
    result = run("step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_step_garbled_low_gain_fails(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), tmp_path / "conversion_lg.txt")
    result = run("step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_conversion_without_mid_gain_fails(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    (tmp_path / "conversion_mg.txt").unlink()
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_conversion_garbled_mid_gain_fails(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), tmp_path / "conversion_mg.txt")
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_conversion_low_power_known_answer(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0, low_power=(7.0, 7.0), low_power_ma=1.1)
    result = run("conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lp_gain_db"] == pytest.approx(20 * math.log10(7.0), abs=0.02)
    assert values["lp_power_lo_mw"] == pytest.approx(1.98, rel=1e-3)
    assert values["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert values["power_lg_mw"] == pytest.approx(3.6, rel=1e-3)
    assert values["gain_hg_db"] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("gains", [(7.0, 5.0), (5.0, 7.0)])
def test_conversion_low_power_picks_worst_channel(tmp_path, gains):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0, low_power=gains)
    values = figures(run("conversion", tmp_path).stdout)
    assert values["lp_gain_db"] == pytest.approx(20 * math.log10(5.0), abs=0.02)
    assert values["lp_gain_i_db"] == pytest.approx(20 * math.log10(gains[0]), abs=0.02)


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated"])
def test_conversion_bad_low_power_run_fails(tmp_path, case):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    target = tmp_path / "conversion_lp.txt"
    if case == "missing":
        target.unlink()
    elif case == "garbled":
        shutil.copy(os.path.join(CASES, "garbled_wave.txt"), target)
    else:
        write_wave(target, 0, 120e-9, 0.632, 7.0, 7.0)
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def compression_case(folder, low=(1.0, 1.0), mid=(1.0, 1.0), low_power=(1.0, 1.0), rf_node=True):
    node = {"rf_node_mv": 2.0} if rf_node else {}
    write_wave(folder / "compression_50.txt", 0, 250e-9, 2.0, 1.0, 1.0, **node)
    write_wave(folder / "compression_34.txt", 0, 250e-9, 12.6, low[0], low[1],
               **({"rf_node_mv": 12.0} if rf_node else {}))
    write_wave(folder / "compression_mg_50.txt", 0, 250e-9, 2.0, 3.0, 3.0, **node)
    write_wave(folder / "compression_mg_30.txt", 0, 250e-9, 20.0, 3.0 * mid[0], 3.0 * mid[1],
               **({"rf_node_mv": 30.0} if rf_node else {}))
    write_wave(folder / "compression_lp_50.txt", 0, 250e-9, 2.0, 0.6, 0.6, **node)
    write_wave(folder / "compression_lp_34.txt", 0, 250e-9, 12.6, 0.6 * low_power[0], 0.6 * low_power[1],
               **({"rf_node_mv": 8.0} if rf_node else {}))


@pytest.mark.parametrize("order", [(0.89, 1.0), (1.0, 0.89)])
def test_compression_picks_worst_channel(tmp_path, order):
    compression_case(tmp_path, low=order)
    values = figures(run("compression", tmp_path).stdout)
    assert values["delta_db"] == pytest.approx(20 * math.log10(0.89), abs=0.02)
    assert values["rf_swing_34_mv"] == pytest.approx(12.0, rel=1e-2)


@pytest.mark.parametrize("order", [(0.8, 1.05), (1.05, 0.8)])
def test_compression_mid_gain_picks_worst_channel(tmp_path, order):
    compression_case(tmp_path, mid=order)
    values = figures(run("compression", tmp_path).stdout)
    assert values["mg_delta_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert values["delta_db"] == pytest.approx(0.0, abs=0.02)
    assert values["rf_swing_mg_30_mv"] == pytest.approx(30.0, rel=1e-2)


@pytest.mark.parametrize("order", [(1.2, 0.95), (0.95, 1.2)])
def test_compression_mid_gain_expansion_counts(tmp_path, order):
    compression_case(tmp_path, mid=order)
    values = figures(run("compression", tmp_path).stdout)
    assert values["mg_delta_db"] == pytest.approx(20 * math.log10(1.2), abs=0.02)


@pytest.mark.parametrize("order", [(0.85, 1.02), (1.02, 0.85)])
def test_compression_low_power_picks_worst_channel(tmp_path, order):
    compression_case(tmp_path, low_power=order)
    result = run("compression", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lp_delta_db"] == pytest.approx(20 * math.log10(0.85), abs=0.02)
    assert values["gain_lp_50_i_db"] == pytest.approx(20 * math.log10(0.6), abs=0.02)
    assert values["rf_swing_lp_34_mv"] == pytest.approx(8.0, rel=1e-2)
    assert values["delta_db"] == pytest.approx(0.0, abs=0.02)
    assert values["mg_delta_db"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("order", [(1.15, 0.95), (0.95, 1.15)])
def test_compression_low_power_expansion_counts(tmp_path, order):
    compression_case(tmp_path, low_power=order)
    values = figures(run("compression", tmp_path).stdout)
    assert values["lp_delta_db"] == pytest.approx(20 * math.log10(1.15), abs=0.02)


def test_compression_garbled_low_power_run_fails(tmp_path):
    compression_case(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), tmp_path / "compression_lp_34.txt")
    result = run("compression", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_compression_without_rf_node_fails(tmp_path):
    compression_case(tmp_path, rf_node=False)
    result = run("compression", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["compression_mg_50.txt", "compression_mg_30.txt",
                                  "compression_lp_50.txt", "compression_lp_34.txt"])
def test_compression_without_a_run_fails(tmp_path, name):
    compression_case(tmp_path)
    (tmp_path / name).unlink()
    result = run("compression", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# high, mid and low gain in low power at 5, 2.2 and 0.5, with each compressed
# point given as a factor on the gain of its reference point
def low_power_case(folder, full_hg=(1.0, 1.0), lp_hg=(1.0, 1.0), lp_mg=(1.0, 1.0), mid=(2.2, 2.2)):
    node = {"rf_node_mv": 2.0}
    write_wave(folder / "full_hg_-60.txt", 0, 250e-9, 0.632, 10.0, 10.0, **node)
    write_wave(folder / "full_hg_-40.txt", 0, 250e-9, 6.32, 10.0 * full_hg[0], 10.0 * full_hg[1],
               rf_node_mv=20.0)
    write_wave(folder / "lp_hg_-60.txt", 0, 250e-9, 0.632, 5.0, 5.0, current_ma=1.1, **node)
    write_wave(folder / "lp_hg_-40.txt", 0, 250e-9, 6.32, 5.0 * lp_hg[0], 5.0 * lp_hg[1], rf_node_mv=14.0)
    write_wave(folder / "lp_mg_-60.txt", 0, 250e-9, 0.632, mid[0], mid[1], current_ma=1.2, **node)
    write_wave(folder / "lp_mg_-50.txt", 0, 250e-9, 2.0, 2.2, 2.2, **node)
    write_wave(folder / "lp_mg_-30.txt", 0, 250e-9, 20.0, 2.2 * lp_mg[0], 2.2 * lp_mg[1], rf_node_mv=25.0)
    write_wave(folder / "lp_lg_-60.txt", 0, 250e-9, 0.632, 0.5, 0.5, current_ma=1.3, **node)


def test_low_power_known_answer(tmp_path):
    low_power_case(tmp_path)
    result = run("low_power", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lp_gain_hg_db"] == pytest.approx(20 * math.log10(5.0), abs=0.02)
    assert values["lp_gain_mg_db"] == pytest.approx(20 * math.log10(2.2), abs=0.02)
    assert values["lp_gain_lg_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert values["lp_step_db"] == pytest.approx(20.0, abs=0.03)
    assert values["lp_mg_step_db"] == pytest.approx(20 * math.log10(5.0 / 2.2), abs=0.03)
    assert values["lp_power_hg_mw"] == pytest.approx(1.98, rel=1e-3)
    assert values["lp_power_mg_mw"] == pytest.approx(2.16, rel=1e-3)
    assert values["lp_power_lg_mw"] == pytest.approx(2.34, rel=1e-3)
    assert values["power_hg_mw"] == pytest.approx(3.6, rel=1e-3)
    assert values["hg_delta_db"] == pytest.approx(0.0, abs=0.02)
    assert values["lp_mg_delta_db"] == pytest.approx(0.0, abs=0.02)
    assert values["rf_swing_lp_hg_40_mv"] == pytest.approx(14.0, rel=1e-2)


@pytest.mark.parametrize("order", [(0.8, 0.97), (0.97, 0.8)])
@pytest.mark.parametrize("point", ["full_hg", "lp_hg", "lp_mg"])
def test_low_power_compression_picks_worst_channel(tmp_path, point, order):
    low_power_case(tmp_path, **{point: order})
    result = run("low_power", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    name = {"full_hg": "hg_delta_db", "lp_hg": "lp_hg_delta_db", "lp_mg": "lp_mg_delta_db"}
    for key, figure in name.items():
        expected = 20 * math.log10(0.8) if key == point else 0.0
        assert values[figure] == pytest.approx(expected, abs=0.02), figure


@pytest.mark.parametrize("mid", [(2.2, 1.6), (1.6, 2.2)])
def test_low_power_mid_step_picks_the_edge(tmp_path, mid):
    low_power_case(tmp_path, mid=mid)
    values = figures(run("low_power", tmp_path).stdout)
    assert values["lp_mg_step_db"] == pytest.approx(20 * math.log10(5.0 / 1.6), abs=0.03)
    assert values["lp_gain_mg_db"] == pytest.approx(20 * math.log10(1.6), abs=0.02)


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated"])
@pytest.mark.parametrize("name", ["full_hg_-40.txt", "lp_mg_-60.txt", "lp_lg_-60.txt"])
def test_low_power_bad_input_fails(tmp_path, name, case):
    low_power_case(tmp_path)
    target = tmp_path / name
    if case == "missing":
        target.unlink()
    elif case == "garbled":
        shutil.copy(os.path.join(CASES, "garbled_wave.txt"), target)
    else:
        write_wave(target, 0, 120e-9, 0.632, 1.0, 1.0, rf_node_mv=2.0)
    result = run("low_power", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_enable_gain_and_common_mode(tmp_path):
    write_wave(tmp_path / "enable_ref.txt", 0, 250e-9, 0.632, 10.0, 10.0)
    write_wave(tmp_path / "enable_wake.txt", 0, 1.25e-6, 0.632, 10.0, 9.0, cm_i=0.89, cm_q=0.95)
    values = figures(run("enable", tmp_path).stdout)
    assert values["gain_delta_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    assert values["cm_error_mv"] == pytest.approx(50.0, abs=0.1)
    assert values["cm_error_i_mv"] == pytest.approx(-10.0, abs=0.1)


def mode_case(folder, walk_stop=3.02e-6, gains=(1.0, 1.0, 1.0, 1.0), references=("mg", "lg")):
    """References at 2 (mid) and 1 (low), and a walk whose gains are scaled by gains (mid I, Q, low I, Q)."""
    levels = {"mg": 2.0, "lg": 1.0}
    for state in references:
        write_wave(folder / f"mode_ref_{state}.txt", 0, 250e-9, 0.632, levels[state], levels[state])
    mid = wave_data(1.47e-6, 2.27e-6, 0.632, 2.0 * gains[0], 2.0 * gains[1])
    low = wave_data(2.27e-6 + STEP, walk_stop, 0.632, 1.0 * gains[2], 1.0 * gains[3])
    np.savetxt(folder / "mode_walk.txt", np.vstack([mid, low]), fmt="%.9e")


@pytest.mark.parametrize("gains", [(1.0, 1.0, 1.0, 0.5), (1.0, 1.0, 0.5, 1.0), (0.5, 1.0, 1.0, 1.0)])
def test_mode_walk_picks_the_worst_change(tmp_path, gains):
    mode_case(tmp_path, gains=gains)
    values = figures(run("mode", tmp_path).stdout)
    assert values["mode_delta_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert values["mode_delta_mg_i_db"] == pytest.approx(20 * math.log10(gains[0]), abs=0.02)
    assert values["mode_delta_lg_q_db"] == pytest.approx(20 * math.log10(gains[3]), abs=0.02)


def test_mode_walk_fits_each_mode_in_its_own_interval(tmp_path):
    mode_case(tmp_path)
    values = figures(run("mode", tmp_path).stdout)
    assert values["mode_delta_mg_q_db"] == pytest.approx(0.0, abs=0.02)
    assert values["mode_delta_lg_i_db"] == pytest.approx(0.0, abs=0.02)


def test_mode_walk_ending_before_the_low_gain_window_fails(tmp_path):
    mode_case(tmp_path, walk_stop=2.9e-6)
    result = run("mode", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("state", ["mg", "lg"])
def test_mode_walk_without_a_reference_fails(tmp_path, state):
    mode_case(tmp_path, references=[name for name in ("mg", "lg") if name != state])
    result = run("mode", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# =============================================================================
# Bad input
# =============================================================================

def test_missing_file_fails(tmp_path):
    write_wave(tmp_path / "conversion_hg.txt", 0, 250e-9, 0.632, 10.0, 10.0)
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    (tmp_path / "conversion_lg.txt").write_text("")
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["garbled_wave.txt", "short_columns.txt"])
def test_garbled_file_fails(tmp_path, case):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    shutil.copy(os.path.join(CASES, case), tmp_path / "conversion_hg.txt")
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_truncated_run_fails(tmp_path):
    write_wave(tmp_path / "conversion_hg.txt", 0, 120e-9, 0.632, 10.0, 10.0)
    write_wave(tmp_path / "conversion_lg.txt", 0, 250e-9, 0.632, 1.0, 1.0)
    write_wave(tmp_path / "conversion_mg.txt", 0, 250e-9, 0.632, 4.0, 4.0)
    write_wave(tmp_path / "conversion_lp.txt", 0, 250e-9, 0.632, 7.0, 7.0)
    result = run("conversion", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_supply_voltage_fails(tmp_path):
    conversion_case(tmp_path, 10.0, 10.0, 1.0, 1.0)
    result = run("conversion", tmp_path, vdd="")
    assert result.returncode != 0
    assert result.stdout == ""


# =============================================================================
# Compression sweep
# =============================================================================

def sweep_case(folder, mode, gains_i, gains_q, powers=(-60, -50, -40, -36, -32)):
    for power, gain_i, gain_q in zip(powers, gains_i, gains_q):
        write_wave(folder / f"sweep_{mode}_{power}.txt", 0, 250e-9, 1.0,
                   10 ** (gain_i / 20), 10 ** (gain_q / 20))


# mid gain about 7 dB below high gain, 1 dB down at -28 dBm
MID_POWERS = (-50, -40, -30, -26, -22)


def mid_sweep_gains(swap=False):
    compressed = [13.0, 13.0, 12.5, 11.5, 9.0]
    flat = [13.0, 13.0, 13.0, 12.9, 12.8]
    return (flat, compressed) if swap else (compressed, flat)


def full_sweep_case(folder):
    sweep_case(folder, "hg", [20.0, 20.0, 19.5, 18.5, 16.0], [20.0, 20.0, 19.5, 18.5, 16.0])
    sweep_case(folder, "mg", *mid_sweep_gains(), powers=MID_POWERS)
    sweep_case(folder, "lg", [5.0, 5.0, 5.0, 4.5, 3.5], [5.0, 5.0, 5.0, 4.5, 3.5])


def test_compression_point_interpolates():
    assert fit.compression_point([-60, -50, -40, -36], [20.0, 20.0, 19.5, 18.5]) == pytest.approx(-38.0)


def test_compression_point_without_compression_fails():
    with pytest.raises(fit.FitError):
        fit.compression_point([-60, -50, -40], [20.0, 19.9, 19.8])


@pytest.mark.parametrize("swap", [False, True])
def test_sweep_takes_the_worse_channel(tmp_path, swap):
    compressed = [20.0, 20.0, 19.5, 18.5, 16.0]
    flat = [20.0, 20.0, 20.0, 20.0, 19.9]
    gains_i, gains_q = (flat, compressed) if swap else (compressed, flat)
    sweep_case(tmp_path, "hg", gains_i, gains_q)
    sweep_case(tmp_path, "mg", *mid_sweep_gains(swap), powers=MID_POWERS)
    sweep_case(tmp_path, "lg", [5.0, 5.0, 5.0, 4.5, 3.5], [5.0, 5.0, 5.0, 4.5, 3.5])
    result = run("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["p1db_hg_dbm"] == pytest.approx(-38.0, abs=0.1)
    assert values["p1db_mg_dbm"] == pytest.approx(-28.0, abs=0.1)
    assert values["p1db_lg_dbm"] == pytest.approx(-34.0, abs=0.1)
    assert values["gain_hg_small_db"] == pytest.approx(20.0, abs=0.02)
    assert values["gain_mg_small_db"] == pytest.approx(13.0, abs=0.02)
    assert (tmp_path / "sweep.csv").read_text().count("\n") == 16


def test_sweep_mid_gain_known_answer(tmp_path):
    full_sweep_case(tmp_path)
    result = run("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["p1db_mg_dbm"] == pytest.approx(-28.0, abs=0.1)
    assert values["gain_mg_small_db"] == pytest.approx(13.0, abs=0.02)
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == "mode,rf_dbm,gain_i_db,gain_q_db"
    mid = [line.split(",") for line in lines[1:] if line.startswith("mg,")]
    assert [float(row[1]) for row in mid] == list(MID_POWERS)
    assert [float(row[2]) for row in mid] == pytest.approx(mid_sweep_gains()[0], abs=0.02)
    assert [float(row[3]) for row in mid] == pytest.approx(mid_sweep_gains()[1], abs=0.02)
    assert [line.split(",")[0] for line in lines[1:]] == ["hg"] * 5 + ["mg"] * 5 + ["lg"] * 5


@pytest.mark.parametrize("mode", ["hg", "mg", "lg"])
def test_sweep_missing_mode_fails(tmp_path, mode):
    full_sweep_case(tmp_path)
    for path in tmp_path.glob(f"sweep_{mode}_*.txt"):
        path.unlink()
    result = run("sweep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (tmp_path / "sweep.csv").exists()


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "truncated", "name"])
def test_sweep_bad_mid_gain_input_fails(tmp_path, case):
    full_sweep_case(tmp_path)
    target = tmp_path / "sweep_mg_-30.txt"
    if case == "missing":
        for power in MID_POWERS[2:]:
            (tmp_path / f"sweep_mg_{power}.txt").unlink()
    elif case == "empty":
        target.write_text("")
    elif case == "garbled":
        shutil.copy(os.path.join(CASES, "garbled_wave.txt"), target)
    elif case == "truncated":
        write_wave(target, 0, 120e-9, 1.0, 4.0, 4.0)
    else:
        target.rename(tmp_path / "sweep_mg_-30dbm.txt")
    result = run("sweep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (tmp_path / "sweep.csv").exists()


def test_sweep_mid_gain_without_compression_fails(tmp_path):
    full_sweep_case(tmp_path)
    for path in tmp_path.glob("sweep_mg_*.txt"):
        path.unlink()
    sweep_case(tmp_path, "mg", [13.0, 13.0, 12.9, 12.8, 12.7], [13.0, 13.0, 12.9, 12.8, 12.7], powers=MID_POWERS)
    result = run("sweep", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# =============================================================================
# IF response
# =============================================================================

def if_case(folder, mhz, gain_i_db, gain_q_db):
    stop = 50e-9 + max(200e-9, 1e-6 / mhz)
    write_wave(folder / f"if_response_{mhz}mhz.txt", 0, stop, 0.632,
               10 ** (gain_i_db / 20), 10 ** (gain_q_db / 20), if_hz=1e6 * mhz)


@pytest.mark.parametrize("order", [(5, 20, 60), (60, 20, 5)])
def test_if_response_known_gains(tmp_path, order):
    gains = {5: (21.0, 21.5), 20: (20.0, 19.0), 60: (14.0, 15.0)}
    for mhz in order:
        if_case(tmp_path, mhz, *gains[mhz])
    result = run("if_response", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_5mhz_db"] == pytest.approx(21.0, abs=0.05)
    assert values["gain_20mhz_db"] == pytest.approx(19.0, abs=0.05)
    assert values["gain_60mhz_db"] == pytest.approx(14.0, abs=0.05)
    assert values["droop_60mhz_db"] == pytest.approx(-5.0, abs=0.05)
    lines = (tmp_path / "if_response.csv").read_text().splitlines()
    assert lines[0] == "f_if_hz,gain_i_db,gain_q_db"
    rows = [[float(word) for word in line.split(",")] for line in lines[1:]]
    assert [row[0] for row in rows] == [5e6, 20e6, 60e6]
    assert rows[1][1:] == pytest.approx([20.0, 19.0], abs=0.05)


def test_if_response_long_period(tmp_path):
    for mhz in (1, 20, 60):
        if_case(tmp_path, mhz, 17.0, 17.0)
    values = figures(run("if_response", tmp_path).stdout)
    assert values["gain_1mhz_db"] == pytest.approx(17.0, abs=0.05)
    assert values["droop_60mhz_db"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "name"])
def test_if_response_bad_input_fails(tmp_path, case):
    for mhz in (20, 60):
        if_case(tmp_path, mhz, 20.0, 20.0)
    if case == "missing":
        (tmp_path / "if_response_60mhz.txt").unlink()
    elif case == "empty":
        (tmp_path / "if_response_20mhz.txt").write_text("")
    elif case == "garbled":
        shutil.copy(os.path.join(CASES, "garbled_wave.txt"), tmp_path / "if_response_20mhz.txt")
    else:
        shutil.copy(tmp_path / "if_response_20mhz.txt", tmp_path / "if_response_fast.txt")
    result = run("if_response", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (tmp_path / "if_response.csv").exists()
