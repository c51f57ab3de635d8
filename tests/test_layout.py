import re
import shutil

import pytest

from conftest import CASES, ROOT, magic
from rajcellsizer.area import bounding_box

CELL = ROOT / "layout" / "gc3t_cell.tcl"
TILE = ROOT / "layout" / "gc3t_tile.tcl"


@pytest.fixture(autouse=True)
def default_sizes_file(monkeypatch):
    monkeypatch.delenv("GC3T_SIZES", raising=False)


def build_cell(tmp_path, case=None):
    environment = {"LAYOUT_DIR": str(tmp_path)}
    if case:
        environment["GC3T_SIZES"] = str(CASES / case)
    return magic(CELL, environment)


def test_sizes_file_builds_the_cell(tools, tmp_path):
    result = build_cell(tmp_path)
    assert result.returncode == 0, result.stderr
    # the generator prints the pitch; shapes shared with a mirrored neighbour reach past it
    pitch = re.search(r"gc3t_cell: (\S+) x (\S+) um", result.stdout)
    assert pitch, result.stdout
    width, height = bounding_box(tmp_path / "gc3t_cell.gds")
    assert float(pitch[1]) < width and float(pitch[2]) < height
    assert (tmp_path / "gc3t_cell.mag").is_file()


def test_first_sizes_build_the_cell_of_the_first_drawing(tools, tmp_path):
    result = build_cell(tmp_path, "sizes_first.yaml")
    assert result.returncode == 0, result.stderr
    assert "gc3t_cell: 2.200 x 1.480 um" in result.stdout
    # signoff's area figure for this drawing was 4.048 um2, the bounding box
    assert bounding_box(tmp_path / "gc3t_cell.gds") == pytest.approx((2.34, 1.73), abs=1e-6)


def implant(gds):
    """The lvt implant (125/44) of a cell, as one box in um, or None."""
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(gds))
    region = klayout.db.Region(layout.top_cell().begin_shapes_rec(layout.layer(125, 44)))
    return None if region.is_empty() else (region.count(), region.bbox().to_dtype(layout.dbu))


def test_an_lvt_read_strip_keeps_the_box_and_runs_its_implant_to_three_edges(tools, tmp_path):
    plain, lvt = tmp_path / "plain", tmp_path / "lvt"
    assert build_cell(plain, "sizes_first.yaml").returncode == 0
    result = build_cell(lvt, "sizes_first_lvt.yaml")
    assert result.returncode == 0, result.stderr
    assert "gc3t_cell: 2.200 x 1.480 um" in result.stdout
    assert bounding_box(lvt / "gc3t_cell.gds") == bounding_box(plain / "gc3t_cell.gds")
    assert implant(plain / "gc3t_cell.gds") is None
    count, box = implant(lvt / "gc3t_cell.gds")
    # one piece from 0.18 um left of the read strip to the right edge, over the whole height, so that it
    # meets its mirror images; the read strip starts 1.335 um in at W 0.42
    assert count == 1
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((1.155, 0.0, 2.2, 1.48), abs=1e-6)


def test_missing_sizes_file_stops_the_build(tools, tmp_path):
    copy = tmp_path.resolve() / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(CELL, copy / "layout")
    shutil.copy(ROOT / "layout" / "rules.tcl", copy / "layout")
    result = magic(copy / "layout" / "gc3t_cell.tcl", {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert f"sizes file {copy / 'specs' / 'gc3t_sizes.yaml'} cannot be read" in result.stderr
    assert not (tmp_path / "gc3t_cell.gds").exists()
    assert not (tmp_path / "gc3t_cell.mag").exists()


def test_length_at_the_limit_builds(tools, tmp_path):
    assert build_cell(tmp_path, "sizes_mr_l_at_limit.yaml").returncode == 0


def test_longer_devices_make_a_taller_cell(tools, tmp_path):
    result = build_cell(tmp_path, "sizes_longer.yaml")
    assert result.returncode == 0, result.stderr
    assert "gc3t_cell: 2.200 x 1.580 um" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("sizes_mr_l_short.yaml", "mr_l = 0.145 um is below the nfet_01v8 length 0.15 um"),
    ("sizes_mw_w_narrow.yaml", "mw_w = 0.415 um is below the drawn width 0.42 um"),
    ("sizes_ms_l_off_grid.yaml", "ms_l = 0.5025 is off the 0.005 um grid"),
    ("sizes_mw_l_unit.yaml", "mw_l is not a number: 0.18um"),
    ("sizes_mw_l_no_value.yaml", "size mw_l is missing"),
    ("sizes_mr_w_missing.yaml", "size mr_w is missing"),
    ("sizes_ms_wider_than_mr.yaml", "ms_w and mr_w must be equal"),
    ("no_such_sizes.yaml", "cannot be read"),
    ("sizes_unknown_key.yaml", "names an unknown size mw_ww"),
    ("sizes_empty.yaml", "holds no sizes"),
    ("sizes_garbled.yaml", "is not valid YAML"),
    ("sizes_no_cell.yaml", "has no cell section"),
    ("sizes_ms_missing.yaml", "has no transistor ms"),
    ("sizes_unknown_transistor.yaml", "names an unknown transistor mx"),
    ("sizes_pfet.yaml", 'cell device "pfet_01v8", but the generator draws nfet_01v8 only'),
    ("sizes_read_nokit.yaml", 'MS and MR the device "nfet_01v8_nokit", but the generator draws'),
])
def test_bad_sizes_fail_and_write_nothing(tools, tmp_path, case, message):
    result = build_cell(tmp_path, case)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gc3t_cell.gds").exists()
    assert not (tmp_path / "gc3t_cell.mag").exists()


def test_stale_layout_is_removed_by_a_failed_build(tools, tmp_path):
    assert build_cell(tmp_path).returncode == 0
    assert build_cell(tmp_path, "sizes_mr_l_short.yaml").returncode == 1
    assert not (tmp_path / "gc3t_cell.gds").exists()


def test_tile_mirrors_odd_rows_and_columns(tools, tmp_path):
    assert build_cell(tmp_path, "sizes_first.yaml").returncode == 0
    result = magic(TILE, {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "gc3t_tile: 6.600 x 4.440 um" in result.stdout

    # 440 x 296 internal units of 5 nm is the 2.2 x 1.48 um cell
    lines = (tmp_path / "gc3t_tile.mag").read_text().splitlines()
    placed = {lines[index].split()[-1]: lines[index + 2] for index, line in enumerate(lines) if line.startswith("use ")}
    for row in range(3):
        for column in range(3):
            x_sign, x_shift = (-1, 440 * (column + 1)) if column % 2 else (1, 440 * column)
            y_sign, y_shift = (-1, 296 * (row + 1)) if row % 2 else (1, 296 * row)
            assert placed[f"X{row}{column}"] == f"transform {x_sign} 0 {x_shift} 0 {y_sign} {y_shift}"


def test_tile_without_the_cell_fails(tools, tmp_path):
    result = magic(TILE, {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "build gc3t_cell first" in result.stderr
    assert not (tmp_path / "gc3t_tile.gds").exists()
