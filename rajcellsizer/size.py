import copy
import dataclasses
import itertools
import math
import shlex
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from statistics import NormalDist

import numpy as np
import yaml

from rajcellsizer import amplifier as amplifiers
from rajcellsizer import area, hand, tables
from rajcellsizer import kit as kits

FEMTO, PICO, NANO, MICRO, MILLI = 1e-15, 1e-12, 1e-9, 1e-6, 1e-3
WINDOW = 0.02
SHORT_LENGTH = 0.15


class SizeError(Exception):
    pass


# specification

NUMBERS = {
    "targets": ("retention_margin", "write_fraction", "offset_sigma_mv"),
    "assumptions": ("rows", "write_pulse_ns", "settle_pulse_ns", "sampling_time_ns", "maximum_delay_ns",
                    "sn_wiring_ff", "rbl_wiring_ff", "latch_gain"),
    "choices": ("mw_max_length_um", "mr_length_um", "latch_min_width_um", "latch_min_length_um"),
}
NAMES = {"choices": ("cell_device", "amplifier_device", "latch_p_device")}
ROWS = ("retention", "write_time", "swing", "access", "offset", "area")
BOUNDS = {"retention": "min", "write_time": "max", "swing": "min", "access": "max", "offset": "max", "area": "max"}


def read_spec(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"the sizing specification {path} cannot be read: {error.strerror}") from None
    try:
        spec = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SizeError(f"{path} is not valid YAML: {error}") from None
    if not isinstance(spec, dict):
        raise SizeError(f"{path} does not hold a mapping of sizing keys")

    def need(mapping, key, where):
        if not isinstance(mapping, dict) or key not in mapping:
            raise SizeError(f"{path}: {where}{key} is missing")
        return mapping[key]

    for key in ("kit", "limits", "layout"):
        if not isinstance(need(spec, key, ""), str):
            raise SizeError(f"{path}: {key} must be a name")
    for group, keys in NUMBERS.items():
        for key in keys:
            value = need(need(spec, group, ""), key, f"{group}.")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizeError(f"{path}: {group}.{key} must be a positive number, not {value!r}")
    for group, keys in NAMES.items():
        for key in keys:
            if not isinstance(need(spec[group], key, f"{group}."), str):
                raise SizeError(f"{path}: {group}.{key} must be a device name")
    for key, where in (("supplies", ""), ("cell_widths_um", "choices.")):
        values = need(spec if not where else spec["choices"], key, where)
        if not isinstance(values, list) or not values or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
            raise SizeError(f"{path}: {where}{key} must be a list of positive numbers")
    rows = need(spec, "rows", "")
    for key in ROWS:
        if not isinstance(need(rows, key, "rows."), str):
            raise SizeError(f"{path}: rows.{key} must name a row of the specification table")

    limits_path = (path.parent / spec["limits"]).resolve()
    try:
        limits = tomllib.loads(limits_path.read_text())
    except OSError as error:
        raise SizeError(f"{path}: the limits file {limits_path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{limits_path} is not valid TOML: {error}") from None
    found = {row.get("name"): row for row in limits.get("spec", [])}
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    spec["limit"] = {}
    for key in ROWS:
        name = rows[key]
        if name not in found:
            raise SizeError(f"{path}: rows.{key} names {name}, which {limits_path} does not define")
        spec["limit"][key] = found[name]
    for key, bound in BOUNDS.items():
        if bound not in spec["limit"][key]:
            raise SizeError(f"{limits_path}: row {rows[key]} has no {bound}")

    spec["corners"] = corners
    spec["limit_rows"] = found
    spec["limits_path"] = limits_path
    spec["retention_corners"] = row_corners(spec, spec["limit"]["retention"])
    spec["access_corners"] = row_corners(spec, spec["limit"]["access"])
    hot = {condition.temperature for condition in spec["retention_corners"]}
    if len(hot) != 1:
        raise SizeError(f"{limits_path}: row {rows['retention']} must name corners of one temperature")
    spec["hot"] = hot.pop()
    spec["path"] = path
    spec["layout_path"] = (path.parent / spec["layout"]).resolve()
    return spec


def row_corners(spec, row):
    """Conditions of the corners that a row of the limits file names."""
    name = row.get("name")
    named = row.get("corners")
    if not named:
        raise SizeError(f"{spec['limits_path']}: row {name} names no corners")
    conditions = []
    for corner_name in named:
        corner = spec["corners"].get(corner_name)
        if not corner or not all(item in corner for item in ("process", "vdd", "temp")):
            raise SizeError(f"{spec['limits_path']}: corner {corner_name} of row {name} is not defined")
        conditions.append(Condition(corner["process"], float(corner["temp"]), float(corner["vdd"])))
    return conditions


# keys that only the sizing reads, not the benches that share the specification

SIZING_NUMBERS = {"targets": ("worst_cell_retention_margin", "swing_margin"),
                  "assumptions": ("columns", "amplifier_common_mode_v", "amplifier_input_ff")}
# the benches' stand-ins for the amplifier side of a line, pfet_01v8 W and L
STAND_IN_DEVICE = "pfet_01v8"
STAND_INS = ("isolation_switch_um", "isolation_dummy_um", "precharge_um")
SIZING_NAMES = {"choices": ("comparison_device", "load_device")}
# counts of unit cells and load capacitors, with the least each may take
SIZING_COUNTS = {"reference_units_max": 1, "timing_units_max": 1, "load_count_max": 1}
MISMATCH_ROWS = ("retention_mismatch", "swing_mismatch")


def read_sizing(spec):
    """The worst-cell and swing targets, the columns of the array, the amplifier's least input, the largest counts
    of reference and timing units and of load capacitors, and the mismatch rows, whose sample count sets how far
    the worst cell and the worst row lie from nominal."""
    path = spec["path"]
    for group, keys in SIZING_NUMBERS.items():
        for key in keys:
            value = spec[group].get(key) if isinstance(spec[group], dict) else None
            if value is None:
                raise SizeError(f"{path}: {group}.{key} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizeError(f"{path}: {group}.{key} must be a positive number, not {value!r}")
    for group, keys in SIZING_NAMES.items():
        for key in keys:
            if not isinstance(spec[group].get(key), str):
                raise SizeError(f"{path}: {group}.{key} must be a device name")
    for key, least in SIZING_COUNTS.items():
        value = spec["choices"].get(key)
        if value is None:
            raise SizeError(f"{path}: choices.{key} is missing")
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise SizeError(f"{path}: choices.{key} must be a whole number of at least {least}, not {value!r}")
    columns = spec["assumptions"]["columns"]
    if not isinstance(columns, int) or columns < 2:
        raise SizeError(f"{path}: assumptions.columns must be a whole number of at least 2, not {columns!r}")
    for key in STAND_INS:
        value = spec["assumptions"].get(key)
        if not isinstance(value, list) or len(value) != 2 or not all(
                isinstance(item, (int, float)) and not isinstance(item, bool) for item in value) or not any(
                abs(value[0] - grid) < 1e-9 for grid in tables.WIDTHS) or not any(
                abs(value[1] - grid) < 1e-9 for grid in tables.LENGTHS):
            raise SizeError(f"{path}: assumptions.{key} must be a W and L of the tables in um, not {value!r}")
    width = spec["choices"].get("load_width_um")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not any(
            abs(width - grid) < 1e-9 for grid in tables.WIDTHS):
        raise SizeError(f"{path}: choices.load_width_um must be a width of the tables, not {width!r}")
    found = spec["limit_rows"]
    spec["mismatch"] = {}
    for key in MISMATCH_ROWS:
        name = spec["rows"].get(key)
        if not isinstance(name, str):
            raise SizeError(f"{path}: rows.{key} must name a row of the specification table")
        if name not in found:
            raise SizeError(f"{path}: rows.{key} names {name}, which {spec['limits_path']} does not define")
        samples = found[name].get("samples")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise SizeError(f"{spec['limits_path']}: row {name} gives no whole number of mismatch samples")
        spec["mismatch"][key] = {"name": name, "samples": samples,
                                 "corners": row_corners(spec, found[name])}
    return spec


# conditions

@dataclass(frozen=True)
class Condition:
    process: str
    temperature: float
    supply: float

    @property
    def name(self):
        return f"{self.process} {self.temperature:g} C {self.supply:g} V"


def conditions_of(spec, processes, temperatures):
    return [Condition(process, float(temperature), float(supply)) for process in processes
            for temperature in temperatures for supply in spec["supplies"]]


def check_access(spec, conditions):
    missing = [condition.name for condition in spec["access_corners"] if condition not in conditions]
    if missing:
        raise SizeError(f"the sampling time is judged at {', '.join(missing)}, which the requested corners, "
                        "temperatures and supplies do not cover")


def parse_list(text, what, convert):
    items = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in items):
        raise SizeError(f"--{what} must be a comma-separated list, not {text!r}")
    try:
        values = [convert(item) for item in items]
    except ValueError:
        raise SizeError(f"--{what} must be a comma-separated list of numbers, not {text!r}") from None
    if len(set(values)) != len(values):
        raise SizeError(f"--{what} names a value twice: {text!r}")
    return values


# look-ups of one device size over every condition

class Library:
    def __init__(self, root, device, processes, temperatures, only=None):
        self.device = device
        wanted = only if only is not None else itertools.product(processes, temperatures)
        self.tables = {(process, temperature): tables.load(root, device, process, temperature)
                       for process, temperature in wanted}
        self.cache = {}

    def size(self, process, temperature, w, l):
        key = (process, temperature, round(w, 6), round(l, 6))
        if key not in self.cache:
            self.cache[key] = hand.Device(self.tables[(process, temperature)], w, l)
        return self.cache[key]

    def table(self, process, temperature):
        return self.tables[(process, temperature)]


def leakage_logs(table, w):
    """Log of the off current of one width against length and VDS, kept on the table."""
    kept = table.__dict__.setdefault("leakage_logs", {})
    key = round(w, 6)
    if key not in kept:
        row = table.index(w, tables.LENGTHS[0])[0]
        kept[key] = np.log(np.maximum(table["ioff"][row], hand.FLOOR))
    return kept[key]


def leakage_against_length(table, w, vds):
    """Off current at VGS 0 at every length of the table, log-interpolated in VDS."""
    grid = table["leak_vds"]
    index, weight = hand.locate(np.clip(float(vds), grid[0], grid[-1]), grid)
    logs = leakage_logs(table, w)
    return np.exp(logs[:, index] + weight * (logs[:, index + 1] - logs[:, index]))


def window_leakage(table, w, l, vds):
    """Worst off current within 0.02 um of L; ends between grid lengths are interpolated in log."""
    lengths = table["l"]
    logs = np.log(leakage_against_length(table, w, vds))
    low, high = max(l - WINDOW, lengths[0]), min(l + WINDOW, lengths[-1])
    inside = (lengths >= low - 1e-9) & (lengths <= high + 1e-9)
    points = np.concatenate((lengths[inside], [low, high]))
    values = np.interp(points, lengths, logs)
    # a grid length wins a tie with an interpolated end
    best = int(np.argmax(values))
    return float(np.exp(values[best])), float(points[best])


# a threshold is the gate voltage at 100 nA per square of W / L
THRESHOLD_CURRENT = 1e-7
DROP_STEP = 0.05
LEVEL_STEP = 0.005
# The middle node to 2 mV is enough to judge a drop in 50 mV steps, because
# it enters the saturation test only through the drain bias of the threshold.
TIMING_BISECTIONS = 10
NAN = math.nan


@dataclass
class CellFigures:
    condition: Condition
    one_level: float
    one_capacitance: float
    zero_capacitance: float
    one_current: float
    zero_current: float
    bitline_capacitance: float
    column_capacitance: float
    write_shift: float
    storage_shift: float
    read_shift: float
    weak_level: float
    weak_one_current: float
    strong_zero_current: float
    sampling_time: float = NAN
    drop: float = NAN
    units: int = 0
    timing_units: int = 0
    reference_load: "Capacitor" = None
    reference_precharge: int = 0
    input_capacitance: float = NAN
    precharge_capacitance: float = NAN
    reference_capacitance: float = NAN
    timing_capacitance: float = NAN
    position: float = NAN
    weak_reference_current: float = NAN
    strong_reference_current: float = NAN
    strong_timing_current: float = NAN
    row_one_current: float = NAN
    row_zero_current: float = NAN
    early_sampling_time: float = NAN
    swing: float = NAN
    cell_one_swing: float = NAN
    cell_zero_swing: float = NAN
    row_one_swing: float = NAN
    row_zero_swing: float = NAN
    weak_one_swing: float = NAN
    strong_zero_swing: float = NAN
    write_one: float = NAN
    write_zero: float = NAN
    leakage_one: float = NAN
    leakage_zero: float = NAN
    leakage_one_point: float = NAN
    leakage_zero_point: float = NAN
    factor_one: float = NAN
    factor_zero: float = NAN
    worst_leakage_one: float = NAN
    worst_leakage_zero: float = NAN
    weak_capacitance: float = NAN
    loss_one: float = NAN
    loss_zero: float = NAN
    retention_one: float = NAN
    retention_zero: float = NAN
    worst_loss_one: float = NAN
    worst_loss_zero: float = NAN
    worst_retention_one: float = NAN
    worst_retention_zero: float = NAN

    @property
    def retention(self):
        return min(self.retention_one, self.retention_zero)

    @property
    def worst_retention(self):
        return min(self.worst_retention_one, self.worst_retention_zero)

    @property
    def sample_swing(self):
        return min(self.weak_one_swing, self.strong_zero_swing)


@dataclass
class TimingLimit:
    """The largest passing drop of a fresh 1's bitline at one condition, what ends it, and the drop that a fresh 1
    reaches by the latest edge."""
    condition: Condition
    drop: float
    bound: str
    reach: float
    middle: float
    drain: float
    overdrive: float


@dataclass(frozen=True)
class Capacitor:
    """count MOS capacitors of W and L in um on a line, gate on the line; a count of 0 is no load."""
    count: int
    w: float
    l: float

    @property
    def gate_area(self):
        return self.count * self.w * self.l


NO_LOAD = Capacitor(0, 0.0, 0.0)


@dataclass
class Trial:
    """One candidate of MS and MR with its device, its reference and timing unit counts, the capacitors of its
    reference line, its timing drop, and its tightest figure."""
    cell: dict
    units: int
    drop: float
    margin: float
    condition: Condition | None
    what: str
    area: float = NAN
    timing_units: int = 1
    reference_load: "Capacitor" = None
    device: str = ""

    @property
    def unit_cells(self):
        return self.units + self.timing_units


def worst_draw(draws):
    """The distance in sigma that one of so many draws of a unit Gaussian passes, Phi^-1(1 - 1 / n)."""
    if draws < 2:
        raise SizeError(f"the worst of {draws} draws is not defined")
    return NormalDist().inv_cdf(1.0 - 1.0 / draws)


def cell_key(cell):
    return tuple(sorted((name, value if isinstance(value, str) else round(value, 6)) for name, value in cell.items()))


class Sizer:
    def __init__(self, spec, root, processes, temperatures, area=None, comparison=None):
        self.spec = spec
        self.assume = spec["assumptions"]
        self.choices = spec["choices"]
        self.processes, self.temperatures = processes, temperatures
        self.conditions = conditions_of(spec, processes, temperatures)
        self.supplies = [float(supply) for supply in spec["supplies"]]
        self.hot = [condition for condition in self.conditions if condition.temperature == spec["hot"]]
        self.access = [condition for condition in self.conditions if condition in spec["access_corners"]]
        check_access(spec, self.conditions)
        self.cell = Library(root, self.choices["cell_device"], processes, temperatures)
        self.comparison = comparison
        self.mismatch = {self.cell.device: tables.load_cell_mismatch(root, self.cell.device)}
        if comparison is not None:
            self.mismatch[comparison.device] = tables.load_cell_mismatch(root, comparison.device)
        samples = max(row["samples"] for row in spec["mismatch"].values())
        self.draws = samples * self.assume["rows"] * self.assume["columns"]
        self.z = worst_draw(self.draws)
        # the reference and timing units of a row are shared by its cells, so
        # the worst row is one of rows x samples draws
        self.row_draws = samples * self.assume["rows"]
        self.row_z = worst_draw(self.row_draws)
        # the weakest of the cells that share one row's reference
        self.in_row_z = worst_draw(self.assume["columns"])
        self.read_curves_cache, self.bases, self.limits, self.thresholds, self.sigmas = {}, {}, {}, {}, {}
        self.unit_cache, self.load_cache = {}, {}
        self.load_library = Library(root, self.choices["load_device"], processes, temperatures) \
            if self.choices["load_device"] != self.cell.device else self.cell
        self.stand_in = Library(root, STAND_IN_DEVICE, processes, temperatures)
        self.area = area
        self.area_limit = spec["limit"]["area"]["max"]
        self.drawings = {}

    # mismatch of the worst cell (R12)

    def library_of(self, cell):
        """The tables of MS and MR for a candidate: the cell's own device unless it names another."""
        device = cell.get("read_device", self.cell.device)
        for library in self.libraries:
            if library.device == device:
                return library
        raise SizeError(f"MS and MR of {device} are not among the devices sized")

    @property
    def libraries(self):
        """The devices that MS and MR are judged in: the cell's own, then the comparison device."""
        return [self.cell] + ([self.comparison] if self.comparison is not None else [])

    def sigma(self, device, w, l):
        key = (device, round(w, 6), round(l, 6))
        if key not in self.sigmas:
            self.sigmas[key] = self.mismatch[device].sigma(w, l)
        return self.sigmas[key]

    def shifts(self, cell, storage=None):
        """z sigma of the thresholds of MW, MS and MR; MS and MR may be of another device than MW."""
        storage = storage or self.library_of(cell)
        return (self.z * self.sigma(self.cell.device, cell["mw_w"], cell["mw_l"]),
                self.z * self.sigma(storage.device, cell["ms_w"], cell["ms_l"]),
                self.z * self.sigma(storage.device, cell["mr_w"], cell["mr_l"]))

    def worst_leakage(self, w, l, condition, vds):
        """The window leakage of MW at one hot condition raised to the worst cell, with the factor and the length
        that set the window."""
        table = self.cell.table(condition.process, condition.temperature)
        nominal, where = window_leakage(table, w, l, vds)
        device = self.cell.size(condition.process, condition.temperature, w, l)
        factor = hand.lower_threshold_factor(device, self.z * self.sigma(self.cell.device, w, l), vds)
        return nominal * factor, nominal, factor, where

    # MW length (R3, R12)

    def judged_leakage(self, w, l):
        """Worst-cell window leakage over the hot conditions, at the full supply on the write device: the value,
        its condition, the length that set the window, and the nominal value there."""
        worst = (-1.0, None, None, None)
        for condition in self.hot:
            value, nominal, _, where = self.worst_leakage(w, l, condition, condition.supply)
            if value > worst[0]:
                worst = (value, condition, where, nominal)
        return worst

    def write_lengths(self, w):
        limit = self.choices["mw_max_length_um"]
        return [l for l in tables.LENGTHS if l <= limit + 1e-9]

    def choose_write_length(self, w):
        judged = {l: self.judged_leakage(w, l) for l in self.write_lengths(w)}
        best = min(judged, key=lambda l: (round(judged[l][0], 18), l))
        return best, judged

    # read current against the stored level

    def read_curves(self, library, process, temperature, ms_size, mr_size, read_shift):
        """Read current against the stored level at every supply, with MR nominal, weaker and stronger by
        read_shift; MS is shifted by moving the level."""
        key = (library.device, process, temperature, ms_size, mr_size, round(read_shift, 9))
        if key not in self.read_curves_cache:
            ms = library.size(process, temperature, *ms_size)
            mr = library.size(process, temperature, *mr_size)
            pieces = [(supply, name, shift, np.arange(0.0, supply + LEVEL_STEP / 2, LEVEL_STEP)) for supply in self.supplies
                      for name, shift in (("nominal", 0.0), ("weak", read_shift), ("strong", -read_shift))]
            levels = np.concatenate([piece[3] for piece in pieces])
            supplies = np.concatenate([np.full(len(piece[3]), piece[0]) for piece in pieces])
            mr_shifts = np.concatenate([np.full(len(piece[3]), piece[2]) for piece in pieces])
            currents = hand.read_current(ms, mr, levels, supplies, supplies, mr_shifts)
            curves, start = {}, 0
            for supply, name, _, grid in pieces:
                curves[(supply, name)] = (grid, np.maximum.accumulate(currents[start:start + len(grid)]))
                start += len(grid)
            self.read_curves_cache[key] = curves
        return self.read_curves_cache[key]

    def level_for(self, curve, target):
        levels, currents = curve
        if target <= currents[0]:
            return 0.0
        if target > currents[-1]:
            return math.inf
        return float(np.interp(math.log(target), np.log(currents), levels))

    def curves_of(self, cell, condition, library=None):
        library = library or self.library_of(cell)
        _, _, read_shift = self.shifts(cell, library)
        curves = self.read_curves(library, condition.process, condition.temperature, (cell["ms_w"], cell["ms_l"]),
                                  (cell["mr_w"], cell["mr_l"]), read_shift)
        return {name: curves[(condition.supply, name)] for name in ("nominal", "weak", "strong")}

    # one candidate at one condition

    def devices(self, cell, condition, library=None):
        library = library or self.library_of(cell)
        process, temperature = condition.process, condition.temperature
        return (self.cell.size(process, temperature, cell["mw_w"], cell["mw_l"]),
                library.size(process, temperature, cell["ms_w"], cell["ms_l"]),
                library.size(process, temperature, cell["mr_w"], cell["mr_l"]))

    def base(self, cell, condition, library=None):
        """Figures that depend on neither the reference count nor the timing drop."""
        library = library or self.library_of(cell)
        key = (library.device, cell_key(cell), condition)
        if key in self.bases:
            return self.bases[key]
        assume = self.assume
        supply = condition.supply
        mw, ms, mr = self.devices(cell, condition, library)
        wiring = assume["sn_wiring_ff"] * FEMTO
        one = hand.written_one(mw, ms, supply, wiring, assume["write_pulse_ns"] * NANO)
        write_shift, storage_shift, read_shift = self.shifts(cell, library)
        curves = self.curves_of(cell, condition, library)
        weak_level = one - write_shift
        column = assume["rows"] * (float(mr.junction(supply)) + assume["rbl_wiring_ff"] * FEMTO)
        figures = CellFigures(
            condition=condition, one_level=one,
            one_capacitance=float(hand.sn_capacitance(mw, ms, one, wiring)),
            zero_capacitance=float(hand.sn_capacitance(mw, ms, 0.0, wiring)),
            one_current=float(np.interp(one, *curves["nominal"])), zero_current=float(curves["nominal"][1][0]),
            bitline_capacitance=column + sum(self.line_parts(condition)), column_capacitance=column,
            write_shift=write_shift, storage_shift=storage_shift, read_shift=read_shift, weak_level=weak_level,
            weak_one_current=float(np.interp(weak_level - storage_shift, *curves["weak"])),
            strong_zero_current=float(np.interp(storage_shift, *curves["strong"])))
        figures.input_capacitance, figures.precharge_capacitance = self.line_parts(condition)
        if condition.temperature == self.spec["hot"]:
            table = self.cell.table(condition.process, condition.temperature)
            figures.leakage_one, _ = window_leakage(table, cell["mw_w"], cell["mw_l"], one)
            figures.leakage_zero, _ = window_leakage(table, cell["mw_w"], cell["mw_l"], supply)
            figures.leakage_one_point = float(mw.off_current(one))
            figures.leakage_zero_point = float(mw.off_current(supply))
            worst_one = self.worst_leakage(cell["mw_w"], cell["mw_l"], condition, weak_level)
            worst_zero = self.worst_leakage(cell["mw_w"], cell["mw_l"], condition, supply)
            figures.worst_leakage_one, figures.factor_one = worst_one[0], worst_one[2]
            figures.worst_leakage_zero, figures.factor_zero = worst_zero[0], worst_zero[2]
            figures.weak_capacitance = float(hand.sn_capacitance(mw, ms, weak_level, wiring))
        self.bases[key] = figures
        return figures

    def shifted_zs(self):
        """Every z that the weakest sample asks for: the worst row over each count of units, and the weakest
        cell of a row."""
        largest = max(self.choices["reference_units_max"], self.choices["timing_units_max"])
        return [round(self.row_z / math.sqrt(count), 9) for count in range(1, largest + 1)] + [round(self.in_row_z, 9)]

    def shifted_currents(self, cell, condition, z, library=None):
        """Read currents of a cell with every device z sigma of its threshold from nominal: a 1 that is weaker
        (MW writes it lower, MS and MR take higher thresholds), a 1 that is stronger and a 0 that is stronger.
        MW and MS move the level, MR its own threshold. One stack solution serves every z and supply of a
        process and temperature."""
        library = library or self.library_of(cell)
        key = (library.device, cell_key(cell), condition.process, condition.temperature)
        if key not in self.unit_cache:
            sigma_write = self.sigma(self.cell.device, cell["mw_w"], cell["mw_l"])
            sigma_storage = self.sigma(library.device, cell["ms_w"], cell["ms_l"])
            sigma_read = self.sigma(library.device, cell["mr_w"], cell["mr_l"])
            points = [(supply, value) for supply in self.supplies for value in self.shifted_zs()]
            levels, supplies, shifts = [], [], []
            for supply, value in points:
                one = self.base(cell, Condition(condition.process, condition.temperature, supply), library).one_level
                moved = value * (sigma_write + sigma_storage)
                levels += [one - moved, one + moved, value * sigma_storage]
                shifts += [value * sigma_read, -value * sigma_read, -value * sigma_read]
                supplies += [supply] * 3
            _, ms, mr = self.devices(cell, condition, library)
            currents = hand.read_current(ms, mr, levels, supplies, supplies, shifts)
            self.unit_cache[key] = {point: tuple(float(current) for current in currents[3 * index:3 * index + 3])
                                    for index, point in enumerate(points)}
        found = self.unit_cache[key].get((condition.supply, round(z, 9)))
        if found is None:
            raise SizeError(f"no shifted read current at z = {z:g} and {condition.name}")
        return found

    def unit_currents(self, cell, condition, count, library=None):
        """Read current of the average of count unit cells, every device shifted by the worst row's z over the
        square root of the count: weaker and stronger."""
        weaker, stronger, _ = self.shifted_currents(cell, condition, self.row_z / math.sqrt(count), library)
        return weaker, stronger

    def load_capacitance(self, load, condition):
        """C = count (cgg + 2 cgdo) of the load device at VGS at the supply, its source and drain at VSS; the
        line stays within a timing drop of the supply, where the channel is inverted."""
        if not load.count:
            return 0.0
        key = (load, condition)
        if key not in self.load_cache:
            table = self.load_library.table(condition.process, condition.temperature)
            device = hand.Device(table, load.w, load.l)
            self.load_cache[key] = load.count * (float(device.gate_capacitance(condition.supply))
                                                 + 2 * float(device.overlap(0.0)))
        return self.load_cache[key]

    def option_capacitances(self, options, condition):
        key = ("options", condition)
        if key not in self.load_cache:
            self.load_cache[key] = np.array([self.load_capacitance(load, condition) for load in options])
        return self.load_cache[key]

    def load_options(self):
        """Every load of a line: none, or up to the largest count of capacitors of the load width at each length
        of the tables, in order of gate area."""
        if "options" in self.load_cache:
            return self.load_cache["options"]
        width = float(self.choices["load_width_um"])
        options = [Capacitor(count, width, length) for count in range(1, self.choices["load_count_max"] + 1)
                   for length in tables.LENGTHS]
        self.load_cache["options"] = [NO_LOAD] + sorted(options, key=lambda load: (round(load.gate_area, 9),
                                                                                    load.count))
        return self.load_cache["options"]

    def line_parts(self, condition):
        """What the benches hang on a read line besides its cells, from the stand-in device's tables: an amplifier
        input (its capacitor, the isolation switch on, whose gate and both junctions then join line and input,
        and the off dummy switch's junctions and overlaps) and a precharge device (off, its drain junction and
        overlap). Every node sits near the supply, so each junction is at no bias."""
        key = ("parts", condition)
        if key not in self.load_cache:
            def device(name):
                return self.stand_in.size(condition.process, condition.temperature, *self.assume[name])

            switch, dummy, precharge = (device(name) for name in STAND_INS)
            on = float(switch.gate_capacitance(condition.supply)) + 2 * float(switch.overlap(0.0)) \
                + 2 * float(switch.junction(0.0))
            off = 2 * float(dummy.overlap(0.0)) + 2 * float(dummy.junction(0.0))
            self.load_cache[key] = (self.assume["amplifier_input_ff"] * FEMTO + on + off,
                                    float(precharge.junction(0.0)) + float(precharge.overlap(0.0)))
        return self.load_cache[key]

    def evaluate(self, cell, condition, units, drop_target, hot=False, write=False, library=None, timing_units=1,
                 reference_load=NO_LOAD):
        library = library or self.library_of(cell)
        assume = self.assume
        latest = assume["maximum_delay_ns"] * NANO
        figures = copy.copy(self.base(cell, condition, library))
        figures.units, figures.timing_units, figures.reference_load = units, timing_units, reference_load
        # RBL_REF: an amplifier input a column, the capacitors and as many
        # precharge devices as it carries data lines' load
        inputs = hand.line_capacitance(units, figures.column_capacitance,
                                       assume["columns"] * figures.input_capacitance
                                       + self.load_capacitance(reference_load, condition))
        figures.reference_precharge = hand.precharge_count(inputs, figures.bitline_capacitance)
        figures.reference_capacitance = inputs + figures.reference_precharge * figures.precharge_capacitance
        # RBL_TIM is M data lines in parallel: an amplifier input and a
        # precharge device a unit
        figures.timing_capacitance = timing_units * figures.bitline_capacitance
        figures.sampling_time = hand.sampling_time(timing_units * figures.one_current, figures.timing_capacitance,
                                                   drop_target, latest)
        figures.drop = drop = hand.sampled_drop(figures.one_current, figures.sampling_time,
                                                 figures.bitline_capacitance)
        figures.position = position = hand.reference_position(units, figures.bitline_capacitance,
                                                               figures.reference_capacitance)
        figures.swing = hand.swing(figures.one_current, figures.zero_current, position, drop)

        # the weakest sample is the lesser of two: the worst cell of the block
        # read against a nominal row, and the worst row, whose reference and
        # timing units are each drawn against its weakest cell
        figures.cell_one_swing, figures.cell_zero_swing = hand.sample_swings(
            figures.weak_one_current, figures.strong_zero_current, position, figures.one_current,
            figures.one_current, figures.sampling_time, figures.bitline_capacitance)
        figures.weak_reference_current, figures.strong_reference_current = self.unit_currents(
            cell, condition, units, library)
        figures.strong_timing_current = self.unit_currents(cell, condition, timing_units, library)[1]
        figures.row_one_current, _, figures.row_zero_current = self.shifted_currents(
            cell, condition, self.in_row_z, library)
        figures.early_sampling_time = hand.sampling_time(timing_units * figures.strong_timing_current,
                                                         figures.timing_capacitance, drop_target, latest)
        figures.row_one_swing, figures.row_zero_swing = hand.sample_swings(
            figures.row_one_current, figures.row_zero_current, position, figures.strong_reference_current,
            figures.weak_reference_current, figures.early_sampling_time, figures.bitline_capacitance)
        figures.weak_one_swing = min(figures.cell_one_swing, figures.row_one_swing)
        figures.strong_zero_swing = min(figures.cell_zero_swing, figures.row_zero_swing)

        if write:
            figures.write_one, figures.write_zero = self.write_times(cell, condition)

        if hot:
            curves = self.curves_of(cell, condition, library)
            target = self.spec["limit"]["swing"]["min"] * MILLI
            # a 1 fails when its drop falls to the reference plus the swing target,
            # a 0 when its drop rises to the reference less the swing target
            one_target = figures.one_current * (position + target / drop) if drop > 0 else math.inf
            zero_target = figures.one_current * (position - target / drop) if position * drop > target else 0.0
            figures.loss_one = figures.one_level - self.level_for(curves["nominal"], one_target)
            figures.loss_zero = self.level_for(curves["nominal"], zero_target) if zero_target > 0 else 0.0
            figures.worst_loss_one = figures.weak_level - (self.level_for(curves["weak"], one_target)
                                                           + figures.storage_shift)
            figures.worst_loss_zero = (self.level_for(curves["strong"], zero_target) - figures.storage_shift
                                       if zero_target > 0 else 0.0)
            figures.retention_one = hand.retention(figures.one_capacitance, figures.loss_one, figures.leakage_one)
            mw, ms, _ = self.devices(cell, condition, library)
            wiring = assume["sn_wiring_ff"] * FEMTO
            figures.retention_zero = hand.zero_retention(mw, ms, condition.supply, wiring, figures.leakage_zero,
                                                         figures.loss_zero)
            figures.worst_retention_one = hand.retention(figures.weak_capacitance, figures.worst_loss_one,
                                                         figures.worst_leakage_one)
            figures.worst_retention_zero = hand.zero_retention(mw, ms, condition.supply, wiring,
                                                               figures.worst_leakage_zero, figures.worst_loss_zero)
        return figures

    def write_times(self, cell, condition):
        mw, ms, _ = self.devices(cell, condition)
        wiring = self.assume["sn_wiring_ff"] * FEMTO
        settle = self.assume["settle_pulse_ns"] * NANO
        settled = hand.written_one(mw, ms, condition.supply, wiring, settle)
        return (hand.write_time_one(mw, ms, condition.supply, wiring, settle),
                hand.write_time_zero(mw, ms, condition.supply, wiring, settled))

    # timing drop

    def threshold_curve(self, device):
        key = (device.path, device.w, device.l)
        if key not in self.thresholds:
            self.thresholds[key] = hand.threshold(device, device.vds, THRESHOLD_CURRENT)
        return self.thresholds[key]

    def timing_limits(self, cell, library=None):
        """At each condition, the largest drop of a fresh 1's bitline, in steps, that keeps MR saturated
        (V_DS at least V_GS - V_th, the middle node from the stack) and the bitline at or above the amplifier's
        least common-mode input."""
        library = library or self.library_of(cell)
        key = (library.device, cell_key(cell))
        if key in self.limits:
            return self.limits[key]
        floor = self.assume["amplifier_common_mode_v"]
        limits = []
        groups = {}
        for condition in self.conditions:
            groups.setdefault((condition.process, condition.temperature), []).append(condition)
        for group in groups.values():
            _, ms, mr = self.devices(cell, group[0], library)
            steps = [DROP_STEP * np.arange(1, int(math.floor(condition.supply / DROP_STEP + 1e-9)) + 1)
                     for condition in group]
            levels = np.concatenate([np.full(len(drops), self.base(cell, condition, library).one_level)
                                     for condition, drops in zip(group, steps)])
            supplies = np.concatenate([np.full(len(drops), condition.supply) for condition, drops in zip(group, steps)])
            bitlines = supplies - np.concatenate(steps)
            _, middles = hand.stack(ms, mr, levels, supplies, bitlines, bisections=TIMING_BISECTIONS)
            start = 0
            for condition, drops in zip(group, steps):
                piece = slice(start, start + len(drops))
                start += len(drops)
                bitline, middle = bitlines[piece], middles[piece]
                drain = bitline - middle
                overdrive = condition.supply - middle - np.interp(drain, mr.vds, self.threshold_curve(mr))
                saturated = drain >= overdrive - 1e-9
                passing = saturated & (bitline >= floor - 1e-9)
                count = len(passing) if passing.all() else int(np.argmin(passing))
                bound = "none" if count == len(passing) else ("common mode" if saturated[count] else "MR saturation")
                index = max(count - 1, 0)
                figures = self.base(cell, condition, library)
                reach = figures.one_current * self.assume["maximum_delay_ns"] * NANO / figures.bitline_capacitance
                limits.append(TimingLimit(condition, float(drops[count - 1]) if count else 0.0, bound, reach,
                                          float(middle[index]), float(drain[index]), float(overdrive[index])))
        limits.sort(key=lambda limit: self.conditions.index(limit.condition))
        self.limits[key] = limits
        return limits

    def timing_drop(self, cell, library=None):
        """The largest step that every condition allows where a fresh 1 reaches it by the latest edge, with the
        limit that set it."""
        binding = [limit for limit in self.timing_limits(cell, library) if limit.reach > limit.drop]
        if not binding:
            raise SizeError("no condition bounds the timing drop")
        least = min(binding, key=lambda limit: (limit.drop, limit.condition.name))
        return least.drop, least

    # judging a candidate

    def swing_target(self, condition):
        """The weakest-sample swing's target: the limit times the design margin at the corners of the swing
        mismatch row, the limit elsewhere."""
        limit = self.spec["limit"]["swing"]["min"] * MILLI
        corners = self.spec["mismatch"]["swing_mismatch"]["corners"]
        return limit * self.spec["targets"]["swing_margin"] if condition in corners else limit

    def judge(self, cell, units, drop_target, timing_units=1, reference_load=NO_LOAD, library=None):
        """Smallest margin of the weakest-sample swing, the nominal and worst-cell retention and the sampling time
        over the conditions, as a ratio to its target."""
        spec = self.spec
        retention_limit = spec["limit"]["retention"]["min"] * MICRO
        nominal_target = retention_limit * spec["targets"]["retention_margin"]
        worst_target = retention_limit * spec["targets"]["worst_cell_retention_margin"]
        sampling_target = self.assume["sampling_time_ns"] * NANO
        worst = (math.inf, None, None)
        for condition in self.conditions:
            hot = condition in self.hot
            figures = self.evaluate(cell, condition, units, drop_target, hot=hot, library=library,
                                    timing_units=timing_units, reference_load=reference_load)
            swing_target = self.swing_target(condition)
            margins = [(figures.weak_one_swing / swing_target, "swing of the weakest 1"),
                       (figures.strong_zero_swing / swing_target, "swing of the strongest 0")]
            if hot:
                margins += [(figures.retention_one / nominal_target, "retention of a 1"),
                            (figures.retention_zero / nominal_target, "retention of a 0"),
                            (figures.worst_retention_one / worst_target, "worst-cell retention of a 1"),
                            (figures.worst_retention_zero / worst_target, "worst-cell retention of a 0")]
            if condition in self.access:
                margins.append((sampling_target / figures.sampling_time, "sampling time"))
            for margin, what in margins:
                if margin < worst[0]:
                    worst = (margin, condition, what)
        return worst

    def balance(self, cell, drop, units, timing_units, library=None):
        """The MOS capacitors on RBL_REF, of every load option, that give the weakest-sample swing its greatest
        margin over every condition, the least gate area winning a tie. The swings are linear in f, so every load
        is judged from the figures without one: (load, margin, condition, figure)."""
        options = self.load_options()
        rows = []
        for condition in self.conditions:
            item = self.evaluate(cell, condition, units, drop, library=library, timing_units=timing_units)
            added = self.option_capacitances(options, condition)
            lines = item.reference_capacitance - item.reference_precharge * item.precharge_capacitance + added
            precharges = np.ceil(lines / item.bitline_capacitance - 1e-6)
            position = units * item.bitline_capacitance / (lines + precharges * item.precharge_capacitance)
            for one, zero, strong, weak, edge in (
                    (item.weak_one_current, item.strong_zero_current, item.one_current, item.one_current,
                     item.sampling_time),
                    (item.row_one_current, item.row_zero_current, item.strong_reference_current,
                     item.weak_reference_current, item.early_sampling_time)):
                scale = edge / item.bitline_capacitance / self.swing_target(condition)
                rows += [(scale * (one - position * strong), condition, "swing of the weakest 1"),
                         (scale * (position * weak - zero), condition, "swing of the strongest 0")]
        margins = np.min([row[0] for row in rows], axis=0)
        best = int(np.argmax(margins))
        tightest = min(rows, key=lambda row: row[0][best])
        return options[best], float(margins[best]), tightest[1], tightest[2]

    def arrangements(self):
        """Every count of reference units and of timing units a row, the fewest unit cells first."""
        pairs = itertools.product(range(1, self.choices["reference_units_max"] + 1),
                                  range(1, self.choices["timing_units_max"] + 1))
        return sorted(pairs, key=lambda pair: (sum(pair), pair))

    def candidate(self, mw_w, mw_l, ms_w, ms_l, read_device=None):
        cell = {"mw_w": mw_w, "mw_l": mw_l, "ms_w": ms_w, "ms_l": ms_l, "mr_w": ms_w,
                "mr_l": self.choices["mr_length_um"]}
        if read_device is not None and read_device != self.cell.device:
            cell["read_device"] = read_device
        return cell

    def storage_candidates(self):
        return sorted(itertools.product(self.choices["cell_widths_um"], tables.LENGTHS),
                      key=lambda size: (round(size[0] * size[1], 9), size[0], size[1]))

    def trial(self, cell, units, timing_units, library=None):
        """One candidate with one count of each unit: the load of its reference line; where the swing holds, the
        cell as drawn; where that fits the area limit, every target."""
        library = library or self.library_of(cell)
        drop, _ = self.timing_drop(cell, library)
        reference_load, margin, condition, what = self.balance(cell, drop, units, timing_units, library)
        area = NAN
        if margin >= 1.0 and self.area is not None:
            area = self.drawn_area(cell)
            if area > self.area_limit:
                margin, condition = self.area_limit / area, None
                what = "area" if math.isinf(area) else f"area {area:.3f} um2"
        if margin >= 1.0:
            margin, condition, what = self.judge(cell, units, drop, timing_units, reference_load, library)
        return Trial(cell, units, drop, margin, condition, what, area, timing_units=timing_units,
                     reference_load=reference_load, device=library.device)

    def choose_read(self, mw_w, mw_l):
        """For MS and MR in each device and every count of reference and timing units, the least MS gate area
        that holds every target with the reference load that balances its swing and whose cell fits the area limit
        as drawn; of those, the one of least block area. Without any, the one of greatest margin that fits."""
        options = []
        for library in self.libraries:
            options += self.least_for(library, mw_w, mw_l)
        meeting = [option for option in options if option.margin >= 1.0]
        if meeting:
            return min(meeting, key=self.block_order), options, True
        return self.best_drawn(options), options, False

    def least_for(self, library, mw_w, mw_l):
        """One trial for each count of units with MS and MR in one device: the first in order of MS gate area
        that meets every target, or else the one of the greatest margin."""
        pending = self.arrangements()
        found, best = {}, {}
        for ms_w, ms_l in self.storage_candidates():
            if not pending:
                break
            cell = self.candidate(mw_w, mw_l, ms_w, ms_l, library.device)
            if self.over_limit(cell):
                continue
            for arrangement in list(pending):
                trial = self.trial(cell, *arrangement, library)
                if trial.margin >= 1.0:
                    found[arrangement] = trial
                    pending.remove(arrangement)
                elif arrangement not in best or trial.margin > best[arrangement].margin:
                    best[arrangement] = trial
        return [found.get(arrangement) or best.get(arrangement) for arrangement in self.arrangements()
                if arrangement in found or arrangement in best]

    def block_area(self, trial):
        """The drawn area of the rows' cells (data, reference and timing units) and the gate area of the reference
        capacitors."""
        assume = self.assume
        return assume["rows"] * (assume["columns"] + trial.unit_cells) * trial.area + trial.reference_load.gate_area

    def block_order(self, trial):
        return (round(self.block_area(trial), 6), round(trial.reference_load.gate_area, 6), -trial.margin)

    def over_limit(self, cell):
        """Whether the cell is no smaller in any size than one of the same devices already drawn over the area
        limit; the generator grows the cell with every size, so it is over the limit too."""
        device = cell.get("read_device")
        for other, area in self.drawings.items():
            sizes = dict(other)
            if area <= self.area_limit or sizes.get("read_device") != device:
                continue
            if all(cell[name] >= value - 1e-9 for name, value in sizes.items() if name != "read_device"):
                return True
        return False

    def drawn_area(self, cell):
        """The area of the cell as drawn, or infinity for a cell that over_limit already rules out."""
        if self.over_limit(cell):
            return math.inf
        area = self.area(cell)
        self.drawings[cell_key(cell)] = area
        return area

    def best_drawn(self, tried):
        """With no candidate meeting every target, the one of the greatest margin whose cell fits the area limit;
        the candidates drawn on the way keep their area."""
        for position in sorted(range(len(tried)), key=lambda index: (-tried[index].margin, index)):
            if self.area is None:
                return tried[position]
            if math.isnan(tried[position].area):
                tried[position] = dataclasses.replace(tried[position], area=self.drawn_area(tried[position].cell))
            if tried[position].area <= self.area_limit:
                return tried[position]
        return best_of(tried)

    def fastest_write(self, mw_w, mw_l):
        """The worst write time over the conditions with the least MS gate area in any device, a bound below
        the write time of every candidate of this MW."""
        ms_w, ms_l = self.storage_candidates()[0]
        return min(self.judge_write(self.candidate(mw_w, mw_l, ms_w, ms_l, library.device))[1][0]
                   for library in self.libraries)

    def judge_write(self, cell):
        limit = self.spec["limit"]["write_time"]["max"] * NANO * self.spec["targets"]["write_fraction"]
        worst = (-1.0, None, None)
        for condition in self.conditions:
            for value, what in zip(self.write_times(cell, condition), ("1", "0")):
                if value > worst[0]:
                    worst = (value, condition, what)
        return worst[0] <= limit, worst


def best_of(tried):
    """The first trial of the greatest margin."""
    return max(tried, key=lambda trial: trial.margin)


# sense amplifier (R8)

def choose_amplifier(spec, root):
    choices = spec["choices"]
    target = spec["targets"]["offset_sigma_mv"] * MILLI
    gain = spec["assumptions"]["latch_gain"]
    nmos = tables.load_mismatch(root, choices["amplifier_device"])
    pmos = tables.load_mismatch(root, choices["latch_p_device"])
    sizes = list(tables.MISMATCH_SIZES)
    latch_sizes = [(w, l) for w, l in sizes
                   if w >= choices["latch_min_width_um"] - 1e-9 and l >= choices["latch_min_length_um"] - 1e-9]
    if not latch_sizes:
        raise SizeError("no measured size meets the latch's least width and length")
    options = []
    for pair, latch_n, latch_p in itertools.product(sizes, latch_sizes, latch_sizes):
        sigma = hand.offset_sigma(nmos.sigma(*pair), nmos.sigma(*latch_n), pmos.sigma(*latch_p), gain)
        area = 2 * (pair[0] * pair[1] + latch_n[0] * latch_n[1] + latch_p[0] * latch_p[1])
        options.append((sigma, area, pair, latch_n, latch_p))
    meeting = [option for option in options if option[0] <= target]
    # least area, then the shorter input pair for speed, then the smaller offset
    pool = meeting or options
    key = (lambda option: (round(option[1], 9), option[2][1], option[0])) if meeting else (lambda option: option[0])
    chosen = min(pool, key=key)
    return {"sigma": chosen[0], "area": chosen[1], "input": chosen[2], "latch_n": chosen[3],
            "latch_p": chosen[4], "met": bool(meeting), "nmos": nmos, "pmos": pmos, "options": options,
            "target": target, "gain": gain}


def size_amplifier_devices(sizer, spec, trial, amplifier, root):
    """Every other device of gc3t_sa, around the chosen pair and latch, on the chosen cell's lines."""
    amplifiers.read_amplifier(spec)
    choices = spec["choices"]
    nmos = sizer.cell if sizer.cell.device == choices["amplifier_device"] else \
        Library(root, choices["amplifier_device"], sizer.processes, sizer.temperatures)
    pmos = sizer.stand_in if sizer.stand_in.device == choices["latch_p_device"] else \
        Library(root, choices["latch_p_device"], sizer.processes, sizer.temperatures)
    figures = {condition: sizer.evaluate(trial.cell, condition, trial.units, trial.drop,
                                         timing_units=trial.timing_units, reference_load=trial.reference_load)
               for condition in sizer.conditions}
    total = spec["limit_rows"].get(spec["rows"].get("offset_total"))
    if total is None or "max" not in total:
        raise SizeError(f"{spec['path']}: rows.offset_total must name a row of the specification table with a max")
    budget = total["max"] * MILLI - 3 * amplifier["sigma"]
    devices = amplifiers.AmplifierSizer(spec, nmos, pmos, figures, amplifier["input"], amplifier["latch_n"],
                                        amplifier["latch_p"])
    chosen, detail = devices.size(budget, sizer.access[0])
    detail["budget"] = budget
    return chosen, detail


def amplifier_sizes(spec, amplifier):
    choices, devices = spec["choices"], amplifier["devices"]
    fingers = choices["input_fingers"]
    pair_w, pair_l = amplifier["input"]

    def entry(device, w, l):
        return {"device": device, "w": round(w, 3), "l": round(l, 3)}

    return {
        "input_fingers": fingers,
        "input_dummy": entry(choices["amplifier_device"], pair_w / fingers, pair_l),
        "tail": entry(devices["tail"].device, devices["tail"].w, devices["tail"].l),
        "reset": entry(devices["reset"].device, devices["reset"].w, devices["reset"].l),
        "isolation": entry(devices["isolation"].device, devices["isolation"].w, devices["isolation"].l),
        "isolation_dummy": entry(devices["isolation_dummy"].device, devices["isolation_dummy"].w,
                                 devices["isolation_dummy"].l),
        "precharge": entry(devices["precharge"].device, devices["precharge"].w, devices["precharge"].l),
        "buffer_n": entry(choices["amplifier_device"], devices["output"].w, devices["output"].l),
        "buffer_p": entry(choices["latch_p_device"], devices["output"].w, devices["output"].l),
        "sr_n": entry(choices["amplifier_device"], devices["output"].w, devices["output"].l),
        "sr_p": entry(choices["latch_p_device"], devices["output"].w, devices["output"].l),
    }


# the whole run

@dataclass
class Result:
    sizes: dict
    report: Path
    sizes_path: Path
    unmet: list = field(default_factory=list)


def run(spec_path, processes, temperatures, write_report, tables_root="build/tables",
        report_path="build/size/gc3t_sizing.md", sizes_path=None, command=None, jobs=None, periphery=()):
    """Sizes the cell and the sense amplifier, then each periphery cell through periphery (callables of the
    chosen sizer, spec, trial, sizes, tables root, kit and drawing that return the section's key, its sizes,
    its chosen figures and what it leaves unmet), and writes the sizes file and, through write_report (the
    report module's write), the sizing report."""
    spec = read_sizing(read_spec(spec_path))
    kit = kits.load(spec["kit"])
    for process in processes:
        kit.check_corner(process)
    for temperature in temperatures:
        kit.check_temperature(temperature)
    if spec["hot"] not in temperatures:
        raise SizeError(f"retention is specified at {spec['hot']:g} C, so --temps must include it")
    conditions = conditions_of(spec, processes, temperatures)
    check_access(spec, conditions)
    swing_condition = spec["mismatch"]["swing_mismatch"]["corners"][0]
    if swing_condition not in conditions:
        raise SizeError(f"the weakest sample is compared with the bench at {swing_condition.name}, the corner of row "
                        f"{spec['mismatch']['swing_mismatch']['name']}, which the requested corners, temperatures "
                        "and supplies do not cover")
    choices = spec["choices"]
    devices = sorted({choices["cell_device"], choices["comparison_device"], choices["amplifier_device"],
                      choices["latch_p_device"], choices["load_device"], STAND_IN_DEVICE})
    for device in devices:
        kit.model(device)
    for device in (choices["cell_device"], choices["comparison_device"]):
        if device not in tables.CELL_MISMATCH_SEEDS:
            raise SizeError(f"{spec['path']}: the threshold mismatch of {device} at the cell's sizes is not measured")
    for w in choices["cell_widths_um"]:
        if not any(abs(w - grid) < 1e-9 for grid in tables.CELL_MISMATCH_WIDTHS):
            raise SizeError(f"{spec['path']}: cell width {w:g} um is not a width of the tables")
    if not any(abs(choices["mr_length_um"] - grid) < 1e-9 for grid in tables.LENGTHS):
        raise SizeError(f"{spec['path']}: MR length {choices['mr_length_um']:g} um is not a length of the tables")

    report_path = Path(report_path)
    drawing = area.Drawing(kit, spec["layout_path"], report_path.parent / "drawings",
                           lambda candidate: sizes_text({"cell": cell_sizes(choices["cell_device"], candidate)}, None))
    build = tables.build(kit, processes, temperatures, root=tables_root, devices=devices, jobs=jobs,
                         pairs=[choices["amplifier_device"], choices["latch_p_device"]],
                         cells=[choices["cell_device"], choices["comparison_device"]])
    comparison = Library(tables_root, choices["comparison_device"], processes, temperatures)
    sizer = Sizer(spec, tables_root, processes, temperatures, area=drawing, comparison=comparison)

    write_target = spec["limit"]["write_time"]["max"] * NANO * spec["targets"]["write_fraction"]
    # every width at its least worst-cell leakage, then at its longest length
    plan = []
    for longest in (False, True):
        for mw_w in sorted(choices["cell_widths_um"]):
            mw_l, judged = sizer.choose_write_length(mw_w)
            if longest:
                if mw_l == max(sizer.write_lengths(mw_w)):
                    continue
                mw_l = max(sizer.write_lengths(mw_w))
            plan.append((mw_w, mw_l, judged, "least threshold mismatch" if longest else "least worst-cell leakage"))
    # The least MS gate area writes fastest, so its write time bounds the margin of each MW size. The sizes that
    # may meet the write target are sized in plan order; without one that meets every target, the rest are
    # sized from the largest bound down while their bound can beat the margin kept.
    bounds = [write_target / sizer.fastest_write(mw_w, mw_l) for mw_w, mw_l, _, _ in plan]
    order = [index for index in range(len(plan)) if bounds[index] >= 1.0]
    order += sorted((index for index in range(len(plan)) if bounds[index] < 1.0), key=lambda index: -bounds[index])
    attempts, skipped = [], []
    chosen = None
    for index in order:
        mw_w, mw_l, judged, why = plan[index]
        kept = max((attempt["margin"] for attempt in attempts), default=-math.inf)
        if bounds[index] < 1.0 and bounds[index] <= kept:
            skipped.append({"mw_w": mw_w, "mw_l": mw_l, "why": why, "bound": bounds[index]})
            continue
        trial, tried, read_met = sizer.choose_read(mw_w, mw_l)
        write_met, write_worst = sizer.judge_write(trial.cell)
        attempts.append({"cell": trial.cell, "trial": trial, "judged": judged, "why": why, "tried": tried,
                         "read_met": read_met, "write_met": write_met, "write_worst": write_worst,
                         "margin": min(trial.margin, write_target / write_worst[0]), "bound": bounds[index]})
        if read_met and write_met:
            chosen = attempts[-1]
            break
    if chosen is None:
        chosen = max(attempts, key=lambda attempt: attempt["margin"])
    chosen["skipped"] = skipped
    trial = chosen["trial"]
    chosen["timing"] = sizer.timing_drop(trial.cell)[1]
    chosen["nominal"] = nominal_condition(sizer)
    chosen["swing_condition"] = swing_condition

    unmet = []
    if not chosen["read_met"]:
        unmet.append(f"{trial.what} is {trial.margin:.2f} of its target" if trial.condition is None else
                     f"{trial.what} at {trial.condition.name} is {trial.margin:.2f} of its target")
    if not chosen["write_met"]:
        value, condition, what = chosen["write_worst"]
        unmet.append(f"write time of a {what} at {condition.name} is {value / NANO:.2f} ns")

    amplifier = choose_amplifier(spec, tables_root)
    if not amplifier["met"]:
        unmet.append(f"offset sigma {amplifier['sigma'] / MILLI:.2f} mV is above its target")
    amplifier["devices"], amplifier["detail"] = size_amplifier_devices(sizer, spec, trial, amplifier, tables_root)
    for choice in amplifier["devices"].values():
        if not choice.met:
            unmet.append(f"{choice.name.replace('_', ' ')} of the sense amplifier: {choice.equation} is "
                         f"{amplifiers.figure_text(choice.figure, choice.unit)} at {choice.condition.name} against "
                         f"{amplifiers.figure_text(choice.limit, choice.unit)}")

    nominal = sizer.evaluate(trial.cell, chosen["nominal"], trial.units, trial.drop,
                             timing_units=trial.timing_units, reference_load=trial.reference_load)
    sizes = {
        "cell": cell_sizes(choices["cell_device"], trial.cell),
        "sense_amplifier": {"input": {"device": choices["amplifier_device"], "w": amplifier["input"][0],
                                      "l": amplifier["input"][1]},
                            "latch_n": {"device": choices["amplifier_device"], "w": amplifier["latch_n"][0],
                                        "l": amplifier["latch_n"][1]},
                            "latch_p": {"device": choices["latch_p_device"], "w": amplifier["latch_p"][0],
                                        "l": amplifier["latch_p"][1]},
                            **amplifier_sizes(spec, amplifier)},
        "reference": {"units": trial.units, "load": load_sizes(choices["load_device"], trial.reference_load),
                      "precharge": nominal.reference_precharge, "position": round(nominal.position, 3)},
        "timing": {"units": trial.timing_units, "drop_mv": round(trial.drop / MILLI)},
    }
    notes = {("reference", "position"): (".3f", f"at {chosen['nominal'].name}")}

    # the periphery cells on the chosen cell and amplifier
    for size_cells in periphery:
        key, section, figures, missed = size_cells(sizer, spec, trial, sizes, tables_root, kit, drawing)
        sizes[key], chosen[key] = section, figures
        unmet += missed

    sizes_path = Path(sizes_path) if sizes_path else Path(spec["path"]).with_name(
        Path(spec["path"]).stem + "_sizes.yaml")
    text = write_report(sizer, spec, build, chosen, attempts, amplifier, unmet, report_path.parent, command)
    staged = [(report_path, text), (sizes_path, sizes_text(sizes, command, notes))]
    for path, content in staged:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".part")
        partial.write_text(content)
        partial.replace(path)
    return Result(sizes=sizes, report=report_path, sizes_path=sizes_path, unmet=unmet)


def nominal_condition(sizer):
    """The condition at which the sizes file gives the reference position: tt at the middle supply and the
    retention temperature, or the first hot condition without tt."""
    supplies = sorted(sizer.supplies)
    wanted = Condition("tt", sizer.spec["hot"], supplies[len(supplies) // 2])
    return wanted if wanted in sizer.conditions else sizer.hot[0]


def load_sizes(device, load):
    return {"device": device, "w": load.w if load.count else 0, "l": load.l if load.count else 0, "count": load.count}


def cell_sizes(device, cell):
    """The cell section of a sizes file: MW in the cell device, MS and MR in the read device."""
    return {"device": device, "read_device": cell.get("read_device", device),
            "mw": {"w": cell["mw_w"], "l": cell["mw_l"]}, "ms": {"w": cell["ms_w"], "l": cell["ms_l"]},
            "mr": {"w": cell["mr_w"], "l": cell["mr_l"]}}


def sizes_text(sizes, command, notes=None):
    """The sizes file; notes gives some values, by their path of keys, a format and a trailing comment."""
    first = f"# generated by rajcellsizer size ({command}); do not edit\n" if command else \
        "# generated by rajcellsizer size; do not edit\n"
    notes = notes or {}

    def block(mapping, indent=0, path=()):
        lines = []
        for key, value in mapping.items():
            where = path + (key,)
            if isinstance(value, dict):
                lines.append(" " * indent + f"{key}:")
                lines += block(value, indent + 2, where)
            elif where in notes:
                form, comment = notes[where]
                lines.append(" " * indent + f"{key}: {value:{form}}  # {comment}")
            else:
                lines.append(" " * indent + f"{key}: {value:g}" if isinstance(value, float) else
                             " " * indent + f"{key}: {value}")
        return lines

    return first + "\n".join(block(sizes)) + "\n"


def command_line(arguments):
    return "rajcellsizer size " + " ".join(shlex.quote(argument) for argument in arguments)


@dataclass
class SizedCell:
    figures: CellFigures
    devices: tuple
    supply: float
    wiring: float

    def zero_rise(self, time, bisections=50):
        """Rise of a fresh stored 0 after a hold of time, the inverse of hand.zero_retention."""
        mw, ms, _ = self.devices
        low, high = 0.0, self.supply
        for _ in range(bisections):
            middle = 0.5 * (low + high)
            taken = hand.zero_retention(mw, ms, self.supply, self.wiring, self.figures.leakage_zero, middle)
            low, high = (middle, high) if taken < time else (low, middle)
        return 0.5 * (low + high)


def sized_figures(spec_path, sizes_path, condition, tables_root="build/tables"):
    """Hand figures of the cell that a sizes file holds, with its reference and timing units, at one condition,
    from tables already swept, as the sizing report computes them."""
    spec = read_sizing(read_spec(spec_path))
    device = spec["choices"]["cell_device"]
    try:
        sizes = yaml.safe_load(Path(sizes_path).read_text())
        cell, reference, timing = sizes["cell"], sizes["reference"], sizes["timing"]
        candidate = {f"{name}_{key}": float(cell[name][key]) for name in ("mw", "ms", "mr") for key in ("w", "l")}
        read_device = cell.get("read_device", device)
        units, timing_units = int(reference["units"]), int(timing["units"])
        load = Capacitor(int(reference["load"]["count"]), float(reference["load"]["w"]),
                         float(reference["load"]["l"]))
        drop = float(timing["drop_mv"]) * MILLI
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the sizes file {sizes_path} cannot be read: {error}") from None
    if read_device not in (device, spec["choices"]["comparison_device"]):
        raise SizeError(f"{sizes_path}: MS and MR of {read_device} are not a device of the sizing")
    access = spec["access_corners"][0]
    processes = sorted({condition.process, access.process})
    temperatures = sorted({condition.temperature, access.temperature})
    cells = sorted({device, read_device})
    tables.build(kits.load(spec["kit"]), processes, temperatures, root=tables_root,
                 devices=sorted(set(cells) | {spec["choices"]["load_device"], STAND_IN_DEVICE}), pairs=[], cells=cells)
    comparison = Library(tables_root, read_device, processes, temperatures) if read_device != device else None
    sizer = Sizer(spec, tables_root, processes, temperatures, comparison=comparison)
    if condition not in sizer.conditions:
        raise SizeError(f"{condition.name} is not a condition of the sizing")
    if read_device != device:
        candidate["read_device"] = read_device
    figures = sizer.evaluate(candidate, condition, units, drop, hot=condition in sizer.hot,
                             timing_units=timing_units, reference_load=load)
    return SizedCell(figures, sizer.devices(candidate, condition), condition.supply,
                     spec["assumptions"]["sn_wiring_ff"] * FEMTO)
