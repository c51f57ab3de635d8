import pytest

from conftest import CASES, ROOT, magic

CELL = ROOT / "layout" / "gc3t_cell.tcl"
QUAD = ROOT / "layout" / "gc3t_quad.tcl"


def build_cell(tmp_path, case=None):
    environment = {"LAYOUT_DIR": str(tmp_path)}
    if case:
        environment["GC3T_SIZES"] = str(CASES / case)
    return magic(CELL, environment)


def test_first_sizes_build_the_cell(tools, tmp_path):
    result = build_cell(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gc3t_cell: 2.200 x 1.480 um" in result.stdout
    assert (tmp_path / "gc3t_cell.gds").stat().st_size > 0
    assert (tmp_path / "gc3t_cell.mag").is_file()


def test_length_at_the_limit_builds(tools, tmp_path):
    assert build_cell(tmp_path, "sizes_mr_l_at_limit.tcl").returncode == 0


def test_longer_devices_make_a_taller_cell(tools, tmp_path):
    result = build_cell(tmp_path, "sizes_longer.tcl")
    assert result.returncode == 0, result.stderr
    assert "gc3t_cell: 2.200 x 1.580 um" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("sizes_mr_l_short.tcl", "mr_l = 0.145 um is below the nfet_01v8 length 0.15 um"),
    ("sizes_mw_w_narrow.tcl", "mw_w = 0.415 um is below the drawn width 0.42 um"),
    ("sizes_ms_l_off_grid.tcl", "ms_l = 0.5025 is off the 0.005 um grid"),
    ("sizes_mw_l_unit.tcl", "mw_l is not a number: 0.18um"),
    ("sizes_odd_list.tcl", "is not a list of names and values"),
    ("sizes_ms_wider_than_mr.tcl", "ms_w and mr_w must be equal"),
    ("no_such_sizes.tcl", "cannot be read"),
])
def test_bad_sizes_fail_and_write_nothing(tools, tmp_path, case, message):
    result = build_cell(tmp_path, case)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gc3t_cell.gds").exists()


def test_stale_layout_is_removed_by_a_failed_build(tools, tmp_path):
    assert build_cell(tmp_path).returncode == 0
    assert build_cell(tmp_path, "sizes_mr_l_short.tcl").returncode == 1
    assert not (tmp_path / "gc3t_cell.gds").exists()


def test_quad_mirrors_the_cell(tools, tmp_path):
    assert build_cell(tmp_path).returncode == 0
    result = magic(QUAD, {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "gc3t_quad: 4.400 x 2.960 um" in result.stdout
    placements = [line for line in (tmp_path / "gc3t_quad.mag").read_text().splitlines() if line.startswith("transform")]
    assert placements == ["transform 1 0 0 0 1 0", "transform -1 0 880 0 1 0",
                          "transform 1 0 0 0 -1 592", "transform -1 0 880 0 -1 592"]


def test_quad_without_the_cell_fails(tools, tmp_path):
    result = magic(QUAD, {"LAYOUT_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "build gc3t_cell first" in result.stderr
    assert not (tmp_path / "gc3t_quad.gds").exists()
