# =============================================================================
# test_frontend.py   tests of the front-end model and its bench
# =============================================================================

import copy
import dataclasses
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import decks  # noqa: E402
import frontend  # noqa: E402
import frontend_bench  # noqa: E402
from iq_bench import BenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TWO_PI = 2 * math.pi


# =============================================================================
# A front end with round numbers
# =============================================================================

def sweep(v0, span):
    return np.linspace(v0 - span, v0 + span, int(round(2 * span / 0.005)) + 1)


def tanh_curve(current, scale, v0=0.0, span=0.4):
    v = sweep(v0, span)
    return frontend.Curve(v=v, i=current * np.tanh((v - v0) / scale), v0=v0)


def linear_curve(slope, v0=0.0, span=0.4):
    v = sweep(v0, span)
    return frontend.Curve(v=v, i=slope * (v - v0), v0=v0)


def mixer(**changes):
    values = dict(gm_rf=2e-3, R_L=1e3, C_out=0.5e-12, G_tran=1.0, T_a=2.0, T_b=2.0, V_a=1e-3, V_b=-1e-3)
    values.update(changes)
    return frontend.Mixer(**values)


def highpass(**changes):
    values = dict(R_sim=1e6, C_hp=9e-12, C_node=10e-12, C_in=0.5e-12, tc1=0.0, tc2=0.0, tnom=25.0)
    values.update(changes)
    return frontend.Highpass(**values)


def make_frontend(**changes):
    values = dict(
        temp=25.0, f_rf=2.4e9, f_if=20e6, f_noise=1e6,
        lna=frontend.Lna(Gm=0.01 + 0j, Z_in=60 + 0j, A_gs=2 + 0j, Y_tank=1e-3 + 0j, R_s=50.0),
        node={"hg": frontend.RfNode(Y_core=1e-3 + 0j, k=0.5 + 0j), "lg": frontend.RfNode(Y_core=9e-3 + 0j, k=0.1 + 0j)},
        mixer={"i": mixer(), "q": mixer()},
        highpass=[highpass(), highpass(), highpass(), highpass()],
        lna_curve=tanh_curve(0.01, 0.5, v0=0.7, span=1.5), pair_curve={"i": tanh_curve(1e-4, 0.07), "q": tanh_curve(1e-4, 0.07)},
        rf_inoise=1e-9, if_onoise={"i": 1e-8, "q": 1e-8})
    values.update(changes)
    return frontend.Frontend(**values)


# =============================================================================
# LNA and RF node
# =============================================================================

def matched():
    return dataclasses.replace(make_frontend().lna, Z_in=50 + 0j)


def test_match_and_port_voltage():
    lna = matched()
    assert abs(frontend.s11(lna)) == pytest.approx(0, abs=1e-12)
    assert frontend.s11(dataclasses.replace(lna, Z_in=100 + 0j)) == pytest.approx(1 / 3)
    assert frontend.s11(dataclasses.replace(lna, Z_in=25 + 0j)) == pytest.approx(-1 / 3)
    assert frontend.port_over_source(lna) == pytest.approx(0.5)


def test_available_power():
    lna = matched()
    # -60 dBm into a matched port: 0.632 mV EMF peak, half of it at the port
    assert frontend.port_amplitude(-60, lna) == pytest.approx(math.sqrt(8 * 50 * 1e-9) / 2)
    assert frontend.available_dbm(frontend.port_amplitude(-23.5, lna), lna) == pytest.approx(-23.5)
    mismatched = make_frontend().lna
    assert frontend.port_amplitude(-60, mismatched) == pytest.approx(math.sqrt(8 * 50 * 1e-9) * 60 / 110)


def test_rf_gain_and_node():
    model = make_frontend()
    # 10 mS into 2 mS, halved by C_c
    assert frontend.rf_gain(model.lna, model.node["hg"]) == pytest.approx(2.5)
    # 10 mS into 10 mS, a tenth by C_c
    assert frontend.rf_gain(model.lna, model.node["lg"]) == pytest.approx(0.1)
    assert frontend.rf_node_impedance(model.node["hg"]) == pytest.approx(500)
    assert frontend.coupling_impedance(model.node["hg"]) == pytest.approx(500)


# =============================================================================
# Mixer, IF pole and high-pass
# =============================================================================

def test_if_pole():
    model = make_frontend()
    # 1 kohm with 0.5 pF of core and 0.5 pF of high-pass input
    assert frontend.if_pole(model.mixer["i"], model.highpass[0]) == pytest.approx(1 / (TWO_PI * 1e-9))
    response = frontend.if_response(1 / (TWO_PI * 1e-9), model.mixer["i"], model.highpass[0])
    assert abs(response) == pytest.approx(1 / math.sqrt(2))
    assert math.degrees(np.angle(response)) == pytest.approx(-45)


def test_switching_efficiency_and_mixer_gain():
    model = make_frontend()
    ideal = 2 / math.pi * 2e-3 * 1e3 * abs(frontend.if_response(20e6, model.mixer["i"], model.highpass[0]))
    running = dataclasses.replace(model.mixer["i"], G_tran=0.8 * ideal)
    eta = frontend.switching_efficiency(running, model.highpass[0], 20e6)
    assert eta == pytest.approx(0.8)
    assert frontend.mixer_gain(20e6, running, model.highpass[0], eta) == pytest.approx(0.8 * ideal)


def test_hp_resistance_temperature_coefficient():
    warm = highpass(tc1=-2e-3, tc2=1e-6)
    assert frontend.hp_resistance(warm, 105) == pytest.approx(1e6 * (1 - 0.16 + 0.0064))
    assert frontend.hp_resistance(warm, -15) == pytest.approx(1e6 * (1 + 0.08 + 0.0016))
    assert frontend.hp_resistance(warm, 25) == pytest.approx(1e6)


def test_hp_corner_and_response():
    plain = highpass()
    assert frontend.hp_corner(plain, 25) == pytest.approx(1 / (TWO_PI * 1e6 * 10e-12))
    # the corner rises when the resistor falls with temperature
    assert frontend.hp_corner(highpass(tc1=-2e-3), 105) == pytest.approx(1 / (TWO_PI * 0.84e6 * 10e-12))
    assert abs(frontend.hp_response(1e9, plain, 25)) == pytest.approx(0.9, rel=1e-6)
    corner = frontend.hp_corner(plain, 25)
    assert abs(frontend.hp_response(corner, plain, 25)) == pytest.approx(0.9 / math.sqrt(2))


def test_conversion_gain_chain():
    model = make_frontend()
    mixer_i, node = model.mixer["i"], model.highpass[0]
    eta = frontend.switching_efficiency(mixer_i, node, 20e6)
    expected = 2.5 * frontend.mixer_gain(5e6, mixer_i, node, eta) * abs(frontend.hp_response(5e6, node, 25))
    assert frontend.conversion_gain(5e6, model, "hg", "i") == pytest.approx(expected)
    # at the bench IF the mixer part is the transient's own gain
    assert frontend.conversion_gain(20e6, model, "hg", "i") == pytest.approx(
        2.5 * 1.0 * abs(frontend.hp_response(20e6, node, 25)))


# =============================================================================
# Noise
# =============================================================================

def test_noise_factor_of_a_quiet_mixer():
    # F of the RF part alone is 2, with the source's noise once again at the RF node
    source = frontend.source_density(make_frontend().lna)
    quiet = make_frontend(rf_inoise=math.sqrt(source), if_onoise={"i": 1e-15, "q": 1e-15},
                          highpass=[highpass(R_sim=1e18)] * 4)
    assert frontend.dsb_noise_factor(quiet, "i") == pytest.approx(2.0, rel=1e-6)


def test_noise_factor_counts_both_side_bands():
    model = make_frontend(highpass=[highpass(R_sim=1e18)] * 4)
    lna, mixer_i, node = model.lna, model.mixer["i"], model.highpass[0]
    source = frontend.source_density(lna)
    eta = frontend.switching_efficiency(mixer_i, node, 20e6)
    to_if = frontend.mixer_gain(1e6, mixer_i, node, eta) * abs(frontend.hp_response(1e6, node, 25))
    # a mixer noise equal to one side band of the source's noise adds exactly 0.5
    onoise = math.sqrt(source) * 2.5 * abs(frontend.port_over_source(lna)) * to_if
    noisy = dataclasses.replace(model, rf_inoise=1e-30, if_onoise={"i": onoise, "q": onoise})
    assert frontend.dsb_noise_factor(noisy, "i") == pytest.approx(1.5, rel=1e-6)


def test_hp_noise_is_thermal_noise_of_both_resistors():
    # far below the corner the node is R_hp alone
    node = highpass(R_sim=1e3, C_node=1e-15, C_hp=1e-15)
    expected = 2 * 4 * frontend.BOLTZMANN * (25 + frontend.CELSIUS_K) * 1e3
    assert frontend.hp_noise_density(node, 25, 1e3) == pytest.approx(expected, rel=1e-6)


# =============================================================================
# Compression and IIP3
# =============================================================================

def test_taylor_of_tanh():
    slope, cubic = frontend.taylor(tanh_curve(1e-4, 0.07))
    assert slope == pytest.approx(1e-4 / 0.07, rel=5e-3)
    assert cubic == pytest.approx(-1e-4 / (3 * 0.07 ** 3), rel=0.05)


def test_taylor_about_an_offset_operating_point():
    curve = frontend.Curve(v=np.linspace(0.3, 1.1, 161), i=None, v0=0.7)
    offset = curve.v - 0.7
    curve = dataclasses.replace(curve, i=1e-3 + 0.02 * offset + 0.5 * offset ** 2 + 3.0 * offset ** 3)
    slope, cubic = frontend.taylor(curve)
    assert slope == pytest.approx(0.02)
    assert cubic == pytest.approx(3.0)


def test_fundamental():
    assert frontend.fundamental(linear_curve(0.01), 0.1) == pytest.approx(1e-3)
    cube = frontend.Curve(v=np.linspace(-1, 1, 2001), i=np.linspace(-1, 1, 2001) ** 3, v0=0.0)
    assert frontend.fundamental(cube, 0.5) == pytest.approx(0.75 * 0.125, rel=1e-3)
    with pytest.raises(frontend.ModelError):
        frontend.fundamental(linear_curve(0.01, span=0.1), 0.2)


def test_iip3_of_a_cubic_lna():
    # M1 with a1 = 20 mS and a3 = -2 A/V^3, a linear pair: v_gs at IIP3 is sqrt(4/3 * 0.01) V
    v = np.linspace(0.3, 1.1, 161)
    lna_curve = frontend.Curve(v=v, i=0.02 * (v - 0.7) - 2.0 * (v - 0.7) ** 3, v0=0.7)
    model = make_frontend(lna_curve=lna_curve, pair_curve={"i": linear_curve(1e-3), "q": linear_curve(1e-3)})
    v_port = math.sqrt(4 / 3 * 0.01) / 2
    assert frontend.iip3_dbm(model, "hg", "i") == pytest.approx(frontend.available_dbm(v_port, model.lna), abs=0.01)
    # more gain before the pair does not move the LNA's own IIP3
    assert frontend.iip3_dbm(model, "lg", "i") == pytest.approx(frontend.iip3_dbm(model, "hg", "i"), abs=0.01)


def test_iip3_of_a_tanh_pair_falls_with_gain():
    model = make_frontend(lna_curve=linear_curve(0.02, v0=0.7))
    # tanh(x) = x - x^3/3: v_rf at IIP3 is 2 * 0.07 V, v_rf = 2.5 v_port in high gain
    v_port = 2 * 0.07 / 2.5
    assert frontend.iip3_dbm(model, "hg", "i") == pytest.approx(frontend.available_dbm(v_port, model.lna), abs=0.2)
    assert frontend.iip3_dbm(model, "lg", "i") - frontend.iip3_dbm(model, "hg", "i") == pytest.approx(
        20 * math.log10(2.5 / 0.1), abs=0.05)


def test_compression_point_of_a_cubic_pair():
    # i = v - v^3/3 about 0: 1 dB down where 0.25 A^2 = 1 - 10^(-1/20)
    v = np.linspace(-0.6, 0.6, 1201)
    cubic = frontend.Curve(v=v, i=1e-3 * (v / 0.07 - (v / 0.07) ** 3 / 3), v0=0.0)
    model = make_frontend(lna_curve=linear_curve(0.02, v0=0.7), pair_curve={"i": cubic, "q": cubic})
    amplitude = 0.07 * math.sqrt((1 - 10 ** (-1 / 20)) / 0.25)
    expected = frontend.available_dbm(amplitude / 2.5, model.lna)
    assert frontend.compression_point_dbm(model, "hg", "i") == pytest.approx(expected, abs=0.15)


# =============================================================================
# Figures and worst picks
# =============================================================================

def both_orders(first, second):
    return [(first, second), (second, first)]


@pytest.mark.parametrize("errors", both_orders(0.3, -0.5))
def test_gain_error_is_the_larger_magnitude(errors):
    model = make_frontend()
    gain = frontend.db(frontend.conversion_gain(20e6, model, "hg", "i"))
    found = frontend.figures(model, {"i": gain - errors[0], "q": gain - errors[1]})
    assert found["gain_error_db"] == pytest.approx(-0.5)


@pytest.mark.parametrize("loads", both_orders(1e3, 2e3))
def test_if_pole_is_the_lower(loads):
    model = make_frontend(mixer={"i": mixer(R_L=loads[0]), "q": mixer(R_L=loads[1])})
    found = frontend.figures(model, {"i": 0.0, "q": 0.0})
    assert found["if_pole_mhz"] == pytest.approx(1e-6 / (TWO_PI * 2e3 * 1e-12))


@pytest.mark.parametrize("position", range(4))
def test_hp_corner_is_the_highest(position):
    outputs = [highpass() for _ in range(4)]
    outputs[position] = highpass(R_sim=0.5e6)
    found = frontend.figures(make_frontend(highpass=outputs), {"i": 0.0, "q": 0.0})
    assert found["hp_corner_khz"] == pytest.approx(1e-3 / (TWO_PI * 0.5e6 * 10e-12))


@pytest.mark.parametrize("noise", both_orders(1e-8, 3e-8))
def test_noise_figure_is_the_higher(noise):
    model = make_frontend(if_onoise={"i": noise[0], "q": noise[1]})
    found = frontend.figures(model, {"i": 0.0, "q": 0.0})
    assert found["nf_dsb_db"] == pytest.approx(max(found["nf_dsb_i_db"], found["nf_dsb_q_db"]))
    assert found["nf_dsb_db"] == pytest.approx(
        10 * math.log10(frontend.dsb_noise_factor(dataclasses.replace(model, if_onoise={"i": 3e-8, "q": 3e-8}), "i")))


@pytest.mark.parametrize("scales", both_orders(0.07, 0.035))
def test_iip3_is_the_lower(scales):
    model = make_frontend(pair_curve={"i": tanh_curve(1e-4, scales[0]), "q": tanh_curve(1e-4, scales[1])})
    found = frontend.figures(model, {"i": 0.0, "q": 0.0})
    single = make_frontend(pair_curve={"i": tanh_curve(1e-4, 0.035), "q": tanh_curve(1e-4, 0.035)})
    assert found["iip3_lg_dbm"] == pytest.approx(frontend.iip3_dbm(single, "lg", "i"))


# =============================================================================
# Parameters as data
# =============================================================================

def test_data_round_trip():
    model = make_frontend()
    data = json.loads(json.dumps(frontend.to_data(model)))
    again = frontend.from_data(data)
    assert frontend.figures(again, {"i": 0.0, "q": 0.0}) == pytest.approx(frontend.figures(model, {"i": 0.0, "q": 0.0}))


@pytest.mark.parametrize("damage", [
    lambda data: data["lna"].pop("Gm"),
    lambda data: data["mixer"].pop("q"),
    lambda data: data["highpass"].pop(),
    lambda data: data["node"]["lg"].update(k="half"),
    lambda data: data["mixer"]["i"].update(R_L=float("nan")),
    lambda data: data["mixer"]["i"].update(gm_rf=-2e-3),
    lambda data: data["pair_curve"]["i"].update(i=[1.0, 2.0]),
    lambda data: data["highpass"][0].update(C_node=1e-12),
])
def test_damaged_data_fails(damage):
    data = json.loads(json.dumps(frontend.to_data(make_frontend())))
    damage(data)
    with pytest.raises(frontend.ModelError):
        frontend.from_data(data)


# =============================================================================
# Bench readers
# =============================================================================

def test_noise_raw_known_answer():
    total, flicker = frontend_bench.read_noise_raw(os.path.join(CASES, "noise_held_ascii.txt"))
    assert total == pytest.approx(5.2e-8)
    assert flicker == pytest.approx(5e-8)


def test_white_noise_average(tmp_path):
    text = open(os.path.join(CASES, "noise_held_ascii.txt")).read()
    for path in ("i", "q"):
        (tmp_path / f"noise_{path}_0.raw").write_text(text)
        (tmp_path / f"noise_{path}_1.raw").write_text(text.replace("5.200000000000000e-08", "5.000000000000000e-08")
                                                      .replace("4.000000000000000e-08", "3.000000000000000e-08"))
    # white powers 2.04e-16 and 7e-16, averaged
    found = frontend_bench.white_noise(str(tmp_path), [0.2, 0.1])
    assert found["i"] == pytest.approx(math.sqrt(4.52e-16))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("onoise_spectrum", "onoise_total"),
    lambda text: text.replace("No. Variables: 6", "No. Variables: 7"),
    lambda text: text.split("Values:")[0],
    lambda text: text.replace("5.200000000000000e-08", "nan"),
    lambda text: text.replace("5.200000000000000e-08", "4.000000000000000e-08"),
    lambda text: "",
])
def test_damaged_noise_raw_fails(tmp_path, damage):
    path = tmp_path / "noise.raw"
    path.write_text(damage(open(os.path.join(CASES, "noise_held_ascii.txt")).read()))
    with pytest.raises(BenchError):
        frontend_bench.read_noise_raw(str(path))


def test_missing_noise_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        frontend_bench.white_noise(str(tmp_path), [0.2])


def test_held_offsets():
    offsets = frontend_bench.held_offsets(0.4)
    assert len(offsets) == frontend_bench.NOISE_PHASES
    assert offsets[0] == pytest.approx(0.2 * math.cos(math.pi / (4 * frontend_bench.NOISE_PHASES)))
    assert offsets[-1] < offsets[0]
    with pytest.raises(BenchError):
        frontend_bench.held_offsets(0.0)


def write_mixer_wave(path, rf, gains, swings, hertz):
    time = np.arange(0, 250.005e-9, 10e-12)
    columns = [rf * np.cos(TWO_PI * hertz["f_rf"] * time)]
    for name in ("i", "q"):
        signal = gains[name] * rf * np.cos(TWO_PI * hertz["f_if"] * time)
        columns += [0.9 + 0.5 * signal, 0.9 - 0.5 * signal]
    for name in ("i", "q"):
        swing = swings[name] * np.cos(TWO_PI * hertz["f_lo"] * time)
        columns += [1.2 + 0.5 * swing, 1.2 - 0.5 * swing]
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def test_mixer_transient_known_answer(tmp_path):
    hertz = {"f_rf": 2.441e9, "f_lo": 2.421e9, "f_if": 20e6}
    path = tmp_path / "mixer_tran.txt"
    write_mixer_wave(path, 0.01, {"i": 1.5, "q": 3.0}, {"i": 0.4, "q": 0.2}, hertz)
    gains, swings = frontend_bench.mixer_transient(str(path), hertz)
    assert gains == pytest.approx({"i": 1.5, "q": 3.0}, rel=1e-3)
    assert swings == pytest.approx({"i": 0.4, "q": 0.2}, rel=1e-3)


def test_read_curve_fails_on_garbled_input(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("0 1 0 2\n0.1 1 0.1 nan\n" * 10)
    with pytest.raises(BenchError):
        frontend_bench.read_curve(str(path), 2)
    path.write_text("0 1 0\n" * 20)
    with pytest.raises(BenchError):
        frontend_bench.read_curve(str(path), 2)
    with pytest.raises(BenchError):
        frontend_bench.read_curve(str(tmp_path / "none.txt"), 2)


# =============================================================================
# Decks
# =============================================================================

def test_kit_temperature_coefficient(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{tmp_path}/none.spice"\n.include "{CASES}/kit_resistors.spice"\n.temp 27\n')
    found = decks.kit_temperature_coefficient(str(header))
    assert found == {"tc1": "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs", "tc2": "2.7e-6", "tnom": "25"}


def test_kit_without_the_resistor_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{tmp_path}/none.spice"\n.lib nokit.lib tt\n')
    with pytest.raises(decks.DeckError):
        decks.kit_temperature_coefficient(str(header))


def test_top_level_elements():
    elements = decks.top_level()
    assert decks.element(elements, "xlna", {"lna_out": "lna_pin"}).split()[1:9] == [
        "rfin", "lna_in", "gate", "source", "lna_pin", "iref_lna", "vdd", "0"]
    assert "cw_lna_out" in [line.split()[0].lower() for line in decks.wire_loads(elements, {"lna_out"})]
    with pytest.raises(decks.DeckError):
        decks.element(elements, "xnone")
    with pytest.raises(decks.DeckError):
        decks.top_level("* no subcircuit here\n")


def test_stimulus_frequencies():
    hertz = decks.frequencies()
    assert hertz["f_if"] == pytest.approx(hertz["f_rf"] - hertz["f_lo"])
    with pytest.raises(decks.DeckError):
        decks.stimulus_value("f_rf", ".param f_lo = 1e9\n")
    with pytest.raises(decks.DeckError):
        decks.stimulus(["Vnone"])


# =============================================================================
# Model against transistor sweeps
# =============================================================================

import model_check  # noqa: E402


@pytest.mark.parametrize("pairs", both_orders((10.0, 10.4), (8.0, 7.1)))
def test_largest_difference_in_both_orders(pairs):
    difference, index = model_check.largest_difference(list(pairs))
    assert difference == pytest.approx(0.9)
    assert pairs[index] == (8.0, 7.1)


def test_compression_check_known_answer(tmp_path):
    model = make_frontend(lna_curve=linear_curve(0.02, v0=0.7))
    os.makedirs(tmp_path / "model" / "tt")
    small = frontend.db(frontend.conversion_gain(20e6, model, "hg", "i"))
    rows = [{"mode": "hg", "rf_dbm": -60.0, "gain_i_db": small - 0.25, "gain_q_db": small + 0.5}]
    found = model_check.compare(model_check.compression_rows(model, rows), rows, lambda row: "here")
    assert found == (pytest.approx(-0.5, abs=0.01), "here, Q")


def test_check_fails_on_missing_or_garbled_input(tmp_path):
    model = tmp_path / "model" / "tt"
    os.makedirs(model)
    (model / "model.json").write_text(json.dumps({"parameters": frontend.to_data(make_frontend())}))
    with pytest.raises(model_check.CheckError):
        model_check.load_model(str(tmp_path / "model" / "ss_hot" / "model.json"))
    (tmp_path / "tt.csv").write_text("mode,rf_dbm,gain_i_db,gain_q_db\nhg,-60,twenty,20\n")
    with pytest.raises(model_check.CheckError):
        model_check.read_rows(str(tmp_path / "tt.csv"), ("mode", "rf_dbm", "gain_i_db", "gain_q_db"))
    (tmp_path / "tt.csv").write_text("mode,rf_dbm,gain_db\nhg,-60,20\n")
    with pytest.raises(model_check.CheckError):
        model_check.read_rows(str(tmp_path / "tt.csv"), ("mode", "rf_dbm", "gain_i_db", "gain_q_db"))
    (model / "model.json").write_text("{}")
    with pytest.raises(model_check.CheckError):
        model_check.load_model(str(model / "model.json"))


def test_check_reports_mid_gain_without_a_model_curve(tmp_path):
    data = json.dumps({"parameters": frontend.to_data(make_frontend(lna_curve=linear_curve(0.02, v0=0.7)))})
    sweep = "mode,rf_dbm,gain_i_db,gain_q_db\n" + "".join(
        f"{mode},{power},20,20\n" for mode in ("hg", "mg", "lg") for power in (-50, -30))
    for corner in model_check.CORNERS:
        os.makedirs(tmp_path / "model" / corner)
        (tmp_path / "model" / corner / "model.json").write_text(data)
        os.makedirs(tmp_path / "sweep", exist_ok=True)
        (tmp_path / "sweep" / f"{corner}.csv").write_text(sweep)
    os.makedirs(tmp_path / "if")
    (tmp_path / "if" / "tt.csv").write_text("f_if_hz,gain_i_db,gain_q_db\n20000000,20,20\n")
    results = model_check.check(str(tmp_path / "model"), str(tmp_path / "sweep"), str(tmp_path / "if"),
                                str(tmp_path / "out"))
    assert [(corner, curve) for corner, curve, difference, _ in results if difference is None] == \
        [(corner, "compression mg") for corner in model_check.CORNERS]
    assert len(results) == 13
    curves = (tmp_path / "out" / "tt" / "compression.csv").read_text().splitlines()
    assert [line.split(",")[0] for line in curves[1:]] == ["hg", "hg", "lg", "lg"]
