#!/usr/bin/env python3
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajcellsizer.drivers import DriverError, read_sizes  # noqa: E402
from sheet import header, pin_label, place, transistor  # noqa: E402

PORTS = {
    "gc3t_rowdrv": [("WROW", "ipin"), ("RROW", "ipin"), ("EN_N", "iopin"), ("WWL", "opin"), ("RWL", "opin"),
                    ("VDD", "iopin"), ("VSS", "iopin")],
    "gc3t_wdrv": [("DIN", "ipin"), ("WBL", "opin"), ("VDD", "iopin"), ("VSS", "iopin")],
    "gc3t_refdrv": [(f"WROW{row}", "ipin") for row in range(8)] + [("WBL_REF", "opin"), ("WBL_TIM", "opin"),
                                                                   ("EN_N", "opin"), ("VDD", "iopin"),
                                                                   ("VSS", "iopin")],
}

# Tiles that check a driver against gc3t_cell as placed in the array, three of
# each so that both kinds of edge meet their mirror images: rows of gc3t_rowdrv,
# the middle one upside down, each beside its cell, and columns of gc3t_wdrv,
# the middle one sideways, each above the top row's cell. Each instance is its
# symbol, its name and the nets on its pins in order.
TILES = {
    "gc3t_rowdrv_tile": {
        "ports": [(f"{name}{row}", "ipin") for row in range(3) for name in ("WROW", "RROW")]
                 + [("EN_N", "iopin"), ("WBL", "iopin"), ("RBL", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
        "instances": [item for row in range(3) for item in (
            ("gc3t_rowdrv", f"XD{row}", [f"WROW{row}", f"RROW{row}", "EN_N", f"WWL{row}", f"RWL{row}", "VDD", "VSS"]),
            ("gc3t_cell", f"XC{row}", [f"WWL{row}", f"RWL{row}", "WBL", "RBL", "VSS"]))]},
    "gc3t_wdrv_tile": {
        "ports": [(f"DIN{column}", "ipin") for column in range(3)] + [("WWL", "ipin"), ("RWL", "ipin")]
                 + [(f"RBL{column}", "iopin") for column in range(3)] + [("VDD", "iopin"), ("VSS", "iopin")],
        "instances": [item for column in range(3) for item in (
            ("gc3t_cell", f"XC{column}", ["WWL", "RWL", f"WBL{column}", f"RBL{column}", "VSS"]),
            ("gc3t_wdrv", f"XW{column}", [f"DIN{column}", f"WBL{column}", "VDD", "VSS"]))]},
}


def inverter(name, group, key, input_, output, row, column, source_n="VSS"):
    return [(f"M{name}_P", (group, f"{key}_p"), (output, input_, "VDD", "VDD"), column, row),
            (f"M{name}_N", (group, f"{key}_n"), (output, input_, source_n, "VSS"), column, row + 1)]


def devices(cell, sizes):
    """Name, size key, terminals (D G S B) and grid place of every device of a cell."""
    if cell == "gc3t_rowdrv":
        # the first WWL stage's NMOS takes its source from EN_N, which the reference driver pulls low once
        # both reference lines are high
        return (inverter("WI", "row", "wwl_input", "WROW", "WWL_N", 0, 0, source_n="EN_N")
                + inverter("W", "row", "wwl", "WWL_N", "WWL", 0, 1)
                + inverter("RI", "row", "rwl_input", "RROW", "RWL_N", 2, 0)
                + inverter("R", "row", "rwl", "RWL_N", "RWL", 2, 1))
    if cell == "gc3t_wdrv":
        return (inverter("I", "write", "input", "DIN", "DIN_N", 0, 0)
                + inverter("O", "write", "output", "DIN_N", "WBL", 0, 1))

    # NOR of the eight WROW: parallel NMOS, series PMOS from VDD to X
    placed = []
    for row in range(8):
        placed.append((f"MNOR_N{row}", ("reference", "nor_n"), ("X", f"WROW{row}", "VSS", "VSS"), row, 1))
        top = "VDD" if row == 0 else f"S{row}"
        bottom = "X" if row == 7 else f"S{row + 1}"
        placed.append((f"MNOR_P{row}", ("reference", "nor_p"), (bottom, f"WROW{row}", top, "VDD"), row, 0))
    # delay chain from X to XD
    stages = sizes[("reference", "delay_stages")]
    for stage in range(stages):
        input_ = "X" if stage == 0 else f"D{stage}"
        output = "XD" if stage == stages - 1 else f"D{stage + 1}"
        placed += [(f"MD{stage}_P", ("reference", "delay_p"), (output, input_, "VDD", "VDD"), stage, 2),
                   (f"MD{stage}_N", ("reference", "delay_n"), (output, input_, "VSS", "VSS"), stage, 3)]
    # NAND2 of X and XD on each line, and the sense NAND2 of both lines onto EN_N
    for index, (line, middle) in enumerate((("WBL_REF", "REF_M"), ("WBL_TIM", "TIM_M"))):
        column = 3 * index
        prefix = "MREF" if index == 0 else "MTIM"
        placed += [(f"{prefix}_PA", ("reference", "line_p"), (line, "X", "VDD", "VDD"), column, 4),
                   (f"{prefix}_PB", ("reference", "line_p"), (line, "XD", "VDD", "VDD"), column + 1, 4),
                   (f"{prefix}_NA", ("reference", "line_n"), (line, "X", middle, "VSS"), column, 5),
                   (f"{prefix}_NB", ("reference", "line_n"), (middle, "XD", "VSS", "VSS"), column + 1, 5)]
    placed += [("MSEN_PA", ("reference", "sense_p"), ("EN_N", "WBL_REF", "VDD", "VDD"), 0, 6),
               ("MSEN_PB", ("reference", "sense_p"), ("EN_N", "WBL_TIM", "VDD", "VDD"), 1, 6),
               ("MSEN_NA", ("reference", "sense_n"), ("EN_N", "WBL_REF", "SEN_M", "VSS"), 0, 7),
               ("MSEN_NB", ("reference", "sense_n"), ("SEN_M", "WBL_TIM", "VSS", "VSS"), 1, 7)]
    return placed


def schematic(cell, sizes):
    lines = header("generated by xschem/gc3t_drivers.py from specs/gc3t_sizes.yaml, do not edit", -1300, PORTS[cell])
    labels = itertools.count(1)
    for name, key, terminals, column, row in devices(cell, sizes):
        model, w, l = sizes[key]
        lines += transistor(name, model, w, l, terminals, *place(column, row), labels)
    return "\n".join(lines) + "\n"


def symbol(cell):
    """A box with the inputs on the left, the outputs and inouts on the right, VDD on top and VSS below."""
    ports = PORTS[cell]
    left = [(name, kind) for name, kind in ports if kind == "ipin"]
    right = [(name, kind) for name, kind in ports if kind != "ipin" and name not in ("VDD", "VSS")]
    half = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}",
             f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 -80 {half} 80 {half} {{}}",
             f"L 4 -80 {-half} -80 {half} {{}}", f"L 4 80 {-half} 80 {half} {{}}"]
    directions = {"ipin": "in", "opin": "out", "iopin": "inout"}
    pins = []
    for side, group in ((-1, left), (1, right)):
        for index, (name, kind) in enumerate(group):
            y = -half + 20 + 40 * index
            x = 100 * side
            pins.append((name, x, y, directions[kind]))
            lines.append(f"L 4 {80 * side} {y} {x} {y} {{}}")
            anchor = "0 0" if side < 0 else "0 1"
            lines.append(f"T {{{name}}} {75 * side} {y - 4} {anchor} 0.2 0.2 {{}}")
    pins += [("VDD", 0, -half - 20, "inout"), ("VSS", 0, half + 20, "inout")]
    lines += [f"L 4 0 {-half - 20} 0 {-half} {{}}", f"L 4 0 {half} 0 {half + 20} {{}}",
              f"T {{VDD}} 0 {-half + 4} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{VSS}} 0 {half - 20} 0 0 0.2 0.2 {{hcenter=true}}"]
    # pins in the port order of the schematic
    order = [name for name, _ in ports]
    for name, x, y, direction in sorted(pins, key=lambda pin: order.index(pin[0])):
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}")
    lines += ["T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}", f"T {{@name}} 80 {-half - 16} 0 1 0.2 0.2 {{}}",
              "T {generated by xschem/gc3t_drivers.py, do not edit} -80 " + f"{half + 30} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


def symbol_pins(name):
    """Centres of a symbol's pins, in the order of its pin boxes, which is its port order."""
    text = (Path(__file__).with_name(f"{name}.sym")).read_text()
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, re.MULTILINE)
    return [((float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2) for x0, y0, x1, y1, _ in boxes]


def tile(cell):
    lines = header("generated by xschem/gc3t_drivers.py, do not edit", -800, TILES[cell]["ports"])
    label = 1
    for index, (symbol_name, name, nets) in enumerate(TILES[cell]["instances"]):
        x, y = 400 + 400 * (index % 2), -(200 + 300 * (index // 2))
        lines.append(f"C {{{symbol_name}.sym}} {x} {y} 0 0 {{name={name}}}")
        pins = symbol_pins(symbol_name)
        if len(pins) != len(nets):
            raise DriverError(f"{symbol_name}.sym has {len(pins)} pins, the tile {cell} gives {len(nets)} nets")
        for (px, py), net in zip(pins, nets):
            turn = "0 0" if px < 0 else "0 1"
            lines.append(pin_label(f"{x + px:g}", f"{y + py:g}", turn, net, label))
            label += 1
    return "\n".join(lines) + "\n"


def write(target, sizes_path):
    target = Path(target)
    cell = target.stem
    if cell in TILES and target.suffix == ".sch":
        target.write_text(tile(cell))
        return
    if cell not in PORTS or target.suffix not in (".sch", ".sym"):
        raise DriverError(f"{target}: the generator writes {', '.join(f'{name}.sch and .sym' for name in PORTS)} "
                          f"and {' and '.join(f'{name}.sch' for name in TILES)}")
    text = symbol(cell) if target.suffix == ".sym" else schematic(cell, read_sizes(sizes_path))
    target.write_text(text)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    sizes_path = ROOT / "specs" / "gc3t_sizes.yaml"
    if len(arguments) > 2 and arguments[-2] == "--sizes":
        sizes_path = Path(arguments[-1])
        arguments = arguments[:-2]
    if not arguments:
        print("usage: gc3t_drivers.py TARGET.sch|TARGET.sym ... [--sizes FILE]", file=sys.stderr)
        sys.exit(2)
    try:
        for target in arguments:
            write(target, sizes_path)
    except DriverError as error:
        print(f"gc3t_drivers.py: {error}", file=sys.stderr)
        sys.exit(1)
