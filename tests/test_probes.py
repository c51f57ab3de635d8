import concurrent.futures
import importlib.util
import os
import shutil
from importlib.machinery import SourceFileLoader

import pytest

from conftest import CASES, ROOT

loader = SourceFileLoader("probes_run", str(ROOT / "benches" / "probes" / "run"))
runner = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
loader.exec_module(runner)


def lines(name, values):
    return "".join(f"{name} = {value!r}\n" for value in values)


def case1_results(ioff, level, ioff_nominal=1.5e-12, capacitance=2.5e-15):
    shift = [-index * 1e-3 for index in range(64)]
    return {
        "cell_sf_hot": runner.parse(lines("ioff_fixed", [ioff_nominal]) + lines("delvto_nominal", [0.0])),
        "mw_off_mismatch": runner.parse(lines("ioff_sample", ioff) + lines("delvto_sample", shift)),
        "write_one_mismatch": runner.parse(
            lines("pair_difference_sample", [0.05 * (-1) ** index for index in range(64)])
            + lines("sn_held_sample", level)
            + lines("delvto_write_sample", [-value for value in shift])),
        "cell_tt": runner.parse(lines("sn_held", [1.0])),
        "sn_capacitance": runner.parse(lines("csn_one_unit", [capacitance])),
    }


def with_extremes(base, extremes):
    values = [base] * 64
    for index, value in extremes.items():
        values[index] = value
    return values


def test_missing_figure_fails():
    results = {"cell_tt": runner.parse((CASES / "probe_cell_failed_measure.txt").read_text())}
    assert runner.scalar(results, "cell_tt", "iread_one") == 1.281820e-05
    with pytest.raises(runner.ProbeError, match="cell_tt: no sn_held in"):
        runner.scalar(results, "cell_tt", "sn_held")


def test_missing_deck_figures_fail_the_reduction():
    results = {"cell_ss_cold": runner.parse(lines("sn_held", [0.733]) + lines("iread_one", [4e-7])),
               "cell_ff_hot": runner.parse(lines("sn_held", [1.25]))}
    with pytest.raises(runner.ProbeError, match="cell_ff_hot: no iread_one"):
        runner.case2(results)


def test_garbled_value_fails_naming_deck_and_line():
    results = {"cell_tt": runner.parse((CASES / "probe_cell_garbled.txt").read_text())}
    with pytest.raises(runner.ProbeError,
                       match=r"cell_tt: line 12 of .*ngspice.log is not a number: sn_held += +9.98689e-0l"):
        runner.scalar(results, "cell_tt", "sn_held")


@pytest.mark.parametrize("text", ["sn_held = 9.986897e-01 at= 7e-09", "sn_held = ", "sn_held = nan",
                                  "sn_held = inf"])
def test_value_that_is_not_one_number_fails(text):
    results = {"cell_tt": runner.parse(f"sn_held = 1.0\n{text}\n")}
    with pytest.raises(runner.ProbeError, match="cell_tt: line 2 of .* is not a number"):
        runner.scalar(results, "cell_tt", "sn_held")


def test_garbled_sample_fails():
    text = lines("ioff_sample", [1e-12] * 63) + "ioff_sample = 1.2E-l2\n"
    with pytest.raises(runner.ProbeError, match="mw_off_mismatch: line 64 of .* is not a number"):
        runner.samples({"mw_off_mismatch": runner.parse(text)}, "mw_off_mismatch", "ioff")


@pytest.mark.parametrize("count", [63, 65])
def test_sample_count_just_past_the_limit_fails(count):
    results = {"mw_off_mismatch": runner.parse(lines("ioff_sample", [1e-12] * count))}
    with pytest.raises(runner.ProbeError, match=f"mw_off_mismatch: {count} samples of ioff, expected 64"):
        runner.samples(results, "mw_off_mismatch", "ioff")


def test_sample_count_at_the_limit_passes():
    results = {"mw_off_mismatch": runner.parse(lines("ioff_sample", [1e-12] * 64))}
    assert runner.samples(results, "mw_off_mismatch", "ioff") == [1e-12] * 64


@pytest.mark.parametrize("extremes, worst, shift", [({5: 3e-11, 58: 2e-11}, 30.0, -5.0),
                                                    ({5: 2e-11, 58: 3e-11}, 30.0, -58.0)])
def test_worst_off_current_and_its_threshold_shift(extremes, worst, shift):
    figures = runner.case1(case1_results(with_extremes(1e-12, extremes), [1.0] * 64))
    assert figures["case1_ioff_worst_pa"] == pytest.approx(worst)
    assert figures["case1_ioff_worst_ratio"] == pytest.approx(20.0)
    assert figures["case1_vth_shift_worst_mv"] == pytest.approx(shift)


@pytest.mark.parametrize("extremes, lowest, shift", [({3: 0.90, 60: 0.95}, 900.0, 3.0),
                                                     ({3: 0.95, 60: 0.90}, 900.0, 60.0)])
def test_lowest_written_one_and_its_threshold_shift(extremes, lowest, shift):
    figures = runner.case1(case1_results([1e-12] * 64, with_extremes(1.0, extremes)))
    assert figures["case1_sn_one_lowest_mv"] == pytest.approx(lowest)
    assert figures["case1_sn_one_loss_lowest_mv"] == pytest.approx(1000.0 - lowest)
    assert figures["case1_sn_one_lowest_vth_shift_mv"] == pytest.approx(shift)


def test_droop_hand_figure():
    # 1.5 pA for 10 us is 15 aC, over 2.5 fF that is 6 mV; 30 pA gives 120 mV
    figures = runner.case1(case1_results(with_extremes(1e-12, {7: 3e-11}), [1.0] * 64))
    assert figures["case1_droop_10us_nominal_mv"] == pytest.approx(6.0)
    assert figures["case1_droop_10us_worst_mv"] == pytest.approx(120.0)


def test_failed_ngspice_run_names_the_deck(monkeypatch, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(runner, "probes", CASES)
    monkeypatch.setattr(runner, "build", tmp_path)
    with pytest.raises(runner.ProbeError, match="probe_broken: ngspice exited with status 1"):
        runner.run("probe_broken")


def test_missing_ngspice_names_the_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "probes", CASES)
    monkeypatch.setattr(runner, "build", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.ProbeError, match="probe_broken: ngspice did not start"):
        runner.run("probe_broken")


def test_command_exits_with_the_message(monkeypatch):
    def refuse(deck):
        raise runner.ProbeError(f"{deck}: ngspice exited with status 1")

    monkeypatch.setattr(runner, "run", refuse)
    with pytest.raises(SystemExit, match="cell_tt: ngspice exited with status 1"):
        runner.main()


def test_command_prints_name_and_value(monkeypatch, capsys):
    monkeypatch.setattr(runner, "run", lambda deck: {})
    monkeypatch.setattr(runner, "reduce", lambda results: {"case1_ioff_worst_pa": 31.2894})
    runner.main()
    assert capsys.readouterr().out == "case1_ioff_worst_pa = 31.29\n"


def test_storage_node_capacitance_by_charge_step(monkeypatch, tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the charge step needs ngspice and PDK_ROOT")
    monkeypatch.setattr(runner, "build", tmp_path)
    decks = ["sn_capacitance", "sn_capacitance_step"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(decks, pool.map(runner.run, decks)))
    small_signal = runner.scalar(results, "sn_capacitance", "csn_one_unit")
    step = runner.scalar(results, "sn_capacitance_step", "csn_step_unit")
    assert runner.scalar(results, "sn_capacitance_step", "sn_held_unit") == pytest.approx(
        runner.scalar(results, "sn_capacitance", "sn_held_unit"), abs=1e-3)
    assert step == pytest.approx(small_signal, rel=0.10)
