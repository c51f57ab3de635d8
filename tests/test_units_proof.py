import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rajcellsizer import retention, size

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gc3t_array.toml"
BENCH = "retention_short"
CORNER = "ss_cold"
CONDITION = size.Condition("ss", -40.0, 1.62)
SAMPLES = 30
DECK = ROOT / "build" / "benches" / f"{BENCH}.spice"
# signoff's own run of the bench, and the folder this test runs it in when that run is missing or older than the
# deck
RUNS = (ROOT / "build" / "signoff" / "gc3t_array" / "spec" / BENCH, ROOT / "build" / "units_proof" / "spec" / BENCH)
FIGURE = re.compile(r"^(first_swing_(?:one|zero)_mv) = (\S+)$", re.MULTILINE)
MILLI = 1e-3

# The worst row of the hand figures puts every device of its reference and
# timing units at the row's z at once, so it bounds the bench's worst 0 from
# below, and within three times of it. The worst 1 is the worst cell's, whose
# devices are all at the cell's z, and comes within 30 % of the bench's worst
# of 30 samples either way. A hand figure half or twice as large fails either
# window.
WINDOWS = {"one": (0.7, 1.4), "zero": (1.0, 3.0)}


def holds(side, bench, hand):
    low, high = WINDOWS[side]
    return low <= bench / hand <= high


def sample_logs(folder):
    return sorted(folder.glob(f"{CORNER}_sample_*/post.log"))


def fresh(folder):
    logs = sample_logs(folder)
    return len(logs) == SAMPLES and DECK.is_file() and all(log.stat().st_mtime > DECK.stat().st_mtime for log in logs)


def worst_first_reads(folder):
    """The least first-read swing of a stored 1 and of a stored 0 over the samples, in V."""
    least = {}
    for log in sample_logs(folder):
        found = dict(FIGURE.findall(log.read_text()))
        for side in ("one", "zero"):
            name = f"first_swing_{side}_mv"
            if name not in found:
                raise AssertionError(f"{log} gives no {name}: a first read was lost")
            try:
                value = float(found[name]) * MILLI
            except ValueError:
                raise AssertionError(f"{log}: {name} = {found[name]} is no number") from None
            least[side] = min(least.get(side, float("inf")), value)
    return least


@pytest.fixture(scope="module")
def bench():
    """The bench's worst first reads at ss_cold over the 30 mismatch samples, from signoff's run when it is newer
    than the deck, else from a run made here."""
    for folder in RUNS:
        if fresh(folder):
            return worst_first_reads(folder)
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    finished = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(SAMPLES),
                               "--out", str(RUNS[1].parent.parent)], cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert fresh(RUNS[1]), f"the run left {len(sample_logs(RUNS[1]))} sample logs, not {SAMPLES}"
    return worst_first_reads(RUNS[1])


@pytest.fixture(scope="module")
def sized():
    return size.sized_figures(ROOT / "specs/gc3t.yaml", ROOT / retention.DEFAULT_SIZES, CONDITION,
                              tables_root=ROOT / "build/tables")


def hand_figures(sized):
    figures = sized.figures
    return {"one": figures.weak_one_swing, "zero": figures.strong_zero_swing}


@pytest.mark.parametrize("side", ["one", "zero"])
def test_the_worst_first_read_against_hand(bench, sized, side):
    hand = hand_figures(sized)[side]
    print(f"worst first read of a stored {side} at {CORNER} over {SAMPLES} samples: bench {bench[side] / MILLI:.1f} "
          f"mV, hand {hand / MILLI:.1f} mV")
    assert holds(side, bench[side], hand)


@pytest.mark.parametrize("side", ["one", "zero"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_hand_figure_off_by_a_factor_two_fails(bench, sized, side, factor):
    assert not holds(side, bench[side], hand_figures(sized)[side] * factor)


def test_the_hand_figures_are_the_two_cases_of_the_weakest_sample(sized):
    figures = sized.figures
    assert figures.weak_one_swing == min(figures.cell_one_swing, figures.row_one_swing)
    assert figures.strong_zero_swing == min(figures.cell_zero_swing, figures.row_zero_swing)


def test_a_sample_log_without_its_figure_fails(tmp_path):
    (tmp_path / f"{CORNER}_sample_1").mkdir()
    (tmp_path / f"{CORNER}_sample_1" / "post.log").write_text("first_swing_one_mv = 80\n")
    with pytest.raises(AssertionError, match="gives no first_swing_zero_mv"):
        worst_first_reads(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    (tmp_path / f"{CORNER}_sample_1").mkdir()
    (tmp_path / f"{CORNER}_sample_1" / "post.log").write_text("first_swing_one_mv = 8O\nfirst_swing_zero_mv = 9\n")
    with pytest.raises(AssertionError, match="is no number"):
        worst_first_reads(tmp_path)


@pytest.mark.parametrize("order", [(70.0, 90.0), (90.0, 70.0)])
def test_the_worst_first_read_is_the_least_over_the_samples(tmp_path, order):
    for number, swing in enumerate(order, start=1):
        folder = tmp_path / f"{CORNER}_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text(f"* a note\nfirst_swing_one_mv = {swing}\nfirst_swing_zero_mv = 120\n")
    assert worst_first_reads(tmp_path) == {"one": pytest.approx(0.07), "zero": pytest.approx(0.12)}
