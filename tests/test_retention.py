import math
import os
import re
import subprocess

import numpy as np
import pytest
import yaml

from conftest import CASES, ROOT
from rajcellsizer import retention
from rajcellsizer.retention import COLUMNS, EDGE, PHASES, ROWS, BenchError, CellRetention

SPEC = ROOT / "specs" / "gc3t.yaml"
SIZES = ROOT / "specs" / "gc3t_sizes.yaml"
NANO, MICRO, MILLI, FEMTO = 1e-9, 1e-6, 1e-3, 1e-15
LIMIT = 60 * MILLI
SUPPLY = 1.8


@pytest.fixture(scope="module")
def bench():
    return retention.load(SPEC, SIZES)


@pytest.fixture(scope="module")
def planned(bench):
    return retention.schedule(bench)


# crossing of the swing limit

@pytest.mark.parametrize("before, after, fraction", [(80, 40, 0.5), (90, 50, 0.75)])
def test_crossing_is_interpolated_linearly_in_time(before, after, fraction):
    elapsed = [4.64 * MICRO, 10 * MICRO, 21.5 * MICRO, 46.4 * MICRO]
    swings = [120 * MILLI, before * MILLI, after * MILLI, 20 * MILLI]
    value, bound = retention.crossing(elapsed, swings, LIMIT)
    assert value == pytest.approx((10 + fraction * (21.5 - 10)) * MICRO)
    assert not bound
    # halfway in time, not at the geometric mean of the two reads (14.7 us)
    if fraction == 0.5:
        assert value == pytest.approx(15.75 * MICRO)


def test_a_swing_just_above_the_limit_is_a_lower_bound():
    elapsed = [10 * MICRO, 21.5 * MICRO, 46.4 * MICRO]
    assert retention.crossing(elapsed, [60.1 * MILLI] * 3, LIMIT) == (pytest.approx(46.4 * MICRO), True)


def test_a_first_swing_just_below_the_limit_retains_nothing():
    elapsed = [10 * MICRO, 21.5 * MICRO]
    assert retention.crossing(elapsed, [59.9 * MILLI, 100 * MILLI], LIMIT) == (0.0, False)


def test_a_lost_read_ends_the_cell_at_the_read_before():
    elapsed = [10 * MICRO, 21.5 * MICRO, 46.4 * MICRO]
    assert retention.crossing(elapsed, [90 * MILLI, None, 90 * MILLI], LIMIT) == (pytest.approx(10 * MICRO), False)


def test_a_lost_first_read_retains_nothing():
    assert retention.crossing([10 * MICRO, 21.5 * MICRO], [None, 90 * MILLI], LIMIT) == (0.0, False)


def test_a_cell_without_reads_is_refused():
    with pytest.raises(BenchError, match="no reads"):
        retention.crossing([], [], LIMIT)


# the worst cell

def cell(phase=0, row=0, column=0, stored=1, retention_us=100.0, bound=False, fresh_mv=100.0, lost=0):
    return CellRetention(phase, row, column, stored, retention_us * MICRO, bound, fresh_mv * MILLI, lost)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_lesser_retention_in_either_order(order):
    pair = [cell(row=2, retention_us=30.0), cell(row=5, retention_us=20.0)]
    chosen = retention.worst([pair[index] for index in order])
    assert chosen is pair[1]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_keeps_only_the_selected_cells(order):
    cells = [cell(row=1, stored=1, retention_us=10.0), cell(row=2, stored=0, retention_us=40.0),
             cell(row=3, stored=0, retention_us=30.0)]
    chosen = retention.worst([cells[index] for index in order], lambda item: item.stored == 0)
    assert chosen is cells[2]


def test_worst_of_no_cells_is_refused():
    with pytest.raises(BenchError, match="no cell was measured"):
        retention.worst([])
    with pytest.raises(BenchError, match="no cell was measured"):
        retention.worst([cell()], lambda item: False)


# measurement of synthetic runs

def run(bench, swing=lambda read, column: 0.1, fired=lambda read: SUPPLY):
    """Vectors whose swing at each read is swing(read, column), for the value the column stores."""
    _, reads, stop = retention.schedule(bench)

    def trace(values):
        return np.array([values[0], *values, values[-1]])

    vectors = {"time": np.array([0.0, *(read.sample for read in reads), stop]),
               "v(vdd)": trace([SUPPLY] * len(reads)), "v(fired)": trace([fired(read) for read in reads])}
    for column in range(COLUMNS):
        # every reference input has a level of its own, to show a column read against another's reference
        reference = 0.9 + 0.01 * column
        signs = [1.0 if PHASES[read.phase].data[column] else -1.0 for read in reads]
        vectors[f"v(in_ref{column})"] = trace([reference] * len(reads))
        vectors[f"v(in{column})"] = trace([reference - sign * swing(read, column) for read, sign in zip(reads, signs)])
    return vectors, reads


def find(cells, phase, row, column):
    return next(item for item in cells if (item.phase, item.row, item.column) == (phase, row, column))


def elapsed_of(reads, phase, row):
    return {read.index: read.elapsed for read in reads if (read.phase, read.row) == (phase, row)}


def test_measured_retention_is_the_hand_interpolation(bench):
    def swing(read, column):
        if (read.phase, read.row, column) == (0, 3, 2):
            return 0.09 if read.index <= 2 else 0.05
        return 0.1

    vectors, reads = run(bench, swing)
    cells = retention.measure(vectors, bench)
    assert len(cells) == ROWS * COLUMNS + (ROWS - 1) * COLUMNS

    # 90 mV at about 21.5 us and 50 mV at about 68 us cross 60 mV three quarters of the way, near 56.5 us
    elapsed = elapsed_of(reads, 0, 3)
    expected = elapsed[2] + 0.75 * (elapsed[3] - elapsed[2])
    assert expected == pytest.approx(56.5 * MICRO, rel=0.01)
    chosen = find(cells, 0, 3, 2)
    assert (chosen.stored, chosen.bound, chosen.lost) == (1, False, 0)
    assert chosen.retention == pytest.approx(expected)
    assert chosen.fresh_swing == pytest.approx(0.09)
    assert retention.worst(cells) is chosen

    for item in cells:
        if item is not chosen:
            last = max(elapsed_of(reads, item.phase, item.row).values())
            assert item.bound and item.retention == pytest.approx(last)


def test_a_stored_zero_is_measured_with_the_opposite_sign(bench):
    # inputs set by hand: column 1 sits 100 mV above its reference, column 3 100 mV below
    vectors, _ = run(bench)
    vectors["v(in1)"] = vectors["v(in_ref1)"] + 0.1
    vectors["v(in3)"] = vectors["v(in_ref3)"] - 0.1
    cells = retention.measure(vectors, bench)

    # the leakage pattern stores 0 in both columns, the held-write pattern 1
    zero_above, zero_below = find(cells, 0, 2, 1), find(cells, 0, 2, 3)
    assert zero_above.stored == zero_below.stored == 0
    assert zero_above.bound and zero_above.fresh_swing == pytest.approx(0.1)
    assert zero_below.retention == 0.0 and zero_below.fresh_swing == pytest.approx(-0.1)
    one_above, one_below = find(cells, 1, 2, 1), find(cells, 1, 2, 3)
    assert one_above.stored == one_below.stored == 1
    assert one_above.retention == 0.0 and one_above.fresh_swing == pytest.approx(-0.1)
    assert one_below.bound and one_below.fresh_swing == pytest.approx(0.1)


@pytest.mark.parametrize("level, lost", [(0.499 * SUPPLY, True), (0.501 * SUPPLY, False)])
def test_a_read_without_the_detector_is_lost(bench, level, lost):
    target = (1, 4, 6)
    vectors, reads = run(bench, fired=lambda read: level if (read.phase, read.row, read.index) == target else SUPPLY)
    cells = retention.measure(vectors, bench)
    hit = [item for item in cells if item.lost]
    if not lost:
        assert not hit
        return
    assert sorted(item.column for item in hit) == list(range(COLUMNS))
    assert all((item.phase, item.row, item.lost, item.bound) == (1, 4, 1, False) for item in hit)
    assert all(item.retention == pytest.approx(elapsed_of(reads, 1, 4)[5]) for item in hit)
    _, notes = retention.report(cells)
    assert f"{COLUMNS} cell reads were lost (the timing detector had not fired within the window)" in notes


def test_a_run_ending_before_the_last_read_is_refused(bench):
    vectors, reads = run(bench)
    # ending at the last read is enough
    retention.measure({name: values[:-1] for name, values in vectors.items()}, bench)
    with pytest.raises(BenchError, match="before the last read"):
        retention.measure({name: values[:-2] for name, values in vectors.items()}, bench)


@pytest.mark.parametrize("name", ["time", "v(vdd)", "v(fired)", "v(in0)", "v(in_ref7)"])
def test_a_missing_vector_is_refused(bench, name):
    vectors, _ = run(bench)
    del vectors[name]
    with pytest.raises(BenchError, match=f"no {re.escape(name)} vector|no vector {re.escape(name)}"):
        retention.measure(vectors, bench)


def test_a_run_of_no_points_is_refused(bench):
    vectors, _ = run(bench)
    with pytest.raises(BenchError):
        retention.measure({name: values[:0] for name, values in vectors.items()}, bench)


def test_a_vector_holding_nan_is_refused(bench):
    vectors, _ = run(bench)
    vectors["v(in4)"] = vectors["v(in4)"].copy()
    vectors["v(in4)"][5] = math.nan
    with pytest.raises(BenchError):
        retention.measure(vectors, bench)


# figures and notes

GROUPS = {"retention_one_leakage_us": (0, 1), "retention_one_held_us": (1, 1), "retention_zero_leakage_us": (0, 0),
          "retention_zero_held_us": (1, 0)}
FIRST = ["first_swing_one_mv", "first_swing_zero_mv"]


def grouped(least):
    cells = []
    for number, (name, (phase, stored)) in enumerate(GROUPS.items()):
        value = 20.0 if name == least else 40.0 + 10 * number
        cells += [cell(phase, 3, stored, stored, value + 5), cell(phase, 4, stored, stored, value)]
    return cells


@pytest.mark.parametrize("least", list(GROUPS))
def test_retention_is_the_least_of_the_groups(least):
    figures, notes = retention.report(grouped(least))
    assert [name for name, _ in figures] == ["retention_us", *GROUPS, *FIRST]
    values = dict(figures)
    assert values["retention_us"] == pytest.approx(20.0)
    assert values[least] == pytest.approx(20.0)
    for number, name in enumerate(GROUPS):
        if name != least:
            assert values[name] == pytest.approx(40.0 + 10 * number)
    assert not any("lower bound" in note for note in notes)


def test_retention_is_a_lower_bound_when_no_cell_crosses():
    cells = [cell(phase, 2, stored, stored, 2000.0, bound=True) for phase, stored in GROUPS.values()]
    _, notes = retention.report(cells)
    assert "retention_us is a lower bound: no cell crossed within the window" in notes
    assert "(lower bound: no crossing within the window)" in notes[0]


def test_a_crossing_worst_cell_is_no_lower_bound():
    cells = [cell(phase, 2, stored, stored, 2000.0, bound=True) for phase, stored in GROUPS.values()]
    cells.append(cell(0, 5, 0, 0, 1500.0))
    _, notes = retention.report(cells)
    assert not any(note.startswith("retention_us is a lower bound") for note in notes)


@pytest.mark.parametrize("order", [(70.0, 90.0), (90.0, 70.0)])
def test_the_least_fresh_swing_is_noted(order):
    cells = [cell(0, row, 0, 1, fresh_mv=swing) for row, swing in enumerate(order)]
    cells += [cell(1, 2, 0, 1, fresh_mv=95.0), cell(0, 5, 1, 0, fresh_mv=110.0), cell(0, 6, 1, 0, fresh_mv=math.nan),
              cell(1, 3, 7, 0, fresh_mv=120.0)]
    _, notes = retention.report(cells)
    assert "least swing of a stored 1 at its first read: 70.0 mV" in notes
    assert "least swing of a stored 0 at its first read: 110.0 mV" in notes
    assert "a first read was lost" in notes


@pytest.mark.parametrize("order", [(70.0, 90.0), (90.0, 70.0)])
def test_each_row_notes_its_least_first_swing_of_each_value(order):
    cells = [cell(0, 3, column, 1, fresh_mv=swing) for column, swing in enumerate(order)]
    cells += [cell(1, 3, 4, 1, fresh_mv=95.0), cell(0, 3, 5, 0, fresh_mv=130.0), cell(1, 3, 7, 0, fresh_mv=120.0),
              cell(0, 4, 0, 1, fresh_mv=50.0)]
    figures, notes = retention.report(cells)
    assert "first-read swing of row 3, least over its columns and patterns: stored 1 70.0 mV, stored 0 120.0 mV" \
        in notes
    assert "first-read swing of row 4, least over its columns and patterns: stored 1 50.0 mV" in notes
    assert dict(figures)["first_swing_one_mv"] == pytest.approx(50.0)
    assert dict(figures)["first_swing_zero_mv"] == pytest.approx(120.0)


def test_a_lost_first_read_gives_no_least_first_swing():
    cells = [cell(0, 3, 0, 1, fresh_mv=70.0), cell(0, 3, 1, 1, fresh_mv=math.nan), cell(0, 3, 2, 0, fresh_mv=80.0),
             cell(1, 3, 4, 1, fresh_mv=90.0), cell(1, 3, 7, 0, fresh_mv=85.0)]
    figures, notes = retention.report(cells)
    assert "first_swing_one_mv" not in dict(figures) and dict(figures)["first_swing_zero_mv"] == pytest.approx(80.0)
    assert "first-read swing of row 3, least over its columns and patterns: stored 1 lost, stored 0 80.0 mV" in notes
    assert "a first read was lost" in notes


# bench inputs

def test_the_spec_and_sizes_load(bench):
    spec, sizes = yaml.safe_load(SPEC.read_text()), yaml.safe_load(SIZES.read_text())
    assume = spec["assumptions"]
    assert bench.write_pulse == pytest.approx(3 * NANO)
    assert bench.write_pulse == pytest.approx(assume["write_pulse_ns"] * NANO)
    assert bench.window == pytest.approx(assume["maximum_delay_ns"] * NANO)
    assert bench.swing_limit == pytest.approx(LIMIT)
    assert bench.reference_units == sizes["reference"]["units"]
    assert bench.timing_drop == pytest.approx(sizes["timing"]["drop_mv"] * MILLI)
    assert bench.amplifier_input == pytest.approx(assume["amplifier_input_ff"] * FEMTO)
    assert bench.isolation == tuple(assume["isolation_switch_um"])
    assert bench.precharge == tuple(assume["precharge_um"])


@pytest.mark.parametrize("case, message", [
    ("retention_sizes_missing.yaml", "cannot be read"),
    ("retention_sizes_garbled.yaml", "is not valid YAML"),
    ("retention_sizes_no_reference_units.yaml", "reference.units is missing"),
    ("retention_sizes_units_zero.yaml", "reference.units must be a positive whole number"),
    ("retention_sizes_units_string.yaml", "reference.units must be a positive whole number"),
    ("retention_sizes_timing_zero.yaml", "timing.units must be a positive whole number"),
    ("retention_sizes_no_load.yaml", "reference.load.device is missing"),
    ("retention_sizes_load_nokit.yaml", "reference.load.device must be one of nfet_01v8, not 'nfet_nokit'"),
    ("retention_sizes_load_no_length.yaml", "reference.load.l must be a positive number"),
    ("retention_sizes_load_count_negative.yaml", "reference.load.count must be a whole number of 0 or more"),
    ("retention_sizes_precharge_zero.yaml", "reference.precharge must be a positive whole number"),
])
def test_bad_sizes_are_refused(case, message):
    with pytest.raises(BenchError) as caught:
        retention.load(SPEC, CASES / case)
    assert message in str(caught.value)
    assert case in str(caught.value)


def test_a_line_without_capacitors_may_give_their_size_as_zero():
    bench = retention.load(SPEC, CASES / "retention_sizes_no_capacitors.yaml")
    assert bench.reference_load == retention.Load("nfet_01v8", 0.0, 0.0, 0)


def test_a_timing_drop_of_zero_is_refused():
    with pytest.raises(BenchError, match="timing.drop_mv must be a positive"):
        retention.load(SPEC, CASES / "retention_sizes_drop_zero.yaml")


@pytest.mark.parametrize("case, message", [
    ("retention_spec_missing.yaml", "cannot be read"),
    ("retention_spec_isolation_single.yaml", "assumptions.isolation_switch_um must be a W and L in um"),
    ("retention_spec_precharge_zero_length.yaml", "assumptions.precharge_um must be a W and L in um"),
    ("retention_spec_amplifier_zero.yaml", "assumptions.amplifier_input_ff must be a positive number"),
])
def test_bad_spec_is_refused(case, message):
    with pytest.raises(BenchError) as caught:
        retention.load(CASES / case, SIZES)
    assert message in str(caught.value)
    assert case in str(caught.value)


# command line

def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: retention bench", "Date: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def measure(capsys, *arguments):
    code = retention.main(["measure", "--spec", str(SPEC), "--sizes", str(SIZES), *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_measure_prints_notes_and_figures(bench, capsys, monkeypatch, tmp_path):
    vectors, _ = run(bench)
    write_raw(tmp_path / "retention.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = measure(capsys)
    assert (code, err) == (0, "")
    lines = out.splitlines()
    assert lines[0].startswith("* worst cell: ")
    figures = dict(line.split(" = ") for line in lines if not line.startswith("* "))
    assert list(figures) == ["retention_us", *GROUPS, *FIRST]
    assert float(figures["first_swing_one_mv"]) == pytest.approx(100.0)
    assert sum(line.startswith("* first-read swing of row ") for line in lines) == ROWS


def test_measure_of_a_missing_raw_file_fails(capsys, tmp_path):
    code, out, err = measure(capsys, "--raw", str(tmp_path / "retention.raw"))
    assert (code, out) == (1, "")
    assert err.startswith("retention: the raw file") and "cannot be read" in err


def test_measure_of_a_garbled_raw_file_fails(capsys):
    code, out, err = measure(capsys, "--raw", str(CASES / "retention_garbled.txt"))
    assert (code, out) == (1, "")
    assert "is not a binary raw file" in err


def test_measure_without_a_raw_file_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = measure(capsys)
    assert (code, out) == (1, "")
    assert "no --raw given and SIGNOFF_DIR is not set" in err


def test_measure_in_a_folder_without_a_run_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = measure(capsys)
    assert (code, out) == (1, "")
    assert str(tmp_path / "retention.raw") in err


def test_measure_of_a_raw_file_of_no_points_fails(capsys):
    code, out, err = measure(capsys, "--raw", str(CASES / "retention_no_points.txt"))
    assert (code, out) == (1, "")
    assert err.startswith("retention: ")


def test_schematic_is_the_committed_bench(tmp_path):
    target = tmp_path / "retention.sch"
    assert retention.main(["schematic", str(target), "--spec", str(SPEC), "--sizes", str(SIZES)]) == 0
    assert target.read_text() == (ROOT / "benches" / "retention.sch").read_text()


def test_schematic_into_a_missing_folder_fails(capsys, tmp_path):
    code = retention.main(["schematic", str(tmp_path / "nowhere" / "retention.sch"), "--spec", str(SPEC),
                           "--sizes", str(SIZES)])
    assert code == 1
    assert capsys.readouterr().err.startswith("retention: ")


# stimulus

def pulses(points):
    """High intervals of a line between its 50 % crossings."""
    crossings = [((start + end) / 2, after) for (start, before), (end, after) in zip(points, points[1:])
                 if before != after]
    rises = [time for time, level in crossings if level]
    falls = [time for time, level in crossings if not level]
    if points[0][1]:
        rises.insert(0, 0.0)
    if points[-1][1]:
        falls.append(math.inf)
    assert len(rises) == len(falls)
    return list(zip(rises, falls))


def test_every_write_pulse_is_the_spec_pulse(bench, planned):
    waves, reads, _ = planned
    held = [read for read in reads if read.phase == 1]
    writes = 0
    for row in range(ROWS):
        for rise, fall in pulses(waves.points[f"WWL{row}"]):
            if fall - rise == pytest.approx(3 * NANO):
                writes += 1
                assert fall - rise == pytest.approx(bench.write_pulse)
            else:
                # the held write spans every read of its pattern
                assert row == PHASES[1].held_row
                assert rise < held[0].start and fall > held[-1].sample + EDGE
    assert writes == len(PHASES) * ROWS


@pytest.mark.parametrize("line", ["WBL_REF", "WBL_TIM"])
def test_reference_and_timing_lines_cover_every_write(planned, line):
    waves, _, _ = planned
    highs = pulses(waves.points[line])
    for row in range(ROWS):
        for rise, fall in pulses(waves.points[f"WWL{row}"]):
            assert any(start < rise and end > fall for start, end in highs), (row, rise)


def test_no_two_reads_overlap(planned):
    waves, reads, _ = planned
    ordered = sorted(reads, key=lambda read: read.start)
    for first, second in zip(ordered, ordered[1:]):
        assert first.sample + EDGE <= second.start
    lines = sorted(pulse for row in range(ROWS) for pulse in pulses(waves.points[f"RWL{row}"]))
    assert len(lines) == len(reads)
    for (_, fall), (rise, _) in zip(lines, lines[1:]):
        assert fall < rise
    assert pulses(waves.points["PRE_N"]) == lines


def test_reads_of_a_row_grow_in_time_and_elapsed(planned):
    _, reads, _ = planned
    for number, phase in enumerate(PHASES):
        for row in phase.victims:
            own = sorted((read for read in reads if (read.phase, read.row) == (number, row)),
                         key=lambda read: read.index)
            assert [read.index for read in own] == list(range(len(retention.hold_times())))
            for first, second in zip(own, own[1:]):
                assert first.start < second.start
                assert first.elapsed < second.elapsed
            assert own[-1].elapsed >= retention.WINDOW_END


def test_the_held_row_is_never_read_while_held(planned):
    waves, reads, _ = planned
    held = PHASES[1].held_row
    assert any(read.phase == 0 and read.row == held for read in reads)
    assert not any(read.phase == 1 and read.row == held for read in reads)
    span = [read for read in reads if read.phase == 1]
    for rise, fall in pulses(waves.points[f"RWL{held}"]):
        assert fall < span[0].start or rise > span[-1].sample + EDGE


# netlist of the generated bench

def test_the_bench_netlists_with_every_cell_and_saved_node(tools, bench, tmp_path):
    schematic = tmp_path / "retention.sch"
    schematic.write_text(retention.schematic(bench))
    home = tmp_path / "home"
    home.mkdir()
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "--tcl",
               "set undo_type memory", "-o", str(tmp_path), "-N", "retention.spice", str(schematic)]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "retention.spice").read_text()
    assert "IS MISSING" not in text

    body = text.split(".control")[0].replace("\n+", " ").splitlines()
    devices = [line.split() for line in body if line and line[0] not in "*."]
    names = [words[0] for words in devices]
    assert sum(name.startswith("Xcell") for name in names) == ROWS * COLUMNS
    assert sum(name.startswith("Xref") for name in names) == ROWS * bench.reference_units
    assert sum(name.startswith("Xtim") for name in names) == ROWS * bench.timing_units
    # every amplifier input has its switch and its dummy; the timing line's
    # input, precharge and the reference capacitors are fingers of one device
    inputs = COLUMNS * 2 + 1
    assert sum(name.startswith("XMiso_") for name in names) == sum(name.startswith("XMdum_") for name in names) == inputs
    fingers = {words[0]: next(int(word[3:]) for word in words if word.startswith("nf=")) for words in devices
               if words[0].startswith("XM")}
    assert fingers["XMiso_in_tim"] == fingers["XMdum_in_tim"] == fingers["XMpre_rbl_tim"] == bench.timing_units
    assert fingers["XMpre_rbl_ref"] == bench.reference_precharge
    assert fingers.get("XMload_ref", 0) == bench.reference_load.count
    assert fingers["XMpre_rbl0"] == fingers["XMiso_in0"] == 1
    nets = {word.lower() for words in devices for word in words[1:]}
    instances = {name.lower() for name in names}
    for name in retention.saved(bench):
        node = name[2:-1]
        if "." in node:
            instance, inner = node.split(".")
            assert instance in instances and inner == "sn", name
        else:
            assert node in nets, name
