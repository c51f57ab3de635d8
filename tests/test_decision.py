import json
import math
from pathlib import Path

import pytest
import yaml

from rajcellsizer import decision
from rajcellsizer.decision import DecisionError


def record(fitted=2.0, home=1.5, kt_c=1.2):
    return {"corner": "tt", "summary": {"noise_largest_mv": fitted},
            "corners": {"tt": {"predicted_sigma_mv": home, "kt_c_mv": 1.1, "threshold_v": 0.94},
                        "ss_hot": {"predicted_sigma_mv": 1.7, "kt_c_mv": kt_c, "threshold_v": 0.9}}}


SWINGS = {"corners": {"tt": {"one_mv": 252.0, "zero_mv": 210.5}, "ss_hot": {"one_mv": 150.0, "zero_mv": 194.4}}}


def test_error_probability_at_two_sigma_by_hand():
    probability, margin = decision.error_probability(34.0, 2.0)
    assert margin == pytest.approx(2.0)
    assert probability == pytest.approx(0.0227501, abs=1e-7)


def test_error_probability_of_a_swing_at_the_allowance_is_one_half():
    assert decision.error_probability(30.0, 1.0)[0] == pytest.approx(0.5)


def test_error_probability_against_the_stretch_limit():
    # 1e-9 lies 6.0 sigma out: a swing of 30 + 6.0 sigma just meets it, 5.9 sigma does not
    assert decision.error_probability(30.0 + 6.0 * 2.0, 2.0)[0] < 1e-9
    assert decision.error_probability(30.0 + 5.9 * 2.0, 2.0)[0] > 1e-9


@pytest.mark.parametrize("sigma", [0.0, -1.0, math.nan, math.inf])
def test_a_sigma_that_is_not_positive_fails(sigma):
    with pytest.raises(DecisionError):
        decision.error_probability(100.0, sigma)


def test_the_corner_sigma_by_hand():
    # 2.0 / 1.5 of hypot(1.2, 0.9) = 1.5
    assert decision.corner_sigma(record(2.0, 1.5, 1.2), "ss_hot", 0.9) == pytest.approx(2.0)
    # kT/C and the comparator in either order
    assert decision.corner_sigma(record(2.0, 1.5, 0.9), "ss_hot", 1.2) == pytest.approx(2.0)
    assert decision.corner_sigma(record(3.0, 1.5, 1.2), "ss_hot", 0.9) == pytest.approx(3.0)


def test_a_corner_the_report_lacks_fails():
    with pytest.raises(DecisionError, match="fs_hot"):
        decision.corner_sigma(record(), "fs_hot", 0.9)


@pytest.mark.parametrize("comparator", [0.0, -0.5, math.nan])
def test_a_comparator_sigma_that_is_not_positive_fails(comparator):
    with pytest.raises(DecisionError):
        decision.corner_sigma(record(), "ss_hot", comparator)


@pytest.mark.parametrize("value", ["wide", None, -1.0, 0.0])
def test_a_sigma_in_the_report_that_is_not_a_positive_number_fails(value):
    garbled = record()
    garbled["summary"]["noise_largest_mv"] = value
    with pytest.raises(DecisionError):
        decision.corner_sigma(garbled, "tt", 0.9)


def test_the_worst_swing_is_the_lesser_in_either_order():
    assert decision.worst_swing(SWINGS, "tt") == 210.5
    assert decision.worst_swing(SWINGS, "ss_hot") == 150.0


@pytest.mark.parametrize("entry", [{"one_mv": 100.0}, {"one_mv": "low", "zero_mv": 90.0}, None,
                                   {"one_mv": math.nan, "zero_mv": 90.0}])
def test_a_swing_that_cannot_be_read_fails(entry):
    with pytest.raises(DecisionError):
        decision.worst_swing({"corners": {"tt": entry}}, "tt")


def test_the_figures_of_a_corner():
    found = decision.figures(record(2.0, 1.5, 1.2), SWINGS, "ss_hot", 0.9)
    assert found["worst_swing_mv"] == 150.0
    assert found["margin_sigma"] == pytest.approx((150.0 - 30.0) / 2.0)


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "ss_hot"), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    swings = tmp_path / "swings.yaml"
    swings.write_text("corners:\n  ss_hot:\n    one_mv: 42.0\n    zero_mv: 60.0\n")
    return tmp_path


def test_the_command_fails_without_a_report(signoff_run, capsys):
    assert decision.main(["measure", "--offset", str(signoff_run / "none.json"),
                          "--swings", str(signoff_run / "swings.yaml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_the_command_fails_on_a_garbled_report(signoff_run, capsys):
    report = signoff_run / "offset.json"
    report.write_text("{not json")
    assert decision.main(["measure", "--offset", str(report), "--swings", str(signoff_run / "swings.yaml")]) == 1
    assert "not JSON" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_NETLIST"])
def test_the_command_needs_signoff(signoff_run, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert decision.main(["measure", "--offset", str(signoff_run / "a.json"),
                          "--swings", str(signoff_run / "swings.yaml")]) == 1
    assert name in capsys.readouterr().err


def test_the_command_prints_the_figures(signoff_run, monkeypatch, capsys):
    report = signoff_run / "offset.json"
    report.write_text(json.dumps(record(2.0, 1.5, 1.2)))
    monkeypatch.setattr(decision, "extracted_comparator", lambda *arguments: 0.9)
    assert decision.main(["measure", "--offset", str(report), "--swings", str(signoff_run / "swings.yaml")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["worst_swing_mv"]) == 42.0
    assert float(printed["noise_sigma_mv"]) == pytest.approx(2.0)
    # (42 - 30) / 2.0 = 6 sigma
    assert float(printed["error_probability"]) == pytest.approx(9.8659e-10, rel=1e-3)


def write_log(folder, corner, text):
    log = folder / corner / "spec" / "retention" / corner / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_the_swing_file_from_retention_logs(tmp_path):
    write_log(tmp_path, "tt", "* note\nretention_us = 2000\nfirst_swing_one_mv = 252.04\nfirst_swing_zero_mv = 210.54\n")
    assert decision.read_swings(tmp_path, ["tt"]) == {"tt": {"one_mv": 252.0, "zero_mv": 210.5}}


def test_a_retention_log_without_a_first_read_fails(tmp_path):
    write_log(tmp_path, "tt", "retention_us = 2000\nfirst_swing_one_mv = 252.04\n")
    with pytest.raises(DecisionError, match="first_swing_zero_mv"):
        decision.read_swings(tmp_path, ["tt"])


def test_a_missing_retention_log_fails(tmp_path):
    with pytest.raises(DecisionError, match="cannot be read"):
        decision.read_swings(tmp_path, ["ss_hot"])


def test_the_committed_swing_file_covers_every_corner():
    swings = yaml.safe_load((Path(__file__).resolve().parent.parent / decision.DEFAULT_SWINGS).read_text())
    assert set(swings["corners"]) == {"tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot", "ss_cold", "sf_hot_low",
                                      "fs_hot_low", "ff_hot_low", "ss_hot_low_rc", "ff_hot_high_rc", "ff_cold",
                                      "fs_cold"}
