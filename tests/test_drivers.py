"""The row, write and reference drivers: hand equations, the order check, the sizes they are drawn from, the
generated schematics and layouts, and the hand edges against the bench."""

import json
import math
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from conftest import CASES, ROOT, magic
from rajcellsizer import drivers, kit, size, spice

SPEC = ROOT / "specs" / "gc3t.yaml"
SIZES = ROOT / "specs" / "gc3t_sizes.yaml"
NANO, PICO, FEMTO = 1e-9, 1e-12, 1e-15
GENERATOR = ROOT / "xschem" / "gc3t_drivers.py"
CELLS = ("gc3t_rowdrv", "gc3t_wdrv", "gc3t_refdrv")


# hand equations against a calculation on paper

class Constant:
    """A device that carries the same current at any bias."""

    def __init__(self, current):
        self.value = current

    def current(self, vgs, vds):
        return np.full_like(np.asarray(vds, dtype=float), self.value)


class Ohmic:
    """A device that is a resistor between drain and source."""

    def __init__(self, resistance):
        self.resistance = resistance

    def current(self, vgs, vds):
        return np.asarray(vds, dtype=float) / self.resistance


def test_pull_time_is_charge_over_current():
    # 10 fF across 0.9 V on 10 uA is 0.9 ns; a stack of two takes twice as long
    assert drivers.pull_time(Constant(10e-6), 1.8, 0.0, 0.9, 10 * FEMTO) == pytest.approx(0.9 * NANO, rel=1e-3)
    assert drivers.pull_time(Constant(10e-6), 1.8, 1.8, 0.9, 10 * FEMTO, stack=2) == pytest.approx(1.8 * NANO,
                                                                                                   rel=1e-3)


def test_on_resistance_of_a_resistor_is_its_resistance():
    # a 1 kohm switch takes a capacitor to 90 % in ln 10 RC and to 0.3 V in ln(1.8 / 0.3) RC
    assert drivers.on_resistance(Ohmic(1e3), 1.8, True, 0.9 * 1.8) == pytest.approx(1e3, rel=0.02)
    assert drivers.on_resistance(Ohmic(1e3), 1.8, False, 0.3) == pytest.approx(1e3, rel=0.02)


def test_far_edge_adds_half_the_line_to_the_driver():
    line = drivers.Line(load=40 * FEMTO, wiring=10 * FEMTO, resistance=100.0)
    # ln 10 (1 kohm x 60 fF + 100 ohm x 50 fF / 2)
    expected = math.log(10) * (1e3 * 60 * FEMTO + 100 * 50 * FEMTO / 2)
    assert drivers.far_edge(1e3, 60 * FEMTO, line, 0.9) == pytest.approx(expected)


def test_switching_point_of_a_balanced_nand_is_where_the_stack_halves():
    # two series NMOS of 4 uA/V against two parallel PMOS of 1 uA/V at the same bias: 2 I_n = 2 I_p (VDD - V)
    pmos, nmos = SimpleNamespace(current=lambda vgs, vds: 1e-6 * vgs), SimpleNamespace(current=lambda vgs, vds: 4e-6 * vgs)
    # I_n / 2 = 2 I_p: 2e-6 V = 2e-6 (1.8 - V), so V = 0.9
    assert drivers.switching_point(pmos, nmos, 1.8) == pytest.approx(0.9, abs=1e-6)


def test_first_stage_is_a_quarter_of_the_driver_on_the_grid():
    assert drivers.first_stage(8.0, 4.0) == (2.0, 1.0)
    # never below two fingers of the least width
    assert drivers.first_stage(1.0, 0.84) == (0.84, 0.84)
    assert drivers.round_width(1.001) == pytest.approx(1.01)


def test_rc_corners_follow_the_kit_figures():
    assert drivers.rc_factors("high") == pytest.approx((0.143 / 0.124, 1.19))
    assert drivers.rc_factors("low") == pytest.approx((0.105 / 0.124, 0.81))
    with pytest.raises(drivers.DriverError, match="no resistance and capacitance corner"):
        drivers.rc_factors("typical")


# the order of the reference lines

def values(**changes):
    base = {"ref_up_ns": 0.30, "tim_up_ns": 0.30, "wwl_on_ns": 0.40, "wwl_off_ns": 0.45, "ref_down_ns": 3.0,
            "tim_down_ns": 3.0}
    base.update(changes)
    return base


def test_order_holds_with_both_margins():
    judged = drivers.order(values())
    assert judged.holds
    assert judged.rise_margin == pytest.approx(0.10)
    assert judged.fall_margin == pytest.approx(2.55)


@pytest.mark.parametrize("late, early", [("ref_up_ns", "tim_up_ns"), ("tim_up_ns", "ref_up_ns")])
def test_the_later_line_sets_the_rise_margin(late, early):
    judged = drivers.order(values(**{late: 0.35, early: 0.20}))
    assert judged.rise_margin == pytest.approx(0.05)
    assert judged.rise_by == ("WBL_REF" if late == "ref_up_ns" else "WBL_TIM")


@pytest.mark.parametrize("first, second", [("ref_down_ns", "tim_down_ns"), ("tim_down_ns", "ref_down_ns")])
def test_the_earlier_line_sets_the_fall_margin(first, second):
    judged = drivers.order(values(**{first: 1.0, second: 2.0}))
    assert judged.fall_margin == pytest.approx(0.55)
    assert judged.fall_by == ("WBL_REF" if first == "ref_down_ns" else "WBL_TIM")


def test_a_line_just_late_or_just_early_breaks_the_order():
    assert not drivers.order(values(ref_up_ns=0.401)).holds
    assert drivers.order(values(ref_up_ns=0.399)).holds
    assert not drivers.order(values(tim_down_ns=0.449)).holds
    assert drivers.order(values(tim_down_ns=0.451)).holds
    # exactly together is not after
    assert not drivers.order(values(ref_up_ns=0.40)).holds


def test_order_check_passes_a_deck_that_holds_the_order(tmp_path):
    judged = drivers.check(CASES / "drivers_order_held.spice", tmp_path)
    assert judged.holds
    assert judged.fall_margin == pytest.approx(1.5433, abs=0.01)


def test_order_check_rejects_a_reference_line_falling_before_the_word_line(tmp_path):
    judged = drivers.check(CASES / "drivers_order_swapped.spice", tmp_path)
    assert not judged.holds
    assert judged.fall_by == "WBL_REF"
    assert judged.fall_margin < 0
    command = [sys.executable, "-m", "rajcellsizer.drivers", "check", str(CASES / "drivers_order_swapped.spice"),
               "--output", str(tmp_path / "command")]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert finished.returncode == 1
    assert "order broken: WBL_REF" in finished.stderr


def test_order_check_fails_a_deck_whose_edge_cannot_be_measured(tmp_path):
    with pytest.raises(spice.SpiceError, match="tim_near_down"):
        drivers.check(CASES / "drivers_order_no_fall.spice", tmp_path)


def test_order_check_fails_a_missing_deck(tmp_path):
    with pytest.raises(drivers.DriverError, match="cannot be read"):
        drivers.check(CASES / "no_such_deck.spice", tmp_path)


def test_a_figure_printed_twice_or_not_at_all_fails():
    with pytest.raises(drivers.DriverError, match="printed 2 times"):
        drivers.single_figures("a = 1\na = 2\n", ["a"], "log")
    with pytest.raises(drivers.DriverError, match="printed 0 times"):
        drivers.single_figures("b = 1\n", ["a"], "log")
    with pytest.raises(spice.SpiceError, match="not a number"):
        drivers.single_figures("a = nan\n", ["a"], "log")


# the edge target of the bench

def bench_row(corner="ss_hot", process="ss", temperature=85.0, supply=1.62, **edges):
    row = {"corner": corner, "process": process, "temperature": temperature, "supply": supply}
    row.update({name: 0.3 for name in drivers.EDGE_FIGURES})
    row.update(edges)
    return row


def test_an_edge_just_past_the_target_is_a_miss():
    s = drivers.settings(size.read_spec(SPEC))
    assert s.edge == pytest.approx(0.5 * NANO)
    assert drivers.edge_misses([bench_row(wwl_rise_ns=0.4999)], s) == []
    misses = drivers.edge_misses([bench_row(wwl_rise_ns=0.5001)], s)
    assert misses == ["ss_hot wwl_rise_ns = 0.5001 ns, over 0.5 ns"]
    # only the edge condition's corners are judged
    assert drivers.edge_misses([bench_row("tt", "tt", 25.0, 1.8, wwl_rise_ns=0.9), bench_row()], s) == []


def test_a_bench_without_the_edge_corner_fails():
    s = drivers.settings(size.read_spec(SPEC))
    with pytest.raises(drivers.DriverError, match="no corner of the bench"):
        drivers.edge_misses([bench_row("tt", "tt", 25.0, 1.8)], s)


# the sizes the drivers are drawn from

def sizes_with(tmp_path, change):
    document = yaml.safe_load(SIZES.read_text())
    change(document)
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(document))
    return path


def test_committed_sizes_hold_every_driver():
    found = drivers.read_sizes(SIZES)
    assert found[("reference", "delay_stages")] % 2 == 0
    for group, names in (("row", drivers.ROW_DEVICES), ("write", drivers.WRITE_DEVICES),
                         ("reference", drivers.REFERENCE_DEVICES)):
        for name in names:
            assert found[(group, name)][0] == ("nfet_01v8" if name.endswith("_n") else "pfet_01v8")


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("drivers"), "has no drivers section"),
    (lambda d: d["drivers"].pop("write"), "drivers.write is missing"),
    (lambda d: d["drivers"]["row"].pop("wwl_p"), "drivers.row.wwl_p is missing"),
    (lambda d: d["drivers"]["row"]["wwl_p"].update(device="nfet_01v8"), "must be pfet_01v8"),
    (lambda d: d["drivers"]["row"]["wwl_p"].update(w="4um"), "must be a number"),
    (lambda d: d["drivers"]["row"]["wwl_p"].update(w=4.0025), "off the 0.005 um grid"),
    (lambda d: d["drivers"]["write"]["output_n"].update(l=0.145), "below the least drawn size"),
    (lambda d: d["drivers"]["reference"].update(delay_stages=3), "even whole number"),
])
def test_bad_driver_sizes_are_refused(tmp_path, change, message):
    with pytest.raises(drivers.DriverError, match=message):
        drivers.read_sizes(sizes_with(tmp_path, change))


def test_missing_or_garbled_sizes_are_refused(tmp_path):
    with pytest.raises(drivers.DriverError, match="cannot be read"):
        drivers.read_sizes(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("drivers: [row: {\n")
    with pytest.raises(drivers.DriverError, match="not valid YAML"):
        drivers.read_sizes(garbled)


def test_sizing_specification_needs_its_drivers_section():
    spec = size.read_spec(SPEC)
    spec.pop("drivers")
    with pytest.raises(drivers.DriverError, match="drivers section is missing"):
        drivers.settings(spec)
    spec = size.read_spec(SPEC)
    spec["drivers"]["edge_ns"] = 0
    with pytest.raises(drivers.DriverError, match="edge_ns must be a positive number"):
        drivers.settings(spec)


# generated schematics and symbols

@pytest.mark.parametrize("name", [f"{cell}.{kind}" for cell in CELLS for kind in ("sch", "sym")]
                         + ["gc3t_rowdrv_tile.sch", "gc3t_wdrv_tile.sch"])
def test_committed_schematics_are_the_generators(tmp_path, name):
    target = tmp_path / name
    subprocess.run([sys.executable, str(GENERATOR), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / name).read_text()


def test_schematic_sizes_match_the_sizes_file():
    found = drivers.read_sizes(SIZES)
    text = (ROOT / "xschem" / "gc3t_rowdrv.sch").read_text()
    placed = dict(re.findall(r"name=(M\w+)\nW=(\S+)", text))
    assert float(placed["MW_P"]) == found[("row", "wwl_p")][1]
    assert float(placed["MWI_N"]) == found[("row", "wwl_input_n")][1]
    text = (ROOT / "xschem" / "gc3t_refdrv.sch").read_text()
    stages = found[("reference", "delay_stages")]
    assert len(re.findall(r"name=MD\d+_N", text)) == stages


def test_generator_refuses_garbled_sizes(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("drivers: [row: {\n")
    finished = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "gc3t_rowdrv.sch"), "--sizes",
                               str(garbled)], capture_output=True, text=True)
    assert finished.returncode == 1
    assert "not valid YAML" in finished.stderr
    assert not (tmp_path / "gc3t_rowdrv.sch").exists()


# layouts

def build(tmp_path, cell, sizes=None):
    environment = {"LAYOUT_DIR": str(tmp_path)}
    if sizes:
        environment["GC3T_SIZES"] = str(sizes)
    return magic(ROOT / "layout" / f"{cell}.tcl", environment)


@pytest.fixture
def cell_folder(tools, tmp_path):
    result = magic(ROOT / "layout" / "gc3t_cell.tcl", {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    return tmp_path


def labels(path):
    return {match[5]: (match[0], *(int(value) * 0.005 for value in match[1:5]))
            for match in re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", path.read_text(),
                                    re.MULTILINE)}


def test_row_driver_takes_the_cells_height_and_word_line_tracks(cell_folder):
    result = build(cell_folder, "gc3t_rowdrv")
    assert result.returncode == 0, result.stderr
    cell = labels(cell_folder / "gc3t_cell.mag")
    driver = labels(cell_folder / "gc3t_rowdrv.mag")
    height = float(re.search(r"gc3t_rowdrv: \S+ x (\S+) um", result.stdout)[1])
    assert height == pytest.approx(float(re.search(r"FIXED_BBOX 0 0 \d+ (\d+)",
                                                   (cell_folder / "gc3t_cell.mag").read_text())[1]) * 0.005)
    for name in ("WWL", "RWL"):
        assert driver[name][0] == "metal1"
        assert driver[name][2] == pytest.approx(cell[name][2])
        assert driver[name][4] == pytest.approx(cell[name][4])


def test_write_driver_takes_the_cells_width_and_bitline(cell_folder):
    result = build(cell_folder, "gc3t_wdrv")
    assert result.returncode == 0, result.stderr
    width = float(re.search(r"gc3t_wdrv: (\S+) x", result.stdout)[1])
    assert width == pytest.approx(2.78)
    cell, driver = labels(cell_folder / "gc3t_cell.mag"), labels(cell_folder / "gc3t_wdrv.mag")
    assert driver["WBL"][0] == "metal2"
    assert (driver["WBL"][1] + driver["WBL"][3]) / 2 == pytest.approx((cell["WBL"][1] + cell["WBL"][3]) / 2)
    assert driver["WBL"][2] == 0


def test_reference_driver_builds(tools, tmp_path):
    result = build(tmp_path, "gc3t_refdrv")
    assert result.returncode == 0, result.stderr
    assert set(labels(tmp_path / "gc3t_refdrv.mag")) == {f"WROW{row}" for row in range(8)} | {
        "WBL_REF", "WBL_TIM", "EN_N", "VDD", "VSS"}


@pytest.mark.parametrize("cell, change, message", [
    ("gc3t_rowdrv", lambda d: d["drivers"]["row"]["rwl_p"].update(w=3), "wwl_p and rwl_p must be equal"),
    ("gc3t_rowdrv", lambda d: d["drivers"]["row"]["wwl_p"].update(w="4um"), "is not a number"),
    ("gc3t_wdrv", lambda d: d["drivers"]["write"]["input_n"].update(w=1), "input_n and output_n must be equal"),
    ("gc3t_wdrv", lambda d: d["drivers"]["write"].pop("output_p"), "has no device drivers.write.output_p"),
    ("gc3t_refdrv", lambda d: d["drivers"]["reference"]["line_p"].update(l=0.1525), "off the 0.005 um grid"),
    ("gc3t_refdrv", lambda d: d.pop("drivers"), "has no drivers.reference section"),
])
def test_bad_sizes_stop_a_driver_layout(cell_folder, cell, change, message):
    result = build(cell_folder, cell, sizes_with(cell_folder, change))
    assert result.returncode == 1
    assert message in result.stderr
    assert not (cell_folder / f"{cell}.gds").exists()


def test_driver_layouts_refuse_a_missing_sizes_file(cell_folder):
    for cell in CELLS:
        result = build(cell_folder, cell, cell_folder / "none.yaml")
        assert result.returncode == 1
        assert "cannot be read" in result.stderr


def test_row_driver_without_the_cell_fails(tools, tmp_path):
    result = build(tmp_path, "gc3t_rowdrv")
    assert result.returncode == 1
    assert "build gc3t_cell first" in result.stderr


# the hand edges against the bench at ss_hot

EDGE_CORNER = "ss_hot"


def bench_figures(tmp_path):
    """The bench's figures at ss_hot: those of build/drivers/bench.json when it is newer than the sizes file and
    the driver schematics, or a run of its own."""
    recorded = ROOT / "build" / "drivers" / "bench.json"
    sources = [SIZES] + [ROOT / "xschem" / f"{cell}.sch" for cell in CELLS] + [ROOT / "rajcellsizer" / "drivers.py"]
    if recorded.is_file() and all(recorded.stat().st_mtime > path.stat().st_mtime for path in sources):
        rows = {row["corner"]: row for row in json.loads(recorded.read_text())}
        if EDGE_CORNER in rows:
            return rows[EDGE_CORNER]
    s = drivers.settings(size.read_spec(SPEC))
    corner = next(item for item in drivers.corners([drivers.DEFAULT_LIMITS]) if item.name == EDGE_CORNER)
    document = yaml.safe_load(SIZES.read_text())
    deck = drivers.bench_deck(kit.load(), corner, drivers.netlist_texts(tmp_path / "netlist"), s,
                              document["reference"]["units"], document["timing"]["units"])
    log = spice.run(deck, tmp_path / "run", "drivers")
    return drivers.single_figures(log, drivers.EDGE_FIGURES + drivers.ORDER_FIGURES, "bench")


def hand_figures():
    spec = size.read_sizing(size.read_spec(SPEC))
    processes, temperatures = ["ss"], [85.0]
    document = yaml.safe_load(SIZES.read_text())
    comparison = size.Library(ROOT / "build" / "tables", "nfet_01v8_lvt", processes, temperatures)
    sizer = size.Sizer(spec, ROOT / "build" / "tables", processes, temperatures, comparison=comparison)
    cell = {f"{name}_{key}": float(document["cell"][name][key]) for name in ("mw", "ms", "mr") for key in ("w", "l")}
    cell["read_device"] = document["cell"]["read_device"]
    trial = SimpleNamespace(cell=cell, units=document["reference"]["units"],
                            timing_units=document["timing"]["units"])
    result = drivers.size(sizer, trial)
    condition = next(item for item in result.figures if item.condition.supply == 1.62)
    return result, condition.values


def test_hand_edges_hold_to_the_bench_at_ss_hot(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    result, hand = hand_figures()
    # the hand sizes are those drawn
    drawn = drivers.read_sizes(SIZES)
    assert drawn[("row", "wwl_p")][1] == result.sizes["row"]["wwl_p"]["w"]
    bench = bench_figures(tmp_path)
    pairs = {"WWL rise": (hand["wwl"]["wwl_rise"], bench["wwl_rise_ns"]),
             "RWL rise": (hand["rwl"]["rise"], bench["rwl_rise_ns"]),
             "WBL rise": (hand["wbl"]["rise"], bench["wbl_rise_ns"])}
    for what, (by_hand, simulated) in pairs.items():
        ratio = simulated / (by_hand / NANO)
        print(f"{what}: hand {by_hand / NANO:.3f} ns, bench {simulated:.3f} ns, ratio {ratio:.2f}")
        # a hand figure half or twice as large falls outside
        assert 0.7 <= ratio <= 1.45, what


def placements(path):
    lines = path.read_text().splitlines()
    return {lines[index].split()[-1]: lines[index + 2] for index, line in enumerate(lines) if line.startswith("use ")}


def test_row_driver_tile_turns_the_middle_row_upside_down(cell_folder):
    assert build(cell_folder, "gc3t_rowdrv").returncode == 0
    result = magic(ROOT / "layout" / "gc3t_rowdrv_tile.tcl", {"LAYOUT_DIR": str(cell_folder)})
    assert result.returncode == 0, result.stderr
    width = int(re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)", (cell_folder / "gc3t_rowdrv.mag").read_text())[1])
    height = int(re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)", (cell_folder / "gc3t_cell.mag").read_text())[2])
    placed = placements(cell_folder / "gc3t_rowdrv_tile.mag")
    for row in range(3):
        flip = "-1" if row % 2 else "1"
        shift = (row + 1) * height if row % 2 else row * height
        assert placed[f"XD{row}"] == f"transform 1 0 0 0 {flip} {shift}"
        assert placed[f"XC{row}"] == f"transform 1 0 {width} 0 {flip} {shift}"


def test_write_driver_tile_stands_on_the_top_rows_cells(cell_folder):
    assert build(cell_folder, "gc3t_wdrv").returncode == 0
    result = magic(ROOT / "layout" / "gc3t_wdrv_tile.tcl", {"LAYOUT_DIR": str(cell_folder)})
    assert result.returncode == 0, result.stderr
    width, height = (int(value) for value in re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)",
                                                       (cell_folder / "gc3t_cell.mag").read_text()).groups())
    placed = placements(cell_folder / "gc3t_wdrv_tile.mag")
    for column in range(3):
        flip = "-1" if column % 2 else "1"
        shift = (column + 1) * width if column % 2 else column * width
        assert placed[f"XC{column}"] == f"transform {flip} 0 {shift} 0 -1 {height}"
        assert placed[f"XW{column}"] == f"transform {flip} 0 {shift} 0 1 {height}"


@pytest.mark.parametrize("tile, missing", [("gc3t_rowdrv_tile", "gc3t_rowdrv"), ("gc3t_wdrv_tile", "gc3t_wdrv")])
def test_a_tile_without_its_driver_fails(cell_folder, tile, missing):
    result = magic(ROOT / "layout" / f"{tile}.tcl", {"LAYOUT_DIR": str(cell_folder)})
    assert result.returncode == 1
    assert f"build {missing} first" in result.stderr
    assert not (cell_folder / f"{tile}.gds").exists()


# the least driver of the ladder, and the corners of the bench

def ladder_sizer(edges):
    """A sizer whose buffer edge at each driver width is given, against the 0.5 ns target held to 0.8."""
    sizer = drivers.DriverSizer.__new__(drivers.DriverSizer)
    sizer.settings = drivers.settings(size.read_spec(SPEC))
    sizer.edge_condition = None
    sizer.lines = lambda condition: {"wwl": None}
    sizer.buffer = lambda condition, stage, driver, line: {"rise": edges[driver[0]] * NANO,
                                                           "fall": edges[driver[1]] * NANO}
    return sizer


def test_least_driver_is_the_first_width_within_the_target():
    # 0.4 ns is the target: 0.4001 at W 2 is past it, 0.3999 at W 3 within
    edges = {width: 1.0 for width in drivers.WIDTHS}
    edges.update({2.0: 0.4001, 3.0: 0.3999, 4.0: 0.2})
    width, tried, met = ladder_sizer(edges).least_buffer("wwl", "rise", fixed=0.84)
    assert (width, met) == (3.0, True)
    assert tried[-1] == (3.0, pytest.approx(0.3999 * NANO))


def test_no_width_within_the_target_is_unmet():
    width, _, met = ladder_sizer({width: 0.41 for width in drivers.WIDTHS}).least_buffer("wwl", "fall", fixed=1.0)
    assert (width, met) == (drivers.WIDTHS[-1], False)


def test_bench_corners_are_the_lock_then_the_crossings_once_each():
    found = drivers.corners([drivers.DEFAULT_LIMITS, drivers.DEFAULT_CROSSINGS])
    names = [corner.name for corner in found]
    assert names[:8] == ["tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot", "ss_cold", "sf_hot_low", "fs_hot_low"]
    assert names[8:] == ["ff_hot_low", "ss_hot_low_rc", "ff_hot_high_rc", "ff_cold", "fs_cold"]
    assert {corner.name: corner.rc for corner in found}["ss_hot_low_rc"] == "low"


def test_bench_corners_refuse_unequal_res_and_cap_and_a_missing_file(tmp_path):
    mixed = tmp_path / "mixed.toml"
    mixed.write_text('[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\nres = "high"\ncap = "low"\n')
    with pytest.raises(drivers.DriverError, match="res high and cap low"):
        drivers.corners([mixed])
    with pytest.raises(drivers.DriverError, match="cannot be read"):
        drivers.corners([tmp_path / "none.toml"])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(drivers.DriverError, match="cannot be read"):
        drivers.corners([garbled])


def test_a_netlist_without_its_subcircuit_fails():
    with pytest.raises(drivers.DriverError, match="holds no subcircuit gc3t_wdrv"):
        drivers.subcircuits(".subckt gc3t_cell A B\n.ends\n", ["gc3t_cell", "gc3t_wdrv"], "netlist")
