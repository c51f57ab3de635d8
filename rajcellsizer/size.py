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
                    "sn_wiring_ff", "rbl_wiring_ff", "rbl_load_ff", "latch_gain"),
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

SIZING_NUMBERS = {"targets": ("worst_cell_retention_margin",), "assumptions": ("columns", "amplifier_common_mode_v")}
SIZING_NAMES = {"choices": ("comparison_device",)}
MISMATCH_ROWS = ("retention_mismatch", "swing_mismatch")


def read_sizing(spec):
    """The worst-cell target, the columns of the array, the amplifier's least input and the mismatch rows, whose
    sample count sets how far the worst cell lies from nominal."""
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
    columns = spec["assumptions"]["columns"]
    if not isinstance(columns, int) or columns < 2:
        raise SizeError(f"{path}: assumptions.columns must be a whole number of at least 2, not {columns!r}")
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
    reference_capacitance: float = NAN
    position: float = NAN
    swing: float = NAN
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


@dataclass
class Trial:
    """One candidate of MS and MR with its reference count and timing drop, and its tightest figure."""
    cell: dict
    units: int
    drop: float
    margin: float
    condition: Condition | None
    what: str
    area: float = NAN


def worst_draw(draws):
    """The distance in sigma that one of so many draws of a unit Gaussian passes, Phi^-1(1 - 1 / n)."""
    if draws < 2:
        raise SizeError(f"the worst of {draws} draws is not defined")
    return NormalDist().inv_cdf(1.0 - 1.0 / draws)


def cell_key(cell):
    return tuple(sorted((name, round(value, 6)) for name, value in cell.items()))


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
        self.read_curves_cache, self.bases, self.limits, self.thresholds, self.sigmas = {}, {}, {}, {}, {}
        self.area = area
        self.area_limit = spec["limit"]["area"]["max"]
        self.drawings = {}

    # mismatch of the worst cell (R12)

    def sigma(self, device, w, l):
        key = (device, round(w, 6), round(l, 6))
        if key not in self.sigmas:
            self.sigmas[key] = self.mismatch[device].sigma(w, l)
        return self.sigmas[key]

    def shifts(self, cell, storage=None):
        """z sigma of the thresholds of MW, MS and MR; MS and MR may be of another device than MW."""
        storage = storage or self.cell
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
        library = library or self.cell
        _, _, read_shift = self.shifts(cell, library)
        curves = self.read_curves(library, condition.process, condition.temperature, (cell["ms_w"], cell["ms_l"]),
                                  (cell["mr_w"], cell["mr_l"]), read_shift)
        return {name: curves[(condition.supply, name)] for name in ("nominal", "weak", "strong")}

    # one candidate at one condition

    def devices(self, cell, condition, library=None):
        library = library or self.cell
        process, temperature = condition.process, condition.temperature
        return (self.cell.size(process, temperature, cell["mw_w"], cell["mw_l"]),
                library.size(process, temperature, cell["ms_w"], cell["ms_l"]),
                library.size(process, temperature, cell["mr_w"], cell["mr_l"]))

    def base(self, cell, condition, library=None):
        """Figures that depend on neither the reference count nor the timing drop."""
        library = library or self.cell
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
            bitline_capacitance=column + assume["rbl_load_ff"] * FEMTO, column_capacitance=column,
            write_shift=write_shift, storage_shift=storage_shift, read_shift=read_shift, weak_level=weak_level,
            weak_one_current=float(np.interp(weak_level - storage_shift, *curves["weak"])),
            strong_zero_current=float(np.interp(storage_shift, *curves["strong"])))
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

    def evaluate(self, cell, condition, units, drop_target, hot=False, write=False, library=None):
        library = library or self.cell
        assume = self.assume
        figures = copy.copy(self.base(cell, condition, library))
        figures.sampling_time = hand.sampling_time(figures.one_current, figures.bitline_capacitance, drop_target,
                                                   assume["maximum_delay_ns"] * NANO)
        figures.drop = drop = hand.sampled_drop(figures.one_current, figures.sampling_time,
                                                 figures.bitline_capacitance)
        figures.units = units
        figures.reference_capacitance = (units * figures.column_capacitance
                                         + assume["columns"] * assume["rbl_load_ff"] * FEMTO)
        figures.position = position = hand.reference_position(units, figures.bitline_capacitance,
                                                               figures.reference_capacitance)
        figures.swing = hand.swing(figures.one_current, figures.zero_current, position, drop)
        figures.weak_one_swing, figures.strong_zero_swing = hand.sample_swings(
            figures.one_current, figures.weak_one_current, figures.strong_zero_current, position, drop)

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
        library = library or self.cell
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

    def judge(self, cell, units, drop_target):
        """Smallest margin of the weakest-sample swing, the nominal and worst-cell retention and the sampling time
        over the conditions, as a ratio to its target."""
        spec = self.spec
        swing_target = spec["limit"]["swing"]["min"] * MILLI
        retention_limit = spec["limit"]["retention"]["min"] * MICRO
        nominal_target = retention_limit * spec["targets"]["retention_margin"]
        worst_target = retention_limit * spec["targets"]["worst_cell_retention_margin"]
        sampling_target = self.assume["sampling_time_ns"] * NANO
        worst = (math.inf, None, None)
        for condition in self.conditions:
            hot = condition in self.hot
            figures = self.evaluate(cell, condition, units, drop_target, hot=hot)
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

    def choose_units(self, cell, drop_target):
        """The reference count of the greatest margin, the fewer units winning a tie; every count below the number
        of columns is tried, because at that count the reference falls as fast as a fresh 1."""
        judged = [(units,) + self.judge(cell, units, drop_target) for units in range(1, self.assume["columns"])]
        best = max(judged, key=lambda entry: (entry[1], -entry[0]))
        return best, judged

    def candidate(self, mw_w, mw_l, ms_w, ms_l):
        return {"mw_w": mw_w, "mw_l": mw_l, "ms_w": ms_w, "ms_l": ms_l, "mr_w": ms_w,
                "mr_l": self.choices["mr_length_um"]}

    def storage_candidates(self):
        return sorted(itertools.product(self.choices["cell_widths_um"], tables.LENGTHS),
                      key=lambda size: (round(size[0] * size[1], 9), size[0], size[1]))

    def trial(self, cell):
        drop, _ = self.timing_drop(cell)
        (units, margin, condition, what), _ = self.choose_units(cell, drop)
        return Trial(cell, units, drop, margin, condition, what)

    def choose_read(self, mw_w, mw_l):
        """MS and MR width and MS length: the least MS gate area that, with its own timing drop and reference
        count, holds every target and, as drawn, the cell area."""
        tried = []
        for ms_w, ms_l in self.storage_candidates():
            cell = self.candidate(mw_w, mw_l, ms_w, ms_l)
            if self.over_limit(cell):
                tried.append(Trial(cell, 0, NAN, 0.0, None, "area", math.inf))
                continue
            trial = self.trial(cell)
            if trial.margin >= 1.0 and self.area is not None:
                trial = dataclasses.replace(trial, area=self.drawn_area(trial.cell))
                if trial.area > self.area_limit:
                    trial = dataclasses.replace(trial, margin=self.area_limit / trial.area, condition=None,
                                                what="area" if math.isinf(trial.area) else
                                                f"area {trial.area:.3f} um2")
            tried.append(trial)
            if trial.margin >= 1.0:
                return trial, tried, True
        return self.best_drawn(tried), tried, False

    def over_limit(self, cell):
        """Whether the cell is no smaller in any size than one already drawn over the area limit; the generator
        grows the cell with every size, so it is over the limit too."""
        return any(area > self.area_limit and all(cell[name] >= value - 1e-9 for name, value in other)
                   for other, area in self.drawings.items())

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

    def judge_write(self, cell):
        limit = self.spec["limit"]["write_time"]["max"] * NANO * self.spec["targets"]["write_fraction"]
        worst = (-1.0, None, None)
        for condition in self.conditions:
            for value, what in zip(self.write_times(cell, condition), ("1", "0")):
                if value > worst[0]:
                    worst = (value, condition, what)
        return worst[0] <= limit, worst

    # nfet_01v8 against its low-threshold device (R11)

    def swing_at(self, cell, condition, library=None):
        """The weakest-sample swing at one condition with the candidate's own timing drop and the best count."""
        drop, _ = self.timing_drop(cell, library)
        best = None
        for units in range(1, self.assume["columns"]):
            figures = self.evaluate(cell, condition, units, drop, library=library)
            if best is None or figures.sample_swing > best.sample_swing:
                best = figures
        return best

    def least_meeting_at(self, condition, write_sizes):
        """The least MS gate area, with any of the given MW sizes, whose weakest-sample swing holds at one
        condition and whose cell, as drawn, fits the area limit; None when no candidate does."""
        target = self.spec["limit"]["swing"]["min"] * MILLI
        for ms_w, ms_l in self.storage_candidates():
            for mw_w, mw_l in write_sizes:
                cell = self.candidate(mw_w, mw_l, ms_w, ms_l)
                if self.over_limit(cell):
                    continue
                figures = self.swing_at(cell, condition)
                if figures.sample_swing >= target and (self.area is None or self.drawn_area(cell) <= self.area_limit):
                    return cell, figures
        return None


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


# the whole run

@dataclass
class Result:
    sizes: dict
    report: Path
    sizes_path: Path
    unmet: list = field(default_factory=list)


def run(spec_path, processes, temperatures, tables_root="build/tables", report_path="build/size/gc3t_sizing.md",
        sizes_path=None, command=None, jobs=None):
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
    zero_process = spec["mismatch"]["retention_mismatch"]["corners"][0].process
    if swing_condition not in conditions or zero_process not in processes:
        raise SizeError(f"MS and MR are compared at {swing_condition.name} and {zero_process} {spec['hot']:g} C, "
                        "which the requested corners, temperatures and supplies do not cover")
    choices = spec["choices"]
    devices = sorted({choices["cell_device"], choices["amplifier_device"], choices["latch_p_device"]})
    for device in devices + [choices["comparison_device"]]:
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
    comparison_tables = [(swing_condition.process, swing_condition.temperature), (zero_process, spec["hot"])]
    build = tables.build(kit, processes, temperatures, root=tables_root, devices=devices, jobs=jobs,
                         pairs=[choices["amplifier_device"], choices["latch_p_device"]],
                         cells=[choices["cell_device"], choices["comparison_device"]],
                         extra=[(choices["comparison_device"], process, temperature)
                                for process, temperature in comparison_tables])
    comparison = Library(tables_root, choices["comparison_device"], processes, temperatures, comparison_tables)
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
    attempts = []
    chosen = None
    for mw_w, mw_l, judged, why in plan:
        trial, tried, read_met = sizer.choose_read(mw_w, mw_l)
        write_met, write_worst = sizer.judge_write(trial.cell)
        attempts.append({"cell": trial.cell, "trial": trial, "judged": judged, "why": why, "tried": tried,
                         "read_met": read_met, "write_met": write_met, "write_worst": write_worst,
                         "margin": min(trial.margin, write_target / write_worst[0])})
        if read_met and write_met:
            chosen = attempts[-1]
            break
    if chosen is None:
        chosen = max(attempts, key=lambda attempt: attempt["margin"])
    trial = chosen["trial"]
    chosen["timing"] = sizer.timing_drop(trial.cell)[1]
    chosen["storage"] = compare_storage(sizer, trial, swing_condition, zero_process,
                                        [(mw_w, mw_l) for mw_w, mw_l, _, _ in plan])
    chosen["nominal"] = nominal_condition(sizer)

    unmet = []
    if not chosen["read_met"]:
        unmet.append(f"{trial.what} is {trial.margin:.2f} of its target" if trial.condition is None else
                     f"{trial.what} at {trial.condition.name} is {trial.margin:.2f} of its target")
    if not chosen["write_met"]:
        value, condition, what = chosen["write_worst"]
        unmet.append(f"write time of a {what} at {condition.name} is {value / NANO:.2f} ns")
    if chosen["storage"]["least"] is None:
        unmet.append(f"no {choices['cell_device']} candidate within the area limit holds the weakest-sample swing "
                     f"at {swing_condition.name}, so MS and MR need {choices['comparison_device']}")

    amplifier = choose_amplifier(spec, tables_root)
    if not amplifier["met"]:
        unmet.append(f"offset sigma {amplifier['sigma'] / MILLI:.2f} mV is above its target")

    nominal = sizer.evaluate(trial.cell, chosen["nominal"], trial.units, trial.drop)
    sizes = {
        "cell": cell_sizes(choices["cell_device"], trial.cell),
        "sense_amplifier": {"input": {"device": choices["amplifier_device"], "w": amplifier["input"][0],
                                      "l": amplifier["input"][1]},
                            "latch_n": {"device": choices["amplifier_device"], "w": amplifier["latch_n"][0],
                                        "l": amplifier["latch_n"][1]},
                            "latch_p": {"device": choices["latch_p_device"], "w": amplifier["latch_p"][0],
                                        "l": amplifier["latch_p"][1]}},
        "reference": {"units": trial.units, "position": round(nominal.position, 3)},
        "timing": {"units": 1, "drop_mv": round(trial.drop / MILLI)},
    }
    notes = {("reference", "position"): (".3f", f"at {chosen['nominal'].name}")}

    from rajcellsizer import report as reports
    sizes_path = Path(sizes_path) if sizes_path else Path(spec["path"]).with_name(
        Path(spec["path"]).stem + "_sizes.yaml")
    text = reports.write(sizer, spec, build, chosen, attempts, amplifier, unmet, report_path.parent, command)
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


def compare_storage(sizer, trial, condition, zero_process, write_sizes):
    """MS and MR of the cell device against the comparison device: the weakest-sample read at one condition with
    the chosen reference count and timing drop, the stored 0 at every supply of the hot process, and the least
    candidate of the cell device that holds the swing there within the area limit."""
    libraries = [sizer.cell, sizer.comparison]
    cold = {library.device: sizer.evaluate(trial.cell, condition, trial.units, trial.drop, library=library)
            for library in libraries}
    hot = {library.device: [sizer.evaluate(trial.cell, Condition(zero_process, sizer.spec["hot"], supply), trial.units,
                                           trial.drop, hot=True, library=library)
                            for supply in sizer.supplies] for library in libraries}
    least = sizer.least_meeting_at(condition, write_sizes)
    return {"condition": condition, "cold": cold, "hot": hot, "least": least}


def cell_sizes(device, cell):
    return {"device": device, "mw": {"w": cell["mw_w"], "l": cell["mw_l"]},
            "ms": {"w": cell["ms_w"], "l": cell["ms_l"]}, "mr": {"w": cell["mr_w"], "l": cell["mr_l"]}}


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
    """Hand figures of the cell that a sizes file holds, at one hot condition, from tables already swept, as
    the sizing report computes them."""
    spec = read_sizing(read_spec(spec_path))
    try:
        sizes = yaml.safe_load(Path(sizes_path).read_text())
        cell, reference, timing = sizes["cell"], sizes["reference"], sizes["timing"]
        candidate = {f"{name}_{key}": float(cell[name][key]) for name in ("mw", "ms", "mr") for key in ("w", "l")}
        units, drop = int(reference["units"]), float(timing["drop_mv"]) * MILLI
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise SizeError(f"the sizes file {sizes_path} cannot be read: {error}") from None
    access = spec["access_corners"][0]
    processes = sorted({condition.process, access.process})
    temperatures = sorted({condition.temperature, access.temperature})
    device = spec["choices"]["cell_device"]
    tables.build(kits.load(spec["kit"]), processes, temperatures, root=tables_root, devices=[device], pairs=[],
                 cells=[device])
    sizer = Sizer(spec, tables_root, processes, temperatures)
    if condition not in sizer.hot:
        raise SizeError(f"{condition.name} is not a hot condition of the sizing")
    figures = sizer.evaluate(candidate, condition, units, drop, hot=True)
    return SizedCell(figures, sizer.devices(candidate, condition), condition.supply,
                     spec["assumptions"]["sn_wiring_ff"] * FEMTO)
