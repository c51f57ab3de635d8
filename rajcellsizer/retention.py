import argparse
import dataclasses
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from rajcellsizer import raw, size

NANO, MICRO, MILLI, FEMTO = 1e-9, 1e-6, 1e-3, 1e-15
ROWS = COLUMNS = 8
EDGE = 0.1 * NANO

# write sequence of one row: the reference and timing lines rise before WWL
# and fall only after it, so that they never drain the row's own 1s
LINE_LEAD = 0.5 * NANO
LINE_TAIL = 1.0 * NANO
ROW_STEP = 6 * NANO
SETUP = 1 * NANO
PHASE_GAP = 10 * NANO

# reads: RWL and PRE_N rise together, the window is the sizing's maximum
# delay, then the lines are precharged again
RECOVERY = 3.9 * NANO
# Two reads a decade from 2.15 us: a read costs the bench most of its time
# steps. A cell's leakage current changes little over its decay, so its swing
# falls about linearly in time, and the crossing of 60 mV is interpolated
# linearly in time between reads (design review, B7)
READS_PER_DECADE = 2
FIRST_HOLD = 10 ** (1 / 3) * MICRO
WINDOW_END = 2 * MILLI
# Between reads the bench only leaks, so the step may grow to 10 us; every
# corner of the stimulus is a breakpoint, and each edge is taken in fine steps.
LONGEST_STEP = "10u"

DEFAULT_SPEC = Path("specs/gc3t.yaml")
DEFAULT_SIZES = Path("specs/gc3t_sizes.yaml")
RAW = "retention.raw"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Phase:
    name: str
    data: tuple
    held_row: int | None

    @property
    def victims(self):
        return [row for row in range(ROWS) if row != self.held_row]


# The leakage pattern holds every WBL opposite to its column's data with the
# reference and timing lines low. The held-write pattern keeps row 7 written
# (a 0 into every column storing 1) with the reference and timing lines high;
# its last column stores 0, so that both values are also read against a
# reference that does not decay.
PHASES = (Phase("leakage", tuple(1 - column % 2 for column in range(COLUMNS)), None),
          Phase("held_write", (1,) * (COLUMNS - 1) + (0,), ROWS - 1))


@dataclass(frozen=True)
class Read:
    phase: int
    row: int
    index: int
    start: float
    sample: float
    written: float

    @property
    def elapsed(self):
        return self.sample - self.written


@dataclass(frozen=True)
class Load:
    """MOS capacitors on a line: count devices of W and L in um, gate on the line, the rest at VSS."""
    device: str
    w: float
    l: float
    count: int


LOAD_DEVICES = ("nfet_01v8",)
READ_DEVICES = ("nfet_01v8", "nfet_01v8_lvt")


@dataclass
class Bench:
    write_pulse: float
    window: float
    swing_limit: float
    reference_units: int
    timing_units: int
    reference_load: "Load"
    reference_precharge: int
    timing_drop: float
    amplifier_input: float
    isolation: tuple
    isolation_dummy: tuple
    precharge: tuple
    last_read: float = WINDOW_END


def hold_times(end=WINDOW_END):
    count = round(math.log10(end / FIRST_HOLD) * READS_PER_DECADE)
    # on a 10 ns grid, so that every edge of the stimulus is a round time
    times = [round(FIRST_HOLD * 10 ** (index / READS_PER_DECADE) / (10 * NANO)) * 10 * NANO
             for index in range(count)]
    return [value for value in times if value < end * 0.99] + [end]


def last_read(value):
    """The hold of the last read, in us, between the first read's and the full window."""
    if not positive(value) or not FIRST_HOLD < value * MICRO <= WINDOW_END:
        raise BenchError(f"the last read must come after {FIRST_HOLD / MICRO:.3g} us and by "
                         f"{WINDOW_END / MICRO:g} us, not {value!r} us")
    return value * MICRO


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def device_size(value, key, path):
    if not isinstance(value, list) or len(value) != 2 or not all(positive(item) for item in value):
        raise BenchError(f"{path}: assumptions.{key} must be a W and L in um")
    return tuple(float(item) for item in value)


def load(spec_path=DEFAULT_SPEC, sizes_path=DEFAULT_SIZES):
    try:
        spec = size.read_spec(spec_path)
    except size.SizeError as error:
        raise BenchError(str(error)) from None
    assume = spec["assumptions"]
    if not positive(assume.get("amplifier_input_ff")):
        raise BenchError(f"{spec_path}: assumptions.amplifier_input_ff must be a positive number")
    try:
        sizes = yaml.safe_load(Path(sizes_path).read_text())
    except OSError as error:
        raise BenchError(f"the sizes file {sizes_path} cannot be read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise BenchError(f"{sizes_path} is not valid YAML: {error}") from None

    def need(path, whole, zero=False, text=False):
        value = sizes
        for key in path:
            if not isinstance(value, dict) or key not in value:
                raise BenchError(f"{sizes_path}: {'.'.join(path)} is missing")
            value = value[key]
        if text:
            if not isinstance(value, str):
                raise BenchError(f"{sizes_path}: {'.'.join(path)} must be a device name")
            return value
        if zero and value == 0 and isinstance(value, (int, float)) and not isinstance(value, bool):
            return value
        if not positive(value) or (whole and not isinstance(value, int)):
            kind = (("a whole number of 0 or more" if whole else "0 or a positive number") if zero else
                    f"a positive {'whole ' if whole else ''}number")
            raise BenchError(f"{sizes_path}: {'.'.join(path)} must be {kind}")
        return value

    def load_of(line):
        device = need((line, "load", "device"), False, text=True)
        if device not in LOAD_DEVICES:
            raise BenchError(f"{sizes_path}: {line}.load.device must be one of {', '.join(LOAD_DEVICES)}, "
                             f"not {device!r}")
        count = need((line, "load", "count"), True, zero=True)
        # a line without capacitors gives their size as 0
        w, l = (need((line, "load", key), False, zero=not count) for key in ("w", "l"))
        return Load(device, float(w), float(l), count)

    return Bench(write_pulse=assume["write_pulse_ns"] * NANO, window=assume["maximum_delay_ns"] * NANO,
                 swing_limit=spec["limit"]["swing"]["min"] * MILLI, reference_units=need(("reference", "units"), True),
                 timing_units=need(("timing", "units"), True), reference_load=load_of("reference"),
                 reference_precharge=need(("reference", "precharge"), True),
                 timing_drop=need(("timing", "drop_mv"), False) * MILLI,
                 amplifier_input=assume["amplifier_input_ff"] * FEMTO,
                 isolation=device_size(assume.get("isolation_switch_um"), "isolation_switch_um", spec_path),
                 isolation_dummy=device_size(assume.get("isolation_dummy_um"), "isolation_dummy_um", spec_path),
                 precharge=device_size(assume.get("precharge_um"), "precharge_um", spec_path))


# stimulus

class Waves:
    """Piecewise-linear logic lines, each edge EDGE long, levels 0 and vdd."""

    def __init__(self, names, initial):
        self.level = dict(initial)
        self.points = {name: [(0.0, self.level[name])] for name in names}

    def set(self, name, time, level):
        if self.level[name] == level:
            return
        if time < self.points[name][-1][0]:
            raise BenchError(f"{name}: edge at {time:g} s comes before its last one")
        self.points[name] += [(time, self.level[name]), (time + EDGE, level)]
        self.level[name] = level


def lines():
    return ([f"WWL{row}" for row in range(ROWS)] + [f"RWL{row}" for row in range(ROWS)]
            + [f"WBL{column}" for column in range(COLUMNS)] + ["WBL_REF", "WBL_TIM", "PRE_N"])


def schedule(bench):
    initial = {name: 0 for name in lines()}
    for column in range(COLUMNS):
        initial[f"WBL{column}"] = 1 - PHASES[0].data[column]
    waves = Waves(lines(), initial)
    reads = []
    holds = hold_times(bench.last_read)
    cycle = bench.window + EDGE + RECOVERY
    time = PHASE_GAP
    for number, phase in enumerate(PHASES):
        for column in range(COLUMNS):
            waves.set(f"WBL{column}", time, phase.data[column])
        time += SETUP
        written = {}
        for row in range(ROWS):
            rise = time + LINE_LEAD
            fall = rise + bench.write_pulse
            waves.set("WBL_REF", time, 1)
            waves.set("WBL_TIM", time, 1)
            waves.set(f"WWL{row}", rise, 1)
            waves.set(f"WWL{row}", fall, 0)
            written[row] = fall + EDGE / 2
            waves.set("WBL_REF", fall + EDGE + LINE_TAIL, 0)
            waves.set("WBL_TIM", fall + EDGE + LINE_TAIL, 0)
            time += ROW_STEP
        for column in range(COLUMNS):
            waves.set(f"WBL{column}", time, 1 - phase.data[column])
        if phase.held_row is not None:
            waves.set("WBL_REF", time, 1)
            waves.set("WBL_TIM", time, 1)
            waves.set(f"WWL{phase.held_row}", time + LINE_LEAD, 1)
        hold = time + LINE_LEAD + EDGE
        for index, delay in enumerate(holds):
            start = max(hold + delay, time)
            for row in phase.victims:
                waves.set("PRE_N", start, 1)
                waves.set(f"RWL{row}", start, 1)
                sample = start + EDGE + bench.window
                reads.append(Read(number, row, index, start, sample, written[row]))
                waves.set(f"RWL{row}", sample, 0)
                waves.set("PRE_N", sample, 0)
                start += cycle
            time = start
        if phase.held_row is not None:
            waves.set(f"WWL{phase.held_row}", time, 0)
            waves.set("WBL_REF", time + EDGE + LINE_TAIL, 0)
            waves.set("WBL_TIM", time + EDGE + LINE_TAIL, 0)
            time += EDGE + LINE_TAIL
        time += PHASE_GAP
    return waves, reads, time


# schematic

PINS = {
    "gc3t_cell.sym": {"WWL": (-80, -20), "RWL": (-80, 20), "WBL": (80, -20), "RBL": (80, 20), "VSS": (0, 60)},
    "sky130_fd_pr/pfet_01v8.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sky130_fd_pr/nfet_01v8.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sky130_fd_pr/nfet_01v8_lvt.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "devices/vsource.sym": {"p": (0, -30), "m": (0, 30)},
    "devices/capa.sym": {"p": (0, -30), "m": (0, 30)},
    "devices/bsource.sym": {"p": (0, -30), "m": (0, 30)},
    "devices/res.sym": {"P": (0, -30), "M": (0, 30)},
}


def quoted(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, body, x, y, scale=0.4):
        self.lines.append(f"T {{{quoted(body)}}} {x} {y} 0 0 {scale} {scale} {{}}")

    def place(self, symbol, x, y, attributes, pins=None):
        body = " ".join(f'{key}="{quoted(str(value))}"' if any(ch in str(value) for ch in ' ={}"\n')
                        else f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
        for pin, net in (pins or {}).items():
            px, py = PINS[symbol][pin]
            self.labels += 1
            turn = "0 1" if px > 0 else "0 0"
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} {turn} {{name=l{self.labels} lab={net}}}")

    def source(self):
        return "\n".join(self.lines) + "\n"


def level(value):
    return "{vdd}" if value else "0"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {level(value)}" for time, value in points) + ")"


def pfet(sheet, name, x, y, drain, gate, source, dimensions, fingers=1):
    """A pfet_01v8 of the given W a finger; several fingers stand for as many devices in parallel in one
    instance, which costs the simulator one device."""
    w, l = dimensions
    sheet.place("sky130_fd_pr/pfet_01v8.sym", x, y, {"name": name, "W": f"{w * fingers:g}", "L": f"{l:g}",
                                                       "nf": fingers, "mult": 1, "model": "pfet_01v8",
                                                       "spiceprefix": "X"},
                {"D": drain, "G": gate, "S": source, "B": "VDD"})


# storage nodes kept for the proof against the hand figures: row 0 holds a 1
# in column 0 and, under the held-write pattern, a 0 in its last column
PROBED = ((0, 0), (0, COLUMNS - 1))


def storage_node(row, column):
    return f"v(xcell{row}_{column}.sn)"


def saved(bench):
    names = [f"v(in{column})" for column in range(COLUMNS)] + [f"v(in_ref{column})" for column in range(COLUMNS)]
    return names + ["v(fired)", "v(vdd)", "v(rbl_tim)", "v(rbl_ref)"] + [storage_node(*cell) for cell in PROBED]


def control(bench, stop):
    return "\n".join([
        # ngspice's default truncation tolerance (trtol 7) steps over the
        # sampling edge in 1 ns strides and misplaces the sampled swing by
        # about 30 mV at ss_cold; at 1 it comes within 5 mV of a 5 ps step
        ".option trtol=1",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved(bench)),
        f"tran 1n {stop:.12g} 0 {LONGEST_STEP}",
        f"write {RAW}",
        ".endc",
    ])


def line_inputs(bench, columns):
    """Amplifier inputs on the reference and timing lines, with the devices in parallel that each stands for:
    one a column on RBL_REF, and on RBL_TIM one for each timing unit, drawn as one input of that many, so that
    the timing line is as many data lines in parallel."""
    return [("RBL_REF", f"IN_REF{column}", 1) for column in range(columns)] + [("RBL_TIM", "IN_TIM",
                                                                                bench.timing_units)]


def line_load(sheet, name, x, y, line, capacitor):
    # the capacitors as the fingers of one instance
    if capacitor.count:
        sheet.place(f"sky130_fd_pr/{capacitor.device}.sym", x, y, {
            "name": name, "W": f"{capacitor.w * capacitor.count:g}", "L": f"{capacitor.l:g}", "nf": capacitor.count,
            "mult": 1, "model": capacitor.device, "spiceprefix": "X"}, {"D": "GND", "G": line, "S": "GND", "B": "GND"})


def periphery(sheet, bench, y, bitlines, inputs):
    """Precharge on every read bitline, a switch, a dummy switch and a capacitor for every amplifier input, the
    timing detector and the reference line's capacitors."""
    # the reference and timing lines carry several data lines' load, and as
    # many precharge devices, drawn as the fingers of one
    counts = {"RBL_REF": bench.reference_precharge, "RBL_TIM": bench.timing_units}
    for index, line in enumerate(bitlines):
        pfet(sheet, f"Mpre_{line.lower()}", 200 * index, y, line, "PRE_N", "VDD", bench.precharge,
             counts.get(line, 1))
    for index, (line, node, fingers) in enumerate(inputs):
        x = 200 * index
        pfet(sheet, f"Miso_{node.lower()}", x, y + 200, line, "ISO", node, bench.isolation, fingers)
        # half-width dummy on the amplifier side, turned on as the switch
        # turns off, takes back the channel charge the switch injects
        pfet(sheet, f"Mdum_{node.lower()}", x, y + 300, node, "ISO_N", node, bench.isolation_dummy, fingers)
        sheet.place("devices/capa.sym", x + 100, y + 200, {"name": f"Cin_{node.lower()}", "m": 1,
                                                           "value": f"{fingers * bench.amplifier_input / FEMTO:g}f"},
                    {"p": node, "m": "GND"})

    # timing detector: the switches open once RBL_TIM has fallen by the timing drop
    drop = f"{bench.timing_drop:g}"
    sheet.place("devices/bsource.sym", 0, y + 400, {
        "name": "Bdet", "VAR": "V", "m": 1,
        "FUNC": f"{{vdd}} * (0.5 + 0.5 * tanh(({{vdd}} - {drop} - v(RBL_TIM)) / 0.01))"}, {"p": "FIRED", "m": "GND"})
    sheet.place("devices/res.sym", 150, y + 400, {"name": "Rdet", "m": 1, "value": "1k"}, {"P": "FIRED", "M": "ISO"})
    sheet.place("devices/capa.sym", 300, y + 400, {"name": "Cdet", "m": 1, "value": "50f"}, {"p": "ISO", "m": "GND"})
    sheet.place("devices/bsource.sym", 450, y + 400, {"name": "Binv", "VAR": "V", "m": 1,
                                                      "FUNC": "{vdd} - v(ISO)"}, {"p": "ISO_N", "m": "GND"})

    # MOS capacitors that set the reference position
    line_load(sheet, "Mload_ref", 0, y + 600, "RBL_REF", bench.reference_load)


def schematic(bench):
    waves, reads, stop = schedule(bench)
    sheet = Sheet()
    sheet.text("generated by rajcellsizer.retention (make benches), do not edit", 0, -400)
    sheet.text("retention bench: 8 x 8 gc3t_cell, reference and timing unit cells of each row, reads to "
               f"{bench.last_read / MICRO:g} us", 0, -360)
    sheet.text("stand-ins until gc3t_sa exists: Cin* amplifier inputs, Miso* isolation switches, "
               "Mpre* precharge, Bdet ideal timing detector", 0, -330, 0.3)

    # supply and logic lines
    sheet.place("devices/vsource.sym", 0, -200, {"name": "Vvdd", "value": "{vdd}"}, {"p": "VDD", "m": "GND"})
    for index, name in enumerate(lines()):
        sheet.place("devices/vsource.sym", 120 + 120 * index, -200, {"name": f"V{name}",
                                                                    "value": pwl(waves.points[name])},
                    {"p": name, "m": "GND"})

    # cells: data, reference units and timing units of each row
    for row in range(ROWS):
        y = 200 * row
        for column in range(COLUMNS):
            sheet.place("gc3t_cell.sym", 300 * column, y, {"name": f"Xcell{row}_{column}"},
                        {"WWL": f"WWL{row}", "RWL": f"RWL{row}", "WBL": f"WBL{column}", "RBL": f"RBL{column}",
                         "VSS": "GND"})
        for unit in range(bench.reference_units):
            sheet.place("gc3t_cell.sym", 300 * (COLUMNS + unit), y, {"name": f"Xref{row}_{unit}"},
                        {"WWL": f"WWL{row}", "RWL": f"RWL{row}", "WBL": "WBL_REF", "RBL": "RBL_REF",
                         "VSS": "GND"})
        for unit in range(bench.timing_units):
            sheet.place("gc3t_cell.sym", 300 * (COLUMNS + bench.reference_units + unit), y,
                        {"name": f"Xtim{row}_{unit}"},
                        {"WWL": f"WWL{row}", "RWL": f"RWL{row}", "WBL": "WBL_TIM", "RBL": "RBL_TIM", "VSS": "GND"})

    # bitline periphery stand-ins
    y = 200 * ROWS + 200
    bitlines = [f"RBL{column}" for column in range(COLUMNS)] + ["RBL_REF", "RBL_TIM"]
    inputs = [(f"RBL{column}", f"IN{column}", 1) for column in range(COLUMNS)]
    periphery(sheet, bench, y, bitlines, inputs + line_inputs(bench, COLUMNS))

    sheet.place("sky130_fd_pr/corner.sym", 600, y + 400, {"name": "CORNER", "only_toplevel": "true",
                                                          "corner": "tt"})
    sheet.place("devices/code_shown.sym", 900, y + 400, {"name": "CONTROL", "only_toplevel": "true",
                                                         "value": "\n" + control(bench, stop) + "\n"})
    return sheet.source()


# measurement

@dataclass
class CellRetention:
    phase: int
    row: int
    column: int
    stored: int
    retention: float
    bound: bool
    fresh_swing: float
    lost: int


def crossing(elapsed, swings, limit):
    """Retention of one cell from its reads in time order, and whether it is only a lower bound. A lost read
    (None) ends the cell at the read before it; a crossing is interpolated linearly in time."""
    previous = None
    for time, swing in zip(elapsed, swings):
        if swing is None:
            return (previous[0] if previous else 0.0), False
        if swing < limit:
            if previous is None:
                return 0.0, False
            (t0, s0), (t1, s1) = previous, (time, swing)
            fraction = (s0 - limit) / (s0 - s1)
            return float(t0 + fraction * (t1 - t0)), False
        previous = (time, swing)
    if previous is None:
        raise BenchError("a cell has no reads")
    return previous[0], True


def sample(vectors, name, times):
    if name not in vectors:
        raise BenchError(f"the raw file has no vector {name}")
    values = vectors[name]
    if len(values) != len(vectors["time"]) or not np.all(np.isfinite(values)):
        raise BenchError(f"the vector {name} of the raw file is not one finite value a time point")
    return np.interp(times, vectors["time"], values)


def measure(vectors, bench):
    waves, reads, stop = schedule(bench)
    if "time" not in vectors or len(vectors["time"]) < 2:
        raise BenchError("the raw file has no time vector of two points or more")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise BenchError("the time vector of the raw file does not rise at every point")
    if vectors["time"][-1] < reads[-1].sample:
        raise BenchError(f"the run ends at {vectors['time'][-1]:g} s, before the last read at {reads[-1].sample:g} s")
    times = np.array([read.sample for read in reads])
    supply = sample(vectors, "v(vdd)", times)
    fired = sample(vectors, "v(fired)", times) > supply / 2
    inputs = {column: sample(vectors, f"v(in{column})", times) for column in range(COLUMNS)}
    references = {column: sample(vectors, f"v(in_ref{column})", times) for column in range(COLUMNS)}

    cells = []
    for number, phase in enumerate(PHASES):
        for row in phase.victims:
            chosen = [index for index, read in enumerate(reads) if read.phase == number and read.row == row]
            elapsed = [reads[index].elapsed for index in chosen]
            for column in range(COLUMNS):
                stored = phase.data[column]
                sign = 1.0 if stored else -1.0
                swings = [float(sign * (references[column][index] - inputs[column][index])) if fired[index]
                          else None for index in chosen]
                retention, bound = crossing(elapsed, swings, bench.swing_limit)
                first = swings[0] if swings[0] is not None else math.nan
                cells.append(CellRetention(number, row, column, stored, retention, bound, first,
                                           sum(swing is None for swing in swings)))
    return cells


def worst(cells, keep=lambda cell: True):
    chosen = [cell for cell in cells if keep(cell)]
    if not chosen:
        raise BenchError("no cell was measured")
    return min(chosen, key=lambda cell: (cell.retention, cell.phase, cell.row, cell.column))


def describe(cell):
    return (f"row {cell.row} column {cell.column}, stored {cell.stored}, {PHASES[cell.phase].name} pattern, "
            f"{cell.retention / MICRO:.2f} us{' (lower bound: no crossing within the window)' if cell.bound else ''}")


def report(cells):
    lowest = worst(cells)
    figures = [("retention_us", lowest.retention / MICRO)]
    def group(stored, held):
        return lambda cell: cell.stored == stored and (PHASES[cell.phase].held_row is not None) == held

    groups = [("retention_one_leakage_us", group(1, False)), ("retention_one_held_us", group(1, True)),
              ("retention_zero_leakage_us", group(0, False)), ("retention_zero_held_us", group(0, True))]
    for name, keep in groups:
        figures.append((name, worst(cells, keep).retention / MICRO))
    notes = [f"worst cell: {describe(lowest)}"]
    for name, keep in groups:
        notes.append(f"worst of {name[:-3]}: {describe(worst(cells, keep))}")
    for stored in (1, 0):
        first = [cell.fresh_swing for cell in cells if cell.stored == stored and not math.isnan(cell.fresh_swing)]
        if first:
            notes.append(f"least swing of a stored {stored} at its first read: {min(first) / MILLI:.1f} mV")
        # a lost first read has no swing, so the least of the others is no figure
        if first and len(first) == sum(cell.stored == stored for cell in cells):
            figures.append((f"first_swing_{'one' if stored else 'zero'}_mv", min(first) / MILLI))
    for row in sorted({cell.row for cell in cells}):
        parts = []
        for stored in (1, 0):
            first = [cell.fresh_swing for cell in cells if cell.row == row and cell.stored == stored]
            if first:
                least = "lost" if any(math.isnan(value) for value in first) else f"{min(first) / MILLI:.1f} mV"
                parts.append(f"stored {stored} {least}")
        notes.append(f"first-read swing of row {row}, least over its columns and patterns: {', '.join(parts)}")
    lost = sum(cell.lost for cell in cells)
    if lost:
        notes.append(f"{lost} cell reads were lost (the timing detector had not fired within the window)")
    if any(math.isnan(cell.fresh_swing) for cell in cells):
        notes.append("a first read was lost")
    if lowest.bound:
        notes.append("retention_us is a lower bound: no cell crossed within the window")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rajcellsizer.retention")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("schematic", help="write the retention bench schematic")
    draw.add_argument("output", type=Path)
    post = commands.add_parser("measure", help="print retention figures from a finished run")
    post.add_argument("--raw", type=Path, help=f"raw file (default: $SIGNOFF_DIR/{RAW})")
    for command in (draw, post):
        command.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
        command.add_argument("--sizes", type=Path, default=DEFAULT_SIZES)
        command.add_argument("--last-read-us", type=float, default=WINDOW_END / MICRO,
                             help="hold of the last read; a shorter window decides a limit below it for less time")
    arguments = parser.parse_args(argv)
    try:
        bench = dataclasses.replace(load(arguments.spec, arguments.sizes),
                                    last_read=last_read(arguments.last_read_us))
        if arguments.command == "schematic":
            try:
                arguments.output.write_text(schematic(bench))
            except OSError as error:
                raise BenchError(f"{arguments.output} cannot be written: {error.strerror}") from None
            return 0
        path = arguments.raw
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("no --raw given and SIGNOFF_DIR is not set")
            path = Path(folder) / RAW
        try:
            vectors = raw.read(path)
        except OSError as error:
            raise BenchError(f"the raw file {path} cannot be read: {error.strerror}") from None
        except raw.RawError as error:
            raise BenchError(str(error)) from None
        figures, notes = report(measure(vectors, bench))
    except BenchError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"* {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
