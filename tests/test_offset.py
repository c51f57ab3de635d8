import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from conftest import CASES, ROOT
from rajcellsizer import cli, guard_ring, offset
from rajcellsizer.offset import OffsetError

MILLI = 1e-3
BENCH = ROOT / "benches" / "sa_decision.sch"
LIMITS = ROOT / "signoff" / "gc3t_array.limits.toml"
EXTRACTED = CASES / "gc3t_cell_extracted.spice"
OFFSET = -75 * MILLI
SIGMA = 1.5 * MILLI
STEPS = OFFSET + 1.2 * MILLI * np.arange(-3, 4) + 0.3 * MILLI
DRAWN = 200


def drawn(seed):
    rng = np.random.default_rng(seed)
    return rng.binomial(DRAWN, stats.norm.cdf((STEPS - OFFSET) / SIGMA))


# fit

def test_fit_recovers_a_known_offset_and_sigma():
    found = offset.fit(STEPS, drawn(2024), [DRAWN] * len(STEPS))
    assert found.offset_error < 0.2 * MILLI and found.sigma_error < 0.2 * MILLI
    assert abs(found.offset - OFFSET) < 4 * found.offset_error
    assert abs(found.sigma - SIGMA) < 4 * found.sigma_error
    assert found.between == 7


# The standard errors come from the expected information; over many draws
# they must match the spread of the fits, so an information off by a factor
# of 2 (a sqrt 2 in the errors) fails.
def test_standard_errors_match_the_spread_of_many_fits():
    fits = [offset.fit(STEPS, drawn(seed), [DRAWN] * len(STEPS)) for seed in range(200)]
    offsets = np.array([found.offset for found in fits])
    sigmas = np.array([found.sigma for found in fits])
    assert np.std(offsets, ddof=1) / np.mean([found.offset_error for found in fits]) == pytest.approx(1, abs=0.2)
    assert np.std(sigmas, ddof=1) / np.mean([found.sigma_error for found in fits]) == pytest.approx(1, abs=0.2)


def test_fit_is_the_same_for_steps_in_either_order():
    highs = drawn(7)
    counts = [DRAWN] * len(STEPS)
    rising = offset.fit(STEPS, highs, counts)
    falling = offset.fit(STEPS[::-1], highs[::-1], counts)
    assert falling.offset == pytest.approx(rising.offset, abs=1e-8)
    assert falling.sigma == pytest.approx(rising.sigma, rel=1e-5)


# By symmetry the fitted curve passes 0.5 at the middle step, and with the
# offset there it matches both outer fractions exactly.
@pytest.mark.parametrize("count, low", [(40, 6), (200, 13), (10, 1)])
def test_symmetric_steps_against_hand(count, low):
    spacing = 1.2 * MILLI
    inputs = [OFFSET - spacing, OFFSET, OFFSET + spacing]
    found = offset.fit(inputs, [low, count // 2, count - low], [count] * 3)
    assert found.offset == pytest.approx(OFFSET, abs=1e-6 * spacing)
    assert found.sigma == pytest.approx(spacing / stats.norm.ppf(1 - low / count), rel=1e-6)


def test_two_steps_between_all_low_and_all_high_fit():
    inputs = np.arange(6) * MILLI
    found = offset.fit(inputs, [0, 0, 3, 8, 10, 10], [10] * 6)
    assert found.between == 2
    assert 2 * MILLI < found.offset < 3 * MILLI


def test_one_step_between_all_low_and_all_high_fails():
    with pytest.raises(OffsetError, match=r"only 1 step\(s\) lie strictly between"):
        offset.fit(np.arange(6) * MILLI, [0, 0, 5, 10, 10, 10], [10] * 6)


@pytest.mark.parametrize("inputs, highs, counts, message", [
    ([0.0, 1e-3, 2e-3], [1, 5], [10, 10, 10], "differ in number"),
    ([0.0, 1e-3], [1, 5, 9], [10, 10], "differ in number"),
    ([], [], [], "differ in number"),
    ([0.0, 1e-3, 2e-3], [0, 5, 9], [10, 0, 10], "no decisions"),
    ([0.0, 1e-3, 2e-3], [1, 11, 9], [10, 10, 10], "between none and all"),
    ([0.0, 1e-3, 2e-3], [1, -1, 9], [10, 10, 10], "between none and all"),
    ([0.0, math.nan, 2e-3], [1, 5, 9], [10, 10, 10], "not a number"),
    ([0.0, math.inf, 2e-3], [1, 5, 9], [10, 10, 10], "not a number"),
])
def test_garbled_steps_fail(inputs, highs, counts, message):
    with pytest.raises(OffsetError, match=message):
        offset.fit(inputs, highs, counts)


@pytest.mark.parametrize("highs, counts", [([1, 3, math.nan, 7, 9], [10] * 5),
                                           ([1, 3, 5, 7, 9], [10, 10, math.nan, 10, 10]),
                                           ([1, 3, 5.5, 7, 9], [10] * 5)])
def test_counts_that_are_not_whole_numbers_fail(highs, counts):
    with pytest.raises(OffsetError, match="not a number|whole number"):
        offset.fit(np.arange(5) * MILLI, highs, counts)


# error probability

def test_error_probability_two_sigma_past_the_trip_point():
    trip, sigma = -75 * MILLI, 1.5 * MILLI
    assert offset.error_probability(trip, sigma, trip + 2 * sigma) == pytest.approx(0.0227501, abs=1e-7)
    assert offset.error_probability(trip, sigma, trip - 2 * sigma) == pytest.approx(0.0227501, abs=1e-7)


def test_error_probability_takes_the_sigma_second():
    # 3 mV past a trip point with 1 mV of noise, or 1 mV past with 3 mV
    assert offset.error_probability(0.0, 1 * MILLI, 3 * MILLI) == pytest.approx(stats.norm.sf(3), rel=1e-9)
    assert offset.error_probability(0.0, 3 * MILLI, 1 * MILLI) == pytest.approx(stats.norm.sf(1 / 3), rel=1e-9)
    assert offset.error_probability(3 * MILLI, 1 * MILLI, 0.0) == pytest.approx(stats.norm.sf(3), rel=1e-9)


@pytest.mark.parametrize("sigma", [0.0, -1e-3, math.nan, math.inf])
def test_a_sigma_that_is_not_positive_fails(sigma):
    with pytest.raises(OffsetError, match="must be a positive number"):
        offset.error_probability(0.0, sigma, 1e-3)


def test_an_input_at_the_trip_point_fails():
    with pytest.raises(OffsetError, match="no correct decision"):
        offset.error_probability(-2e-3, 1e-3, -2e-3)


# summary and worst sample

def sample(seed, offset_mv, sigma_mv):
    return offset.Sample(seed, fit=offset.Fit(offset_mv * MILLI, sigma_mv * MILLI, 0.1 * MILLI, 0.1 * MILLI, 5))


def test_worst_sample_has_the_largest_offset_in_either_order():
    for first, second, worst in ((sample(1, -3, 1), sample(2, 2, 2), 1), (sample(1, 3, 1), sample(2, -2, 2), 1),
                                 (sample(1, -2, 1), sample(2, 3, 2), 2), (sample(1, 2, 1), sample(2, -3, 2), 2)):
        assert offset.worst_sample([first, second]).seed == worst
        assert offset.worst_sample([second, first]).seed == worst


def test_worst_sample_of_equal_offsets_is_the_first_seed():
    assert offset.worst_sample([sample(4, 2, 1), sample(3, -2, 1)]).seed == 3
    assert offset.worst_sample([sample(3, -2, 1), sample(4, 2, 1)]).seed == 3


def test_summary_takes_the_largest_error_probability_in_either_order():
    # 4 mV past each trip point: 2 sigma for the noisier sample, 4 for the other
    quiet, noisy = sample(1, -3, 1), sample(2, 1, 2)
    for samples in ([quiet, noisy], [noisy, quiet]):
        figures = offset.summary(offset.Result("bench", samples, None, {}, None), 4 * MILLI)
        assert figures["error_probability"] == pytest.approx(stats.norm.sf(2), rel=1e-9)
        assert figures["noise_largest_mv"] == pytest.approx(2)
        assert figures["offset_mean_mv"] == pytest.approx(-1)
        assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(8))
        assert figures["samples"] == 2


def test_summary_of_one_sample_has_no_spread():
    figures = offset.summary(offset.Result("bench", [sample(1, -3, 1)], None, {}, None), 4 * MILLI)
    assert math.isnan(figures["offset_sigma_mv"]) and math.isnan(figures["noise_sigma_mv"])
    assert figures["error_probability"] == pytest.approx(stats.norm.sf(4), rel=1e-9)


# reading the logs

def trip_log(trip, steps=offset.TRIP_BISECTIONS):
    """A trip search's log as ngspice echoes it, bisecting towards trip."""
    low, high = -offset.SPAN, offset.SPAN
    lines = ["Circuit: sa_decision", "", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for step in range(steps):
        middle = (low + high) / 2
        judged_high = middle > trip
        lines += ["No. of Data Rows : 412", f"bisection {step} {middle:.9g} {int(judged_high)}"]
        if judged_high:
            high = middle
        else:
            low = middle
    lines.append(f"trip {(low + high) / 2:.9g}")
    return "\n".join(lines) + "\n"


def sweep_log(centre=-12 * MILLI, spacing=1.1 * MILLI, highs=(0, 1, 3, 5, 8, 9, 10), count=offset.DECISIONS):
    lines = ["Circuit: sa_decision"]
    for place, high in zip(offset.SWEEP, highs):
        lines += ["No. of Data Rows : 2731", f"sweep {centre + place * spacing:.9g} {high} {count}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip", [-12.3 * MILLI, 0.2031, -0.2497])
def test_a_trip_search_log_gives_its_trip_point(trip):
    assert offset.read_trip(trip_log(trip), "trip.log") == pytest.approx(trip, abs=offset.SPAN / 2 ** 13)


def test_a_sweep_log_gives_its_steps():
    steps = offset.read_sweep(sweep_log(), "sweep.log")
    assert steps.inputs == pytest.approx(-12 * MILLI + 1.1 * MILLI * np.array(offset.SWEEP))
    assert list(steps.highs) == [0, 1, 3, 5, 8, 9, 10]
    assert list(steps.counts) == [offset.DECISIONS] * len(offset.SWEEP)


def test_log_lines_keep_only_their_kind():
    text = trip_log(-1 * MILLI) + sweep_log()
    assert len(offset.log_lines(text, "log", "bisection")) == offset.TRIP_BISECTIONS
    assert len(offset.log_lines(text, "log", "sweep")) == len(offset.SWEEP)
    assert offset.log_lines(text, "log", "trip") == [[pytest.approx(-1 * MILLI, abs=1e-4)]]


def test_a_latch_that_had_not_fired_fails_the_log():
    text = trip_log(-1 * MILLI).replace("No. of Data Rows : 412\nbisection 5",
                                        "fired 0 at 6.7e-09\nbisection 5", 1)
    assert "fired 0 at" in text
    with pytest.raises(OffsetError, match="had not fired"):
        offset.read_trip(text, "trip.log")
    with pytest.raises(OffsetError, match="had not fired"):
        offset.read_sweep(sweep_log() + "fired 0 at 1.42e-08\n", "sweep.log")


def test_a_garbled_number_fails_the_log():
    text = re.sub(r"^bisection 3 (\S+)", r"bisection 3 \1x", trip_log(-1 * MILLI), flags=re.MULTILINE)
    with pytest.raises(OffsetError, match="line .* cannot be read"):
        offset.read_trip(text, "trip.log")
    text = re.sub(r"^trip \S+", "trip nan", trip_log(-1 * MILLI), flags=re.MULTILINE)
    with pytest.raises(OffsetError, match="no trip point"):
        offset.read_trip(text, "trip.log")
    with pytest.raises(OffsetError, match="cannot be read"):
        offset.read_sweep(sweep_log().replace(" 5 10\n", " five 10\n"), "sweep.log")


def test_a_trip_log_without_one_trip_line_fails():
    text = trip_log(-1 * MILLI)
    without = "\n".join(line for line in text.splitlines() if not line.startswith("trip "))
    with pytest.raises(OffsetError, match="no trip point"):
        offset.read_trip(without, "trip.log")
    with pytest.raises(OffsetError, match="no trip point"):
        offset.read_trip(text + "trip 0.001\n", "trip.log")


@pytest.mark.parametrize("steps", [offset.TRIP_BISECTIONS - 1, offset.TRIP_BISECTIONS + 1])
def test_a_trip_log_of_the_wrong_length_fails(steps):
    with pytest.raises(OffsetError, match=f"gives {steps} bisection steps"):
        offset.read_trip(trip_log(-1 * MILLI, steps), "trip.log")


@pytest.mark.parametrize("trip", [0.3, -0.3])
def test_a_search_that_went_one_way_fails(trip):
    with pytest.raises(OffsetError, match="went one way"):
        offset.read_trip(trip_log(trip), "trip.log")


@pytest.mark.parametrize("steps", [len(offset.SWEEP) - 1, len(offset.SWEEP) + 1])
def test_a_sweep_log_of_the_wrong_length_fails(steps):
    text = sweep_log()
    lines = [line for line in text.splitlines() if line.startswith("sweep")]
    changed = "\n".join(lines[:steps] if steps < len(lines) else lines + lines[-1:])
    with pytest.raises(OffsetError, match=f"gives {steps} sweep steps"):
        offset.read_sweep(changed, "sweep.log")


@pytest.mark.parametrize("highs", [(0, 1, 3, 5, 8, 9, 11), (-1, 1, 3, 5, 8, 9, 10), (0, 1, 3, 5.5, 8, 9, 10)])
def test_a_sweep_with_highs_out_of_range_fails(highs):
    with pytest.raises(OffsetError, match="not between none and all"):
        offset.read_sweep(sweep_log(highs=highs), "sweep.log")


# the bench's deck

NETLIST = """** sch_path: benches/sa_decision.sch
.subckt gc3t_sa PRE_N ISO ISO_N CLK RBL RBL_REF DOUT VDD VSS
XMLN xn RBL tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMLP xp RBL_REF tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends
.param dv=0 period=2.5e-09 nt_cmp=1.97e-11 level={vdd - 0.0765}
Vdv SET_RBL SET_DV dc {dv}
Vnoise_sn SET_DV SET_LEVEL dc 0 trrandom(2 {period} {period / 2} {na_sn} 0)
Vlevel SET_LEVEL GND dc {level}
Xsa0 PRE_N ISO ISO_N CLK RBL RBL_REF DOUT VDD GND gc3t_sa
Inoise_cmp xsa0.xn xsa0.xp dc 0 trrandom(2 {nt_cmp} 0 {na_cmp} 0)
.lib /pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.end
"""


def test_a_bench_with_both_sources_is_read():
    deck = offset.split_deck(NETLIST, "bench")
    assert deck.title == "** sch_path: benches/sa_decision.sch"
    assert not any(line.startswith((".lib", ".end ")) or line == ".end" for line in deck.body)
    assert deck.definitions.splitlines()[0].startswith(".subckt gc3t_sa")
    assert deck.definitions.splitlines()[-1] == ".ends"
    assert len(deck.body) == len(NETLIST.splitlines()) - 3


@pytest.mark.parametrize("old, new, message", [
    ("Vnoise_sn SET_DV SET_LEVEL dc 0 trrandom(2 {period} {period / 2} {na_sn} 0)\n", "",
     "no noise source vnoise_sn"),
    ("Inoise_cmp xsa0.xn xsa0.xp dc 0 trrandom(2 {nt_cmp} 0 {na_cmp} 0)\n", "", "no noise source inoise_cmp"),
    (" trrandom(2 {period} {period / 2} {na_sn} 0)", "", "Vnoise_sn is not a Gaussian trrandom source"),
    ("trrandom(2 {period} {period / 2} {na_sn} 0)", "trnoise({na_sn} {period} 0 0)",
     "Vnoise_sn is not a Gaussian trrandom source"),
    ("trrandom(2 {nt_cmp} 0 {na_cmp} 0)", "trrandom(1 {nt_cmp} 0 {na_cmp} 0)",
     "Inoise_cmp is not a Gaussian trrandom source"),
    ("trrandom(2 {nt_cmp} 0 {na_cmp} 0)", "trrandom(2 {nt_cmp} 0 1u 0)",
     "Inoise_cmp is not a Gaussian trrandom source"),
    (".end\n", ".control\ntran 1n 10n\n.endc\n.end\n", "own .control"),
    (".end\n", ".tran 1n 10n\n.end\n", "own .tran"),
    (".param dv=0", ".param na_sn=1m dv=0", "sets na_sn"),
    (".param dv=0", ".param vdd=1.8 dv=0", "sets na_sn, na_cmp or vdd"),
    ("gc3t_sa", "other_sa", "holds no gc3t_sa"),
    ("{na_sn} 0)", "{na_sn_x} 0)", "Vnoise_sn is not a Gaussian trrandom source"),
])
def test_a_bench_that_is_not_the_commands_fails(old, new, message):
    text = NETLIST.replace(old, new)
    assert text != NETLIST
    with pytest.raises(OffsetError, match=re.escape(message)):
        offset.split_deck(text, "bench")


def test_lines_after_the_end_are_not_read():
    deck = offset.split_deck(NETLIST + ".tran 1n 10n\n", "bench")
    assert not any(line.startswith(".tran") for line in deck.body)


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_an_empty_bench_fails(text):
    with pytest.raises(OffsetError, match="empty"):
        offset.split_deck(text, "bench")


def test_quiet_strips_only_the_noise():
    body = offset.split_deck(NETLIST, "bench").body
    quieted = offset.quiet(body)
    assert len(quieted) == len(body)
    for line, kept in zip(body, quieted):
        if line.startswith("Vnoise_sn"):
            assert kept == "Vnoise_sn SET_DV SET_LEVEL dc 0"
        elif line.startswith("Inoise_cmp"):
            assert kept == "Inoise_cmp xsa0.xn xsa0.xp dc 0"
        else:
            assert kept == line
    assert not any("trrandom" in line for line in quieted)


def test_the_committed_bench_is_read(tools, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = offset.split_deck(offset.pss.netlist(BENCH, tmp_path), str(BENCH))
    sources = [line for line in offset.quiet(deck.body) if line.split()[:1] in (["Vnoise_sn"], ["Inoise_cmp"])]
    assert sources == ["Vnoise_sn SET_DV SET_LEVEL dc 0", "Inoise_cmp xsa0.xn xsa0.xp dc 0"]
    assert 0 < offset.bench_level(deck) < 0.5


# the extracted cell

def test_storage_node_of_the_extracted_cell():
    assert offset.storage_node(EXTRACTED.read_text()) == "a_89_177#"


def test_a_cell_without_the_storage_device_fails():
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X2 "))
    with pytest.raises(OffsetError, match="has 0 storage nodes"):
        offset.storage_node(text)


def test_a_cell_with_two_storage_devices_fails():
    text = EXTRACTED.read_text() + ("X3 a_383_222# a_120_300# VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0441 "
                                    "pd=0.63 as=0.1302 ps=1.46 w=0.42 l=0.8\n")
    with pytest.raises(OffsetError, match="has 2 storage nodes"):
        offset.storage_node(text)


# corners

def test_the_signoff_corners():
    corners = offset.lock_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot", "ss_cold",
                                                   "sf_hot_low", "fs_hot_low"]
    assert corners[5] == offset.Corner("ss_cold", "ss", 1.62, -40.0)


def test_the_crossings():
    corners = offset.lock_corners(ROOT / offset.DEFAULT_CROSSINGS)
    assert [corner.name for corner in corners] == ["ff_hot_low", "ss_hot_low_rc", "ff_hot_high_rc", "ff_cold",
                                                   "fs_cold"]


@pytest.mark.parametrize("text", [None, 'kind = "analog"\n', "[[corner]\nname = tt\n",
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n'])
def test_corners_that_cannot_be_read_fail(text, tmp_path):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(OffsetError, match="cannot be read"):
        offset.lock_corners(limits)


# the command

@pytest.fixture
def refused(tmp_path, monkeypatch):
    """The command's folder, with every simulation and extraction made to fail the test."""
    def started(*arguments, **settings):
        pytest.fail("a refused run started a simulation or an extraction")
    monkeypatch.chdir(ROOT)
    for name in ("run", "run_all"):
        monkeypatch.setattr(offset.spice, name, started)
    monkeypatch.setattr(offset.guard_ring, "extract", started)
    return tmp_path


def reports(folder):
    return [folder / name for name in ("offset.md", "offset.json", "offset.png") if (folder / name).exists()]


def refusal(arguments, folder):
    """The command's exit status, with a report of an earlier run in its folder."""
    for name in ("offset.md", "offset.json", "offset.png"):
        (folder / name).write_text("from an earlier run")
    try:
        return cli.main(["offset", *arguments, "--output", str(folder)])
    except SystemExit as stopped:
        return stopped.code


@pytest.mark.parametrize("samples", ["0", "-3", "1.5", "two"])
def test_the_command_refuses_samples_that_are_not_one_or_more(samples, refused, capsys):
    assert refusal([str(BENCH), "--mc", samples, "--seed", "7"], refused) not in (0, None)
    assert "--mc must be a whole number" in capsys.readouterr().err
    assert not reports(refused)


@pytest.mark.parametrize("seed", ["7.5", "seven"])
def test_the_command_refuses_a_seed_that_is_not_whole(seed, refused, capsys):
    assert refusal([str(BENCH), "--mc", "1", "--seed", seed], refused) not in (0, None)
    assert "--seed" in capsys.readouterr().err
    assert not reports(refused)


def test_the_command_refuses_a_missing_bench(refused, capsys):
    assert refusal([str(refused / "sa_missing.sch"), "--mc", "1", "--seed", "7"], refused) not in (0, None)
    assert "does not exist" in capsys.readouterr().err
    assert not reports(refused)


# xschem netlists a garbled sheet to an empty deck in about 1.5 s
def test_the_command_refuses_a_garbled_bench(refused, capsys, tools):
    bench = refused / "garbled.sch"
    bench.write_text("v {xschem version=3.4.7\nC {devices/vsource.sym 0 0 {name=Vnoise_sn\n}}}garbage\n")
    assert refusal([str(bench), "--mc", "1", "--seed", "7"], refused) not in (0, None)
    assert "has no noise source" in capsys.readouterr().err
    assert not reports(refused)


# make offset runs with the default, relative, report folder
def test_the_drawn_cell_is_extracted_into_a_relative_folder(tmp_path, monkeypatch):
    gds = ROOT / offset.DEFAULT_CELL
    if not gds.is_file():
        pytest.fail(f"{gds} is missing (make layout)")
    monkeypatch.chdir(tmp_path)
    text = guard_ring.extract(gds, "gc3t_cell", offset.ensure(Path("build/offset/cell")))
    assert offset.storage_node(text).startswith("a_")


def test_a_run_that_quits_because_the_latch_had_not_fired_says_so(tmp_path, monkeypatch):
    def quits(deck, folder, name):
        (folder / f"{name}.log").write_text("bisection 0 0 1\nfired 0 at 5.9e-09\n")
        raise offset.spice.SpiceError(f"{name}: ngspice exited with status 1")

    monkeypatch.setattr(offset.spice, "run", quits)
    with pytest.raises(OffsetError, match="had not fired"):
        offset.simulate("deck", tmp_path, "trip")


def test_a_run_that_fails_otherwise_keeps_its_message(tmp_path, monkeypatch):
    def fails(deck, folder, name):
        (folder / f"{name}.log").write_text("timestep too small\n")
        raise offset.spice.SpiceError(f"{name}: line 1 of the log: timestep too small")

    monkeypatch.setattr(offset.spice, "run", fails)
    with pytest.raises(OffsetError, match="timestep too small"):
        offset.simulate("deck", tmp_path, "trip")
