"""rajcellsizer size: its choices of a worst or least, its limits, and its refusals of bad input."""

import math
from statistics import NormalDist
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from conftest import CASES, ROOT
from rajcellsizer import hand, size, tables
from rajcellsizer.cli import main

SPEC = ROOT / "specs" / "gc3t.yaml"
PICO, FEMTO, NANO, MILLI, MICRO = 1e-12, 1e-15, 1e-9, 1e-3, 1e-6


# hand equations against a calculation on paper

def test_swing_is_half_the_drop_at_the_middle_reference():
    # a 300 mV drop with the reference at half of it leaves 150 mV each way, not 300 mV
    assert hand.swing(1e-6, 0.0, 0.5, 0.3) == pytest.approx(0.15)
    # a 0 that leaks a tenth of a 1 takes its share from the 0 side only
    assert hand.swing(1e-6, 1e-7, 0.5, 0.3) == pytest.approx(0.3 * 0.4)
    assert hand.swing(1e-6, 0.0, 0.7, 0.3) == pytest.approx(0.3 * 0.3)


def test_sampling_time_is_the_timing_drop_or_the_latest_edge():
    # 300 mV on 20 fF at 2 uA is 3 ns; at 0.2 uA it would be 30 ns, so the 20 ns edge samples
    assert hand.sampling_time(2e-6, 20e-15, 0.3, 20e-9) == pytest.approx(3e-9)
    assert hand.sampling_time(0.2e-6, 20e-15, 0.3, 20e-9) == pytest.approx(20e-9)
    assert hand.sampled_drop(0.2e-6, 20e-9, 20e-15) == pytest.approx(0.2)


def test_retention_is_charge_over_leakage():
    # 1 fF losing 0.5 V to 1 pA lasts 500 us; no margin left lasts nothing
    assert hand.retention(1e-15, 0.5, 1e-12) == pytest.approx(500e-6)
    assert hand.retention(1e-15, -0.01, 1e-12) == 0.0


def test_offset_adds_the_latch_over_its_gain_in_quadrature():
    assert hand.offset_sigma(3.0, 4.0, 4.0, 4.0) == pytest.approx(math.sqrt(9 + 2))


# the worst leakage within 0.02 um of a length (R3)

class FakeTable:
    def __init__(self, currents):
        self.arrays = {"l": np.array(tables.LENGTHS[:16]), "leak_vds": np.array([0.0, 1.98]),
                       "ioff": np.array([[[current, current] for current in currents]])}

    def __getitem__(self, name):
        return self.arrays[name]

    def index(self, w, l):
        return 0, 0


def spike(at, value=50e-12, base=1e-12):
    return [value if abs(length - at) < 1e-9 else base for length in tables.LENGTHS[:16]]


@pytest.mark.parametrize("at", [0.16, 0.2])
def test_window_finds_a_spike_on_either_side(at):
    worst, where = size.window_leakage(FakeTable(spike(at)), 0.42, 0.18, 1.8)
    assert worst == pytest.approx(50e-12)
    assert where == pytest.approx(at)


def test_a_spike_just_past_the_window_is_not_counted():
    worst, _ = size.window_leakage(FakeTable(spike(0.21)), 0.42, 0.18, 1.8)
    # 0.20 is inside the window and sits between 1 pA and the spike only at 0.21, so it reads 1 pA
    assert worst == pytest.approx(1e-12)


def bare_sizer(**attributes):
    sizer = size.Sizer.__new__(size.Sizer)
    for name, value in attributes.items():
        setattr(sizer, name, value)
    return sizer


@pytest.mark.parametrize("least", [0.18, 0.2])
def test_write_length_is_the_least_judged_leakage(least):
    other = 0.2 if least == 0.18 else 0.18
    values = {l: 10e-12 for l in tables.LENGTHS}
    values[least], values[other] = 2e-12, 3e-12
    # a longer length past the largest allowed leaks least of all, and is not taken
    values[0.35] = 1e-13
    sizer = bare_sizer(choices={"mw_max_length_um": 0.3})
    sizer.judged_leakage = lambda w, l: (values[l], None, None)
    chosen, judged = sizer.choose_write_length(0.42)
    assert chosen == least
    assert 0.35 not in judged


@pytest.mark.parametrize("order", [("sf", "ff"), ("ff", "sf")])
def test_judged_leakage_is_the_worst_hot_condition(order):
    conditions = [size.Condition(process, 85.0, 1.8) for process in order]
    values = {"sf": 7e-12, "ff": 3e-12}
    sizer = bare_sizer(hot=conditions)
    sizer.worst_leakage = lambda w, l, condition, vds: (values[condition.process], values[condition.process] / 3,
                                                        3.0, l)
    value, condition, _, nominal = sizer.judged_leakage(0.42, 0.18)
    assert value == 7e-12 and nominal == pytest.approx(7e-12 / 3)
    assert condition.process == "sf"


# the read, write and area judgements

COLD = size.Condition("ss", -40.0, 1.62)
HOT = size.Condition("ss", 85.0, 1.62)
FAST = size.Condition("ff", 85.0, 1.98)
LIMITS = {"swing": {"min": 60}, "retention": {"min": 10}, "write_time": {"max": 3}}
TARGETS = {"retention_margin": 3, "worst_cell_retention_margin": 1.5, "write_fraction": 0.5}


def read_sizer(figures, columns=8):
    conditions = list(figures)
    sizer = bare_sizer(conditions=conditions, hot=[c for c in conditions if c.temperature == 85.0],
                       access=[c for c in conditions if c.process == "ss" and c.temperature == 85.0],
                       spec={"limit": LIMITS, "targets": TARGETS},
                       assume={"sampling_time_ns": 3, "columns": columns})
    sizer.evaluate = lambda cell, condition, units, drop, hot=False, write=False: figures[condition]
    sizer.write_times = lambda cell, condition: (figures[condition].write_one, figures[condition].write_zero)
    return sizer


def figure(weak_one_mv=100, strong_zero_mv=100, retention_us=100, worst_one_us=100, worst_zero_us=100,
           sampling_ns=1, write_one_ns=1, write_zero_ns=1):
    return SimpleNamespace(weak_one_swing=weak_one_mv * MILLI, strong_zero_swing=strong_zero_mv * MILLI,
                           retention_one=retention_us * MICRO, retention_zero=retention_us * MICRO,
                           worst_retention_one=worst_one_us * MICRO, worst_retention_zero=worst_zero_us * MICRO,
                           sampling_time=sampling_ns * NANO, write_one=write_one_ns * NANO,
                           write_zero=write_zero_ns * NANO)


@pytest.mark.parametrize("weak", [COLD, FAST])
def test_judge_takes_the_weakest_sample_swing(weak):
    strong = FAST if weak is COLD else COLD
    sizer = read_sizer({weak: figure(weak_one_mv=70), strong: figure(weak_one_mv=90), HOT: figure()})
    margin, condition, what = sizer.judge({}, 1, 0.5)
    assert (condition, what) == (weak, "swing of the weakest 1")
    assert margin == pytest.approx(70 / 60)


@pytest.mark.parametrize("one, zero, what", [(70, 65, "swing of the strongest 0"), (65, 70, "swing of the weakest 1")])
def test_judge_names_the_weaker_stored_value(one, zero, what):
    sizer = read_sizer({COLD: figure(weak_one_mv=one, strong_zero_mv=zero), HOT: figure()})
    margin, condition, found = sizer.judge({}, 1, 0.5)
    assert (condition, found) == (COLD, what)
    assert margin == pytest.approx(65 / 60)


@pytest.mark.parametrize("field", ["weak_one_mv", "strong_zero_mv"])
def test_sample_swing_just_under_its_limit_fails(field):
    sizer = read_sizer({COLD: figure(**{field: 59.99}), HOT: figure()})
    assert sizer.judge({}, 1, 0.5)[0] < 1.0
    sizer = read_sizer({COLD: figure(**{field: 60.0}), HOT: figure()})
    assert sizer.judge({}, 1, 0.5)[0] >= 1.0


def test_retention_just_under_its_target_fails_at_a_hot_condition_only():
    # the target is three times the 10 us limit
    sizer = read_sizer({COLD: figure(retention_us=1.0), HOT: figure(retention_us=29.99)})
    margin, condition, what = sizer.judge({}, 1, 0.5)
    assert (condition, what) == (HOT, "retention of a 1")
    assert margin < 1.0


@pytest.mark.parametrize("field, what", [("worst_one_us", "worst-cell retention of a 1"),
                                         ("worst_zero_us", "worst-cell retention of a 0")])
def test_worst_cell_retention_just_under_its_target_fails(field, what):
    # one and a half times the 10 us limit; a cold condition holds no retention target
    sizer = read_sizer({COLD: figure(**{field: 1.0}), HOT: figure(**{field: 14.99})})
    margin, condition, found = sizer.judge({}, 1, 0.5)
    assert (condition, found) == (HOT, what) and margin < 1.0
    sizer = read_sizer({COLD: figure(), HOT: figure(**{field: 15.0})})
    assert sizer.judge({}, 1, 0.5)[0] >= 1.0


def test_sampling_time_just_past_t_rs_fails_at_the_access_corner_only():
    sizer = read_sizer({COLD: figure(sampling_ns=20), HOT: figure(sampling_ns=3.01)})
    margin, condition, what = sizer.judge({}, 1, 0.5)
    assert (condition, what) == (HOT, "sampling time")
    assert margin < 1.0


@pytest.mark.parametrize("best", [1, 3])
def test_reference_count_of_the_greatest_margin_is_chosen(best):
    sizer = bare_sizer(assume={"columns": 4})
    margins = {1: 0.8, 2: 0.9, 3: 0.8}
    margins[best] = 1.2
    sizer.judge = lambda cell, units, drop: (margins[units], COLD, "swing of the weakest 1")
    (units, margin, _, _), judged = sizer.choose_units({}, 0.5)
    assert (units, margin) == (best, 1.2)
    # every count below the number of columns is judged, and no more
    assert [entry[0] for entry in judged] == [1, 2, 3]


def test_a_tie_of_reference_counts_goes_to_the_fewer_units():
    sizer = bare_sizer(assume={"columns": 4})
    sizer.judge = lambda cell, units, drop: (0.9 if units == 1 else 1.1, COLD, "swing")
    assert sizer.choose_units({}, 0.5)[0][0] == 2


@pytest.mark.parametrize("slow", [COLD, FAST])
def test_judge_write_takes_the_slowest_write(slow):
    quick = FAST if slow is COLD else COLD
    figures = {slow: figure(write_one_ns=1.2, write_zero_ns=0.4), quick: figure(write_one_ns=0.9, write_zero_ns=1.1)}
    sizer = read_sizer(figures)
    met, (value, condition, what) = sizer.judge_write({})
    assert met and (condition, what) == (slow, "1") and value == pytest.approx(1.2e-9)


def test_write_just_past_its_target_fails():
    sizer = read_sizer({COLD: figure(write_zero_ns=1.51), HOT: figure()})
    met, (value, condition, what) = sizer.judge_write({})
    assert not met and (condition, what) == (COLD, "0")


# timing drop

def timing_sizer(conditions, threshold=0.52, floor=0.8, reach=5.0):
    """A sizer whose stack settles its middle node at 0.2 V and whose MR threshold is one value at each
    condition; reach is the drop of a fresh 1 by the latest edge."""
    sizer = bare_sizer(conditions=conditions, assume={"amplifier_common_mode_v": floor, "maximum_delay_ns": 20},
                       limits={}, cell=SimpleNamespace(device="nfet_01v8"))
    grid = np.array([0.0, 1.98])

    def by_condition(value, condition):
        return value[condition] if isinstance(value, dict) else value

    sizer.devices = lambda cell, condition, library=None: (
        None, None, SimpleNamespace(vds=grid, threshold=by_condition(threshold, condition)))
    sizer.threshold_curve = lambda device: np.full(2, device.threshold)
    capacitance = 20e-15
    sizer.base = lambda cell, condition, library=None: SimpleNamespace(
        one_level=1.0, bitline_capacitance=capacitance,
        one_current=by_condition(reach, condition) * capacitance / 20e-9)
    return sizer


@pytest.fixture
def flat_stack(monkeypatch):
    monkeypatch.setattr(hand, "stack", lambda ms, mr, levels, supplies, bitlines, bisections=0:
                        (np.ones_like(bitlines), np.full_like(bitlines, 0.2)))


@pytest.mark.parametrize("threshold, largest", [(0.5, 0.5), (0.499, 0.45), (0.551, 0.55)])
def test_timing_drop_stops_just_past_mr_saturation(flat_stack, threshold, largest):
    # saturated while V_RBL >= V_RWL - V_th, so a drop of the threshold itself still passes
    sizer = timing_sizer([FAST], threshold=threshold)
    drop, limit = sizer.timing_drop({"mw_w": 1.0})
    assert drop == pytest.approx(largest)
    assert limit.bound == "MR saturation" and limit.condition == FAST


def test_timing_drop_stops_at_the_common_mode_floor(flat_stack):
    # 1.62 V less 0.8 V leaves 0.82 V, so 0.80 V is the last step above the floor
    sizer = timing_sizer([COLD], threshold=1.0)
    drop, limit = sizer.timing_drop({"mw_w": 1.0})
    assert drop == pytest.approx(0.8) and limit.bound == "common mode"


@pytest.mark.parametrize("order", [(COLD, FAST), (FAST, COLD)])
def test_timing_drop_is_the_least_over_the_conditions(flat_stack, order):
    # saturation ends past 0.5 V at the fast condition and past 0.7 V at the cold one
    sizer = timing_sizer(list(order), threshold={FAST: 0.5, COLD: 0.7})
    drop, limit = sizer.timing_drop({"mw_w": 1.0})
    assert drop == pytest.approx(0.5) and limit.condition == FAST
    assert [item.condition for item in sizer.timing_limits({"mw_w": 1.0})] == list(order)


def test_a_condition_that_never_reaches_its_limit_does_not_bound(flat_stack):
    # by the latest edge a fresh 1 at the cold condition has fallen only 0.3 V, short of its 0.45 V limit
    sizer = timing_sizer([COLD, FAST], threshold={COLD: 0.45, FAST: 0.6}, reach={COLD: 0.3, FAST: 5.0})
    drop, limit = sizer.timing_drop({"mw_w": 1.0})
    assert drop == pytest.approx(0.6) and limit.condition == FAST


def test_no_bounding_condition_is_refused(flat_stack):
    sizer = timing_sizer([COLD], threshold=0.45, reach=0.3)
    with pytest.raises(size.SizeError, match="no condition bounds the timing drop"):
        sizer.timing_drop({"mw_w": 1.0})


# area

def area_sizer(areas):
    sizer = bare_sizer(choices={"cell_widths_um": [0.42], "mr_length_um": 0.15}, area_limit=6.0, drawings={})
    drawn = []

    def area(cell):
        drawn.append(cell["ms_l"])
        return areas[cell["ms_l"]]

    sizer.area = area
    return sizer, drawn


@pytest.mark.parametrize("area", [6.0, 6.001])
def test_a_candidate_just_over_the_area_limit_is_passed_over(area):
    # 0.42 x 0.22 and 0.63 x 0.15 follow each other in gate area, and neither is the larger in every size
    first, second = (0.42, 0.22), (0.63, 0.15)
    sizer, drawn = area_sizer({})
    sizer.choices["cell_widths_um"] = [0.42, 0.63]
    areas = {first: area, second: 5.0}
    sizer.area = lambda cell: areas[(cell["ms_w"], cell["ms_l"])]
    sizer.trial = lambda cell: size.Trial(cell, 1, 0.5, 1.5 if (cell["ms_w"], cell["ms_l"]) in areas else 0.5,
                                          COLD, "swing of the weakest 1")
    trial, tried, met = sizer.choose_read(0.42, 0.18)
    assert met
    assert (trial.cell["ms_w"], trial.cell["ms_l"]) == (first if area == 6.0 else second)
    if area > 6.0:
        passed = next(item for item in tried if (item.cell["ms_w"], item.cell["ms_l"]) == first)
        assert passed.margin < 1.0 and passed.what == "area 6.001 um2"


def test_a_cell_larger_than_one_drawn_over_the_limit_is_not_drawn():
    sizer, drawn = area_sizer({0.15: 6.5, 0.16: 7.0, 0.2: 5.0})
    small = {"mw_w": 0.42, "mw_l": 0.18, "ms_w": 0.42, "ms_l": 0.15, "mr_w": 0.42, "mr_l": 0.15}
    assert sizer.drawn_area(small) == 6.5
    assert sizer.drawn_area(dict(small, ms_l=0.16)) == math.inf
    # a cell smaller in one size is not ruled out, and is drawn
    assert sizer.drawn_area(dict(small, mw_l=0.15, ms_l=0.2)) == 5.0
    assert drawn == [0.15, 0.2]


@pytest.mark.parametrize("margins", [(0.9, 0.5), (0.5, 0.9)])
def test_an_unmet_read_keeps_the_candidate_of_the_greatest_margin(margins):
    # no candidate meets its targets; the better one is tried first, then second
    lengths = tables.LENGTHS[:2]
    sizer, _ = area_sizer({l: 5.0 for l in tables.LENGTHS})
    judged = {lengths[0]: (margins[0], COLD, "swing of the weakest 1"),
              lengths[1]: (margins[1], HOT, "worst-cell retention of a 0")}
    sizer.trial = lambda cell: size.Trial(cell, 1, 0.5, *judged.get(cell["ms_l"], (0.1, COLD, "swing")))
    trial, tried, met = sizer.choose_read(0.42, 0.18)
    assert not met
    better = 0 if margins[0] > margins[1] else 1
    assert trial.cell["ms_l"] == lengths[better]
    assert (trial.margin, trial.condition, trial.what) == (0.9,) + judged[lengths[better]][1:]


@pytest.mark.parametrize("over", [0, 1])
def test_an_unmet_read_keeps_the_best_candidate_that_fits(over):
    # the two best candidates are drawn in order of margin; the one over the limit is passed over
    lengths = tables.LENGTHS[:2]
    areas = {l: 5.0 for l in tables.LENGTHS}
    best, second = (lengths[1], lengths[0])
    areas[best if over == 0 else second] = 6.001
    sizer, drawn = area_sizer(areas)
    margins = {best: 0.9, second: 0.8}
    sizer.trial = lambda cell: size.Trial(cell, 1, 0.5, margins.get(cell["ms_l"], 0.1), COLD, "swing")
    trial, tried, met = sizer.choose_read(0.42, 0.18)
    assert not met
    assert trial.cell["ms_l"] == (second if over == 0 else best)
    assert drawn[0] == best


# the sense amplifier (R8)

class FakeMismatch:
    def __init__(self, sigmas):
        self.sigmas = sigmas
        self.header = {"device": "fake"}

    def sigma(self, w, l):
        return self.sigmas[(w, l)]


def amplifier_spec(target_mv):
    return {"choices": {"amplifier_device": "n", "latch_p_device": "p", "latch_min_width_um": 1.0,
                        "latch_min_length_um": 0.5},
            "targets": {"offset_sigma_mv": target_mv}, "assumptions": {"latch_gain": 4}}


def mismatch_of(pair_sigmas):
    sigmas = {size_: 50e-3 for size_ in tables.MISMATCH_SIZES}
    sigmas.update(pair_sigmas)
    return FakeMismatch(sigmas)


@pytest.mark.parametrize("small, large", [((2.0, 0.5), (2.0, 1.0)), ((1.0, 1.0), (4.0, 0.5))])
def test_amplifier_takes_the_least_area_that_meets_the_target(monkeypatch, small, large):
    # two input sizes meet the target; the one of less area comes first in the measured list, then second
    nmos = mismatch_of({small: 4e-3, large: 3e-3, (1.0, 0.5): 8e-3})
    pmos = mismatch_of({(1.0, 0.5): 8e-3})
    monkeypatch.setattr(tables, "load_mismatch", lambda root, device: nmos if device == "n" else pmos)
    chosen = size.choose_amplifier(amplifier_spec(6), "unused")
    assert chosen["met"]
    assert chosen["input"] == small
    assert chosen["latch_n"] == (1.0, 0.5) and chosen["latch_p"] == (1.0, 0.5)
    assert chosen["sigma"] == pytest.approx(math.sqrt(16 + 128 / 16) * 1e-3)


def test_amplifier_just_past_its_target_is_unmet(monkeypatch):
    # the best pair is 6 mV with latches of 8 mV over a gain of 4: sqrt(36 + 8) mV, just past a 6.6 mV target
    sigmas = {size_: 6e-3 for size_ in tables.MISMATCH_SIZES}
    sigmas.update({(1.0, 0.5): 8e-3, (1.0, 1.0): 8e-3, (2.0, 0.5): 8e-3, (2.0, 1.0): 8e-3, (4.0, 0.5): 8e-3,
                   (4.0, 1.0): 8e-3})
    nmos, pmos = FakeMismatch(sigmas), FakeMismatch(sigmas)
    monkeypatch.setattr(tables, "load_mismatch", lambda root, device: nmos if device == "n" else pmos)
    best = math.sqrt(36 + (64 + 64) / 16) * 1e-3
    chosen = size.choose_amplifier(amplifier_spec(best / MILLI * 0.999), "unused")
    assert not chosen["met"]
    chosen = size.choose_amplifier(amplifier_spec(best / MILLI * 1.001), "unused")
    assert chosen["met"]


# refusals: each exits non-zero, says why and writes no result file

def refuse(tmp_path, capsys, *arguments, spec=SPEC, corners="tt,ss,ff,sf,fs", temps="-40,85"):
    report, sizes = tmp_path / "report.md", tmp_path / "sizes.yaml"
    code = main(["size", "--spec", str(spec), "--corners", corners, "--temps", temps, "--tables",
                 str(tmp_path / "tables"), "--report", str(report), "--sizes", str(sizes), *arguments])
    error = capsys.readouterr().err
    assert code != 0
    assert not report.exists() and not sizes.exists()
    assert not (tmp_path / "tables").exists()
    return error


@pytest.mark.parametrize("spec, message", [
    (CASES / "spec_missing.yaml", "cannot be read"),
    (CASES / "spec_garbled.yaml", "is not valid YAML"),
    (CASES / "spec_no_targets.yaml", "targets is missing"),
    (CASES / "spec_zero_fraction.yaml", "targets.write_fraction must be a positive number"),
    (CASES / "spec_unknown_row.yaml", "rows.swing names read_swing_typo"),
    (CASES / "spec_no_limits.yaml", "the limits file"),
    (CASES / "spec_nokit.yaml", "unknown kit 'nokit'"),
    (CASES / "spec_off_grid_width.yaml", "cell width 0.5 um is not a width of the tables"),
    (CASES / "spec_no_worst_cell_margin.yaml", "targets.worst_cell_retention_margin is missing"),
    (CASES / "spec_zero_worst_cell_margin.yaml", "targets.worst_cell_retention_margin must be a positive number"),
    (CASES / "spec_columns_fraction.yaml", "assumptions.columns must be a whole number of at least 2, not 8.5"),
    (CASES / "spec_one_column.yaml", "assumptions.columns must be a whole number of at least 2, not 1"),
    (CASES / "spec_common_mode_unit.yaml", "assumptions.amplifier_common_mode_v must be a positive number, not '0.8 V'"),
    (CASES / "spec_mismatch_row_without_samples.yaml", "row read_swing gives no whole number of mismatch samples"),
    (CASES / "spec_unknown_mismatch_row.yaml", "rows.retention_mismatch names retention_85c_mm"),
    (CASES / "spec_no_comparison_device.yaml", "choices.comparison_device must be a device name"),
    (CASES / "spec_comparison_nokit.yaml", "has no device 'nfet_01v8_nokit'"),
])
def test_bad_spec_is_refused(tmp_path, capsys, spec, message):
    assert message in refuse(tmp_path, capsys, spec=spec)


def test_unknown_corner_is_refused(tmp_path, capsys):
    assert "has no corner 'tf'" in refuse(tmp_path, capsys, corners="tt,tf")


@pytest.mark.parametrize("temps", ["-40,85,125", "-45,85"])
def test_temperature_outside_the_kit_is_refused(tmp_path, capsys, temps):
    assert "is characterised from -40 C to 100 C" in refuse(tmp_path, capsys, temps=temps)


def test_garbled_lists_are_refused(tmp_path, capsys):
    assert "comma-separated list" in refuse(tmp_path, capsys, temps="-40,,85")
    assert "comma-separated list of numbers" in refuse(tmp_path, capsys, temps="-40,hot")


def test_temperatures_without_the_retention_row_are_refused(tmp_path, capsys):
    assert "retention is specified at 85 C" in refuse(tmp_path, capsys, temps="-40,25")


def test_temperatures_without_the_comparison_corner_are_refused(tmp_path, capsys):
    assert "MS and MR are compared at ss -40 C 1.62 V" in refuse(tmp_path, capsys, temps="25,85")


def test_corners_without_the_access_corner_are_refused(tmp_path, capsys):
    assert "the sampling time is judged at ss 85 C 1.62 V" in refuse(tmp_path, capsys, corners="tt,ff")


def test_unset_pdk_root_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in refuse(tmp_path, capsys)


def test_wrong_pdk_root_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert "does not hold sky130A" in refuse(tmp_path, capsys)


# hand equations of the worst cell, the reference and the timing drop, on paper

class AnalyticTable:
    """A device table on the tables' own grid, filled from a function of VGS and VDS."""

    def __init__(self, current):
        self.path, self.header = "analytic", {"corner": "tt", "temperature": 25.0}
        vgs, vds = tables.sweep_values(*tables.GATE_SWEEP), tables.sweep_values(*tables.DRAIN_SWEEP)
        leak = tables.sweep_values(*tables.LEAKAGE_SWEEP)
        values = np.array([[current(gate, drain) for gate in vgs] for drain in vds])
        self.arrays = {"vgs": vgs, "vds": vds, "id": values[None, None], "cgg": np.zeros((1, 1) + values.shape),
                       "leak_vds": leak, "ioff": np.full((1, 1, len(leak)), 1e-12),
                       "capbd": np.zeros((1, 1, len(leak))), "cgdo": np.zeros((1, 1, len(leak)))}

    def __getitem__(self, name):
        return self.arrays[name]

    def index(self, w, l):
        return 0, 0


def analytic(current, w=1.0, l=0.15):
    return hand.Device(AnalyticTable(current), w, l)


def test_a_lower_threshold_raises_an_exponential_current_by_its_own_factor():
    # 1 pA at VGS 0 growing e-fold every 40 mV: a threshold 60 mV lower leaks exp(1.5) times more
    device = analytic(lambda vgs, vds: 1e-12 * math.exp(vgs / 0.04) * min(vds / 0.09, 1.0))
    assert hand.lower_threshold_factor(device, 0.06, 1.0) == pytest.approx(math.exp(1.5), rel=1e-9)
    assert hand.lower_threshold_factor(device, 0.0, 1.0) == pytest.approx(1.0)


def test_threshold_is_the_gate_voltage_of_100_na_per_square():
    # 1 nA at 0.3 V, e-fold every 50 mV; W 1 L 0.15 is 6.67 squares, so 667 nA at 0.3 + 0.05 ln(667) V
    device = analytic(lambda vgs, vds: 1e-9 * math.exp((vgs - 0.3) / 0.05) * (vds > 0))
    expected = 0.3 + 0.05 * math.log(1e-7 / 0.15 / 1e-9)
    assert float(hand.threshold(device, 1.0, 1e-7)) == pytest.approx(expected, abs=1e-6)


def test_a_device_that_never_reaches_the_threshold_current_has_none():
    device = analytic(lambda vgs, vds: 1e-12 * (vds > 0))
    assert math.isnan(float(hand.threshold(device, 1.0, 1e-7)))


def test_stack_of_two_resistive_devices_divides_the_bitline():
    # 10 uS over 30 uS from 1.8 V: 13.5 uA, with the middle node at three quarters of the bitline
    ms = analytic(lambda vgs, vds: 1e-5 * vds)
    mr = analytic(lambda vgs, vds: 3e-5 * vds)
    current, middle = hand.stack(ms, mr, 1.0, 1.8, 1.8)
    assert float(current[0]) == pytest.approx(13.5e-6, rel=1e-5)
    assert float(middle[0]) == pytest.approx(1.35, abs=1e-5)


def test_a_weaker_read_device_draws_less_and_a_stronger_one_more():
    ms = analytic(lambda vgs, vds: 1e-5 * max(vgs, 0) * vds)
    mr = analytic(lambda vgs, vds: 1e-5 * max(vgs, 0) * vds)
    weak, nominal, strong = (float(hand.read_current(ms, mr, 1.0, 1.8, 1.8, shift)[0]) for shift in (0.1, 0.0, -0.1))
    assert weak < nominal < strong


def test_sample_swings_on_paper():
    # f = 0.2 of a 500 mV drop: a weakest 1 at half a fresh 1 leaves 150 mV, a 0 at a hundredth 95 mV
    one, zero = hand.sample_swings(1e-6, 0.5e-6, 0.01e-6, 0.2, 0.5)
    assert (one, zero) == (pytest.approx(0.15), pytest.approx(0.095))
    # a weakest 1 below the reference has a negative swing
    assert hand.sample_swings(1e-6, 0.1e-6, 0.0, 0.2, 0.5)[0] == pytest.approx(-0.05)


def test_reference_position_on_paper():
    # eight rows of 1.19 fF and a 12 fF load: C_RBL 21.52 fF; one unit on eight loads: C_RBL_REF 105.52 fF
    column, load = 8 * 1.19e-15, 12e-15
    reference = lambda units: units * column + 8 * load
    assert hand.reference_position(1, column + load, reference(1)) == pytest.approx(21.52 / 105.52)
    # as many units as columns falls as fast as a fresh 1
    assert hand.reference_position(8, column + load, reference(8)) == pytest.approx(1.0)


def test_the_worst_of_1920_draws_is_3_28_sigma():
    z = size.worst_draw(30 * 8 * 8)
    assert z == pytest.approx(3.279, abs=1e-3)
    # one draw in 1920 passes it, and one more draw moves it out
    assert 1920 * (1 - NormalDist().cdf(z)) == pytest.approx(1.0)
    assert size.worst_draw(1921) > z
    with pytest.raises(size.SizeError, match="not defined"):
        size.worst_draw(1)


def test_sizes_file_gives_the_reference_position_three_decimals_and_its_condition():
    sizes = {"reference": {"units": 1, "position": 0.18}, "timing": {"units": 1, "drop_mv": 500}}
    text = size.sizes_text(sizes, "rajcellsizer size", {("reference", "position"): (".3f", "at tt 85 C 1.8 V")})
    assert "  position: 0.180  # at tt 85 C 1.8 V\n" in text and "  drop_mv: 500\n" in text
    assert text.startswith("# generated by rajcellsizer size (rajcellsizer size); do not edit\n")
    assert yaml.safe_load(text)["reference"] == {"units": 1, "position": 0.18}


@pytest.mark.parametrize("value, listed", [(59.99, True), (60.0, False)])
def test_a_figure_just_under_its_target_is_listed_as_missed(value, listed):
    from rajcellsizer import report
    item = SimpleNamespace(weak_one_swing=value * MILLI, strong_zero_swing=0.1, write_one=1e-9, write_zero=1e-9,
                           sampling_time=1e-9)
    sizer = bare_sizer(hot=[], access=[])
    spec = {"limit": LIMITS, "targets": TARGETS, "assumptions": {"sampling_time_ns": 3}}
    found = report.misses(sizer, spec, {COLD: item})
    assert bool(found) == listed
    if listed:
        assert found[0][:2] == ["swing of the weakest 1", COLD.name] and found[0][-1] == "0.01 mV"


# nfet_01v8 against its low-threshold device

def meeting_sizer(swings, areas):
    sizer, drawn = area_sizer({})
    sizer.spec = {"limit": LIMITS}
    sizer.area = lambda cell: areas.get((cell["mw_l"], cell["ms_l"]), 5.0)
    sizer.swing_at = lambda cell, condition: SimpleNamespace(
        sample_swing=swings.get((cell["mw_l"], cell["ms_l"]), 0.0) * MILLI)
    return sizer


@pytest.mark.parametrize("swing, found", [(60.0, True), (59.99, False)])
def test_the_least_meeting_candidate_holds_the_swing_target(swing, found):
    sizer = meeting_sizer({(0.3, tables.LENGTHS[3]): swing}, {})
    least = sizer.least_meeting_at(COLD, [(0.84, 0.23), (0.84, 0.3)])
    assert (least is not None) == found
    if found:
        assert (least[0]["mw_l"], least[0]["ms_l"]) == (0.3, tables.LENGTHS[3])


@pytest.mark.parametrize("order", [((0.84, 0.23), (0.84, 0.3)), ((0.84, 0.3), (0.84, 0.23))])
def test_the_least_meeting_candidate_is_the_least_ms_area_that_fits(order):
    # both MW sizes hold the swing with the shorter MS, but the longer MW draws that cell over the limit
    short, long = tables.LENGTHS[2], tables.LENGTHS[5]
    sizer = meeting_sizer({(0.23, short): 61.0, (0.3, short): 70.0, (0.3, long): 80.0}, {(0.3, short): 6.001})
    cell, figures = sizer.least_meeting_at(COLD, list(order))
    assert (cell["mw_l"], cell["ms_l"]) == (0.23, short) and figures.sample_swing == pytest.approx(0.061)


def test_the_reference_position_is_given_at_tt_at_the_middle_supply_and_the_hot_temperature():
    conditions = [size.Condition(process, temperature, supply) for process in ("ss", "tt")
                  for temperature in (-40.0, 85.0) for supply in (1.62, 1.8, 1.98)]
    sizer = bare_sizer(conditions=conditions, supplies=[1.62, 1.8, 1.98], spec={"hot": 85.0},
                       hot=[condition for condition in conditions if condition.temperature == 85.0])
    assert size.nominal_condition(sizer) == size.Condition("tt", 85.0, 1.8)
    # without tt, the first hot condition
    sizer.conditions = [condition for condition in conditions if condition.process == "ss"]
    sizer.hot = [condition for condition in sizer.conditions if condition.temperature == 85.0]
    assert size.nominal_condition(sizer) == size.Condition("ss", 85.0, 1.62)


# a stored 0 rising against MW, its own source

class ExponentialDevice:
    """A device of constant capacitances whose current is I0 exp(VGS / slope) at every VDS."""

    def __init__(self, slope):
        self.slope = slope

    def current(self, vgs, vds):
        return np.exp(np.asarray(vgs, dtype=float) / self.slope) * np.ones_like(np.asarray(vds, dtype=float))

    def gate_capacitance(self, vgs, vds=0.0):
        return np.full_like(np.asarray(vgs, dtype=float), 1e-15)

    def junction(self, bias):
        return np.full_like(np.asarray(bias, dtype=float), 0.5e-15)

    def overlap(self, bias):
        return np.full_like(np.asarray(bias, dtype=float), 0.25e-15)


def test_zero_retention_against_the_closed_form():
    device, slope, leakage, loss = ExponentialDevice(0.044), 0.044, 5e-12, 0.2
    capacitance = 1e-15 + 2 * 0.25e-15 + 0.5e-15 + 0.25e-15 + 0.4e-15
    expected = capacitance * slope / leakage * (math.exp(loss / slope) - 1)
    found = hand.zero_retention(device, device, 1.8, 0.4e-15, leakage, loss, points=2000)
    assert found == pytest.approx(expected, rel=1e-3)


def test_zero_retention_grows_with_the_loss_and_is_zero_without_one():
    device = ExponentialDevice(0.044)
    assert hand.zero_retention(device, device, 1.8, 0.0, 5e-12, 0.0) == 0.0
    shorter, longer = (hand.zero_retention(device, device, 1.8, 0.0, 5e-12, loss) for loss in (0.1, 0.11))
    assert 0 < shorter < longer
