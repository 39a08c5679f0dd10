# =============================================================================
# test_iq.py         tests of the I/Q model, its bench and iq_check
# =============================================================================

import math
import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import iq  # noqa: E402
import iq_bench  # noqa: E402
import iq_check  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# known answer of cases/iq_core.log: |H| of 3.0 and 3.2 (I), 3.3 and 3.5 (Q)
GAIN_I = 2 / math.pi * 3.1
GAIN_Q = 2 / math.pi * 3.4
IMBALANCE_DB = 20 * math.log10(3.4 / 3.1)
OFFSET_I_MV = -2.0
OFFSET_Q_MV = 1.5

# I and Q names of the core log, for swapping the two mixers
SWAPS = [("_if_i ", "_if_q "), ("_dc_ip ", "_dc_qp "), ("_dc_in ", "_dc_qn ")]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swapped(text):
    for first, second in SWAPS:
        text = text.replace(first, "@").replace(second, first).replace("@", second)
    return text


def figures_of(text):
    return iq.figures(*iq_bench.mixers(iq_bench.read_values(text, iq_bench.CORE_NAMES)))


def printed(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# =============================================================================
# Model
# =============================================================================

def test_conversion_gain_is_the_mean_times_two_over_pi():
    assert iq.conversion_gain(3.0, 3.2) == pytest.approx(GAIN_I, rel=1e-12)
    assert iq.conversion_gain(1.0, 1.0) == pytest.approx(0.63662, rel=1e-5)


@pytest.mark.parametrize("transfers", [(0.0, 3.0), (3.0, -1.0), (math.nan, 3.0), (3.0, math.inf)])
def test_conversion_gain_rejects_a_transfer_that_is_no_gain(transfers):
    with pytest.raises(iq.ModelError):
        iq.conversion_gain(*transfers)


def test_imbalance_is_q_over_i():
    assert iq.imbalance_db(G_I=1.0, G_Q=2.0) == pytest.approx(6.0206, abs=1e-4)
    assert iq.imbalance_db(G_I=2.0, G_Q=1.0) == pytest.approx(-6.0206, abs=1e-4)


def test_offset_is_the_mean_of_both_states():
    assert iq.output_offset(0.010, -0.014) == pytest.approx(-0.002, abs=1e-12)
    with pytest.raises(iq.ModelError):
        iq.output_offset(math.nan, 0.0)


@pytest.mark.parametrize("offsets", [(-2e-3, 1.5e-3), (1.5e-3, -2e-3)])
def test_offset_figure_picks_the_larger_mixer(offsets):
    values = iq.figures(iq.Mixer(1.0, offsets[0]), iq.Mixer(1.0, offsets[1]))
    assert values["offset_mv"] == pytest.approx(-2.0, abs=1e-9)


# =============================================================================
# Simulator output
# =============================================================================

def test_known_mixers_from_the_core_log():
    values = figures_of(case("iq_core.log"))
    assert values["imbalance_db"] == pytest.approx(IMBALANCE_DB, abs=1e-4)
    assert values["gain_i_db"] == pytest.approx(20 * math.log10(GAIN_I), abs=1e-3)
    assert values["gain_q_db"] == pytest.approx(20 * math.log10(GAIN_Q), abs=1e-3)
    assert values["offset_i_mv"] == pytest.approx(OFFSET_I_MV, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(OFFSET_Q_MV, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(OFFSET_I_MV, abs=1e-6)


def test_swapped_mixers_change_the_sign():
    values = figures_of(swapped(case("iq_core.log")))
    assert values["imbalance_db"] == pytest.approx(-IMBALANCE_DB, abs=1e-4)
    assert values["gain_i_db"] == pytest.approx(20 * math.log10(GAIN_Q), abs=1e-3)
    assert values["offset_i_mv"] == pytest.approx(OFFSET_Q_MV, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(OFFSET_I_MV, abs=1e-6)


@pytest.mark.parametrize("name", ["iq_core_garbled.log", "iq_core_aborted.log"])
def test_broken_core_log_fails(name):
    text = case(name)
    with pytest.raises(iq_bench.BenchError):
        iq_bench.check_log(text)
        iq_bench.read_values(text, iq_bench.CORE_NAMES)


def test_garbled_value_fails_on_its_own():
    with pytest.raises(iq_bench.BenchError, match="b_if_i"):
        iq_bench.read_values(case("iq_core_garbled.log"), iq_bench.CORE_NAMES)


def test_aborted_run_is_flagged_by_its_log():
    with pytest.raises(iq_bench.BenchError, match="(?i)transient op|error"):
        iq_bench.check_log(case("iq_core_aborted.log"))


@pytest.mark.parametrize("edit", [
    lambda text: text[:text.index("b_rf = ")],
    lambda text: text.replace("a_rf = 2.0000000000e-03", "a_rf = nan"),
    lambda text: text + "b_if_q = 7.0000000000e-03\n",
])
def test_truncated_or_doubled_values_fail(edit):
    with pytest.raises(iq_bench.BenchError):
        iq_bench.read_values(edit(case("iq_core.log")), iq_bench.CORE_NAMES)


def test_states_that_disagree_fail():
    text = case("iq_core.log").replace("b_if_q = 7.0000000000e-03", "b_if_q = 7.0000000000e-07")
    with pytest.raises(iq_bench.BenchError, match="Q mixer"):
        iq_bench.mixers(iq_bench.read_values(text, iq_bench.CORE_NAMES))


def test_clean_log_passes():
    iq_bench.check_log(case("iq_core.log"))
    iq_bench.check_log(case("iq_op.log"))


# =============================================================================
# Decks
# =============================================================================

def top_level():
    with open(iq_bench.TOP_LEVEL) as handle:
        return handle.read()


def test_core_bench_carries_the_top_level_loads():
    loads = {line.split()[0].lower(): line.split()[1:] for line in iq_bench.top_level_loads(top_level())}
    assert loads["xld"][:2] == ["vdd", "lna_out"]
    assert loads["xhp_i"] == ["mix_ip", "mix_in", "if_ip", "if_in", "vcm", "vcm_fast", "window", "window_b", "0", "highpass"]
    assert loads["xhp_q"] == ["mix_qp", "mix_qn", "if_qp", "if_qn", "vcm", "vcm_fast", "window", "window_b", "0", "highpass"]
    assert loads["cw_lna_out"][:2] == ["lna_out", "0"]
    assert not {"xlna", "xbias", "xlg", "xls", "xcore", "cw_rfin", "cw_vlo"} & set(loads)


def test_top_level_without_the_lna_load_fails():
    text = "\n".join(line for line in top_level().splitlines() if not line.startswith(("Xld", "Cw_lna_out")))
    with pytest.raises(iq_bench.BenchError, match="lna_out"):
        iq_bench.top_level_loads(text)


def test_core_deck_takes_the_operating_point():
    point = iq_bench.read_values(case("iq_op.log"), iq_bench.OP_NAMES)
    deck = iq_bench.core_deck("header.spice", "cells.spice", point, top_level())
    assert ".param vrfb_op = 1\n" in deck
    assert ".param vlo_op  = 1.2\n" in deck
    assert ".param lna_r   = 10000\n" in deck
    assert ".param lna_c   = 8e-14\n" in deck
    assert deck.index('.include "cells.spice"') < deck.index("highpass.spice")
    assert "alterparam lo_state = -1\nreset" in deck


@pytest.mark.parametrize("name, value", [("lna_g", -1e-4), ("lna_b", -1e-3)])
def test_core_deck_rejects_an_lna_output_that_is_not_rc(name, value):
    point = iq_bench.read_values(case("iq_op.log"), iq_bench.OP_NAMES) | {name: value}
    with pytest.raises(iq_bench.BenchError):
        iq_bench.core_deck("header.spice", "cells.spice", point, top_level())


# =============================================================================
# Command, with a stand-in for ngspice that prints the cases
# =============================================================================

def run_bench(tmp_path, core_case):
    tools = tmp_path / "tools"
    tools.mkdir()
    simulator = tools / "ngspice"
    simulator.write_text('#!/bin/sh\ncase "$(head -n 1 "$2")" in\n'
                         '*"operating point"*) cat "$IQ_OP_CASE" ;;\n*) cat "$IQ_CORE_CASE" ;;\nesac\n')
    simulator.chmod(simulator.stat().st_mode | stat.S_IXUSR)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(folder), IQ_OP_CASE=os.path.join(CASES, "iq_op.log"),
                       IQ_CORE_CASE=os.path.join(CASES, core_case))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "iq_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    return result, folder


def test_command_prints_the_known_figures(tmp_path):
    result, folder = run_bench(tmp_path, "iq_core.log")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["imbalance_db"] == pytest.approx(IMBALANCE_DB, abs=1e-4)
    assert values["gain_i_db"] == pytest.approx(20 * math.log10(GAIN_I), abs=1e-3)
    assert values["offset_mv"] == pytest.approx(OFFSET_I_MV, abs=1e-4)
    assert (folder / "iq_op.sp").exists() and (folder / "iq_core.sp").exists()
    assert str(tmp_path / "cells.spice") in (folder / "iq_core.sp").read_text()


@pytest.mark.parametrize("core_case", ["iq_core_garbled.log", "iq_core_aborted.log", "no_such_case.log"])
def test_command_fails_without_a_figure(tmp_path, core_case):
    result, _ = run_bench(tmp_path, core_case)
    assert result.returncode != 0
    assert result.stdout == ""


# =============================================================================
# iq_check
# =============================================================================

def write_samples(folder, log, name, values):
    for number, value in enumerate(values, 1):
        path = folder / f"tt_sample_{number}"
        path.mkdir(parents=True)
        (path / log).write_text(f"{name} = {value:.4f}\nother_db = 1.0000\n")


def test_spread_arithmetic():
    figures = iq_check.spread([0.1, -0.1, 0.3, -0.3], [0.2, 0.0, -0.2])
    assert figures["model_sigma_db"] == pytest.approx(math.sqrt(0.2 / 3), rel=1e-9)
    assert figures["transient_sigma_db"] == pytest.approx(0.2, rel=1e-9)
    assert figures["sigma_ratio"] == pytest.approx(math.sqrt(0.2 / 3) / 0.2, rel=1e-9)
    assert figures["model_mean_db"] == pytest.approx(0.0, abs=1e-12)


def test_iq_check_reads_the_sample_folders(tmp_path):
    write_samples(tmp_path / "model", "command.log", "imbalance_db", [0.1, -0.1, 0.3, -0.3])
    write_samples(tmp_path / "transient", "post.log", "iq_gain_error_db", [0.2, 0.0, -0.2])
    (tmp_path / "model" / "tt").mkdir()
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "iq_check.py"),
                             str(tmp_path / "model"), str(tmp_path / "transient")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["model_samples"] == 4
    assert values["transient_samples"] == 3
    assert values["sigma_ratio"] == pytest.approx(1.291, abs=1e-3)


def test_iq_check_fails_on_a_sample_without_its_figure(tmp_path):
    write_samples(tmp_path / "model", "command.log", "imbalance_db", [0.1, -0.1])
    write_samples(tmp_path / "transient", "post.log", "iq_gain_error_db", [0.2, 0.0])
    (tmp_path / "model" / "tt_sample_2" / "command.log").write_text("iq_bench: ngspice exited with 1\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "iq_check.py"),
                             str(tmp_path / "model"), str(tmp_path / "transient")], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
