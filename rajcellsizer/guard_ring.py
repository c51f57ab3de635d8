import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml
from klayout import db

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "specs" / "gc3t_sizes.yaml"
KIT = "sky130A"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}
REQUIRED = ("diff", "tap", "psdm", "nsdm", "poly", "licon", "li")
NETS = ("IN", "IN_REF", "XN", "XP", "TAIL", "VSS")
TOPICS = ("nets", "ring", "ring contacts", "ring net", "finger order", "dummies", "shared drains", "drain capacitance")

# limits
CONTACT_STRETCH = 2.0
DRAIN_TOLERANCE = 0.02
CORNER = "tt"

GATE_TOKENS = {"IN": "A", "IN_REF": "B", "VSS": "DUM"}
DRAINS = {"A": "XN", "B": "XP"}
DEVICES = {"A": "IN", "B": "IN_REF"}

MAGIC_SCRIPT = """\
gds read {{{gds}}}
load {{{cell}}}
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice
quit -noprompt
"""

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


class CheckError(Exception):
    pass


@dataclass
class Finding:
    passed: object
    topic: str
    text: str

    def line(self):
        word = {True: "pass", False: "fail", None: "info"}[self.passed]
        return f"{word} {self.topic}: {self.text}"


@dataclass
class Cell:
    path: Path
    name: str
    dbu: float
    flat: dict
    deep: dict
    l2n: object
    nets: dict
    layout: object

    def names_at(self, layer, polygon):
        net = self.l2n.probe_net(self.deep[layer], inside_point(polygon))
        if net is None or not net.name:
            return set()
        return set(filter(None, net.name.split(",")))

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"


def inside_point(polygon):
    """A point inside a polygon: the vertex mean of its first trapezoid, which is convex."""
    if polygon.is_box():
        return polygon.bbox().center()
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def centre(polygon):
    box = polygon.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# layout and connectivity

def read_layout(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} does not exist")
    if not path.is_file():
        raise CheckError(f"{path} is not a file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    # every GDS stream opens with its HEADER record; KLayout would take other formats too
    if head != b"\x00\x06\x00\x02":
        raise CheckError(f"{path} is not a GDS file (it does not open with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read as GDS: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path} holds no cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            raise CheckError(f"{path} holds {len(tops)} top cells ({', '.join(cell.name for cell in tops)}) "
                             f"and none is named {path.stem}")
        tops = named
    return layout, tops[0]


def connect(path):
    layout, top = read_layout(path)
    layout.flatten(top.cell_index(), -1, True)

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    missing = [f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in REQUIRED if shapes(name).is_empty()]
    if missing:
        raise CheckError(f"{path} has no shapes on {', '.join(missing)}")
    flat = {name: shapes(name) for name in LAYERS}
    flat["gate"] = (flat["diff"] & flat["poly"]).merged()
    flat["ptap"] = (flat["tap"] & flat["psdm"]).merged(True, 0)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    deep = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}_label") for name, spec in LABELS.items()}
    deep["strip"] = deep["diff"] - deep["poly"]
    l2n.register(deep["strip"], "strip")

    # poly, diffusion and tap through licon up to met2
    for name in ("poly", "strip", "tap", "licon", "li", "mcon", "met1", "via", "met2"):
        l2n.connect(deep[name])
    for lower, upper in (("poly", "licon"), ("strip", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                         ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
        l2n.connect(deep[lower], deep[upper])
    for name, texts in labels.items():
        l2n.connect(deep[name], texts)
    l2n.extract_netlist()

    nets = {}
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            for name in filter(None, net.name.split(",")):
                nets.setdefault(name, []).append(net.name)
    # the flat regions read the layout's shapes, so the layout is kept with them
    return Cell(path=Path(path), name=top.name, dbu=layout.dbu, flat=flat, deep=deep, l2n=l2n, nets=nets,
                layout=layout)


def check_nets(cell):
    missing = [name for name in NETS if name not in cell.nets]
    shorted = sorted({joined for name in NETS for joined in cell.nets.get(name, [])
                      if len(set(joined.split(",")) & set(NETS)) > 1})
    problems = []
    if missing:
        problems.append(f"no net is labelled {', '.join(missing)} (labels are read on li 67/5, met1 68/5 "
                        f"and met2 69/5)")
    if shorted:
        problems.append("labels meet on one net: " + "; ".join(shorted))
    if problems:
        return Finding(False, "nets", ", and ".join(problems))
    return Finding(True, "nets", f"{', '.join(NETS)} each found on a net of its own")


# the input pair

@dataclass
class Item:
    kind: str
    token: str
    place: float


@dataclass
class Row:
    axis: str
    items: list
    gates: object

    @property
    def tokens(self):
        return [item.token for item in self.items]


def gate_token(names):
    if len(names) == 1:
        name = next(iter(names))
        return GATE_TOKENS.get(name, f"gate:{name}")
    return "gate:" + ("+".join(sorted(names)) if names else "unnamed")


def strip_token(names):
    if len(names) == 1:
        return next(iter(names))
    return "+".join(sorted(names)) if names else "unnamed"


def find_row(cell):
    """The input pair's diffusion row, read along its length as strips and gates."""
    gates = list(cell.flat["gate"].each())
    pair = [gate for gate in gates if cell.names_at("poly", gate) & {"IN", "IN_REF"}]
    if not pair:
        raise CheckError("no gate of the input pair (poly over diff on IN or IN_REF)")
    rows = cell.flat["diff"].merged().interacting(db.Region(pair))
    if rows.count() != 1:
        raise CheckError(f"the gates on IN and IN_REF lie on {rows.count()} diffusion regions, not on one row")
    row = next(rows.each())
    row_gates = list(cell.flat["gate"].interacting(db.Region(row)).each())
    strips = list((db.Region(row) - cell.flat["poly"]).merged().each())

    if len(row_gates) > 1:
        xs = [centre(gate)[0] for gate in row_gates]
        ys = [centre(gate)[1] for gate in row_gates]
        axis = "y" if max(ys) - min(ys) > max(xs) - min(xs) else "x"
    else:
        axis = "y" if row.bbox().height() > row.bbox().width() else "x"
    index = 1 if axis == "y" else 0

    items = [Item("gate", gate_token(cell.names_at("poly", gate)), centre(gate)[index]) for gate in row_gates]
    items += [Item("strip", strip_token(cell.names_at("strip", strip)), centre(strip)[index]) for strip in strips]
    items.sort(key=lambda item: item.place)
    for item in items:
        item.place *= cell.dbu
    return Row(axis=axis, items=items, gates=db.Region(row_gates))


def expected_order(fingers):
    """Units of two fingers around a shared drain, in groups of four ordered A B B A between two dummies."""
    tokens = ["TAIL", "DUM", "TAIL"]
    for device in "ABBA" * (fingers // 4):
        tokens += [device, DRAINS[device], device, "TAIL"]
    return tokens + ["DUM", "TAIL"]


def check_order(row, fingers):
    if isinstance(fingers, CheckError):
        return Finding(False, "finger order", f"the finger count is unknown: {fingers}")
    counts = {device: row.tokens.count(device) for device in ("A", "B")}
    found = f"{counts['A']} gates on IN and {counts['B']} on IN_REF"
    shown = " ".join(row.tokens)
    if fingers % 4:
        return Finding(False, "finger order", f"{fingers} fingers a side cannot stand in a common-centroid order in "
                       f"which every drain is shared by two fingers (that needs a multiple of 4); found {found}: "
                       f"{shown}")
    expected = expected_order(fingers)
    if row.tokens == expected:
        return Finding(True, "finger order", f"{fingers} fingers a side ({found}) along {row.axis} in the "
                       f"common-centroid order {shown}")
    place = next((index for index, (have, want) in enumerate(zip(row.tokens, expected)) if have != want),
                 min(len(row.tokens), len(expected)))
    have = row.tokens[place] if place < len(row.tokens) else "the end of the row"
    want = expected[place] if place < len(expected) else "the end of the row"
    where = f" at {row.axis} = {row.items[place].place:.3f} um" if place < len(row.items) else ""
    return Finding(False, "finger order", f"found {found} along {row.axis}: {shown}; expected for {fingers} a side: "
                   f"{' '.join(expected)}; item {place + 1}{where} is {have}, expected {want}")


def check_dummies(row):
    gates = [item for item in row.items if item.kind == "gate"]
    problems = []
    for end, item in (("first", gates[0]), ("last", gates[-1])):
        if item.token != "DUM":
            problems.append(f"the {end} gate along {row.axis} (at {item.place:.3f} um) is {item.token}, "
                            f"not a dummy on VSS")
    outer = [row.items[0], row.items[-1]]
    if any(item.kind != "strip" or item.token != "TAIL" for item in outer):
        problems.append(f"the row ends in {outer[0].token} and {outer[-1].token}, expected a TAIL strip "
                        f"beyond each dummy")
    if problems:
        return Finding(False, "dummies", "; ".join(problems))
    return Finding(True, "dummies", "a gate on VSS at each end of the row, with a TAIL strip beyond each")


def check_drains(row):
    problems = []
    counts = {"XN": 0, "XP": 0}
    for index, item in enumerate(row.items):
        if item.kind != "strip" or item.token not in counts:
            continue
        counts[item.token] += 1
        device = "A" if item.token == "XN" else "B"
        neighbours = [row.items[place] for place in (index - 1, index + 1) if 0 <= place < len(row.items)]
        if len(neighbours) < 2 or any(neighbour.token != device for neighbour in neighbours):
            beside = " and ".join(neighbour.token for neighbour in neighbours)
            problems.append(f"the {item.token} strip at {row.axis} = {item.place:.3f} um lies beside {beside}, "
                            f"not between two gates on {DEVICES[device]}")
    for net, count in counts.items():
        if not count:
            problems.append(f"the row has no {net} strip")
    if problems:
        return Finding(False, "shared drains", "; ".join(problems))
    return Finding(True, "shared drains", f"each of {counts['XN']} XN strips lies between two gates on IN and "
                   f"each of {counts['XP']} XP strips between two on IN_REF")


# the guard ring

@dataclass
class Ring:
    polygon: object
    hole: object


def hole_polygon(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def find_ring(cell, row):
    gates = row.gates
    count = gates.count()

    def enclosing(region):
        found = []
        for polygon in region.each():
            for index in range(polygon.holes()):
                hole = hole_polygon(polygon, index)
                if gates.inside(db.Region(hole)).count() == count:
                    found.append(Ring(polygon, hole))
        return found

    rings = enclosing(cell.flat["ptap"])
    if len(rings) == 1:
        ring = rings[0]
        holes = ring.polygon.holes()
        outer, inner = ring.polygon.bbox(), ring.hole.bbox()
        size = f"outline {outer.width() * cell.dbu:.3f} x {outer.height() * cell.dbu:.3f} um, hole " \
               f"{inner.width() * cell.dbu:.3f} x {inner.height() * cell.dbu:.3f} um"
        if holes != 1:
            return None, Finding(False, "ring", f"the p-tap ring around the pair has {holes} holes, expected "
                                 f"exactly one ({size})")
        return ring, Finding(True, "ring", f"one closed p-tap ring (tap under psdm) with one hole holding all "
                             f"{count} gates of the pair and its dummies ({size})")
    if len(rings) > 1:
        return None, Finding(False, "ring", f"{len(rings)} p-tap rings enclose the pair, expected one")

    box = gates.bbox()
    around = [polygon for polygon in cell.flat["ptap"].each() if box.inside(polygon.bbox())]
    if enclosing(cell.flat["tap"].merged(True, 0)):
        text = "the tap closes around the pair, but not all of it lies under psdm, so the p-tap ring is open"
    elif around:
        text = f"the p-tap around the pair is open: the piece that spans it has no hole holding the " \
               f"{count} gates (a gap in the ring)"
    else:
        text = "no p-tap (tap under psdm) surrounds the pair"
    return None, Finding(False, "ring", text)


def loop_position(x, y, line):
    """Distance along the ring's centre line, anticlockwise from its lower left corner, of the point nearest (x, y)."""
    left, bottom, right, top = line
    width, height = right - left, top - bottom
    segments = (((left, bottom), (1, 0), width), ((right, bottom), (0, 1), height),
                ((right, top), (-1, 0), width), ((left, top), (0, -1), height))
    best, offset = None, 0.0
    for (start_x, start_y), (step_x, step_y), length in segments:
        along = min(max((x - start_x) * step_x + (y - start_y) * step_y, 0.0), length)
        distance = math.hypot(x - start_x - step_x * along, y - start_y - step_y * along)
        if best is None or distance < best[0]:
            best = (distance, offset + along)
        offset += length
    return best[1]


def loop_point(position, line):
    left, bottom, right, top = line
    width, height = right - left, top - bottom
    position %= 2 * (width + height)
    if position <= width:
        return left + position, bottom
    if position <= width + height:
        return right, bottom + position - width
    if position <= 2 * width + height:
        return right - (position - width - height), top
    return left, top - (position - 2 * width - height)


def check_contacts(cell, ring):
    contacts = list(cell.flat["licon"].inside(db.Region(ring.polygon)).each())
    outer, inner = ring.polygon.bbox(), ring.hole.bbox()
    line = ((outer.left + inner.left) / 2, (outer.bottom + inner.bottom) / 2,
            (outer.right + inner.right) / 2, (outer.top + inner.top) / 2)

    sides = {"bottom": 0, "right": 0, "top": 0, "left": 0}
    positions = []
    for contact in contacts:
        x, y = centre(contact)
        sides["bottom"] += y < inner.bottom
        sides["right"] += x > inner.right
        sides["top"] += y > inner.top
        sides["left"] += x < inner.left
        positions.append(loop_position(x, y, line))
    perimeter = 2 * (line[2] - line[0] + line[3] - line[1])
    positions.sort()

    per_side = ", ".join(f"{side} {count}" for side, count in sides.items())
    rule = f"limit {CONTACT_STRETCH:.2f} um centre to centre along the ring's centre line and a contact on every side"
    if not positions:
        return Finding(False, "ring contacts", f"no licon on the ring; {rule}")
    stretches = [(following - position, position) for position, following in zip(positions, positions[1:])]
    stretches.append((positions[0] + perimeter - positions[-1], positions[-1]))
    stretch, start = max(stretches)
    stretch_um = stretch * cell.dbu
    span = f"{cell.point(*loop_point(start, line))} to {cell.point(*loop_point(start + stretch, line))}"

    problems = [f"no licon on the {side} side" for side, count in sides.items() if not count]
    # half a database unit absorbs the rounding of centres
    if stretch_um > CONTACT_STRETCH + cell.dbu / 2:
        problems.append(f"a stretch of {stretch_um:.3f} um without a contact from {span}")
    text = f"{len(contacts)} licon on the ring ({per_side}), longest stretch {stretch_um:.3f} um from {span}; {rule}"
    if problems:
        return Finding(False, "ring contacts", "; ".join(problems) + f"; {text}")
    return Finding(True, "ring contacts", text)


def check_ring_net(cell, ring):
    names = cell.names_at("tap", ring.polygon)
    if names == {"VSS"}:
        return Finding(True, "ring net", "the ring's tap reaches the net labelled VSS through its licon and li")
    if not names:
        return Finding(False, "ring net", "the ring's net carries no label, so the ring is not tied to VSS")
    if "VSS" in names:
        return Finding(False, "ring net", f"the ring's net joins VSS with {', '.join(sorted(names - {'VSS'}))}")
    return Finding(False, "ring net", f"the ring is on {', '.join(sorted(names))}, not on VSS")


# drain capacitance

def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError("PDK_ROOT is not set; it must name the folder that holds " + KIT)
    path = Path(root) / KIT
    if not path.is_dir():
        raise CheckError(f"{path} does not exist; PDK_ROOT={root} does not hold {KIT}")
    return path


def statements(text):
    """SPICE statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def assignments(body):
    parts = re.split(r"([A-Za-z_]\w*)\s*=(?!=)", body)
    return {name.lower(): value.strip() for name, value in zip(parts[1::2], parts[2::2])}


class Parameters(dict):
    """The .param expressions of a corner, evaluated when a model expression asks for them."""

    FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
                 "pow": pow, "gauss": lambda *arguments: 0.0, "agauss": lambda *arguments: 0.0,
                 "unif": lambda *arguments: 0.0, "aunif": lambda *arguments: 0.0}

    def __init__(self, expressions):
        super().__init__()
        self.expressions = expressions
        self.pending = set()

    def __missing__(self, name):
        if name in self.FUNCTIONS:
            return self.FUNCTIONS[name]
        if name not in self.expressions:
            raise CheckError(f"the kit defines no parameter {name}")
        if name in self.pending:
            raise CheckError(f"the kit's parameter {name} refers to itself")
        self.pending.add(name)
        value = self.evaluate(self.expressions[name])
        self.pending.discard(name)
        self[name] = value
        return value

    def evaluate(self, expression):
        text = expression.strip().strip("'\"").replace("{", "(").replace("}", ")").replace("^", "**").lower()
        text = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])(?![\w(])",
                      lambda match: repr(float(match[1] + (match[2] or "")) * SUFFIXES[match[3]]), text)
        try:
            return float(eval(text, {"__builtins__": {}}, self))
        except CheckError:
            raise
        except Exception as error:
            raise CheckError(f"the kit's expression {expression} cannot be evaluated: {error}") from None


@dataclass
class Junction:
    model: str
    area: float
    perimeter: float
    area_expression: str
    perimeter_expression: str
    source: Path
    parameters: list

    def describe(self, root, corner):
        used = ", ".join(f"{name} = {value:.6g} ({origin.relative_to(root.parent)})"
                         for name, value, origin in self.parameters)
        return (f"{self.model} at {corner}: cj {self.area:.4g} fF/um2 (cjs = {self.area_expression}) and cjsw "
                f"{self.perimeter:.4g} fF/um (cjsws = {self.perimeter_expression}) from the model's bins in "
                f"{self.source.relative_to(root.parent)}" + (f", with {used}" if used else ""))


class Kit:
    """Junction coefficients of the kit's FET models at one corner of its combined library."""

    def __init__(self, corner=CORNER):
        self.root = kit_root()
        self.corner = corner
        self.library = self.root / "libs.tech" / "combined" / "sky130.lib.spice"
        if not self.library.is_file():
            raise CheckError(f"{self.library} does not exist")
        text = self.library.read_text(errors="replace")
        section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
        if section is None:
            raise CheckError(f"{self.library} has no .lib {corner} section")
        self.includes = []
        expressions, self.origins = {}, {}
        for statement in statements(section[1]):
            if statement.lower().startswith(".include"):
                self.includes.append(self.library.parent / statement.split(None, 1)[1].strip("'\" "))
            elif statement.lower().startswith(".param"):
                found = assignments(statement[6:])
                expressions.update(found)
                self.origins.update(dict.fromkeys(found, self.library))
        for include in self.includes:
            if include.is_file() and include.parent.name == "continuous":
                found = top_level_parameters(include.read_text(errors="replace"))
                expressions.update(found)
                self.origins.update(dict.fromkeys(found, include))
        self.parameters = Parameters(expressions)
        self.junctions = {}

    def junction(self, model):
        if model not in self.junctions:
            self.junctions[model] = self.read_junction(model)
        return self.junctions[model]

    def read_junction(self, model):
        pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", re.M | re.S | re.I)
        for include in self.includes:
            if not include.is_file():
                continue
            block = pattern.search(include.read_text(errors="replace"))
            if block is None:
                continue
            values = {}
            for names in (("cjs", "cj"), ("cjsws", "cjsw")):
                for name in names:
                    found = set(re.findall(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|'[^']*'|[^\s]+)", block[0], re.I))
                    if found:
                        break
                if len(found) != 1:
                    raise CheckError(f"{model} in {include} gives {len(found)} values of {names[0]} over its bins, "
                                     f"expected one")
                values[names[0]] = found.pop()
            # F/m2 to fF/um2 and F/m to fF/um
            area = self.parameters.evaluate(values["cjs"])
            perimeter = self.parameters.evaluate(values["cjsws"])
            names = dict.fromkeys(re.findall(r"[a-z_]\w*", (values["cjs"] + " " + values["cjsws"]).lower()))
            used = [(name, self.parameters[name], self.origins[name]) for name in names if name in self.origins]
            # F/m2 to fF/um2 and F/m to fF/um
            return Junction(model, area * 1e3, perimeter * 1e9, values["cjs"], values["cjsws"], include, used)
        raise CheckError(f"no model {model} in the {self.corner} section of {self.library}")


def top_level_parameters(text):
    expressions = {}
    inside = False
    for statement in statements(text):
        word = statement.split(None, 1)[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word == ".param" and not inside:
            expressions.update(assignments(statement[6:]))
    return expressions


def extract(path, cell, folder):
    if shutil.which("magic") is None:
        raise CheckError("magic is not on PATH, so the drain nets cannot be extracted")
    magicrc = kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not magicrc.is_file():
        raise CheckError(f"{magicrc} does not exist")
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(path).resolve(), cell=cell))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script.resolve())]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=600)
    except subprocess.TimeoutExpired:
        raise CheckError(f"magic did not extract {cell} within 600 s") from None
    netlist = folder / f"{cell}.spice"
    if result.returncode or not netlist.is_file():
        last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or ["no message"]
        raise CheckError(f"magic did not extract {cell} (exit {result.returncode}): {last[0]}")
    return netlist.read_text()


def spice_value(text, unit):
    """A SPICE number in um, um2 or F: magic writes lengths and areas in um unless a suffix says otherwise."""
    match = NUMBER.match(text)
    if match is None:
        raise CheckError(f"magic's netlist holds a value that is not a number: {text}")
    value = float(match[1])
    if match[2] is None:
        return value
    value *= SUFFIXES[match[2].lower()]
    return {"um": value * 1e6, "um2": value * 1e12, "F": value}[unit]


@dataclass
class Load:
    net: str
    wiring: float = 0.0
    capacitors: int = 0
    junction: float = 0.0
    terminals: int = 0
    area: float = 0.0
    perimeter: float = 0.0

    @property
    def total(self):
        return self.wiring + self.junction

    def describe(self):
        return (f"{self.wiring:.4f} fF in {self.capacitors} extracted capacitors + {self.junction:.4f} fF junction "
                f"over {self.terminals} terminals ({self.area:.4f} um2, {self.perimeter:.4f} um) = "
                f"{self.total:.4f} fF")


def loads(netlist, nets, kit):
    found = {net: Load(net) for net in nets}
    seen = set()
    for statement in statements(netlist):
        tokens = statement.split()
        kind = tokens[0][0].upper()
        if kind == "C":
            if len(tokens) < 4:
                raise CheckError(f"magic's netlist holds a capacitor without two nets and a value: {statement}")
            seen.update(tokens[1:3])
            value = spice_value(tokens[3], "F") * 1e15
            for net in {tokens[1], tokens[2]} & set(nets):
                found[net].wiring += value
                found[net].capacitors += 1
        elif kind in "XM":
            positional = [token for token in tokens if "=" not in token]
            parameters = {key.lower(): value for key, value in
                          (token.split("=", 1) for token in tokens if "=" in token)}
            model, nodes = positional[-1], positional[1:-1]
            seen.update(nodes)
            if "fet" not in model.lower():
                continue
            if len(nodes) < 4:
                raise CheckError(f"magic's netlist holds a transistor without four terminals: {statement}")
            count = spice_value(parameters.get("m", parameters.get("mult", "1")), "um")
            for node, area_key, perimeter_key in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
                if node not in found:
                    continue
                junction = kit.junction(model)
                area = spice_value(parameters.get(area_key, "0"), "um2") * count
                perimeter = spice_value(parameters.get(perimeter_key, "0"), "um") * count
                load = found[node]
                load.area += area
                load.perimeter += perimeter
                load.terminals += 1
                load.junction += junction.area * area + junction.perimeter * perimeter
    absent = [net for net in nets if net not in seen]
    if absent:
        raise CheckError(f"magic's netlist has no net {' or '.join(absent)}")
    return found


def compare_drains(xn, xp, tolerance=DRAIN_TOLERANCE):
    larger = max(xn, xp)
    if larger <= 0:
        return Finding(False, "drain capacitance", f"XN {xn:.4f} fF and XP {xp:.4f} fF carry no capacitance")
    difference = abs(xn - xp) / larger
    bigger = "XN" if xn > xp else "XP"
    text = f"XN {xn:.4f} fF and XP {xp:.4f} fF differ by {difference * 100:.2f} % of the larger"
    text += f" ({bigger}), limit {tolerance * 100:g} %" if xn != xp else f", limit {tolerance * 100:g} %"
    return Finding(difference <= tolerance, "drain capacitance", text)


def check_capacitance(cell):
    findings = []
    try:
        kit = Kit()
        with tempfile.TemporaryDirectory(prefix="guard_ring_") as folder:
            netlist = extract(cell.path, cell.name, Path(folder))
        found = loads(netlist, ("XN", "XP"), kit)
    except CheckError as error:
        return [Finding(False, "drain capacitance", str(error))]
    findings.append(Finding(None, "drain capacitance", "magic extracts the GDS (extract all, ext2spice cthresh 0); "
                            "a net's figure is the sum of every extracted capacitor on it, to the substrate and to "
                            "other nets alike, plus cj*AD + cjsw*PD of each drain and cj*AS + cjsw*PS of each source "
                            "on it, with the area and perimeter magic gives each terminal; the gate-edge sidewall "
                            "(cjswg) is not told apart"))
    for junction in kit.junctions.values():
        findings.append(Finding(None, "junction", junction.describe(kit.root, kit.corner)))
    for load in found.values():
        findings.append(Finding(None, f"{load.net} load", load.describe()))
    findings.append(compare_drains(found["XN"].total, found["XP"].total))
    return findings


# the check

def run(path, fingers):
    try:
        cell = connect(path)
    except CheckError as error:
        return [Finding(False, "layout", str(error))]
    findings = [Finding(None, "layout", f"{path}, top cell {cell.name}"), check_nets(cell)]

    try:
        row = find_row(cell)
    except CheckError as error:
        findings.append(Finding(False, "input pair", str(error)))
        row = None
    if row is None:
        findings += [Finding(False, topic, "not checked without the input pair")
                     for topic in ("ring", "finger order", "dummies", "shared drains")]
    else:
        ring, finding = find_ring(cell, row)
        findings.append(finding)
        if ring is not None:
            findings += [check_contacts(cell, ring), check_ring_net(cell, ring)]
        findings += [check_order(row, fingers), check_dummies(row), check_drains(row)]
    if not any(finding.topic == "ring contacts" for finding in findings):
        findings += [Finding(False, topic, "not checked without a closed ring")
                     for topic in ("ring contacts", "ring net")]

    findings += check_capacitance(cell)
    return findings


def read_fingers(path=SIZES):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CheckError(f"sizes file {path} cannot be read") from None
    try:
        document = yaml.safe_load(text)
    except yaml.YAMLError:
        raise CheckError(f"sizes file {path} is not valid YAML") from None
    amplifier = document.get("sense_amplifier") if isinstance(document, dict) else None
    value = amplifier.get("input_fingers") if isinstance(amplifier, dict) else None
    if value is None:
        raise CheckError(f"sizes file {path} gives no sense_amplifier.input_fingers")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CheckError(f"sense_amplifier.input_fingers in {path} is not a positive whole number: {value!r}")
    return value


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"not a positive number: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rajcellsizer.guard_ring",
                                     description="Guard ring, finger order and drain balance of the sense "
                                                 "amplifier's input pair in a GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--fingers", type=positive, help="fingers a side (default: sense_amplifier.input_fingers)")
    parser.add_argument("--sizes", type=Path, default=SIZES, help=f"sizes file (default: {SIZES})")
    arguments = parser.parse_args(argv)

    fingers = arguments.fingers
    if fingers is None:
        try:
            fingers = read_fingers(arguments.sizes)
        except CheckError as error:
            fingers = error
    try:
        findings = run(arguments.gds, fingers)
    except Exception as error:
        # a crash is a failed check, told in one line
        print(f"fail check: stopped by {type(error).__name__}: {error}")
        print("guard ring check failed")
        return 1

    for finding in findings:
        print(finding.line())
    failed = [finding.topic for finding in findings if finding.passed is False]
    topics = {finding.topic for finding in findings if finding.passed}
    unchecked = [topic for topic in TOPICS if topic not in topics and topic not in failed]
    if failed:
        print(f"guard ring check failed: {', '.join(dict.fromkeys(failed))}")
        return 1
    if unchecked:
        print(f"guard ring check failed: not checked: {', '.join(unchecked)}")
        return 1
    print("guard ring check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
