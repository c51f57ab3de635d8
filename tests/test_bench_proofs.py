import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rajcellsizer import raw, retention, size

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gc3t_array.toml"
CORNER = "sf_hot"
CONDITION = size.Condition("sf", 85.0, 1.8)
# signoff's own run at sf_hot when it is newer than the deck, else a run made here
RUNS = (ROOT / "build/signoff/gc3t_array/spec/retention" / CORNER,
        ROOT / "build/signoff/gc3t_array.sim.retention/spec/retention" / CORNER)
DECK = ROOT / "build/benches/retention.spice"
MICRO = 1e-6



@pytest.fixture(scope="module")
def bench_run():
    """One run of the retention bench on the extracted cells at sf_hot, nominal devices."""
    bench = retention.load(ROOT / retention.DEFAULT_SPEC, ROOT / retention.DEFAULT_SIZES)
    for run in RUNS:
        result = run / retention.RAW
        if result.is_file() and DECK.is_file() and result.stat().st_mtime > DECK.stat().st_mtime:
            vectors = raw.read(result)
            return bench, vectors, retention.measure(vectors, bench)
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    finished = subprocess.run(["signoff", "sim", CONFIG, "retention", "--corner", CORNER, "--samples", "0"],
                              cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    vectors = raw.read(RUNS[1] / retention.RAW)
    return bench, vectors, retention.measure(vectors, bench)


@pytest.fixture(scope="module")
def sized():
    return size.sized_figures(ROOT / "specs/gc3t.yaml", ROOT / retention.DEFAULT_SIZES, CONDITION,
                              tables_root=ROOT / "build/tables")


def held(cells, stored):
    return retention.worst(cells, lambda cell: cell.stored == stored and retention.PHASES[cell.phase].held_row
                           is not None)


def within_factor(value, reference, factor):
    return reference / factor <= value <= reference * factor


# The hand retention of a 1 takes the worst leakage within 0.02 um of the MW
# length, so it must not exceed the bench's; it must also come within 1.9 of
# it, so that a hand figure half or twice as large fails either way.
ONE_RATIO = (1.0, 1.9)


def one_ratio_holds(bench, hand):
    return ONE_RATIO[0] <= bench / hand <= ONE_RATIO[1]


def test_retention_of_a_stored_one_against_hand(bench_run, sized):
    _, _, cells = bench_run
    bench = held(cells, 1)
    assert not bench.bound
    hand = sized.figures.retention_one
    print(f"stored 1 at {CORNER}: bench {bench.retention / MICRO:.1f} us, hand {hand / MICRO:.1f} us")
    assert one_ratio_holds(bench.retention, hand)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_stored_one_off_by_a_factor_two_fails(bench_run, sized, factor):
    _, _, cells = bench_run
    assert not one_ratio_holds(held(cells, 1).retention, sized.figures.retention_one * factor)


def test_a_stored_zero_outlasts_the_window(bench_run, sized):
    """Neither the bench nor the hand figure finds a stored 0 failing within the window."""
    _, _, cells = bench_run
    bench = held(cells, 0)
    assert bench.bound
    assert sized.figures.retention_zero > retention.WINDOW_END


def zero_rise(bench_run):
    bench, vectors, _ = bench_run
    _, reads, _ = retention.schedule(bench)
    row, column = retention.PROBED[1]
    phase = next(number for number, phase in enumerate(retention.PHASES) if phase.held_row is not None)
    chosen = [read for read in reads if read.phase == phase and read.row == row]
    node = vectors[retention.storage_node(row, column)]
    assert retention.PHASES[phase].data[column] == 0
    # the stored 0 is read from the first read at which it stands above 0 V,
    # because the falling WWL leaves it below ground at first
    above = [read for read in chosen[:-1] if np.interp(read.start, vectors["time"], node) >= 0]
    assert above, "the stored 0 stays below ground until its last read"
    start, end = above[0], chosen[-1]
    levels = np.interp([start.start, end.start], vectors["time"], node)
    return float(levels[1] - levels[0]), end.start - start.start


@pytest.mark.xfail(strict=True, reason="the hand rise of a stored 0 leaves out the body effect of MW, whose source "
                                       "is SN, and comes out 2.8 times the bench's at sf_hot")
def test_rise_of_a_stored_zero_against_hand(bench_run, sized):
    bench, hold = zero_rise(bench_run)
    hand = sized.zero_rise(hold)
    print(f"stored 0 at {CORNER} over {hold / MICRO:.0f} us: bench {bench * 1e3:.1f} mV, hand {hand * 1e3:.1f} mV")
    assert within_factor(bench, hand, 2)


def test_rise_of_a_stored_zero_is_below_its_hand_bound(bench_run, sized):
    """The hand rise leaves out a body effect that can only slow the rise, so it bounds the bench's from above."""
    bench, hold = zero_rise(bench_run)
    assert 0 < bench <= sized.zero_rise(hold)
