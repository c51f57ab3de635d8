import concurrent.futures
import math
import subprocess
import sys
import time

import numpy as np
import pytest

from conftest import CASES, ROOT
from rajcellsizer import pss, refresh, retention
from rajcellsizer.pss import PssError

BENCH = ROOT / "benches" / "retention_refresh.sch"
RC = CASES / "pss_rc.sch"
PERIOD = 10e-6
BRUTE_PERIODS = 50
# the victim's storage node, compared at every sample
VICTIM = "xvictim.sn"
AGREEMENT = 1e-3
# the multiplier is read from the brute-force decay once the deviation is
# below this, where the periodic state's own error is a few percent of it
DECAY_LEVEL = 5e-3
DECAY_AGREEMENT = 0.1


# periods

@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("10us", 10e-6), ("1e-5", 1e-5), ("2.5N", 2.5e-9),
                                         ("1meg", 1e6), ("3", 3.0)])
def test_period_reads_spice_numbers(text, value):
    assert pss.period_of(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0", "-10u", "0u", "-1e-15"])
def test_a_period_that_is_not_a_positive_time_fails(text):
    with pytest.raises(PssError, match="not a positive time"):
        pss.period_of(text)


@pytest.mark.parametrize("text", ["10x", "", "u", "ten", "1e-5e3", "nan", "inf"])
def test_a_garbled_period_fails(text):
    with pytest.raises(PssError, match="number"):
        pss.period_of(text)


# Newton on maps known by hand

def linear(matrix, offset):
    matrix, offset = np.array(matrix, float), np.array(offset, float)

    def shoot(state, iteration):
        return matrix @ state + offset, matrix
    return shoot


def test_a_linear_map_reaches_its_fixed_point_in_one_update():
    matrix = [[0.5, 0.1], [0.0, -0.2]]
    offset = [0.3, 0.6]
    solution = pss.newton(linear(matrix, offset), [0.0, 0.0])
    assert solution.iterations == 1
    assert solution.evaluations == 2
    fixed = np.linalg.solve(np.eye(2) - np.array(matrix), offset)
    assert solution.state == pytest.approx(fixed, abs=1e-12)
    assert sorted(solution.multipliers.real) == pytest.approx([-0.2, 0.5])


def test_multipliers_are_listed_by_magnitude_in_either_order():
    for diagonal in ([0.3, -0.6, 0.1], [0.1, 0.3, -0.6], [-0.6, 0.1, 0.3]):
        values = pss.multipliers_of(np.diag(diagonal))
        assert values.real == pytest.approx([-0.6, 0.3, 0.1])


def test_a_complex_pair_is_judged_by_its_magnitude():
    radius, angle = 1.0, 0.4
    rotation = radius * np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]])
    fixed = np.array([0.2, 0.1])
    offset = fixed - rotation @ fixed
    with pytest.raises(PssError, match="no stable periodic state"):
        pss.newton(linear(rotation, offset), fixed)
    stable = 0.99 * rotation
    offset = fixed - stable @ fixed
    assert pss.newton(linear(stable, offset), fixed).state == pytest.approx(fixed)


@pytest.mark.parametrize("multiplier, stable", [(0.999, True), (1.0, False), (1.001, False), (-0.999, True),
                                                (-1.0, False)])
def test_a_multiplier_at_or_above_one_fails(multiplier, stable):
    shoot = linear([[multiplier, 0.0], [0.0, 0.2]], [0.0, 0.0])
    if stable:
        assert pss.newton(shoot, [0.0, 0.0]).iterations == 0
    else:
        with pytest.raises(PssError, match="no stable periodic state"):
            pss.newton(shoot, [0.0, 0.0])


def test_a_multiplier_of_one_away_from_the_fixed_point_fails():
    with pytest.raises(PssError, match="singular"):
        pss.newton(linear([[1.0]], [1e-3]), [0.5])


def slowed(ratio, deviation=1.0):
    """A map whose fixed point is 0.4, given a Jacobian that makes each update shrink the error by ratio."""
    jacobian = np.array([[1 + 0.5 / (ratio - 1)]])

    def shoot(state, iteration):
        return 0.4 + 0.5 * (state - 0.4), jacobian
    return shoot, [0.4 + deviation]


def test_the_twentieth_update_may_converge():
    # 0.5 * 0.645 ** 20 = 0.078 mV after twenty updates, 0.120 mV after nineteen
    shoot, start = slowed(0.645)
    solution = pss.newton(shoot, start)
    assert solution.iterations == 20
    assert solution.history[-2] > pss.TOLERANCE > solution.history[-1]


def test_no_convergence_after_twenty_updates_fails():
    # 0.5 * 0.66 ** 20 = 0.123 mV
    shoot, start = slowed(0.66)
    with pytest.raises(PssError, match="no periodic state after 20 iterations"):
        pss.newton(shoot, start)


def scripted(residuals):
    """A one-state map whose F at each shoot is the next of residuals, with a stable Jacobian."""
    values = iter(residuals)

    def shoot(state, iteration):
        return state + next(values), np.array([[0.5]])
    return shoot


def test_f_grown_at_three_updates_running_stops_early():
    with pytest.raises(PssError, match="grew at 3 updates running, to 8 mV at iteration 3"):
        pss.newton(scripted([1e-3, 2e-3, 4e-3, 8e-3] + [1e-5] * 20), [0.0])


def test_f_grown_at_two_updates_running_goes_on():
    # a grown F may shrink again; two growths, then convergence
    solution = pss.newton(scripted([1e-3, 2e-3, 4e-3, 3e-3, 1e-5]), [0.0])
    assert solution.iterations == 4


@pytest.mark.parametrize("residual, iterations", [(0.099e-3, 0), (0.101e-3, 1)])
def test_every_component_must_be_below_a_tenth_of_a_millivolt(residual, iterations):
    matrix = np.diag([0.5, 0.0])
    shoot = linear(matrix, [0.0, residual])
    assert pss.newton(shoot, [0.0, 0.0]).iterations == iterations


def test_the_largest_component_is_judged_in_either_order():
    for offset in ([0.101e-3, 0.0], [0.0, 0.101e-3]):
        assert pss.newton(linear(np.zeros((2, 2)), offset), [0.0, 0.0]).iterations == 1


def test_a_step_is_cut_to_the_largest_step():
    assert pss.limited(np.array([3.0, -1.5])) == pytest.approx([pss.LARGEST_STEP, -pss.LARGEST_STEP / 2])
    assert pss.limited(np.array([0.2, -0.1])) == pytest.approx([0.2, -0.1])


def test_a_value_that_is_not_finite_fails():
    def shoot(state, iteration):
        return np.array([math.nan]), np.array([[0.0]])
    with pytest.raises(PssError, match="not finite"):
        pss.newton(shoot, [0.0])


# decks

def deck_of(case, folder):
    return pss.read_deck(pss.netlist(case, folder), str(case))


@pytest.mark.parametrize("text, message", [
    ("title\nR1 a 0 1k\n", "names no state nodes"),
    ("title\nR1 a 0 1k\n.ic v(a)=1x\n", "not a number"),
    ("title\nR1 a 0 1k\n.ic a=1\n", "not v\\(node\\)=value"),
    ("title\nR1 a 0 1k\n.ic v(a)=1 v(a)=2\n", "set twice"),
    ("title\nR1 a 0 1k\n.ic v(a)=1\n.control\ntran 1n 1u\n.endc\n", "own .control"),
    ("title\nR1 a 0 1k\n.ic v(a)=1\n.tran 1n 1u\n", "own analysis"),
    ("title\n.subckt cell a\nR1 a 0 1k\n.ic v(a)=1\n", "no .ends"),
    ("title\n.ic v(a)=1\n", "no circuit"),
    ("title\nxpss1 a 0 cell\n.ic v(a)=1\n", "kept for the copies"),
    ("title\n.param vdd=1.8 period=5u\nR1 a 0 1k\n.ic v(a)=1\n", "sets the period itself"),
    ("", "empty"),
])
def test_a_garbled_deck_fails(text, message):
    with pytest.raises(PssError, match=message):
        pss.read_deck(text, "case")


def test_each_copy_starts_with_its_own_state_perturbed():
    deck = pss.read_deck("title\nR1 a b 1k\nC1 b 0 1p\n.ic v(a)=0.5 v(b)=0.25\n.end\n", "case")
    starts = [np.array([0.5, 0.25]), np.array([0.501, 0.25]), np.array([0.5, 0.251])]
    text = pss.shooting_deck(deck, 1e-6, starts)
    assert ".ic v(a)=0.5 v(b)=0.25" in text
    assert f".ic v({pss.COPY_PREFIX}1.a)=0.501 v({pss.COPY_PREFIX}1.b)=0.25" in text
    assert f".ic v({pss.COPY_PREFIX}2.a)=0.5 v({pss.COPY_PREFIX}2.b)=0.251" in text
    assert text.count("R1 a b 1k") == 2
    assert ".param period=1e-06" in text


@pytest.mark.parametrize("case, message", [("pss_rc_no_start.sch", "names no state nodes"),
                                           ("pss_rc_garbled_start.sch", "not a number"),
                                           ("pss_rc_own_analysis.sch", "own analysis"),
                                           ("pss_missing.sch", "does not exist")])
def test_a_bad_bench_fails_and_leaves_no_result(case, message, tmp_path, tools):
    files = pss.outputs(tmp_path, CASES / case)
    for path in files.values():
        path.write_text("from an earlier run")
    with pytest.raises(PssError, match=message):
        pss.find(CASES / case, 2e-6, tmp_path)
    assert not any(path.exists() for path in files.values())


def command(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "rajcellsizer", "pss", *arguments], cwd=cwd, capture_output=True,
                          text=True)


@pytest.mark.parametrize("period, message", [("0", "not a positive time"), ("-2u", "not a positive time"),
                                             ("2x", "not a number")])
def test_the_command_refuses_a_bad_period(period, message, tmp_path):
    finished = command(str(RC), "--period", period, "--output", str(tmp_path))
    assert finished.returncode != 0
    assert message in finished.stderr
    assert not list(tmp_path.iterdir())


# A square wave of period T through R into C, with RC = T / 2, starts its
# high half periodically at a / (1 + a) with a = exp(-1), and its one Floquet
# multiplier is a^2. The 0.1 ns edges move the state by about 0.05 mV.
def test_a_switched_rc_against_hand(tmp_path, tools):
    finished = command(str(RC), "--period", "2u", "--output", str(tmp_path))
    assert finished.returncode == 0, finished.stderr
    printed = dict(line.split(" = ", 1) for line in finished.stdout.splitlines())
    a = math.exp(-1)
    assert float(printed["state out"]) == pytest.approx(a / (1 + a), abs=0.2e-3)
    assert float(printed["largest_multiplier"]) == pytest.approx(a * a, rel=0.01)
    assert printed["iterations"] == "1"
    assert (tmp_path / "pss_rc.md").is_file() and (tmp_path / "pss_rc_sn.png").is_file()


# comparisons with a long run

def test_the_largest_difference_is_found_in_either_order():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    for values, other, expected in (([0.0, 0.1, 0.0, 0.0], [0.0, 0.0, 0.0, 0.3], (0.3, 3.0)),
                                    ([0.0, 0.0, 0.0, 0.3], [0.0, 0.1, 0.0, 0.0], (0.3, 3.0)),
                                    ([0.0, 0.4, 0.0, 0.0], [0.0, 0.0, 0.0, 0.3], (0.4, 1.0))):
        assert pss.largest_difference(times, values, times, other) == pytest.approx(expected)


def test_the_second_waveform_is_interpolated_onto_the_first():
    difference, at = pss.largest_difference([0.0, 0.5, 1.0], [0.0, 1.0, 2.0], [0.0, 1.0], [0.0, 2.0])
    assert (difference, at) == pytest.approx((0.0, 0.0))
    difference, at = pss.largest_difference([0.0, 0.5, 1.0], [0.0, 1.2, 2.0], [0.0, 1.0], [0.0, 2.0])
    assert (difference, at) == pytest.approx((0.2, 0.5))


@pytest.mark.parametrize("first, second, message", [
    (([0.0], [0.0]), ([0.0, 1.0], [0.0, 0.0]), "no two samples"),
    (([0.0, 1.0], [0.0, 1.0, 2.0]), ([0.0, 1.0], [0.0, 0.0]), "unequal lengths"),
    (([0.0, 1.0], [0.0, math.nan]), ([0.0, 1.0], [0.0, 0.0]), "not finite"),
    (([1.0, 0.0], [0.0, 0.0]), ([0.0, 1.0], [0.0, 0.0]), "does not rise"),
    (([0.0, 2.0], [0.0, 0.0]), ([0.0, 1.0], [0.0, 0.0]), "does not cover"),
])
def test_a_garbled_waveform_fails(first, second, message):
    with pytest.raises(PssError, match=message):
        pss.largest_difference(*first, *second)


def test_periods_within_counts_from_the_last_excursion():
    assert pss.periods_within([5.0, 0.09, 0.2, 0.05, 0.01], 0.1) == 3
    assert pss.periods_within([5.0, 0.2, 0.099], 0.1) == 2
    assert pss.periods_within([5.0, 0.2, 0.101], 0.1) is None


def test_the_decay_is_read_where_the_deviation_first_falls_below_the_level():
    assert pss.contraction([10.0, 6.0, 4.0, 2.0], 5.0) == (pytest.approx(0.5), 2)
    assert pss.contraction([10.0, 4.9, 2.0, 1.0], 5.0) == (pytest.approx(2.0 / 4.9), 1)
    with pytest.raises(PssError, match="no deviation falls below"):
        pss.contraction([10.0, 8.0, 6.0], 5.0)


def test_deviations_need_matching_states():
    with pytest.raises(PssError, match="do not match"):
        pss.deviations([[0.0, 1.0]], [0.0])
    assert pss.deviations([[0.0, 1.0], [0.2, -0.5]], [0.0, 0.0]) == pytest.approx([1.0, 0.5])


# the refresh bench

def test_the_refresh_bench_is_what_its_generator_writes():
    bench = retention.load(ROOT / retention.DEFAULT_SPEC, ROOT / retention.DEFAULT_SIZES)
    read_device, wiring = refresh.idle_load(ROOT / retention.DEFAULT_SPEC, ROOT / retention.DEFAULT_SIZES)
    assert refresh.schematic(bench, read_device, wiring) == BENCH.read_text()


def test_the_refresh_bench_names_its_states_in_an_ic_line():
    bench = retention.load(ROOT / retention.DEFAULT_SPEC, ROOT / retention.DEFAULT_SIZES)
    line = refresh.start_line(bench)
    # the victim and every unit cell store a 1 and start at 1 V; the other cell and the read nodes at 0 V
    assert line.startswith(".ic v(xvictim.sn)=1 v(xother.sn)=0 ")
    for node in ("xvictim.mid", "xother.mid"):
        assert f" v({node})=0 " in line
    for node in ("rbl", "rbl_ref", "rbl_tim"):
        assert f" v({node})=1.8" in line
    # every reference and timing unit of both rows is a state
    for row in (0, 1):
        for unit in range(bench.reference_units):
            assert f" v(xref{row}_{unit}.sn)=1 " in line
        for unit in range(bench.timing_units):
            assert f" v(xtim{row}_{unit}.sn)=1 " in line


def test_refresh_times_are_written_against_the_period():
    assert refresh.when(0.0, 5e-10) == "5e-10"
    assert refresh.when(1.0, -1e-07) == "{period-1e-07}"
    assert refresh.when(0.5, 5e-10) == "{0.5*period+5e-10}"


def test_an_edge_before_the_last_fails():
    lines = refresh.Lines(["A"])
    lines.set("A", 0.5, 0.0, 1)
    with pytest.raises(retention.BenchError, match="before the last"):
        lines.set("A", 0.1, 0.0, 0)


@pytest.mark.parametrize("case, message", [("sizes_mr_w_missing.yaml", "cell.mr must give w and l"),
                                           ("sizes_garbled.yaml", "not valid YAML"),
                                           ("sizes_read_nokit.yaml", "MR must be one of nfet_01v8, nfet_01v8_lvt"),
                                           ("sizes_absent.yaml", "cannot be read")])
def test_the_idle_load_needs_the_read_device(case, message):
    with pytest.raises(retention.BenchError, match=message):
        refresh.idle_load(ROOT / retention.DEFAULT_SPEC, CASES / case)


# The shooting result against a brute-force run of the same bench from the
# same start, both run at once, one thread each.

@pytest.fixture(scope="module")
def proof(tmp_path_factory, tools):
    assert pss.__file__.startswith(str(ROOT)), f"rajcellsizer is imported from {pss.__file__}, not {ROOT}"
    folder = tmp_path_factory.mktemp("pss")

    def shooting():
        try:
            return pss.find(BENCH, PERIOD, folder / "shooting")
        except PssError as error:
            return error

    def brute_force():
        started = time.monotonic()
        deck = pss.read_deck(pss.netlist(BENCH, folder / "brute"), str(BENCH))
        log, vectors = pss.transient(deck, PERIOD, BRUTE_PERIODS, folder / "brute" / "run")
        return deck, vectors, time.monotonic() - started

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        shot, brute = pool.submit(shooting), pool.submit(brute_force)
        return shot.result(), brute.result()


def shooting_result(proof):
    result = proof[0]
    if isinstance(result, PssError):
        pytest.fail(f"the shooting run gave no periodic state: {result}")
    return result


def test_brute_force_period_matches_the_shooting_result(proof, capsys):
    result = shooting_result(proof)
    deck, vectors, seconds = proof[1]
    times, values = pss.last_period(vectors, VICTIM, PERIOD, BRUTE_PERIODS)
    difference, at = pss.largest_difference(result.times, result.waves[VICTIM], times, values)
    with capsys.disabled():
        print(f"\npss proof: {VICTIM} of the periodic state against period {BRUTE_PERIODS} of a brute-force run: "
              f"{difference * 1e3:.4f} mV at most, at {at * 1e6:.4f} us; simulated periods {BRUTE_PERIODS} "
              f"against {result.periods}, a ratio of {BRUTE_PERIODS / result.periods:.2f}; run times "
              f"{seconds:.1f} s against {result.seconds:.1f} s")
    assert difference < AGREEMENT, (f"the shooting periodic state differs from the brute-force run by "
                                    f"{difference * 1e3:.3f} mV at {at * 1e6:.4f} us")


def test_largest_multiplier_against_the_brute_force_decay(proof, capsys):
    result = shooting_result(proof)
    deck, vectors, seconds = proof[1]
    distance = pss.deviations(pss.boundary_states(vectors, deck.states, PERIOD, BRUTE_PERIODS),
                              result.solution.state)
    ratio, index = pss.contraction(distance, DECAY_LEVEL)
    largest = float(np.max(np.abs(result.solution.multipliers)))
    needed = pss.periods_within(distance, pss.TOLERANCE)
    with capsys.disabled():
        print(f"\npss proof: largest Floquet multiplier {largest:.4f}; brute-force deviation ratio {ratio:.4f} "
              f"after period {index} ({distance[index] * 1e3:.3f} mV); within {pss.TOLERANCE * 1e3:g} mV of the "
              f"periodic state after {needed} periods, {needed / result.periods:.2f} of the shooting's periods"
              if needed is not None else f"\npss proof: the brute-force run never came within "
              f"{pss.TOLERANCE * 1e3:g} mV of the periodic state")
    assert ratio == pytest.approx(largest, rel=DECAY_AGREEMENT)
    assert needed is not None, "the brute-force run does not settle on the shooting's periodic state"


# The bench's own .meas reads the swing of the period; the brute-force run's
# last period gives it again from its saved inputs, sampled here.
def test_the_swing_against_the_brute_force_run(proof):
    result = shooting_result(proof)
    deck, vectors, seconds = proof[1]
    bench = retention.load(ROOT / retention.DEFAULT_SPEC, ROOT / retention.DEFAULT_SIZES)
    sample = (BRUTE_PERIODS - 1) * PERIOD + PERIOD + refresh.sample_time(bench)
    times = pss.vector(vectors, "time")
    swing = np.interp(sample, times, pss.vector(vectors, "v(in_ref0)")) - np.interp(sample, times,
                                                                                      pss.vector(vectors, "v(in)"))
    assert swing > 0.06, "a stored 1 must read with the reference input above the data input"
    assert result.figures["swing"] == pytest.approx(swing, abs=1e-3)
