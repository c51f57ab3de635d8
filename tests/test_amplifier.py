import math
import re
import shutil
import subprocess

import numpy as np
import pytest
import yaml

from conftest import ROOT
from rajcellsizer import amplifier, size

NANO, MILLI, FEMTO = 1e-9, 1e-3, 1e-15
CONFIG = "signoff/gc3t_array.toml"
CORNER = "ss_hot"
CONDITION = size.Condition("ss", 85.0, 1.62)
FIGURE = re.compile(r"^(decision_ns|common_mode_v|injection_mv) = (\S+)$", re.MULTILINE)

# The hand decision time leaves out the clock's edge and takes the latch's
# regeneration about one balanced point; the bench on the extracted cell read
# 1.23 times it at ss_hot (1.039 ns against 0.842 ns). A hand figure half or
# twice as large fails the window.
WINDOW = (0.7, 1.6)
# The hand split of the switches' channel charge by capacitance is the bound
# of an instant edge; through the 0.1 ns edge of the bench the inputs' moved
# difference read 0.50 of it at ss_hot (34.7 mV against 68.8 mV). A hand
# figure half or twice as large, or of the other sense, fails the window.
INJECTION_WINDOW = (0.35, 0.75)


class Flat:
    """A device of one drain current at every bias, for the recovery integral."""

    def __init__(self, current):
        self.value = current

    def current(self, vgs, vds):
        return np.full_like(np.asarray(vds, dtype=float), self.value)


def test_recovery_of_a_constant_current_is_c_dv_over_i():
    # 10 fF from 0.8 V to 1.8 V less 5 mV on 20 uA: 0.4975 ns
    taken = amplifier.recovery_time(Flat(20e-6), 1, 10 * FEMTO, 0.8, 1.8, 0.005)
    assert taken == pytest.approx(10 * FEMTO * 0.995 / 20e-6, rel=1e-6)
    assert amplifier.recovery_time(Flat(20e-6), 2, 10 * FEMTO, 0.8, 1.8, 0.005) == pytest.approx(taken / 2)


def test_recovery_without_current_never_ends():
    assert amplifier.recovery_time(Flat(0.0), 1, 10 * FEMTO, 0.8, 1.8, 0.005) == math.inf


def test_injected_rise_splits_by_capacitance_less_the_dummys_half():
    # 4 fC, 16 fF on the input and 4 fF on the line: 0.8 of it lands, the
    # dummy takes 0.5 back, 0.3 x 4 fC / 16 fF = 75 mV
    assert amplifier.injected_rise(4 * FEMTO, 16 * FEMTO, 4 * FEMTO) == pytest.approx(0.075)
    # a line as large as the input leaves nothing
    assert amplifier.injected_rise(4 * FEMTO, 16 * FEMTO, 16 * FEMTO) == pytest.approx(0.0)
    # a large line takes most of it, and the input falls
    assert amplifier.injected_rise(4 * FEMTO, 16 * FEMTO, 48 * FEMTO) < 0


def test_figure_text_takes_each_unit():
    assert amplifier.figure_text(0.388e-9, "ns") == "0.388 ns"
    assert amplifier.figure_text(-0.158, "mV") == "-158 mV"
    assert amplifier.figure_text(0.0459, "of t_S") == "0.0459 of t_S"


def sizer_with(conditions):
    """An amplifier sizer over the given conditions, for figure functions the test gives."""
    spec = {"targets": {"settle_mv": 5}, "assumptions": {"recovery_ns": 3.9}}
    return amplifier.AmplifierSizer(spec, None, None, {condition: None for condition in conditions}, (4, 0.5),
                                    (1, 0.5), (1, 0.5))


CONDITIONS = [size.Condition("ss", -40.0, 1.62), size.Condition("ff", 85.0, 1.98)]


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_least_judges_each_width_by_its_worst_condition(order):
    devices = sizer_with(CONDITIONS)
    values = dict(zip(CONDITIONS, order))

    def figure(condition, w):
        return values[condition] / w

    choice = devices.least("reset", "pfet_01v8", (0.42, 1.0, 2.0, 4.0), figure, 1.0, "t")
    # the worst of 2 / w must reach 1: w = 2
    assert choice.w == 2.0
    assert choice.figure == pytest.approx(1.0)
    assert choice.condition == CONDITIONS[order.index(2.0)]
    assert choice.met


def test_least_just_past_its_limit_is_unmet_and_keeps_the_best():
    devices = sizer_with(CONDITIONS)

    def figure(condition, w):
        return 1.001 * 4.0 / w

    choice = devices.least("reset", "pfet_01v8", (1.0, 2.0, 4.0), figure, 1.0, "t")
    assert not choice.met
    assert choice.w == 4.0
    assert choice.figure == pytest.approx(1.001)


def test_least_at_its_limit_is_met():
    devices = sizer_with(CONDITIONS)
    choice = devices.least("reset", "pfet_01v8", (1.0, 2.0, 4.0), lambda condition, w: 4.0 / w, 1.0, "t")
    assert choice.met and choice.w == 4.0


def amplifier_spec(changes=None):
    spec = {"path": "spec.yaml", "targets": {"decision_time_ns": 0.5, "decision_input_mv": 60,
                                             "decision_fraction": 0.8, "settle_fraction": 0.05, "settle_mv": 5,
                                             "output_delay_ns": 0.4},
            "assumptions": {"recovery_ns": 3.9, "output_load_ff": 10, "input_wiring_ff": 4.12, "x_wiring_ff": 3.62,
                            "out_wiring_ff": 6.08},
            "choices": {"input_fingers": 4}}
    for (group, key), value in (changes or {}).items():
        if value is None:
            del spec[group][key]
        else:
            spec[group][key] = value
    return spec


def test_read_amplifier_takes_a_whole_spec():
    assert amplifier.read_amplifier(amplifier_spec())["choices"]["input_fingers"] == 4


@pytest.mark.parametrize("change, message", [
    ((("targets", "decision_time_ns"), None), "targets.decision_time_ns is missing"),
    ((("targets", "settle_fraction"), "0.05"), "targets.settle_fraction must be a positive number"),
    ((("assumptions", "recovery_ns"), 0), "assumptions.recovery_ns must be a positive number"),
    ((("assumptions", "output_load_ff"), True), "assumptions.output_load_ff must be a positive number"),
    ((("assumptions", "out_wiring_ff"), None), "assumptions.out_wiring_ff is missing"),
    ((("choices", "input_fingers"), 3), "choices.input_fingers must be an even whole number"),
    ((("choices", "input_fingers"), None), "choices.input_fingers must be an even whole number"),
])
def test_read_amplifier_refuses_a_missing_or_garbled_key(change, message):
    key, value = change
    spec = amplifier_spec({key: value})
    with pytest.raises(amplifier.AmplifierError, match=re.escape(message)):
        amplifier.read_amplifier(spec)


def test_half_width_needs_a_width_of_the_tables():
    assert amplifier.half_width(4.0) == 2.0
    assert amplifier.half_width(0.84) == 0.42
    assert amplifier.half_width(1.0) is None


# decision time against the extracted amplifier

@pytest.fixture(scope="module")
def bench_figures(tools, tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    folder = ROOT / "build" / "decision_proof"
    finished = subprocess.run(["signoff", "sim", CONFIG, "sa_offset", "--corner", CORNER, "--samples", "0",
                               "--out", str(folder)], cwd=ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=900)
    logs = sorted(folder.glob(f"spec/sa_offset/{CORNER}/run.log"))
    assert finished.returncode == 0 and logs, finished.stdout + finished.stderr
    found = dict(FIGURE.findall(logs[0].read_text()))
    assert set(found) == {"decision_ns", "common_mode_v", "injection_mv"}, f"{logs[0]} lacks a figure: {found}"
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def hand_decision():
    def at(common_mode):
        spec = amplifier.read_amplifier(size.read_sizing(size.read_spec(ROOT / "specs" / "gc3t.yaml")))
        sized = yaml.safe_load((ROOT / "specs" / "gc3t_sizes.yaml").read_text())["sense_amplifier"]
        tables = ROOT / "build" / "tables"
        nmos = size.Library(tables, "nfet_01v8", [CONDITION.process], [CONDITION.temperature])
        pmos = size.Library(tables, "pfet_01v8", [CONDITION.process], [CONDITION.temperature])

        def pair(name):
            return float(sized[name]["w"]), float(sized[name]["l"])

        devices = amplifier.AmplifierSizer(spec, nmos, pmos, {}, pair("input"), pair("latch_n"), pair("latch_p"))
        widths = {"isolation": sized["isolation"]["w"], "isolation_dummy": sized["isolation_dummy"]["w"],
                  "reset": sized["reset"]["w"], "buffer": sized["buffer_n"]["w"]}
        decided, _ = devices.decision(CONDITION, widths, float(sized["tail"]["w"]), common_mode=common_mode)
        return decided.time
    return at


def within(bench, hand):
    low, high = WINDOW
    return low <= bench / hand <= high


def test_decision_time_against_hand(bench_figures, hand_decision):
    bench = bench_figures["decision_ns"] * NANO
    hand = hand_decision(bench_figures["common_mode_v"])
    print(f"decision at 60 mV, {CORNER}: bench {bench / NANO:.3f} ns, hand {hand / NANO:.3f} ns "
          f"at {bench_figures['common_mode_v']:.3f} V")
    assert within(bench, hand)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_decision_time_off_by_a_factor_two_fails(bench_figures, hand_decision, factor):
    bench = bench_figures["decision_ns"] * NANO
    assert not within(bench, factor * hand_decision(bench_figures["common_mode_v"]))


# the switches' charge against the hand split

@pytest.fixture(scope="module")
def hand_injection():
    """The hand rise of a data input less a reference input at the bench's corner, as the sizing report gives
    it for the drawn switch and dummy."""
    spec = amplifier.read_amplifier(size.read_sizing(size.read_spec(ROOT / "specs" / "gc3t.yaml")))
    sized = yaml.safe_load((ROOT / "specs" / "gc3t_sizes.yaml").read_text())["sense_amplifier"]
    cell = size.sized_figures(ROOT / "specs" / "gc3t.yaml", ROOT / "specs" / "gc3t_sizes.yaml", CONDITION,
                              tables_root=ROOT / "build" / "tables")
    tables = ROOT / "build" / "tables"
    nmos = size.Library(tables, "nfet_01v8", [CONDITION.process], [CONDITION.temperature])
    pmos = size.Library(tables, "pfet_01v8", [CONDITION.process], [CONDITION.temperature])

    def pair(name):
        return float(sized[name]["w"]), float(sized[name]["l"])

    devices = amplifier.AmplifierSizer(spec, nmos, pmos, {CONDITION: cell.figures}, pair("input"),
                                       pair("latch_n"), pair("latch_p"))
    figures = devices.switch_figures(CONDITION, float(sized["isolation"]["w"]))
    return figures["data"] - figures["reference"]


def test_injection_against_hand(bench_figures, hand_injection):
    bench = bench_figures["injection_mv"] * MILLI
    print(f"inputs moved apart by the switches, {CORNER}: bench {bench / MILLI:.1f} mV, "
          f"hand {hand_injection / MILLI:.1f} mV")
    low, high = INJECTION_WINDOW
    assert low <= bench / hand_injection <= high


@pytest.mark.parametrize("factor", [0.5, 2.0, -1.0])
def test_an_injection_off_by_a_factor_two_or_of_the_other_sense_fails(bench_figures, hand_injection, factor):
    low, high = INJECTION_WINDOW
    assert not low <= bench_figures["injection_mv"] * MILLI / (factor * hand_injection) <= high
