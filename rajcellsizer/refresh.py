import argparse
import sys
from pathlib import Path

import yaml

from rajcellsizer import retention, size
from rajcellsizer.retention import EDGE, LINE_LEAD, LINE_TAIL, NANO, SETUP, BenchError, Sheet

# The events of one refresh period, as fractions of the period with an offset
# in seconds. The victim row is read and then written at the end of the
# period, so that the read sees one whole period of hold. Row 1 stands for the
# other rows: it is read three times and written once, the write held over a
# third of the period as in the held-write pattern.
OTHER_READS = (0.1, 0.3, 0.9)
HELD_WRITE = (0.5, 0.8)
REFRESH_READ = -100 * NANO
REFRESH_WRITE = -60 * NANO
# the events above keep their order for any period from this one up
SHORTEST_PERIOD = 2e-6

# Rows 2 to 7 of the column stand idle on each read bitline as one
# nfet_01v8 as wide as their six read devices, gate and source at ground as
# under a stored 1, with their bitline wiring beside it. Cells in their place
# would triple the cost of every copy of the circuit.
IDLE_ROWS = 6
REFERENCE_INPUTS = 8
STATE_LINES = ("rbl", "rbl_ref", "rbl_tim")
START_LINE_LEVEL = 1.8
# a stored 1 starts near where the write leaves it through an unboosted NMOS,
# which spares Newton the first updates from 0 V
START_ONE_LEVEL = 1.0
VICTIM_DATA = 1

CONDITION = {"process": "sf", "temp": 85, "vdd": 1.8}


def when(fraction, offset=0.0):
    """A time of the period: a plain number, or an expression of the period parameter."""
    if fraction == 0:
        return f"{offset:.6g}"
    scaled = "period" if fraction == 1 else f"{fraction:g}*period"
    return "{" + scaled + (f"{offset:+.6g}" if offset else "") + "}"


class Lines:
    """Logic lines over one period, each edge EDGE long, levels 0 and vdd."""

    def __init__(self, names):
        self.level = {name: 0 for name in names}
        self.points = {name: [((0.0, 0.0), 0)] for name in names}

    def set(self, name, fraction, offset, level):
        if self.level[name] == level:
            return
        last = self.points[name][-1][0]
        if fraction * SHORTEST_PERIOD + offset < last[0] * SHORTEST_PERIOD + last[1]:
            raise BenchError(f"{name}: an edge comes before the last one")
        self.points[name] += [((fraction, offset), self.level[name]), ((fraction, offset + EDGE), level)]
        self.level[name] = level

    def wave(self, name):
        if self.level[name] != 0:
            raise BenchError(f"{name} ends the period high")
        points = self.points[name] + [((1.0, 0.0), 0)]
        body = " ".join(f"{when(*time)} {retention.level(value)}" for time, value in points)
        return f"pwl({body}) r=0"


def names():
    return ["WWL0", "WWL1", "RWL0", "RWL1", "WBL", "WBL_REF", "WBL_TIM", "PRE_N"]


def read(lines, row, fraction, offset, window):
    lines.set("PRE_N", fraction, offset, 1)
    lines.set(f"RWL{row}", fraction, offset, 1)
    lines.set(f"RWL{row}", fraction, offset + EDGE + window, 0)
    lines.set("PRE_N", fraction, offset + EDGE + window, 0)


def stimulus(bench):
    lines = Lines(names())
    for fraction in OTHER_READS[:2]:
        read(lines, 1, fraction, 0.0, bench.window)

    # held write of a 0 into row 1, a 1 into its reference and timing cells
    start, end = HELD_WRITE
    lines.set("WBL_REF", start, 0.0, 1)
    lines.set("WBL_TIM", start, 0.0, 1)
    lines.set("WWL1", start, LINE_LEAD, 1)
    lines.set("WWL1", end, 0.0, 0)
    lines.set("WBL_REF", end, EDGE + LINE_TAIL, 0)
    lines.set("WBL_TIM", end, EDGE + LINE_TAIL, 0)

    for fraction in OTHER_READS[2:]:
        read(lines, 1, fraction, 0.0, bench.window)

    # refresh of the victim row: read, then write the value read
    read(lines, 0, 1.0, REFRESH_READ, bench.window)
    lines.set("WBL", 1.0, REFRESH_WRITE, VICTIM_DATA)
    lines.set("WBL_REF", 1.0, REFRESH_WRITE + SETUP, 1)
    lines.set("WBL_TIM", 1.0, REFRESH_WRITE + SETUP, 1)
    rise = REFRESH_WRITE + SETUP + LINE_LEAD
    lines.set("WWL0", 1.0, rise, 1)
    lines.set("WWL0", 1.0, rise + bench.write_pulse, 0)
    lines.set("WBL_REF", 1.0, rise + bench.write_pulse + EDGE + LINE_TAIL, 0)
    lines.set("WBL_TIM", 1.0, rise + bench.write_pulse + EDGE + LINE_TAIL, 0)
    lines.set("WBL", 1.0, rise + bench.write_pulse + EDGE + LINE_TAIL + SETUP, 1 - VICTIM_DATA)
    return lines


def sample_time(bench):
    return REFRESH_READ + EDGE + bench.window


def cell(sheet, name, x, y, wwl, rwl, wbl, rbl):
    sheet.place("gc3t_cell.sym", x, y, {"name": name}, {"WWL": wwl, "RWL": rwl, "WBL": wbl, "RBL": rbl, "VSS": "GND"})


def state_nodes(bench):
    cells = ["xvictim", "xother"] + [f"xref{row}_{unit}" for row in (0, 1) for unit in range(bench.reference_units)]
    cells += [f"xtim{row}_{unit}" for row in (0, 1) for unit in range(bench.timing_units)]
    nodes = [f"{name}.sn" for name in cells] + ["xvictim.mid", "xother.mid"]
    return nodes + list(STATE_LINES)


def start_line(bench):
    ones = {"xvictim.sn"} | {node for node in state_nodes(bench) if node.startswith(("xref", "xtim"))}
    values = [f"v({node})={START_ONE_LEVEL if node in ones else 0:g}" for node in state_nodes(bench)
              if node not in STATE_LINES]
    values += [f"v({node})={START_LINE_LEVEL:g}" for node in STATE_LINES]
    return ".ic " + " ".join(values)


def condition_lines(bench):
    offset = sample_time(bench)
    return "\n".join([
        f".param vdd={CONDITION['vdd']:g}",
        f".temp {CONDITION['temp']:g}",
        ".option gmin=1e-15 abstol=1e-15",
        # the victim stores a 1, so the reference input stands above the data input
        f".meas tran data find v(in) at={when(1.0, offset)}",
        f".meas tran reference find v(in_ref0) at={when(1.0, offset)}",
        ".meas tran swing param='reference-data'",
        # the detector has fired by the sample when FIRED is at vdd
        f".meas tran fired find v(fired) at={when(1.0, offset)}",
    ])


def schematic(bench, read_device, wiring):
    lines = stimulus(bench)
    sheet = Sheet()
    sheet.text("generated by rajcellsizer.refresh (make benches), do not edit", 0, -400)
    sheet.text("refresh bench: the victim cell of row 0 with its reference and timing unit cells, row 1 read and "
               "written between refreshes, rows 2 to 7 idle", 0, -360)
    sheet.text("stand-ins until gc3t_sa exists: Cin* amplifier inputs, Miso* isolation switches, "
               "Mpre* precharge, Bdet ideal timing detector", 0, -330, 0.3)

    # supply and logic lines
    sheet.place("devices/vsource.sym", 0, -200, {"name": "Vvdd", "value": "{vdd}"}, {"p": "VDD", "m": "GND"})
    for index, name in enumerate(names()):
        sheet.place("devices/vsource.sym", 120 + 120 * index, -200, {"name": f"V{name}", "value": lines.wave(name)},
                    {"p": name, "m": "GND"})

    # rows 0 and 1: data, reference units and timing units
    for row, data in ((0, "Xvictim"), (1, "Xother")):
        y = 200 * row
        cell(sheet, data, 0, y, f"WWL{row}", f"RWL{row}", "WBL", "RBL")
        for unit in range(bench.reference_units):
            cell(sheet, f"Xref{row}_{unit}", 300 * (1 + unit), y, f"WWL{row}", f"RWL{row}", "WBL_REF", "RBL_REF")
        for unit in range(bench.timing_units):
            cell(sheet, f"Xtim{row}_{unit}", 300 * (1 + bench.reference_units + unit), y, f"WWL{row}", f"RWL{row}",
                 "WBL_TIM", "RBL_TIM")

    # idle rows, with as many reference and timing units on those lines as a row has
    y = 400
    idle = [("RBL", 1), ("RBL_REF", bench.reference_units), ("RBL_TIM", bench.timing_units)]
    model, width, length = read_device
    for index, (line, units) in enumerate(idle):
        x = 300 * index
        sheet.place(f"sky130_fd_pr/{model}.sym", x, y, {
            "name": f"Midle_{line.lower()}", "W": f"{IDLE_ROWS * units * width:g}", "L": f"{length:g}", "nf": 1,
            "mult": 1, "model": model, "spiceprefix": "X"}, {"D": line, "G": "GND", "S": "GND", "B": "GND"})
        sheet.place("devices/capa.sym", x + 100, y, {"name": f"Cidle_{line.lower()}", "m": 1,
                                                     "value": f"{IDLE_ROWS * units * wiring / retention.FEMTO:g}f"},
                    {"p": line, "m": "GND"})

    # bitline periphery stand-ins; the reference line feeds every column's amplifier
    inputs = [("RBL", "IN", 1)] + retention.line_inputs(bench, REFERENCE_INPUTS)
    retention.periphery(sheet, bench, 800, ["RBL", "RBL_REF", "RBL_TIM"], inputs)

    # condition, start state and swing measure
    sheet.place("sky130_fd_pr/corner.sym", 600, 1200, {"name": "CORNER", "only_toplevel": "true",
                                                          "corner": CONDITION["process"]})
    sheet.place("devices/code_shown.sym", 900, 1200, {"name": "CONDITION", "only_toplevel": "true",
                                                         "value": "\n" + condition_lines(bench) + "\n"})
    # the state nodes of the periodic steady state and their start
    sheet.place("devices/code_shown.sym", 900, 1500, {"name": "STATE", "only_toplevel": "true",
                                                         "value": "\n" + start_line(bench) + "\n"})
    return sheet.source()


def idle_load(spec_path, sizes_path):
    """MR's model, W and L in um and the bitline wiring of one row in F."""
    try:
        spec = size.read_spec(spec_path)
        sizes = yaml.safe_load(Path(sizes_path).read_text())
    except size.SizeError as error:
        raise BenchError(str(error)) from None
    except OSError as error:
        raise BenchError(f"the sizes file {sizes_path} cannot be read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise BenchError(f"{sizes_path} is not valid YAML: {error}") from None
    try:
        device = sizes["cell"]["mr"]
        model = sizes["cell"].get("read_device", sizes["cell"]["device"])
        read_device = (float(device["w"]), float(device["l"]))
    except (TypeError, KeyError, ValueError, AttributeError):
        raise BenchError(f"{sizes_path}: cell.mr must give w and l, and the cell its device") from None
    if model not in retention.READ_DEVICES:
        raise BenchError(f"{sizes_path}: MR must be one of {', '.join(retention.READ_DEVICES)}, not {model!r}")
    wiring = spec["assumptions"].get("rbl_wiring_ff")
    if not all(retention.positive(value) for value in read_device) or not retention.positive(wiring):
        raise BenchError(f"{sizes_path} and {spec_path} must give a positive MR size and rbl_wiring_ff")
    return (model,) + read_device, wiring * retention.FEMTO


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rajcellsizer.refresh")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("schematic", help="write the refresh bench schematic")
    draw.add_argument("output", type=Path)
    draw.add_argument("--spec", type=Path, default=retention.DEFAULT_SPEC)
    draw.add_argument("--sizes", type=Path, default=retention.DEFAULT_SIZES)
    arguments = parser.parse_args(argv)
    try:
        bench = retention.load(arguments.spec, arguments.sizes)
        read_device, wiring = idle_load(arguments.spec, arguments.sizes)
        try:
            arguments.output.write_text(schematic(bench, read_device, wiring))
        except OSError as error:
            raise BenchError(f"{arguments.output} cannot be written: {error.strerror}") from None
    except BenchError as error:
        print(f"refresh: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
