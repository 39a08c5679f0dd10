# =============================================================================
# test_plots.py      tests of the datasheet plot inputs
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_sweep_table_takes_three_modes():
    rows = plots.sweep_table(CASES, "sweep_three_modes.csv")
    assert {row["mode"] for row in rows} == {"hg", "mg", "lg"}
    mid = [row for row in rows if row["mode"] == "mg"]
    assert [row["rf_dbm"] for row in mid] == [-50.0, -35.0]
    assert plots.worse(mid) == pytest.approx([19.0, 18.5])


def test_sweep_table_without_mid_gain_fails():
    with pytest.raises(SystemExit):
        plots.sweep_table(CASES, "sweep_two_modes.csv")


def test_model_table_takes_high_and_low_gain_only():
    rows = plots.sweep_table(CASES, "sweep_two_modes.csv", ("hg", "lg"))
    assert {row["mode"] for row in rows} == {"hg", "lg"}
    with pytest.raises(SystemExit):
        plots.sweep_table(CASES, "sweep_three_modes.csv", ("hg", "lg"))


def test_sweep_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.sweep_table(str(tmp_path), "tt.csv")
    (tmp_path / "tt.csv").write_text("mode,rf_dbm,gain_i_db,gain_q_db\nmg,-30,nineteen,19\n")
    with pytest.raises(SystemExit):
        plots.sweep_table(str(tmp_path), "tt.csv")


def test_removed_curve_leaves_out_mid_gain():
    curve = plots.removed_curve(plots.sweep_table(CASES, "sweep_three_modes.csv"))
    assert [(row["mode"], row["rf_dbm"]) for row in curve] == [
        ("hg", -60.0), ("hg", -50.0), ("hg", -40.0), ("lg", -20.0)]
