# =============================================================================
# test_passband.py   tests of the passband bench
# =============================================================================

import math
import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import decks  # noqa: E402
import frontend  # noqa: E402
from iq_bench import BenchError, check_log, read_values  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TWO_PI = 2 * math.pi
F_IF = 20e6
TEMP = 105.0

# Known answer of the cases at 105 C. I is 1 kohm with 1 pF, Q 2 kohm with
# 0.8 pF, and each high-pass input adds 1 pF. R_hp is 500 kohm (400 kohm at
# if_qn) with tc1 = -2e-3 and tc2 = 1e-6 from 25 C, on 20 pF.
POLE_I_MHZ = 1e-6 / (TWO_PI * 1e3 * 2e-12)
POLE_Q_MHZ = 1e-6 / (TWO_PI * 2e3 * 1.8e-12)
R_HOT = 400e3 * (1 - 2e-3 * 80 + 1e-6 * 80 ** 2)
CORNER_KHZ = 1e-3 / (TWO_PI * R_HOT * 20e-12)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_names(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def passband(core_text, highpass_text, temp=TEMP):
    op = read_values(case("passband_op.log"), blocks.OPERATING_POINT_NAMES)
    core = read_values(core_text, blocks.OUTPUT_NAMES)
    outputs = {path: blocks.mixer_output(core, path, F_IF) for path in frontend.PATHS}
    highpass = blocks.highpass_blocks(read_values(highpass_text, blocks.HIGHPASS_NAMES), op["op_vcm"], F_IF)
    return frontend.passband(outputs, highpass, temp)


# =============================================================================
# Known answer
# =============================================================================

def test_known_pole_and_corner():
    found = passband(case("passband_core.log"), case("passband_highpass.log"))
    assert found["if_pole_i_mhz"] == pytest.approx(POLE_I_MHZ, rel=1e-6)
    assert found["if_pole_q_mhz"] == pytest.approx(POLE_Q_MHZ, rel=1e-6)
    assert found["if_pole_mhz"] == pytest.approx(44.2097, abs=1e-3)
    assert found["hp_corner_khz"] == pytest.approx(CORNER_KHZ, rel=1e-6)
    assert found["hp_corner_khz"] == pytest.approx(23.504, abs=1e-3)
    assert found["r_hp_kohm"] == pytest.approx(338.56, rel=1e-6)


def test_coupling_capacitor_from_the_transfer():
    values = read_values(case("passband_highpass.log"), blocks.HIGHPASS_NAMES)
    highpass = blocks.highpass_blocks(values, 0.9, F_IF)
    assert [block.C_hp for block in highpass] == pytest.approx([19e-12] * 4, rel=1e-6)
    assert [block.R_sim for block in highpass] == pytest.approx([500e3, 500e3, 500e3, 400e3])


def test_corner_takes_the_temperature_coefficient():
    found = passband(case("passband_core.log"), case("passband_highpass.log"), temp=25.0)
    assert found["hp_corner_khz"] == pytest.approx(1e-3 / (TWO_PI * 400e3 * 20e-12), rel=1e-6)


def test_lower_pole_in_both_orders():
    text = swap_names(case("passband_core.log"), "yout_i_", "yout_q_")
    found = passband(text, case("passband_highpass.log"))
    assert found["if_pole_i_mhz"] == pytest.approx(POLE_Q_MHZ, rel=1e-6)
    assert found["if_pole_mhz"] == pytest.approx(POLE_Q_MHZ, rel=1e-6)


@pytest.mark.parametrize("pin", decks.PINS)
def test_highest_corner_on_any_pin(pin):
    text = case("passband_highpass.log")
    for name in ("g_hp", "a_hp"):
        text = swap_names(text, f"{name}_qn", f"{name}_{pin}")
    found = passband(case("passband_core.log"), text)
    assert found["hp_corner_khz"] == pytest.approx(CORNER_KHZ, rel=1e-6)


# =============================================================================
# Missing, garbled or false values
# =============================================================================

@pytest.mark.parametrize("edit", [
    lambda text: text[:text.index("yout_q_re")],
    lambda text: text.replace("yout_q_re = 5.0000000000e-04", "yout_q_re = 5.0000000000e-O4"),
    lambda text: text.replace("yout_i_im = 1.2566370614e-04", "yout_i_im = nan"),
    lambda text: text + "yout_i_re = 1.0000000000e-03\n",
])
def test_broken_core_values_fail(edit):
    with pytest.raises(BenchError):
        read_values(edit(case("passband_core.log")), blocks.OUTPUT_NAMES)


@pytest.mark.parametrize("edit", [
    lambda text: text[:text.index("c_in_qn")],
    lambda text: text.replace("g_hp_ip = 2.0000000000e-06", "g_hp_ip = 2.0e-06V"),
    lambda text: text.replace("kit_tc1 = -2.0000000000e-03", "kit_tc1 = ?"),
])
def test_broken_highpass_values_fail(edit):
    with pytest.raises(BenchError):
        read_values(edit(case("passband_highpass.log")), blocks.HIGHPASS_NAMES)


def test_false_operating_point_of_the_highpass_fails():
    text = case("passband_highpass.log").replace("op_if_qp = 9.0000000000e-01", "op_if_qp = 1.5000000000e+02")
    with pytest.raises(BenchError, match="if_qp"):
        passband(case("passband_core.log"), text)


def test_output_without_conductance_fails():
    text = case("passband_core.log").replace("yout_q_re = 5.0000000000e-04", "yout_q_re = -5.0000000000e-04")
    with pytest.raises(BenchError, match="q mixer"):
        passband(text, case("passband_highpass.log"))


def test_negative_output_capacitance_fails():
    text = case("passband_core.log").replace("yout_i_im = 1.2566370614e-04", "yout_i_im = -1.2566370614e-04")
    with pytest.raises(frontend.ModelError, match="C_out"):
        passband(text, case("passband_highpass.log"))


def test_aborted_log_fails():
    text = case("passband_core.log") + "Error: no such vector yout_i\nngspice simulation(s) aborted\n"
    with pytest.raises(BenchError):
        check_log(text)
    check_log(case("passband_core.log"))
    check_log(case("passband_highpass.log"))


# =============================================================================
# Decks
# =============================================================================

def test_decks_share_their_runs_with_the_model():
    op = read_values(case("passband_op.log"), blocks.OPERATING_POINT_NAMES)
    elements = decks.top_level()
    outputs = decks.core_output_deck("header.spice", "cells.spice", op)
    admittance = decks.OUTPUT_ADMITTANCE.substitute(decks.hertz())
    assert admittance in outputs and admittance in decks.core_deck("header.spice", "cells.spice", op)
    assert "reset" not in outputs and ".param ac_rf  = 0\n" in outputs
    bias = decks.operating_point_deck("header.spice", "cells.spice", elements)
    assert decks.LNA_OPERATING_POINT in bias and decks.LNA_OPERATING_POINT in decks.lna_deck(
        "header.spice", "cells.spice", elements)
    assert "ac lin" not in bias


# =============================================================================
# Command, with a stand-in for ngspice that prints the cases
# =============================================================================

def run_bench(tmp_path, core_case="passband_core.log", highpass_case="passband_highpass.log"):
    tools = tmp_path / "tools"
    tools.mkdir()
    simulator = tools / "ngspice"
    simulator.write_text('#!/bin/sh\ncase "$(head -n 1 "$2")" in\n'
                         '*"bias operating point"*) cat "$PASSBAND_OP_CASE" ;;\n'
                         '*"core outputs"*) cat "$PASSBAND_CORE_CASE" ;;\n'
                         '*) cat "$PASSBAND_HIGHPASS_CASE" ;;\nesac\n')
    simulator.chmod(simulator.stat().st_mode | stat.S_IXUSR)
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{CASES}/kit_resistors.spice"\n.temp {TEMP:g}\n')
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=f"{TEMP:g}",
                       PASSBAND_OP_CASE=os.path.join(CASES, "passband_op.log"),
                       PASSBAND_CORE_CASE=os.path.join(CASES, core_case),
                       PASSBAND_HIGHPASS_CASE=os.path.join(CASES, highpass_case))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "passband_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    return result, folder


def test_command_prints_the_known_figures(tmp_path):
    result, folder = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout, ("if_pole_mhz", "hp_corner_khz"))
    assert values["if_pole_mhz"] == pytest.approx(POLE_Q_MHZ, abs=1e-4)
    assert values["hp_corner_khz"] == pytest.approx(CORNER_KHZ, abs=1e-4)
    assert str(tmp_path / "cells.spice") in (folder / "passband_core.sp").read_text()
    assert (folder / "passband_op.sp").exists() and (folder / "passband_highpass.sp").exists()


@pytest.mark.parametrize("cases", [
    {"core_case": "no_such_case.log"},
    {"highpass_case": "no_such_case.log"},
    {"core_case": "passband_highpass.log"},
    {"highpass_case": "iq_core_aborted.log"},
])
def test_command_fails_without_a_figure(tmp_path, cases):
    result, _ = run_bench(tmp_path, **cases)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("temp", [None, "hot"])
def test_command_without_a_temperature_fails(tmp_path, temp):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path))
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "passband_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 2
    assert "SIGNOFF_TEMP" in result.stderr
    assert result.stdout == ""
