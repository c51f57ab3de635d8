import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, magic

GENERATOR = ROOT / "xschem" / "gc3t_ref.py"
TILE_GENERATOR = ROOT / "xschem" / "gc3t_ref_tile.py"
CELL = ROOT / "layout" / "gc3t_cell.tcl"
LAYOUT = ROOT / "layout" / "gc3t_ref.tcl"
TILE = ROOT / "layout" / "gc3t_ref_tile.tcl"


@pytest.fixture(autouse=True)
def default_files(monkeypatch):
    monkeypatch.delenv("GC3T_SIZES", raising=False)
    monkeypatch.delenv("GC3T_SPEC", raising=False)


def generate(target, sizes=None, spec=None):
    arguments = [sys.executable, str(GENERATOR), str(target)]
    if sizes or spec:
        arguments.append(str(sizes or ROOT / "specs" / "gc3t_sizes.yaml"))
    if spec:
        arguments.append(str(spec))
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


def instances(text):
    """Each gc3t_cell instance of a schematic, and the MLOAD capacitor's attributes if it is there."""
    cells = re.findall(r"^C \{gc3t_cell\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)\}", text, re.MULTILINE)
    load = re.search(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=MLOAD\nW=(\S+)\nL=(\S+)\n", text,
                     re.MULTILINE)
    return cells, load and load.groups()


# schematic

def test_committed_schematic_is_the_generators(tmp_path):
    result = generate(tmp_path / "gc3t_ref.sch")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gc3t_ref.sch").read_text() == (ROOT / "xschem" / "gc3t_ref.sch").read_text()


def test_committed_tile_schematic_is_the_generators(tmp_path):
    subprocess.run([sys.executable, str(TILE_GENERATOR), str(tmp_path / "gc3t_ref_tile.sch")], check=True)
    assert (tmp_path / "gc3t_ref_tile.sch").read_text() == (ROOT / "xschem" / "gc3t_ref_tile.sch").read_text()


@pytest.mark.parametrize("case, units, timing", [
    ("ref_sizes_units_2_timing_3.yaml", 2, 3),
    ("ref_sizes_units_3_timing_2.yaml", 3, 2),
])
def test_schematic_holds_the_counts_of_the_sizes_file(tmp_path, case, units, timing):
    result = generate(tmp_path / "gc3t_ref.sch", CASES / case)
    assert result.returncode == 0, result.stderr
    cells, load = instances((tmp_path / "gc3t_ref.sch").read_text())
    assert cells == [f"XREF{index}" for index in range(units)] + [f"XTIM{index}" for index in range(timing)]
    assert load == ("nfet_01v8", "4", "0.8")


def test_a_capacitor_count_other_than_the_rows_leaves_the_capacitor_out(tmp_path):
    result = generate(tmp_path / "gc3t_ref.sch", CASES / "ref_sizes_load_count_7.yaml")
    assert result.returncode == 0, result.stderr
    cells, load = instances((tmp_path / "gc3t_ref.sch").read_text())
    assert len(cells) == 8
    assert load is None


@pytest.mark.parametrize("sizes, spec, message", [
    ("ref_sizes_no_units.yaml", None, "reference.units is missing from"),
    ("ref_sizes_no_timing.yaml", None, "timing.units is missing from"),
    ("ref_sizes_units_zero.yaml", None, "reference.units in"),
    ("ref_sizes_units_word.yaml", None, "must be a whole number of 1 or more, not 'four'"),
    ("ref_sizes_timing_fraction.yaml", None, "timing.units in"),
    ("ref_sizes_load_count_negative.yaml", None, "must be a whole number of 0 or more, not -1"),
    ("ref_sizes_load_pfet.yaml", None, "but the layout draws nfet_01v8 only"),
    ("ref_sizes_load_no_length.yaml", None, "reference.load.l is missing from"),
    ("ref_sizes_garbled.yaml", None, "is not valid YAML"),
    ("sizes_empty.yaml", None, "is not valid YAML"),
    ("no_such_sizes.yaml", None, "cannot be read"),
    (None, "ref_spec_no_rows.yaml", "assumptions.rows is missing from"),
])
def test_bad_counts_fail_and_write_nothing(tmp_path, sizes, spec, message):
    target = tmp_path / "gc3t_ref.sch"
    result = generate(target, sizes and CASES / sizes, spec and CASES / spec)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


# netlist

def project_copy(tmp_path):
    """The Makefile, schematics and sizes files in a folder of their own."""
    shutil.copy2(ROOT / "Makefile", tmp_path)
    for name in ("xschem", "specs"):
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def netlist(folder, cell):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    result = subprocess.run(["make", "-s", f"PYTHON={sys.executable}", f"build/netlist/{cell}.spice"], cwd=folder,
                            env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert result.returncode == 0, result.stderr
    return (folder / "build" / "netlist" / f"{cell}.spice").read_text().splitlines()


def subcircuit(lines, name):
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(".ends", start)]


def test_netlist_joins_each_group_on_its_own_lines(tools, tmp_path):
    body = subcircuit(netlist(project_copy(tmp_path), "gc3t_ref"), "gc3t_ref")
    assert body[0] == ".subckt gc3t_ref WWL RWL WBL_REF RBL_REF WBL_TIM RBL_TIM VSS"
    cells = [line for line in body if line.endswith(" gc3t_cell")]
    assert cells == [f"XREF{index} WWL RWL WBL_REF RBL_REF VSS gc3t_cell" for index in range(4)] + \
        [f"XTIM{index} WWL RWL WBL_TIM RBL_TIM VSS gc3t_cell" for index in range(4)]
    assert [line for line in body if line.startswith("XM")] == \
        ["XMLOAD VSS RBL_REF VSS VSS sky130_fd_pr__nfet_01v8 L=0.8 W=4 nf=1 m=1"]


def test_netlist_of_unequal_counts(tools, tmp_path):
    folder = project_copy(tmp_path)
    assert generate(folder / "xschem" / "gc3t_ref.sch", CASES / "ref_sizes_units_3_timing_2.yaml").returncode == 0
    body = subcircuit(netlist(folder, "gc3t_ref"), "gc3t_ref")
    assert sum(line.endswith(" WWL RWL WBL_REF RBL_REF VSS gc3t_cell") for line in body) == 3
    assert sum(line.endswith(" WWL RWL WBL_TIM RBL_TIM VSS gc3t_cell") for line in body) == 2


# layout

@pytest.fixture(scope="module")
def cell_mag(tools, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    result = magic(CELL, {"LAYOUT_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    return folder / "gc3t_cell.mag"


def build(folder, cell_mag, case=None, spec=None):
    folder.mkdir(exist_ok=True)
    if cell_mag:
        shutil.copy(cell_mag, folder)
    environment = {"LAYOUT_DIR": str(folder)}
    if case:
        environment["GC3T_SIZES"] = str(CASES / case)
    if spec:
        environment["GC3T_SPEC"] = str(CASES / spec)
    return magic(LAYOUT, environment)


def fixed_box(mag):
    found = re.search(r"^string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)$", mag.read_text(), re.MULTILINE)
    assert found, mag
    return tuple(int(value) for value in found.groups())


def placements(mag):
    lines = mag.read_text().splitlines()
    return {lines[index].split()[-1]: lines[index + 2] for index, line in enumerate(lines) if line.startswith("use ")}


def test_row_is_as_high_as_the_cell_and_mirrors_odd_columns(cell_mag, tmp_path):
    result = build(tmp_path, cell_mag)
    assert result.returncode == 0, result.stderr
    cell_box, ref_box = fixed_box(cell_mag), fixed_box(tmp_path / "gc3t_ref.mag")
    assert cell_box[:2] == ref_box[:2] == (0, 0)
    assert ref_box[3] == cell_box[3]
    width = cell_box[2]
    printed = re.search(r"gc3t_ref: (\S+) x (\S+) um, 8 unit cells, one RBL_REF capacitor", result.stdout)
    assert printed, result.stdout
    assert round(float(printed[2]) / 0.005) == cell_box[3]
    assert round(float(printed[1]) / 0.005) == ref_box[2]

    # the capacitor takes the left end, and the unit cells follow it
    start = ref_box[2] - 8 * width
    assert start > 0
    placed = placements(tmp_path / "gc3t_ref.mag")
    assert sorted(placed) == [f"X{column}" for column in range(8)]
    for column in range(8):
        x = start + width * column
        assert placed[f"X{column}"] == (f"transform -1 0 {x + width} 0 1 0" if column % 2
                                        else f"transform 1 0 {x} 0 1 0")
    assert (tmp_path / "gc3t_ref.gds").is_file()


def extracted(folder):
    """Devices of the flattened row as (model, drain and source, gate, w, l) from Magic's extraction."""
    script = folder / "flat.tcl"
    script.write_text("load gc3t_ref -silent\nflatten gc3t_ref_flat\nload gc3t_ref_flat -silent\nextract no all\n"
                      "extract all\next2spice lvs\next2spice -o gc3t_ref_flat.spice\nquit -noprompt\n")
    result = magic(script, {}, cwd=folder)
    assert result.returncode == 0, result.stderr
    devices = []
    for line in (folder / "gc3t_ref_flat.spice").read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields[6:] if field.startswith(("w=", "l=")))
            devices.append((fields[5].removeprefix("sky130_fd_pr__"), frozenset((fields[1], fields[3])), fields[2],
                            float(sizes["w"]), float(sizes["l"])))
    return devices


@pytest.mark.parametrize("case, units, timing, load", [
    ("ref_sizes_units_2_timing_3.yaml", 2, 3, 1),
    ("ref_sizes_units_3_timing_2.yaml", 3, 2, 1),
    ("ref_sizes_load_count_7.yaml", 4, 4, 0),
])
def test_each_group_reaches_its_own_lines(cell_mag, tmp_path, case, units, timing, load):
    result = build(tmp_path, cell_mag, case)
    assert result.returncode == 0, result.stderr
    devices = extracted(tmp_path)

    def count(model, terminal, gate):
        return sum(1 for device in devices if device[0] == model and terminal in device[1] and device[2] == gate)

    assert count("nfet_01v8_lvt", "RBL_REF", "RWL") == units
    assert count("nfet_01v8_lvt", "RBL_TIM", "RWL") == timing
    assert count("nfet_01v8", "WBL_REF", "WWL") == units
    assert count("nfet_01v8", "WBL_TIM", "WWL") == timing
    capacitors = [device for device in devices if device[2] == "RBL_REF"]
    assert capacitors == [("nfet_01v8", frozenset({"VSS"}), "RBL_REF", 4.0, 0.8)] * load
    assert len(devices) == 3 * (units + timing) + load
    if not load:
        assert fixed_box(tmp_path / "gc3t_ref.mag")[2] == 8 * fixed_box(cell_mag)[2]


def test_missing_cell_stops_the_row(tools, tmp_path):
    result = build(tmp_path, None)
    assert result.returncode == 1
    assert f"{tmp_path / 'gc3t_cell.mag'} is missing, build gc3t_cell first" in result.stderr
    assert not (tmp_path / "gc3t_ref.gds").exists()
    assert not (tmp_path / "gc3t_ref.mag").exists()


def test_a_cell_without_its_metal_2_shield_stops_the_row(cell_mag, tmp_path):
    tmp_path.mkdir(exist_ok=True)
    text = re.sub(r"<< metal2 >>\n(rect .*\n)+", "", cell_mag.read_text())
    (tmp_path / "gc3t_cell.mag").write_text(text)
    result = build(tmp_path, None)
    assert result.returncode == 1
    assert "gc3t_cell has no metal 2 at" in result.stderr
    assert not (tmp_path / "gc3t_ref.gds").exists()


@pytest.mark.parametrize("case, spec, message", [
    ("ref_sizes_no_units.yaml", None, "reference.units is missing from"),
    ("ref_sizes_units_zero.yaml", None, 'must be a whole number of 1 or more, not "0"'),
    ("ref_sizes_units_word.yaml", None, 'must be a whole number of 1 or more, not "four"'),
    ("ref_sizes_timing_fraction.yaml", None, 'must be a whole number of 1 or more, not "2.5"'),
    ("ref_sizes_load_count_negative.yaml", None, 'must be a whole number of 0 or more, not "-1"'),
    ("ref_sizes_load_pfet.yaml", None, "but the generator draws nfet_01v8 only"),
    ("ref_sizes_garbled.yaml", None, "is not valid YAML"),
    ("no_such_sizes.yaml", None, "cannot be read"),
    (None, "ref_spec_no_rows.yaml", "assumptions.rows is missing from"),
])
def test_bad_counts_stop_the_row(cell_mag, tmp_path, case, spec, message):
    # a stale row from a good build must go too
    assert build(tmp_path, cell_mag).returncode == 0
    result = build(tmp_path, cell_mag, case, spec)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gc3t_ref.gds").exists()
    assert not (tmp_path / "gc3t_ref.mag").exists()


def test_tile_stacks_rows_upside_down_beside_a_data_column(cell_mag, tmp_path):
    assert build(tmp_path, cell_mag).returncode == 0
    result = magic(TILE, {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    width, height = fixed_box(tmp_path / "gc3t_ref.mag")[2:]
    placed = placements(tmp_path / "gc3t_ref_tile.mag")
    assert len(placed) == 6
    for row in range(3):
        y_sign, y_shift = (-1, height * (row + 1)) if row % 2 else (1, height * row)
        assert placed[f"XREF{row}"] == f"transform 1 0 0 0 {y_sign} {y_shift}"
        # the ninth column of the array is not mirrored
        assert placed[f"XDATA{row}"] == f"transform 1 0 {width} 0 {y_sign} {y_shift}"


def test_tile_without_the_row_fails(cell_mag, tmp_path):
    shutil.copy(cell_mag, tmp_path)
    result = magic(TILE, {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "build gc3t_ref first" in result.stderr
    assert not (tmp_path / "gc3t_ref_tile.gds").exists()
