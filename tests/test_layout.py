import re
import shlex
import shutil

import pytest

from conftest import CASES, ROOT, magic
from rajcellsizer.area import bounding_box

CELL = ROOT / "layout" / "gc3t_cell.tcl"
TILE = ROOT / "layout" / "gc3t_tile.tcl"
AMPLIFIER = ROOT / "layout" / "gc3t_sa.tcl"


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


def build_amplifier(tmp_path, case="sa_sizes.yaml"):
    return magic(AMPLIFIER, {"LAYOUT_DIR": str(tmp_path), "GC3T_SIZES": str(CASES / case)})


def extracted_devices(directory):
    """Every device as (model, x, y, w, l, gate, terminals), in Magic's internal units, from its extraction."""
    script = directory / "extract.tcl"
    script.write_text("load gc3t_sa -silent\nextract no all\nextract all\nquit -noprompt\n")
    result = magic(script, {}, cwd=directory)
    assert result.returncode == 0, result.stderr
    devices = []
    for line in (directory / "gc3t_sa.ext").read_text().splitlines():
        if line.startswith("device "):
            fields = shlex.split(line)
            length, width = (int(field.split("=")[1]) for field in fields[7:9])
            devices.append((fields[2], int(fields[3]), int(fields[4]), width, length, fields[10],
                            frozenset({fields[13], fields[16]})))
    return devices


def pair_fingers(directory):
    """The input pair's fingers bottom to top as (y, x, w, gate, terminals), from Magic's extraction."""
    fingers = []
    for model, x, y, w, _, gate, terminals in extracted_devices(directory):
        if model.endswith("nfet_01v8") and gate in ("IN", "IN_REF", "VSS") and "TAIL" in terminals:
            fingers.append((y, x, w, gate, set(terminals)))
    return sorted(fingers)


def test_amplifier_fits_two_cell_columns(tools, tmp_path):
    result = build_amplifier(tmp_path)
    assert result.returncode == 0, result.stderr
    size = re.search(r"gc3t_sa: (\S+) x (\S+) um", result.stdout)
    assert size, result.stdout
    assert bounding_box(tmp_path / "gc3t_sa.gds", "gc3t_sa") == pytest.approx((float(size[1]), float(size[2])), abs=1e-6)
    assert float(size[1]) <= 2 * 2.92


# strips between the gates: T tail, N XN, P XP
@pytest.mark.parametrize("case, order, strips", [
    ("sa_sizes.yaml", "DAABBBBAAD", "TTNTPTPTNTT"),
    ("sa_sizes_eight_fingers.yaml", "DAABBBBAAAABBBBAAD", "TTNTPTPTNTNTPTPTNTT"),
])
def test_input_pair_is_common_centroid_in_one_row(tools, tmp_path, case, order, strips):
    assert build_amplifier(tmp_path, case).returncode == 0
    fingers = pair_fingers(tmp_path)
    assert "".join({"IN": "A", "IN_REF": "B", "VSS": "D"}[gate] for *_, gate, _ in fingers) == order
    assert len({(x, w) for _, x, w, _, _ in fingers}) == 1

    # each finger's strips are the one below it and the one above, from the outer tail strip up
    below = ["TAIL"]
    for *_, terminals in fingers:
        assert below[-1] in terminals
        below.append(next(iter(terminals - {below[-1]}), below[-1]))
    assert "".join({"TAIL": "T", "XN": "N", "XP": "P"}[net] for net in below) == strips


MIRROR_NETS = {"OUTN": "OUTP", "OUTP": "OUTN", "ZERO": "ONE", "ONE": "ZERO", "DOUT": "DOUT_N", "DOUT_N": "DOUT"}


def net_name(net, mirror=False):
    # the nor gates' series nodes carry names Magic makes up from their place
    if net.startswith("a_"):
        return "series"
    return MIRROR_NETS.get(net, net) if mirror else net


@pytest.mark.parametrize("case", ["sa_sizes.yaml", "sa_sizes_eight_fingers.yaml"])
def test_output_inverters_and_latch_are_mirror_images(tools, tmp_path, case):
    result = build_amplifier(tmp_path, case)
    assert result.returncode == 0, result.stderr
    width = round(float(re.search(r"gc3t_sa: (\S+) x", result.stdout)[1]) / 0.005)
    devices = [device for device in extracted_devices(tmp_path)
               if {device[5], *device[6]} & {"ZERO", "ONE"} or device[5] in ("DOUT", "DOUT_N")]
    # two inverters and two nor gates of two pfets and two nfets each
    assert len(devices) == 12

    placed = {(model, x, y, w, l, net_name(gate), frozenset(map(net_name, terminals)))
              for model, x, y, w, l, gate, terminals in devices}
    for model, x, y, w, l, gate, terminals in devices:
        image = (model, width - x - w, y, w, l, net_name(gate, True),
                 frozenset(net_name(terminal, True) for terminal in terminals))
        assert image in placed, f"{model} on {gate} at ({x}, {y}) has no mirror image"


@pytest.mark.parametrize("case, message", [
    ("sa_sizes_no_buffers.yaml", "has no device buffer_n"),
    ("sa_sizes_tail_l_no_value.yaml", "gc3t_sa: size tail_l is missing"),
    ("sa_sizes_latch_n_w_unit.yaml", "gc3t_sa: size latch_n_w is not a number: 1um"),
    ("sa_sizes_reset_l_off_grid.yaml", "gc3t_sa: size reset_l = 0.1525 is off the 0.005 um grid"),
])
def test_bad_amplifier_sizes_fail_and_write_nothing(tools, tmp_path, case, message):
    result = build_amplifier(tmp_path, case)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gc3t_sa.gds").exists()
    assert not (tmp_path / "gc3t_sa.mag").exists()
