import json
import math
from pathlib import Path

import pytest

from rajcellsizer import offset, size

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "offset" / "offset.json"
SAMPLES = 40
SEED = 7
# four standard errors of the fitted offset, and the trip search's last
# bisection step
STANDARD_ERRORS = 4.0
RESOLUTION_MV = 2 * offset.SPAN / 2 ** offset.TRIP_BISECTIONS / offset.MILLI
# The samples' fitted sigma against the sigma that the two sources' sizing
# predicts, and the comparator alone against the .noise figure, which takes
# its white input noise over the integration's noise bandwidth and leaves
# out what the latch takes in while it regenerates, so the fitted sigma lies
# above it (1.69 times in the run of the README). A source off by a factor of
# 2 lands outside either window.
SAMPLES_WINDOW = (0.75, 1.6)
COMPARATOR_WINDOW = (1.0, 2.5)


@pytest.fixture(scope="module")
def report():
    """The report of `make offset` (rajcellsizer offset benches/sa_decision.sch --mc 40 --seed 7)."""
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} does not exist: run make offset")
    record = json.loads(REPORT.read_text())
    assert len(record["samples"]) == SAMPLES
    assert [sample["seed"] for sample in record["samples"]] == list(range(SEED, SEED + SAMPLES))
    return record


def agrees(fitted_mv, error_mv, trip_mv):
    return abs(fitted_mv - trip_mv) <= STANDARD_ERRORS * error_mv + RESOLUTION_MV


def within(ratio, window):
    low, high = window
    return low <= ratio <= high


def test_every_fitted_offset_agrees_with_the_trip_search(report):
    far = [(sample["seed"], sample["offset_mv"], sample["trip_mv"]) for sample in report["samples"]
           if not agrees(sample["offset_mv"], sample["offset_error_mv"], sample["trip_mv"])]
    largest = max(abs(sample["offset_mv"] - sample["trip_mv"]) / sample["offset_error_mv"]
                  for sample in report["samples"])
    print(f"largest distance from the trip search: {largest:.2f} standard errors of the fit")
    assert not far


@pytest.mark.parametrize("factor", [-1.0, 2.0])
def test_an_offset_of_the_wrong_sign_or_twice_the_size_fails(report, factor):
    assert not any(agrees(factor * sample["offset_mv"], sample["offset_error_mv"], sample["trip_mv"])
                   for sample in report["samples"])


def test_the_tolerance_is_tight():
    assert STANDARD_ERRORS * 0.4 + RESOLUTION_MV < 2.0


def test_the_comparator_alone_against_noise(report):
    check = report["comparator_check"]
    ratio = check["sigma_mv"] / check["noise_sigma_mv"]
    print(f"comparator alone: fitted {check['sigma_mv']:.3f} mV, .noise {check['noise_sigma_mv']:.3f} mV")
    assert within(ratio, COMPARATOR_WINDOW)
    assert not within(2 * ratio, COMPARATOR_WINDOW) and not within(ratio / 2, COMPARATOR_WINDOW)


def test_the_samples_noise_against_the_sources(report):
    ratio = report["summary"]["noise_mean_mv"] / report["sizing"]["predicted_sigma_mv"]
    print(f"samples: mean fitted sigma {report['summary']['noise_mean_mv']:.3f} mV, predicted "
          f"{report['sizing']['predicted_sigma_mv']:.3f} mV")
    assert within(ratio, SAMPLES_WINDOW)
    assert not within(2 * ratio, SAMPLES_WINDOW) and not within(ratio / 2, SAMPLES_WINDOW)


def test_the_kt_c_source_against_hand(report):
    """sqrt(kT/C) at 25 C with C_SN of the extracted cell, and C_SN against the sizing's hand figure at 0 V."""
    sizing = report["sizing"]
    hand = math.sqrt(offset.BOLTZMANN * (25 + offset.KELVIN) / (sizing["storage_capacitance_ff"] * offset.FEMTO))
    assert report["amplitudes"]["na_sn"] == pytest.approx(hand, rel=1e-6)
    figures = size.sized_figures(ROOT / "specs/gc3t.yaml", ROOT / "specs/gc3t_sizes.yaml",
                                 size.Condition("tt", 25.0, 1.8), tables_root=ROOT / "build/tables").figures
    assert sizing["storage_capacitance_ff"] == pytest.approx(figures.zero_capacitance / offset.FEMTO, rel=0.05)


def test_the_report_keeps_what_the_issue_asks(report):
    summary = report["summary"]
    for name in ("offset_mean_mv", "offset_sigma_mv", "noise_mean_mv", "noise_sigma_mv", "error_probability"):
        assert math.isfinite(summary[name])
    assert (REPORT.parent / "offset.png").is_file() and (REPORT.parent / "offset.md").is_file()
    assert set(report["corners"]) == {"tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot", "ss_cold", "sf_hot_low",
                                      "fs_hot_low", "ff_hot_low", "ss_hot_low_rc", "ff_hot_high_rc", "ff_cold",
                                      "fs_cold"}
