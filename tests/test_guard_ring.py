import math
import subprocess
import sys

import pytest
from klayout import db

from conftest import ROOT
from rajcellsizer import guard_ring

GRID = 0.005
LAYERS = {"diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20),
          "licon": (66, 44), "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20),
          "met1_label": (68, 5)}

# the pair of the sizes file, 4 fingers a side, and 8 a side in two groups of A B B A
GOOD = "TAIL DUM TAIL A XN A TAIL B XP B TAIL B XP B TAIL A XN A TAIL DUM TAIL".split()
EIGHT = GOOD[:-2] + GOOD[3:]
UNORDERED = "TAIL DUM TAIL A XN A TAIL A XN A TAIL B XP B TAIL B XP B TAIL DUM TAIL".split()
ONE_DUMMY = GOOD[2:]
NETS = {"A": "IN", "B": "IN_REF", "DUM": "VSS"}

WIDTH = 1.0
STRIP = 0.29
GATE = 0.5
RING = 0.41
CUT = 0.17
PITCH = 0.6
# metal 1 line of each strip net, left edge in x; the lines mirror about the row's middle
LINES = {"XN": 0.0, "TAIL": 0.37, "XP": 0.74}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def spread(low, high, pitch=PITCH):
    """Contact centres from low to high, both included, at most one pitch apart."""
    count = max(1, math.ceil((high - low) / pitch - 1e-9))
    return [snap(low + (high - low) * index / count) for index in range(count + 1)]


def with_gap(centres, low, length):
    """Centres with none strictly between low and low + length, and one at each end of that stretch."""
    high = snap(low + length)
    kept = [centre for centre in centres if centre <= low - 2 * CUT or centre >= high + 2 * CUT]
    return sorted(kept + [snap(low), high])


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gc3t_sa")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, x, y))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def draw(path, order=GOOD, longer=None, gap=False, psdm_gap=False, contacts=None, bare_side=None,
         skip_label=None, skip_layer=None, tied=True, crossbar=False):
    """A pair row stacked along y in a p-tap ring, written to path.

    longer lengthens strips (by index in order) along the row, gap cuts the right side of the ring, contacts gives
    the ring's contact centres of a side along that side, and bare_side leaves one side without contacts. Untied,
    the dummies' li stops short of the ring's li and carries the VSS label itself.
    """
    drawing = Drawing()
    box, cut = drawing.box, drawing.cut
    longer = longer or {}

    # the row, bottom to top
    places, y = [], 0.0
    for index, token in enumerate(order):
        length = GATE if token in NETS else STRIP + longer.get(index, 0.0)
        places.append((token, y, snap(y + length)))
        y = snap(y + length)
    length = y
    box("diff", 0, 0, WIDTH, length)
    box("nsdm", -0.125, -0.125, WIDTH + 0.125, length + 0.125)

    hole = (-1.2, -1.0, WIDTH + 1.2, snap(length + 1.0))
    outer = (hole[0] - RING, hole[1] - RING, hole[2] + RING, hole[3] + RING)
    inputs = [(bottom, top) for token, bottom, top in places if token in ("A", "B")]
    bar = (min(bottom for bottom, _ in inputs), max(top for _, top in inputs)) if inputs else (0.0, 0.0)

    for token, bottom, top in places:
        middle = snap((bottom + top) / 2)
        if token in NETS:
            left = token in ("A", "DUM")
            right = token in ("B", "DUM")
            box("poly", -0.45 if left else -0.13, bottom, WIDTH + (0.45 if right else 0.13), top)
            for side, wanted in ((-1, left), (1, right)):
                if not wanted:
                    continue
                x = -0.315 if side < 0 else WIDTH + 0.315
                cut("licon", x, middle)
                box("li", x - 0.165, middle - 0.165, x + 0.165, middle + 0.165)
                # dummies reach the ring's li on both sides unless untied
                if token == "DUM":
                    reach = 0.1 if tied else -0.3
                    end = hole[0] - reach if side < 0 else hole[2] + reach
                    box("li", min(x, end), middle - 0.085, max(x, end), middle + 0.085)
                    if not tied:
                        drawing.label("li_label", "VSS", x, middle)
        else:
            for x in (0.235, WIDTH - 0.235):
                cut("licon", x, middle)
            box("li", 0, middle - 0.165, WIDTH, middle + 0.165)
            if token in LINES:
                cut("mcon", LINES[token] + 0.13, middle)

    # strip nets on metal 1, every line over the whole row
    first, last = places[0], places[-1]
    for net, x in LINES.items():
        box("met1", x, snap((first[1] + first[2]) / 2 - 0.115), x + 0.26, snap((last[1] + last[2]) / 2 + 0.115))
        if net != skip_label:
            drawing.label("met1_label", net, x + 0.13, length / 2)
    box("li", -0.48, bar[0], -0.15, bar[1])
    box("li", WIDTH + 0.15, bar[0], WIDTH + 0.48, bar[1])
    for net, x in (("IN", -0.315), ("IN_REF", WIDTH + 0.315)):
        if net != skip_label:
            drawing.label("li_label", net, x, (bar[0] + bar[1]) / 2)

    # ring
    def frame(grow_outer, grow_inner):
        return (db.Region(db.DBox(outer[0] - grow_outer, outer[1] - grow_outer, outer[2] + grow_outer,
                                  outer[3] + grow_outer).to_itype(0.001))
                - db.Region(db.DBox(hole[0] - grow_inner, hole[1] - grow_inner, hole[2] + grow_inner,
                                    hole[3] + grow_inner).to_itype(0.001)))

    opening = db.Region(db.DBox(hole[2] - 0.5, length / 2 - 0.3, outer[2] + 0.5, length / 2 + 0.3).to_itype(0.001))
    tap, psdm, li = frame(0, 0), frame(0.125, -0.125), frame(-0.04, 0.04)
    if crossbar:
        bar_region = db.Region(db.DBox(hole[0], -0.7, hole[2], -0.45).to_itype(0.001))
        tap += bar_region
        psdm += bar_region.sized(125)
    if gap:
        tap, li = tap - opening, li - opening
        psdm -= opening
    if psdm_gap:
        psdm -= opening
    drawing.region("tap", tap)
    drawing.region("psdm", psdm)
    drawing.region("li", li)
    if tied:
        drawing.label("li_label", "VSS", outer[0] + RING / 2, length / 2)

    # ring contacts; the rows take the corners, the columns stay within the hole's height
    middle = RING / 2
    centres = {"bottom": spread(outer[0] + middle, outer[2] - middle),
               "top": spread(outer[0] + middle, outer[2] - middle),
               "left": spread(hole[1] + middle, hole[3] - middle),
               "right": spread(hole[1] + middle, hole[3] - middle)}
    centres.update(contacts or {})
    if bare_side:
        centres[bare_side] = []
    fixed = {"bottom": outer[1] + middle, "top": hole[3] + middle, "left": outer[0] + middle,
             "right": hole[2] + middle}
    for side, along in centres.items():
        for centre in along:
            x, y = (centre, fixed[side]) if side in ("bottom", "top") else (fixed[side], centre)
            if gap and opening.interacting(db.Region(db.DBox(x, y, x, y).enlarged(0.09).to_itype(0.001))).count():
                continue
            cut("licon", x, y)

    if skip_layer:
        drawing.layout.clear_layer(drawing.layout.layer(*LAYERS[skip_layer]))
    drawing.layout.write(str(path))
    return {"hole": hole, "outer": outer, "length": length}


def check(path, *arguments):
    command = [sys.executable, "-m", "rajcellsizer.guard_ring", str(path), *arguments]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=120)
    return result.returncode, result.stdout.splitlines(), result.stdout + result.stderr


def line(lines, start):
    found = [text for text in lines if text.startswith(start)]
    assert found, f"no line starts with {start!r} in:\n" + "\n".join(lines)
    return found[0]


def test_the_order_in_the_check_is_the_order_of_the_drawing():
    assert guard_ring.expected_order(4) == GOOD
    assert guard_ring.expected_order(8) == EIGHT


def test_a_good_pair_in_a_good_ring_passes(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds")
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 0, output
    assert lines[-1] == "guard ring check passed"
    for topic in guard_ring.TOPICS:
        assert line(lines, f"pass {topic}:")
    assert "4 fingers a side (4 gates on IN and 4 on IN_REF) along y" in output
    assert "sky130_fd_pr__nfet_01v8 at tt: cj 1.35 fF/um2" in output
    assert "cjsw 0.03674 fF/um" in output
    # both drains see 2 strips of 1 x 0.29 um, split by magic between the two fingers on each
    for net in ("XN", "XP"):
        assert "over 4 terminals (0.5800 um2, 5.1600 um)" in line(lines, f"info {net} load:")
    assert not any(text.startswith("fail") for text in lines)
    assert "differ by 0.00 %" in line(lines, "pass drain capacitance:")


def test_a_row_along_x_passes(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "gc3t_sa.gds"))
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    layout.write(str(tmp_path / "gc3t_sa.gds"))
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 0, output
    assert "along x in the common-centroid order" in line(lines, "pass finger order:")
    assert "differ by 0.00 %" in line(lines, "pass drain capacitance:")


def test_eight_fingers_a_side_pass_in_their_own_order(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", order=EIGHT)
    status, lines, output = check(tmp_path / "gc3t_sa.gds", "--fingers", "8")
    assert status == 0, output
    assert "8 fingers a side (8 gates on IN and 8 on IN_REF)" in line(lines, "pass finger order:")


def test_a_ring_with_a_gap_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", gap=True)
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "the p-tap around the pair is open" in line(lines, "fail ring:")
    assert line(lines, "fail ring contacts:") == "fail ring contacts: not checked without a closed ring"
    assert line(lines, "pass finger order:")
    assert lines[-1].startswith("guard ring check failed: ring, ring contacts, ring net")


def test_a_ring_split_in_two_holes_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", crossbar=True)
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "the p-tap ring around the pair has 2 holes, expected exactly one" in line(lines, "fail ring:")


def test_a_ring_open_in_psdm_alone_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", psdm_gap=True)
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "the tap closes around the pair, but not all of it lies under psdm" in line(lines, "fail ring:")


def test_a_ring_without_contacts_on_one_side_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", bare_side="top")
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    finding = line(lines, "fail ring contacts:")
    assert finding.startswith("fail ring contacts: no licon on the top side;")
    assert "top 0" in finding
    assert line(lines, "pass ring:") and line(lines, "pass ring net:")


def test_a_ring_whose_li_misses_vss_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", tied=False)
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert line(lines, "fail ring net:") == \
        "fail ring net: the ring's net carries no label, so the ring is not tied to VSS"
    assert line(lines, "pass ring contacts:") and line(lines, "pass dummies:")


@pytest.mark.parametrize("length, passed", [(1.995, True), (2.0, True), (2.005, False)])
def test_contact_stretch_at_the_limit(tools, tmp_path, length, passed):
    layout = draw(tmp_path / "probe.gds")
    low = snap(layout["hole"][1] + 3.0)
    draw(tmp_path / "gc3t_sa.gds", contacts={"left": with_gap(spread(layout["hole"][1] + RING / 2,
                                                                      layout["hole"][3] - RING / 2), low, length)})
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    finding = line(lines, "pass ring contacts:" if passed else "fail ring contacts:")
    # the centre line runs anticlockwise, so down the left side
    assert f"longest stretch {length:.3f} um from (-1.405, {low + length:.3f}) to (-1.405, {low:.3f})" in finding
    assert status == (0 if passed else 1), output


@pytest.mark.parametrize("left, right", [(2.2, 2.1), (2.1, 2.2)])
def test_the_longest_stretch_is_reported_whichever_side_holds_it(tools, tmp_path, left, right):
    layout = draw(tmp_path / "probe.gds")
    column = spread(layout["hole"][1] + RING / 2, layout["hole"][3] - RING / 2)
    low = snap(layout["hole"][1] + 3.0)
    draw(tmp_path / "gc3t_sa.gds", contacts={"left": with_gap(column, low, left),
                                              "right": with_gap(column, low, right)})
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    finding = line(lines, "fail ring contacts:")
    x = -1.405 if left > right else WIDTH + 1.405
    assert f"a stretch of 2.200 um without a contact from ({x:.3f}," in finding
    assert "longest stretch 2.200 um" in finding


def test_fingers_out_of_order_fail(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", order=UNORDERED)
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    finding = line(lines, "fail finger order:")
    assert "found 4 gates on IN and 4 on IN_REF along y: " + " ".join(UNORDERED) in finding
    assert "item 8 at y = 2.910 um is A, expected B" in finding
    # the dummies and the shared drains are still right
    assert line(lines, "pass dummies:") and line(lines, "pass shared drains:")


def test_a_missing_dummy_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", order=ONE_DUMMY)
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "the first gate along y (at 0.540 um) is A, not a dummy on VSS" in line(lines, "fail dummies:")
    assert line(lines, "fail finger order:")
    assert line(lines, "pass ring:")


def test_a_finger_count_other_than_the_sizes_file_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds")
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("sense_amplifier:\n  input_fingers: 8\n")
    status, lines, output = check(tmp_path / "gc3t_sa.gds", "--sizes", str(sizes))
    assert status == 1, output
    assert "expected for 8 a side" in line(lines, "fail finger order:")


@pytest.mark.parametrize("text, message", [
    ("sense_amplifier:\n  input: {w: 4}\n", "gives no sense_amplifier.input_fingers"),
    ("sense_amplifier:\n  input_fingers: four\n", "is not a positive whole number: 'four'"),
    ("sense_amplifier: [\n", "is not valid YAML"),
])
def test_a_bad_sizes_file_fails_the_order(tools, tmp_path, text, message):
    draw(tmp_path / "gc3t_sa.gds")
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text(text)
    status, lines, output = check(tmp_path / "gc3t_sa.gds", "--sizes", str(sizes))
    assert status == 1, output
    assert message in line(lines, "fail finger order: the finger count is unknown:")


def test_six_fingers_cannot_share_every_drain_in_common_centroid(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds")
    status, lines, output = check(tmp_path / "gc3t_sa.gds", "--fingers", "6")
    assert status == 1, output
    assert "6 fingers a side cannot stand in a common-centroid order" in line(lines, "fail finger order:")


# XN strips are items 4 and 16 of the order, XP strips 8 and 12
@pytest.mark.parametrize("strip, larger", [(4, "XN"), (12, "XP")])
def test_a_widened_drain_strip_fails_the_capacitance(tools, tmp_path, strip, larger):
    draw(tmp_path / "gc3t_sa.gds", longer={strip: 0.2})
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    finding = line(lines, "fail drain capacitance:")
    assert f"of the larger ({larger}), limit 2 %" in finding
    # the geometry checks still hold; only the balance is lost
    for topic in ("ring", "ring contacts", "ring net", "finger order", "dummies", "shared drains"):
        assert line(lines, f"pass {topic}:")
    assert lines[-1] == "guard ring check failed: drain capacitance"


def drain_difference(lines):
    finding = line(lines, "pass drain capacitance:" if lines[-1].endswith("passed") else "fail drain capacitance:")
    return float(finding.split("differ by ")[1].split(" %")[0])


# the drawn pair balances exactly; an XN strip lengthened by 0.045 um comes to 1.78 % and by 0.055 um to 2.20 %
@pytest.mark.parametrize("extra, passed", [(0.045, True), (0.055, False)])
def test_a_drain_strip_either_side_of_the_limit(tools, tmp_path, extra, passed):
    draw(tmp_path / "gc3t_sa.gds", longer={4: extra})
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    difference = drain_difference(lines)
    assert (difference <= 2.0) == passed and 1.5 < difference < 2.5, output
    assert status == (0 if passed else 1), output


@pytest.mark.parametrize("xn, xp, passed", [
    (100.0, 98.01, True), (98.01, 100.0, True), (100.0, 97.99, False), (97.99, 100.0, False), (100.0, 98.0, True),
])
def test_drain_limit_is_two_percent_of_the_larger_either_way(xn, xp, passed):
    finding = guard_ring.compare_drains(xn, xp)
    assert finding.passed is passed
    assert f"({'XN' if xn > xp else 'XP'}), limit 2 %" in finding.text


def test_equal_drains_pass():
    finding = guard_ring.compare_drains(3.0, 3.0)
    assert finding.passed is True
    assert finding.text == "XN 3.0000 fF and XP 3.0000 fF differ by 0.00 % of the larger, limit 2 %"


def test_a_missing_file_fails(tmp_path):
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert lines == [f"fail layout: {tmp_path / 'gc3t_sa.gds'} does not exist", "guard ring check failed: layout"]


def test_a_garbled_file_fails(tmp_path):
    garbled = tmp_path / "gc3t_sa.gds"
    garbled.write_bytes(b"gc3t_sa \x00\xff\x13 not a stream " * 40)
    status, lines, output = check(garbled)
    assert status == 1, output
    assert "is not a GDS file" in line(lines, "fail layout:")


def test_a_truncated_file_fails(tmp_path):
    draw(tmp_path / "whole.gds")
    data = (tmp_path / "whole.gds").read_bytes()
    (tmp_path / "gc3t_sa.gds").write_bytes(data[:len(data) // 2])
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "cannot be read as GDS" in line(lines, "fail layout:")


def test_a_folder_fails(tmp_path):
    status, lines, output = check(tmp_path)
    assert status == 1, output
    assert line(lines, "fail layout:") == f"fail layout: {tmp_path} is not a file"


def test_an_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "gc3t_sa.gds"))
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert line(lines, "fail layout:").endswith("holds no cell")


def test_a_missing_layer_fails(tmp_path):
    draw(tmp_path / "gc3t_sa.gds", skip_layer="psdm")
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert line(lines, "fail layout:").endswith("has no shapes on psdm 94/20")


def test_a_missing_label_fails(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", skip_label="XP")
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "no net is labelled XP" in line(lines, "fail nets:")
    assert "the row has no XP strip" in line(lines, "fail shared drains:")
    assert line(lines, "fail drain capacitance:") == "fail drain capacitance: magic's netlist has no net XP"


def test_a_missing_input_net_fails_every_pair_check(tools, tmp_path):
    draw(tmp_path / "gc3t_sa.gds", skip_label="IN")
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 1, output
    assert "no net is labelled IN " in line(lines, "fail nets:")
    assert "fail finger order:" in output


def test_a_crash_fails_with_a_plain_line(tmp_path, monkeypatch, capsys):
    draw(tmp_path / "gc3t_sa.gds")

    def broken(path):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(guard_ring, "connect", broken)
    assert guard_ring.main([str(tmp_path / "gc3t_sa.gds"), "--fingers", "4"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "fail check: stopped by ZeroDivisionError: division by zero", "guard ring check failed"]


def test_the_drain_load_is_its_junctions_by_hand_plus_its_wiring(tools, tmp_path):
    # by hand: 2 strips of 1 x 0.29 um, 0.58 um2 and 5.16 um, at the kit's tt
    # cj 1.35 fF/um2 and cjsw 0.0367354 fF/um of nfet_01v8: 0.9726 fF
    draw(tmp_path / "gc3t_sa.gds")
    status, lines, output = check(tmp_path / "gc3t_sa.gds")
    assert status == 0, output
    hand = 1.35 * 0.58 + 0.0367354 * 5.16
    for net in ("XN", "XP"):
        words = line(lines, f"info {net} load:").split()
        wiring, junction, total = float(words[3]), float(words[10]), float(words[-2])
        assert abs(junction - hand) < 0.005, output
        assert abs(total - (wiring + junction)) < 0.0005, output
        assert wiring >= 0, output


class NoKit:
    def junction(self, model):
        raise AssertionError("no transistor should be read")


@pytest.mark.parametrize("netlist, message", [
    ("C0 XN XP\n", "a capacitor without two nets and a value"),
    ("X0 XN IN TAIL sky130_fd_pr__nfet_01v8 w=1 l=0.5\n", "a transistor without four terminals"),
    ("C0 XN XP 1.0fF\nC1 XP VSS one\n", "a value that is not a number"),
])
def test_a_netlist_line_that_cannot_be_read_fails(netlist, message):
    with pytest.raises(guard_ring.CheckError, match=message):
        guard_ring.loads(netlist, ("XN", "XP"), NoKit())
