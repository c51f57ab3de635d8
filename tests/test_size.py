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
    sizer.comparison = None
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
TARGETS = {"retention_margin": 3, "worst_cell_retention_margin": 1.5, "write_fraction": 0.5, "swing_margin": 1.2}
# the swing mismatch row runs at the cold corner
MISMATCH = {"swing_mismatch": {"corners": [COLD]}}


def read_sizer(figures, columns=8):
    conditions = list(figures)
    sizer = bare_sizer(conditions=conditions, hot=[c for c in conditions if c.temperature == 85.0],
                       access=[c for c in conditions if c.process == "ss" and c.temperature == 85.0],
                       spec={"limit": LIMITS, "targets": TARGETS, "mismatch": MISMATCH},
                       assume={"sampling_time_ns": 3, "columns": columns})
    sizer.evaluate = lambda cell, condition, units, drop, **options: figures[condition]
    sizer.write_times = lambda cell, condition: (figures[condition].write_one, figures[condition].write_zero)
    return sizer


def figure(weak_one_mv=100, strong_zero_mv=100, retention_us=100, worst_one_us=100, worst_zero_us=100,
           sampling_ns=1, write_one_ns=1, write_zero_ns=1):
    return SimpleNamespace(weak_one_swing=weak_one_mv * MILLI, strong_zero_swing=strong_zero_mv * MILLI,
                           retention_one=retention_us * MICRO, retention_zero=retention_us * MICRO,
                           worst_retention_one=worst_one_us * MICRO, worst_retention_zero=worst_zero_us * MICRO,
                           sampling_time=sampling_ns * NANO, write_one=write_one_ns * NANO,
                           write_zero=write_zero_ns * NANO)


@pytest.mark.parametrize("weak", [HOT, FAST])
def test_judge_takes_the_weakest_sample_swing(weak):
    strong = FAST if weak is HOT else HOT
    sizer = read_sizer({weak: figure(weak_one_mv=70), strong: figure(weak_one_mv=90), COLD: figure()})
    margin, condition, what = sizer.judge({}, 1, 0.5)
    assert (condition, what) == (weak, "swing of the weakest 1")
    assert margin == pytest.approx(70 / 60)


@pytest.mark.parametrize("one, zero, what", [(70, 65, "swing of the strongest 0"), (65, 70, "swing of the weakest 1")])
def test_judge_names_the_weaker_stored_value(one, zero, what):
    sizer = read_sizer({FAST: figure(weak_one_mv=one, strong_zero_mv=zero), HOT: figure()})
    margin, condition, found = sizer.judge({}, 1, 0.5)
    assert (condition, found) == (FAST, what)
    assert margin == pytest.approx(65 / 60)


@pytest.mark.parametrize("field", ["weak_one_mv", "strong_zero_mv"])
def test_sample_swing_just_under_its_limit_fails(field):
    sizer = read_sizer({FAST: figure(**{field: 59.99}), HOT: figure()})
    assert sizer.judge({}, 1, 0.5)[0] < 1.0
    sizer = read_sizer({FAST: figure(**{field: 60.0}), HOT: figure()})
    assert sizer.judge({}, 1, 0.5)[0] >= 1.0


@pytest.mark.parametrize("field", ["weak_one_mv", "strong_zero_mv"])
def test_sample_swing_at_the_mismatch_corner_must_hold_the_design_margin(field):
    # 1.2 times the 60 mV limit at the corner of the swing mismatch row
    sizer = read_sizer({COLD: figure(**{field: 71.99}), HOT: figure()})
    margin, condition, _ = sizer.judge({}, 1, 0.5)
    assert margin < 1.0 and condition == COLD
    sizer = read_sizer({COLD: figure(**{field: 72.0}), HOT: figure()})
    assert sizer.judge({}, 1, 0.5)[0] >= 1.0


def test_retention_just_under_its_target_fails_at_a_hot_condition_only():
    # the target is three times the 10 us limit
    sizer = read_sizer({FAST: figure(retention_us=50.0), COLD: figure(retention_us=1.0), HOT: figure(retention_us=29.99)})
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


def test_counts_of_units_are_tried_fewest_cells_first():
    sizer = bare_sizer(choices={"reference_units_max": 2, "timing_units_max": 3})
    assert sizer.arrangements() == [(1, 1), (1, 2), (2, 1), (1, 3), (2, 2), (2, 3)]


LOADS = [size.NO_LOAD, size.Capacitor(1, 4.0, 0.5), size.Capacitor(2, 4.0, 0.5)]


def balance_sizer(extra_ff):
    """One cold condition whose swings are linear in f: a 1 of I_w1 = 0.5 uA and a 0 of no current against a
    unit current of 1 uA, 20 fF lines, t_S 10 ns; the reference line holds 80 fF before its capacitors."""
    sizer = read_sizer({COLD: figure()})
    sizer.conditions = [COLD]
    item = SimpleNamespace(bitline_capacitance=20e-15, reference_capacitance=80e-15, reference_precharge=4,
                           precharge_capacitance=0.0, weak_one_current=0.5e-6, strong_zero_current=0.0,
                           one_current=1e-6, sampling_time=10e-9, row_one_current=0.5e-6, row_zero_current=0.0,
                           strong_reference_current=1e-6, weak_reference_current=1e-6, early_sampling_time=10e-9)
    sizer.evaluate = lambda cell, condition, units, drop, **options: item
    sizer.load_options = lambda: LOADS
    sizer.option_capacitances = lambda options, condition: np.array([extra * 1e-15 for extra in extra_ff])
    return sizer


@pytest.mark.parametrize("extra_ff, best", [((0.0, 20.0, 80.0), 2), ((0.0, 80.0, 20.0), 1)])
def test_reference_capacitors_of_the_greatest_margin_are_chosen(extra_ff, best):
    # one unit sets f = 20 / (80 + C) and the swings 500 mV (0.5 - f) and 500 mV f: none gives 0.25 and 125 mV
    # each, 20 fF gives 0.2 and 150 and 100 mV, 80 fF gives 0.125 and 187.5 and 62.5 mV, against the 72 mV
    # target at the cold corner
    sizer = balance_sizer(extra_ff)
    load, margin, condition, what = sizer.balance({}, 0.5, 1, 1)
    assert load == size.NO_LOAD and margin == pytest.approx(0.125 / 0.072)
    assert condition == COLD
    # two units set f = 40 / (80 + C): none leaves a 1 no swing, 80 fF brings f back to 0.25
    load, margin, _, _ = sizer.balance({}, 0.5, 2, 1)
    assert load == LOADS[best] and margin == pytest.approx(0.125 / 0.072)


def test_a_tie_of_reference_capacitors_goes_to_the_least_gate_area():
    sizer = balance_sizer((0.0, 0.0, 0.0))
    assert sizer.balance({}, 0.5, 1, 1)[0] == size.NO_LOAD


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


# area and the choice of the read

def area_sizer(areas):
    sizer = bare_sizer(choices={"cell_widths_um": [0.42], "mr_length_um": 0.15, "reference_units_max": 1,
                                "timing_units_max": 1},
                       area_limit=6.0, drawings={}, cell=SimpleNamespace(device="nfet_01v8"),
                       assume={"rows": 8, "columns": 8})
    drawn = []

    def area(cell):
        drawn.append(cell["ms_l"])
        return areas[cell["ms_l"]]

    sizer.area = area
    sizer.timing_drop = lambda cell, library=None: (0.5, None)
    return sizer, drawn


def judged_by(margins, default=0.1):
    """Swing and full judgements that give each MS length its own margin."""
    return (lambda cell, drop, units, timing_units, library=None:
            (size.NO_LOAD, margins.get(cell["ms_l"], default), COLD, "swing of the weakest 1"),
            lambda cell, units, drop, timing_units=1, reference_load=size.NO_LOAD, library=None:
            (margins.get(cell["ms_l"], default), COLD, "swing of the weakest 1"))


@pytest.mark.parametrize("area", [6.0, 6.001])
def test_a_candidate_just_over_the_area_limit_is_passed_over(area):
    # 0.42 x 0.22 and 0.63 x 0.15 follow each other in gate area, and neither is the larger in every size
    first, second = (0.42, 0.22), (0.63, 0.15)
    sizer, drawn = area_sizer({})
    sizer.choices["cell_widths_um"] = [0.42, 0.63]
    areas = {first: area, second: 5.0}
    sizer.area = lambda cell: areas[(cell["ms_w"], cell["ms_l"])]
    passing = lambda cell: 1.5 if (cell["ms_w"], cell["ms_l"]) in areas else 0.5
    sizer.balance = lambda cell, drop, units, timing_units, library=None: (size.NO_LOAD, passing(cell), COLD, "swing")
    sizer.judge = lambda cell, units, drop, timing_units=1, reference_load=size.NO_LOAD, library=None: (
        passing(cell), COLD, "swing")
    trial, tried, met = sizer.choose_read(0.42, 0.18)
    assert met
    assert (trial.cell["ms_w"], trial.cell["ms_l"]) == (first if area == 6.0 else second)
    assert trial.area == (area if area == 6.0 else 5.0)


def test_a_cell_drawn_over_the_limit_keeps_its_area_as_its_figure():
    sizer, _ = area_sizer({tables.LENGTHS[0]: 6.5})
    sizer.balance, sizer.judge = judged_by({tables.LENGTHS[0]: 1.5})
    trial = sizer.trial(sizer.candidate(0.42, 0.18, 0.42, tables.LENGTHS[0]), 1, 1)
    assert trial.margin == pytest.approx(6.0 / 6.5) and trial.what == "area 6.500 um2" and trial.condition is None


def test_a_cell_larger_than_one_drawn_over_the_limit_is_not_drawn():
    sizer, drawn = area_sizer({0.15: 6.5, 0.16: 7.0, 0.2: 5.0})
    small = {"mw_w": 0.42, "mw_l": 0.18, "ms_w": 0.42, "ms_l": 0.15, "mr_w": 0.42, "mr_l": 0.15}
    assert sizer.drawn_area(small) == 6.5
    assert sizer.drawn_area(dict(small, ms_l=0.16)) == math.inf
    # a cell smaller in one size is not ruled out, and is drawn
    assert sizer.drawn_area(dict(small, mw_l=0.15, ms_l=0.2)) == 5.0
    # nor is a cell of another read device, whose drawing is its own
    assert sizer.drawn_area(dict(small, ms_l=0.16, read_device="nfet_01v8_lvt")) == 7.0
    assert drawn == [0.15, 0.2, 0.16]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_count_of_units_takes_the_least_ms_area_that_meets(order):
    # the second length in gate area meets with one timing unit, the first already with two
    lengths = tables.LENGTHS[:2]
    sizer, _ = area_sizer({l: 5.0 for l in tables.LENGTHS})
    sizer.choices["timing_units_max"] = 2
    meets = {(lengths[order[0]], 1): 1.2, (lengths[0], 2): 1.1, (lengths[1], 2): 1.3}
    sizer.balance = lambda cell, drop, units, timing_units, library=None: (
        size.NO_LOAD, meets.get((cell["ms_l"], timing_units), 0.5), COLD, "swing")
    sizer.judge = lambda cell, units, drop, timing_units=1, reference_load=size.NO_LOAD, library=None: (
        meets[(cell["ms_l"], timing_units)], COLD, "swing")
    trials = sizer.least_for(sizer.cell, 0.42, 0.18)
    assert [(trial.units, trial.timing_units) for trial in trials] == [(1, 1), (1, 2)]
    assert trials[0].cell["ms_l"] == lengths[order[0]] and trials[1].cell["ms_l"] == lengths[0]


def option(margin, area=5.0, units=1, timing_units=1, load=size.NO_LOAD, device="nfet_01v8"):
    return size.Trial({"ms_l": area}, units, 0.5, margin, COLD, "swing", area, timing_units=timing_units,
                      reference_load=load, device=device)


def choice_sizer(options):
    sizer, _ = area_sizer({})
    sizer.comparison = SimpleNamespace(device="nfet_01v8_lvt")
    sizer.least_for = lambda library, mw_w, mw_l: [item for item in options if item.device == library.device]
    return sizer


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_block_area_is_chosen(order):
    # five cells of 5.0 um2 with one unit each against two of 4.0 um2 with two each: 8 x 10 x 5.0 = 400 um2
    # against 8 x 12 x 4.0 = 384 um2
    options = [option(1.1, 5.0), option(1.05, 4.0, 2, 2, device="nfet_01v8_lvt")]
    chosen, tried, met = choice_sizer([options[index] for index in order]).choose_read(0.42, 0.18)
    assert met and chosen is options[1]
    assert len(tried) == 2


def test_a_tie_of_block_area_goes_to_the_smaller_reference_capacitors():
    small, large = size.Capacitor(1, 4.0, 0.5), size.Capacitor(2, 4.0, 0.5)
    options = [option(1.3, load=large), option(1.1, load=small, device="nfet_01v8_lvt")]
    assert choice_sizer(options).choose_read(0.42, 0.18)[0] is options[1]


@pytest.mark.parametrize("margins", [(0.9, 0.5), (0.5, 0.9)])
def test_an_unmet_read_keeps_the_candidate_of_the_greatest_margin(margins):
    options = [option(margins[0]), option(margins[1], device="nfet_01v8_lvt")]
    chosen, tried, met = choice_sizer(options).choose_read(0.42, 0.18)
    assert not met and chosen.margin == 0.9


@pytest.mark.parametrize("over", [0, 1])
def test_an_unmet_read_keeps_the_best_candidate_that_fits(over):
    # the two best candidates in order of margin; the one over the limit is passed over
    options = [option(0.9, 6.001 if over == 0 else 5.0), option(0.8, 6.001 if over == 1 else 5.0, device="nfet_01v8_lvt")]
    chosen, _, met = choice_sizer(options).choose_read(0.42, 0.18)
    assert not met and chosen.margin == (0.8 if over == 0 else 0.9)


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


def test_temperatures_without_the_swing_mismatch_corner_are_refused(tmp_path, capsys):
    assert "compared with the bench at ss -40 C 1.62 V" in refuse(tmp_path, capsys, temps="25,85")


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
    # 10 ns on 20 fF: a weakest 1 of 0.5 uA against f = 0.2 of a 1 uA unit leaves 150 mV, a 0 of 0.01 uA 95 mV
    one, zero = hand.sample_swings(0.5e-6, 0.01e-6, 0.2, 1e-6, 1e-6, 10e-9, 20e-15)
    assert (one, zero) == (pytest.approx(0.15), pytest.approx(0.095))
    # a stronger reference takes from the 1 only, a weaker one from the 0 only
    one, zero = hand.sample_swings(0.5e-6, 0.01e-6, 0.2, 1.5e-6, 0.5e-6, 10e-9, 20e-15)
    assert (one, zero) == (pytest.approx(0.1), pytest.approx(0.045))
    # a weakest 1 below the reference has a negative swing
    assert hand.sample_swings(0.1e-6, 0.0, 0.2, 1e-6, 1e-6, 10e-9, 20e-15)[0] == pytest.approx(-0.05)


def test_precharge_devices_follow_the_load_of_a_line():
    # 2.5 data lines' load takes three devices, exactly two takes two, a light line one
    assert hand.precharge_count(50e-15, 20e-15) == 3
    assert hand.precharge_count(40e-15, 20e-15) == 2
    assert hand.precharge_count(40.1e-15, 20e-15) == 3
    assert hand.precharge_count(5e-15, 20e-15) == 1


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


@pytest.mark.parametrize("condition, value, listed", [(FAST, 59.99, True), (FAST, 60.0, False), (COLD, 71.99, True),
                                                        (COLD, 72.0, False)])
def test_a_figure_just_under_its_target_is_listed_as_missed(condition, value, listed):
    from rajcellsizer import report
    item = SimpleNamespace(weak_one_swing=value * MILLI, strong_zero_swing=0.1, write_one=1e-9, write_zero=1e-9,
                           sampling_time=1e-9)
    spec = {"limit": LIMITS, "targets": TARGETS, "assumptions": {"sampling_time_ns": 3}, "mismatch": MISMATCH}
    sizer = bare_sizer(hot=[], access=[], spec=spec)
    found = report.misses(sizer, spec, {condition: item})
    assert bool(found) == listed
    if listed:
        assert found[0][:2] == ["swing of the weakest 1", condition.name] and found[0][-1] == "0.01 mV"


# the weakest sample: the worst cell against a nominal row, and the worst row

def scenario_sizer(cell_currents, row_currents):
    """A sizer whose base figures and shifted currents are set by hand: 20 fF lines, no reference capacitors,
    a reference line of four data lines' load and one unit, so f = 0.25, and a nominal 1 of 1 uA."""
    sizer = bare_sizer(assume={"maximum_delay_ns": 20, "columns": 8}, cell=SimpleNamespace(device="nfet_01v8"),
                       row_z=2.64, in_row_z=1.15)
    weak_one, strong_zero = cell_currents
    base = size.CellFigures(COLD, 0.8, 2e-15, 1e-15, 1e-6, 0.0, 20e-15, 17.5e-15, 0.0, 0.0, 0.0, 0.7, weak_one,
                            strong_zero)
    base.input_capacitance, base.precharge_capacitance = 2.5e-15, 0.0
    sizer.base = lambda cell, condition, library=None: base
    reference_weak, reference_strong, timing_strong, row_one, row_zero = row_currents
    sizer.unit_currents = lambda cell, condition, count, library=None: (
        (reference_weak, reference_strong) if count == 1 else (1e-6, timing_strong))
    sizer.shifted_currents = lambda cell, condition, z, library=None: (row_one, 0.0, row_zero)
    sizer.load_capacitance = lambda load, condition: 0.0
    return sizer


def test_the_two_cases_of_the_weakest_sample_on_paper():
    # one unit's 17.5 fF of cells and eight 2.5 fF inputs: C_RBL_REF = 37.5 fF with two precharge devices of
    # no capacitance, so f = 20 / 37.5 = 0.533
    sizer = scenario_sizer((0.9e-6, 0.0), (0.8e-6, 1.2e-6, 1.25e-6, 1.0e-6, 0.0))
    item = sizer.evaluate({}, COLD, 1, 0.5, timing_units=2)
    assert item.reference_capacitance == pytest.approx(37.5e-15)
    assert item.position == pytest.approx(20 / 37.5)
    # the worst cell against a nominal row: t_S = 0.5 V x 40 fF / 2 uA = 10 ns, 0.5 V of a fresh 1's drop
    assert item.sampling_time == pytest.approx(10e-9)
    assert item.cell_one_swing == pytest.approx(0.5 * (0.9 - 20 / 37.5))
    assert item.cell_zero_swing == pytest.approx(0.5 * 20 / 37.5)
    # the worst row: strong timing units fire at 0.5 V x 40 fF / 2.5 uA = 8 ns
    assert item.early_sampling_time == pytest.approx(8e-9)
    scale = 8e-9 / 20e-15
    assert item.row_one_swing == pytest.approx(scale * (1.0e-6 - 20 / 37.5 * 1.2e-6))
    assert item.row_zero_swing == pytest.approx(scale * 20 / 37.5 * 0.8e-6)


@pytest.mark.parametrize("cell_one, row_one", [(0.7e-6, 1.0e-6), (1.2e-6, 0.7e-6)])
def test_the_weakest_sample_is_the_lesser_of_the_two_cases(cell_one, row_one):
    # with f = 0.533: the cell case leaves 0.5 V (I_w1 / 1 uA - f), 83 mV or 333 mV, the row case
    # 8 ns / 20 fF (I_w1,row - 1.2 uA f), 144 mV or 24 mV
    sizer = scenario_sizer((cell_one, 0.0), (0.5e-6, 1.2e-6, 1.25e-6, row_one, 0.0))
    item = sizer.evaluate({}, COLD, 1, 0.5, timing_units=2)
    assert item.weak_one_swing == min(item.cell_one_swing, item.row_one_swing)
    assert item.strong_zero_swing == min(item.cell_zero_swing, item.row_zero_swing)
    assert item.weak_one_swing == (item.cell_one_swing if cell_one < row_one else item.row_one_swing)
    assert item.strong_zero_swing == item.row_zero_swing


def test_the_worst_row_and_the_weakest_cell_of_a_row():
    # 30 samples of 8 rows, one draw in 240; the weakest of 8 cells, one in 8
    assert size.worst_draw(30 * 8) == pytest.approx(2.638, abs=1e-3)
    assert size.worst_draw(8) == pytest.approx(1.150, abs=1e-3)


def test_the_fastest_write_bounds_every_ms_of_a_write_device():
    sizer = bare_sizer(choices={"cell_widths_um": [0.42, 0.84], "mr_length_um": 0.15},
                       cell=SimpleNamespace(device="nfet_01v8"), comparison=SimpleNamespace(device="nfet_01v8_lvt"))
    seen = []
    times = {"nfet_01v8": 1.7e-9, "nfet_01v8_lvt": 1.6e-9}

    def judge_write(cell):
        seen.append((cell["ms_w"], cell["ms_l"]))
        return False, (times[cell.get("read_device", "nfet_01v8")], COLD, "1")

    sizer.judge_write = judge_write
    assert sizer.fastest_write(0.84, 0.3) == pytest.approx(1.6e-9)
    assert seen == [(0.42, 0.15)] * 2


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
