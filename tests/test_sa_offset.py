import os
import re
import shutil
import subprocess

import pytest
import yaml

from conftest import CASES, ROOT
from rajcellsizer import sa_offset

SIZES = ROOT / "specs" / "gc3t_sizes.yaml"


def instances(text, symbol):
    return re.findall(r"^C \{" + re.escape(symbol) + r"\} \S+ \S+ \S+ \S+ \{name=([^\s}]+)", text, re.MULTILINE)


def pins(text, symbol):
    """Each instance's pin labels, in the order the sheet places them."""
    found = {}
    name = None
    for line in text.splitlines():
        placed = re.match(r"^C \{" + re.escape(symbol) + r"\} \S+ \S+ \S+ \S+ \{name=([^\s}]+)", line)
        if placed:
            name = placed.group(1)
            found[name] = []
        elif name and line.startswith("C {devices/lab_pin.sym}"):
            found[name].append(re.search(r"lab=(\S+)\}", line).group(1))
        elif not line.startswith("C {devices/lab_pin.sym}"):
            name = None
    return found


@pytest.fixture(scope="module")
def sheet():
    return sa_offset.schematic(sa_offset.load(ROOT / "specs" / "gc3t.yaml", SIZES))


def test_committed_bench_is_the_generators(sheet):
    assert sheet == (ROOT / "benches" / "sa_offset.sch").read_text()


def test_eight_amplifiers_share_one_reference_line(sheet):
    amplifiers = pins(sheet, "gc3t_sa.sym")
    assert sorted(amplifiers) == [f"Xsa{column}" for column in range(8)]
    for column, (name, labels) in enumerate(sorted(amplifiers.items())):
        assert labels == ["PRE_N", "ISO", "ISO_N", "CLK", f"RBL{column}", "RBL_REF", f"DOUT{column}", "VDD", "GND"]


def test_lines_carry_the_blocks_cells(sheet):
    sizes = yaml.safe_load(SIZES.read_text())
    cells = pins(sheet, "gc3t_cell.sym")
    on = {}
    for labels in cells.values():
        on[labels[3]] = on.get(labels[3], 0) + 1
    assert on == {"RBL0": 8, "RBL_REF": 8 * sizes["reference"]["units"]}
    precharge = [name for name in instances(sheet, "sky130_fd_pr/pfet_01v8.sym") if name.startswith("Mpre_rbl_ref")]
    assert len(precharge) == sizes["reference"]["precharge"]


def test_line_level_is_the_reference_at_the_sampling_edge(sheet):
    sizes = yaml.safe_load(SIZES.read_text())
    level = f"vdd - {sizes['reference']['position'] * sizes['timing']['drop_mv'] / 1000:.6g}"
    assert sheet.count(f'value="\\{{{level} + dv\\}}"') == 1
    assert sheet.count(f'value="\\{{{level}\\}}"') == 8


@pytest.mark.parametrize("case, message", [
    ("sa_offset_sizes_no_precharge.yaml", "precharge or the reference position cannot be read"),
    ("sa_offset_sizes_position_one.yaml", "reference position must lie between 0 and 1"),
])
def test_a_sizes_file_without_its_figures_fails(case, message):
    with pytest.raises(sa_offset.OffsetError, match=re.escape(message)):
        sa_offset.load(ROOT / "specs" / "gc3t.yaml", CASES / case)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sa_offset.OffsetError, match="cannot be read"):
        sa_offset.load(ROOT / "specs" / "gc3t.yaml", tmp_path / "none.yaml")


def schematic_deck(tmp_path, **settings):
    """The bench on the schematic cells, with some of its settings changed, as plain ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    original = {name: getattr(sa_offset, name) for name in settings}
    for name, value in settings.items():
        setattr(sa_offset, name, value)
    try:
        text = sa_offset.schematic(sa_offset.load(ROOT / "specs" / "gc3t.yaml", SIZES))
    finally:
        for name, value in original.items():
            setattr(sa_offset, name, value)
    (tmp_path / "sa_offset.sch").write_text(text)
    home = tmp_path / "home"
    home.mkdir()
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "--tcl",
                    "set undo_type memory", "-o", str(tmp_path), "-N", "netlist.spice", str(tmp_path / "sa_offset.sch")],
                   cwd=ROOT, env={**os.environ, "HOME": str(home)}, check=True, capture_output=True,
                   stdin=subprocess.DEVNULL, timeout=120)
    netlist = (tmp_path / "netlist.spice").read_text().splitlines()
    deck = ["* sa_offset on the schematic cells", ".param vdd=1.8", ".temp 25"] + netlist[1:]
    (tmp_path / "deck.spice").write_text("\n".join(deck) + "\n")
    return tmp_path / "deck.spice"


def test_a_trip_point_outside_the_span_fails_the_run(tools, tmp_path):
    deck = schematic_deck(tmp_path, SPAN=0.001)
    finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=300)
    output = finished.stdout + finished.stderr
    assert finished.returncode != 0
    assert re.search(r"trip point (below|above) the search span", output)
    assert "offset_mv" not in output


def test_a_balanced_step_ends_the_search_at_its_line_difference(tools, tmp_path):
    # every step counts as balanced, so the first, at no line difference, is the trip point
    deck = schematic_deck(tmp_path, BALANCED=10.0, FIRED=1.0)
    finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=300)
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0, output[-2000:]
    assert "the latch is balanced at step 0" in output
    assert "step 1 " not in output
    assert float(re.search(r"^line_mv = (\S+)$", output, re.MULTILINE).group(1)) == 0.0


def test_outputs_that_have_not_fired_fail_the_run(tools, tmp_path):
    # every step counts as unfired: both outputs above no part of the supply
    deck = schematic_deck(tmp_path, BALANCED=10.0, FIRED=0.0)
    finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=300)
    output = finished.stdout + finished.stderr
    assert finished.returncode != 0
    assert "the latch has not fired by the judging time" in output
    assert "offset_mv" not in output
