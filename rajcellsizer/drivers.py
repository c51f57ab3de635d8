import argparse
import json
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from rajcellsizer import kit as kits
from rajcellsizer import size as sizing
from rajcellsizer import spice

FEMTO, PICO, NANO, MILLI = 1e-15, 1e-12, 1e-9, 1e-3
LN10 = math.log(10.0)

# every driver width is two fingers of at least the least drawn width
WIDTHS = (0.84, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 24.0)
LENGTH = 0.15
FANOUT = 4
# the delay chain of the reference lines' fall
DELAY_WIDTH = 0.42
DELAY_LENGTHS = (0.15, 0.3, 0.5, 1.0)
DELAY_STAGES = (2, 4, 6, 8)
# a table width whose current and capacitance scale with W
UNIT_WIDTH = 1.0
POINTS = 200

NMOS, PMOS = "nfet_01v8", "pfet_01v8"

DEFAULT_SPEC = Path("specs/gc3t.yaml")
DEFAULT_SIZES = Path("specs/gc3t_sizes.yaml")
DEFAULT_LIMITS = Path("signoff/gc3t_array.limits.toml")
DEFAULT_CROSSINGS = Path("signoff/gc3t_crossings.toml")
DEFAULT_OUTPUT = Path("build/drivers")


class DriverError(Exception):
    pass


# settings of the drivers section of the sizing specification

NUMBERS = ("edge_ns", "edge_fraction", "off_level_v", "fall_ratio", "sense_length_um", "wwl_wiring_ff", "rwl_wiring_ff",
           "wbl_wiring_ff", "enable_wiring_ff", "m1_sheet_ohm", "m2_sheet_ohm", "wordline_track_um",
           "bitline_track_um", "cell_width_um", "cell_height_um")


@dataclass(frozen=True)
class Settings:
    edge: float
    edge_fraction: float
    edge_condition: tuple
    off_level: float
    fall_ratio: float
    sense_length: float
    wwl_wiring: float
    rwl_wiring: float
    wbl_wiring: float
    enable_wiring: float
    m1_sheet: float
    m2_sheet: float
    wordline_track: float
    bitline_track: float
    cell_width: float
    cell_height: float


def settings(spec):
    """The drivers section of the sizing specification, every number positive."""
    path = spec.get("path", "the sizing specification")
    section = spec.get("drivers")
    if not isinstance(section, dict):
        raise DriverError(f"{path}: the drivers section is missing")
    values = {}
    for key in NUMBERS:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DriverError(f"{path}: drivers.{key} must be a positive number, not {value!r}")
        values[key] = float(value)
    corner = section.get("edge_condition")
    if not isinstance(corner, list) or len(corner) != 3 or not isinstance(corner[0], str) or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) for item in corner[1:]):
        raise DriverError(f"{path}: drivers.edge_condition must be a process, a temperature and a supply, "
                          f"not {corner!r}")
    if values["fall_ratio"] <= 1:
        raise DriverError(f"{path}: drivers.fall_ratio must be above 1, not {values['fall_ratio']:g}")
    return Settings(edge=values["edge_ns"] * NANO, edge_fraction=values["edge_fraction"],
                    edge_condition=(corner[0], float(corner[1]), float(corner[2])),
                    off_level=values["off_level_v"], fall_ratio=values["fall_ratio"],
                    sense_length=values["sense_length_um"],
                    wwl_wiring=values["wwl_wiring_ff"] * FEMTO, rwl_wiring=values["rwl_wiring_ff"] * FEMTO,
                    wbl_wiring=values["wbl_wiring_ff"] * FEMTO, enable_wiring=values["enable_wiring_ff"] * FEMTO,
                    m1_sheet=values["m1_sheet_ohm"], m2_sheet=values["m2_sheet_ohm"],
                    wordline_track=values["wordline_track_um"], bitline_track=values["bitline_track_um"],
                    cell_width=values["cell_width_um"], cell_height=values["cell_height_um"])


# wiring at the kit's resistance and capacitance corners: metal sheet
# resistance 0.124 +- 0.019 ohm/sq and field-oxide capacitance 1 +- 0.19
RC_FACTORS = {"high": (0.143 / 0.124, 1.19), "low": (0.105 / 0.124, 0.81), "nominal": (1.0, 1.0)}
PROCESS_RC = {"ss": "high", "ff": "low"}


def rc_factors(name):
    if name not in RC_FACTORS:
        raise DriverError(f"no resistance and capacitance corner {name!r}; known: {', '.join(RC_FACTORS)}")
    return RC_FACTORS[name]


# hand figures of one device size from the tables

class Part:
    """A device of W um at L, its current and capacitances scaled from the table's 1 um width."""

    def __init__(self, library, condition, w, l=LENGTH):
        self.w, self.l, self.supply = w, l, condition.supply
        self.unit = library.size(condition.process, condition.temperature, UNIT_WIDTH, l)
        self.scale = w / UNIT_WIDTH

    def current(self, vgs, vds):
        return self.scale * np.asarray(self.unit.current(vgs, vds), dtype=float)

    def gate(self):
        """C_gate = mean cgg over a full swing of the gate plus the two overlaps, which cgg leaves out."""
        swing = np.linspace(0.0, self.supply, 24)
        return self.scale * (float(np.mean(self.unit.gate_capacitance(swing))) + 2 * float(self.unit.overlap(0.0)))

    def drain(self):
        """The drain junction and overlap at half the supply."""
        return self.scale * (float(self.unit.junction(self.supply / 2)) + float(self.unit.overlap(0.0)))


def pull_time(part, supply, start, end, capacitance, stack=1):
    """t = integral of C dV / I over the node's swing: a pull-up from start to end above VSS (start < end) with
    VSG at the supply and VSD = VDD - V, or a pull-down (start > end) with VGS at the supply and VDS = V; a
    stack of k series devices carries I / k."""
    levels = np.linspace(start, end, POINTS)
    drain = supply - levels if end > start else levels
    current = part.current(np.full_like(levels, supply), np.clip(drain, 1e-3, supply)) / stack
    return float(capacitance * np.sum(0.5 * (1 / current[1:] + 1 / current[:-1]) * np.abs(np.diff(levels))))


def switching_point(pmos, nmos, supply, bisections=30):
    """V_M of a NAND2 with both inputs together: its two series NMOS carry what its two parallel PMOS do, the
    output at half the supply."""
    low, high = 0.0, supply
    for _ in range(bisections):
        middle = 0.5 * (low + high)
        pull_down = float(nmos.current(middle, supply / 2)) / 2
        pull_up = 2 * float(pmos.current(supply - middle, supply / 2))
        low, high = (middle, high) if pull_down < pull_up else (low, middle)
    return 0.5 * (low + high)


def on_resistance(part, supply, rising, level, stack=1):
    """R_on: the resistor that takes a capacitor across the same swing in the same time, t / (C ln(1 / (1 - k)))
    for a swing to the fraction k of the supply (to level for a fall)."""
    if rising:
        time_ = pull_time(part, supply, 0.0, level, 1.0, stack)
        return time_ / math.log(supply / (supply - level))
    time_ = pull_time(part, supply, supply, level, 1.0, stack)
    return time_ / math.log(supply / level)


@dataclass
class Line:
    """A line across cells: the gates or drains on it, its wiring capacitance and its series resistance."""
    load: float
    wiring: float
    resistance: float

    @property
    def capacitance(self):
        return self.load + self.wiring

    def elmore(self):
        """The far end's share of the line's own delay, R_w (C_w + C_L) / 2, for loads spread along it."""
        return self.resistance * self.capacitance / 2


def far_edge(resistance, driven, line, fraction):
    """t = ln(1 / (1 - k)) (R_on C + R_w (C_w + C_L) / 2): the far end of a line behind a driver to the
    fraction k of its swing."""
    return math.log(1 / (1 - fraction)) * (resistance * driven + line.elmore())


# the sizes

@dataclass
class Figures:
    condition: object
    values: dict = field(default_factory=dict)


@dataclass
class Sizing:
    sizes: dict
    figures: list
    lines: dict
    unmet: list
    settings: Settings
    choice: dict


def round_width(value, least=WIDTHS[0]):
    """A width of two fingers on the 5 nm grid, at least the least."""
    return max(least, math.ceil(value / 0.01 - 1e-6) * 0.01)


def first_stage(p_width, n_width, least=WIDTHS[0]):
    """Stage 1 at a fanout of 4 of the driver's gate width, P and N in the driver's own ratio."""
    total = (p_width + n_width) / FANOUT
    return round_width(total * p_width / (p_width + n_width), least), \
        round_width(total * n_width / (p_width + n_width), least)


class DriverSizer:
    def __init__(self, sizer, cell, reference_units, timing_units):
        spec = sizer.spec
        self.spec, self.sizer = spec, sizer
        self.settings = settings(spec)
        self.rows, self.columns = int(spec["assumptions"]["rows"]), int(spec["assumptions"]["columns"])
        self.reference_units, self.timing_units = reference_units, timing_units
        self.cell = cell
        self.nmos = sizer.cell if sizer.cell.device == NMOS else None
        self.pmos = sizer.stand_in if sizer.stand_in.device == PMOS else None
        if self.nmos is None or self.pmos is None:
            raise DriverError(f"the drivers are sized in {NMOS} and {PMOS}, whose tables the sizing does not load")
        self.read = sizer.library_of(cell)
        edge = self.settings.edge_condition
        matches = [condition for condition in sizer.conditions
                   if (condition.process, condition.temperature, condition.supply) == edge]
        if not matches:
            raise DriverError(f"the drivers' edge is judged at {edge[0]} {edge[1]:g} C {edge[2]:g} V, which the "
                              "sizing's conditions do not cover")
        self.edge_condition = matches[0]
        self.conditions = sizer.conditions

    def part(self, kind, condition, w, l=LENGTH):
        return Part(self.nmos if kind == "n" else self.pmos, condition, w, l)

    def rc(self, condition):
        return rc_factors(PROCESS_RC.get(condition.process, "nominal"))

    # loads

    def lines(self, condition):
        """The word lines, a write bitline, the reference and timing lines and EN_N, by hand."""
        s = self.settings
        resistance, capacitance = self.rc(condition)
        cell = self.cell
        mw = Part(self.nmos, condition, cell["mw_w"], cell["mw_l"])
        mr = Part(self.read, condition, cell["mr_w"], cell["mr_l"])
        row_cells = self.columns + self.reference_units + self.timing_units
        segment_m1 = resistance * s.m1_sheet * s.cell_width / s.wordline_track
        segment_m2 = resistance * s.m2_sheet * s.cell_height / s.bitline_track
        drain = mw.drain()
        return {
            "wwl": Line(row_cells * mw.gate(), capacitance * row_cells * s.wwl_wiring, row_cells * segment_m1),
            "rwl": Line(row_cells * mr.gate(), capacitance * row_cells * s.rwl_wiring, row_cells * segment_m1),
            "wbl": Line(self.rows * drain, capacitance * self.rows * s.wbl_wiring, self.rows * segment_m2),
            "ref": Line(self.reference_units * self.rows * drain,
                        capacitance * self.reference_units * self.rows * s.wbl_wiring, self.rows * segment_m2),
            "tim": Line(self.timing_units * self.rows * drain,
                        capacitance * self.timing_units * self.rows * s.wbl_wiring, self.rows * segment_m2),
            "enable": Line(0.0, capacitance * self.rows * s.enable_wiring, self.rows * segment_m2),
        }

    # one buffer of two inverters

    def buffer(self, condition, stage, driver, line):
        """Input edge to the far end of the line, for a rise to 90 % and a fall to 10 %:
        t_1 = integral to half the supply of stage 1 on the driver's gates, then the far-end edge."""
        vdd = condition.supply
        p1, n1 = (self.part(kind, condition, w) for kind, w in zip("pn", stage))
        p2, n2 = (self.part(kind, condition, w) for kind, w in zip("pn", driver))
        gates = p2.gate() + n2.gate()
        inner = gates + p1.drain() + n1.drain()
        driven = line.capacitance + p2.drain() + n2.drain()
        fall_1 = pull_time(n1, vdd, vdd, vdd / 2, inner)
        rise_1 = pull_time(p1, vdd, 0.0, vdd / 2, inner)
        up = on_resistance(p2, vdd, True, 0.9 * vdd)
        down = on_resistance(n2, vdd, False, 0.1 * vdd)
        return {"rise": fall_1 + far_edge(up, driven, line, 0.9), "fall": rise_1 + far_edge(down, driven, line, 0.9),
                "r_up": up, "r_down": down, "c_driven": driven, "c_inner": inner}

    def least_buffer(self, line_name, edge="rise", fixed=None):
        """The least driver of the ladder whose edge meets the target at the edge condition; the other device of
        the driver is fixed (or the least), and stage 1 follows at a fanout of 4."""
        condition, target = self.edge_condition, self.settings.edge * self.settings.edge_fraction
        line = self.lines(condition)[line_name]
        tried = []
        for width in WIDTHS:
            driver = (width, fixed) if edge == "rise" else (fixed, width)
            stage = first_stage(*driver)
            value = self.buffer(condition, stage, driver, line)[edge]
            tried.append((width, value))
            if value <= target:
                return width, tried, True
        return WIDTHS[-1], tried, False

    # the reference lines and the word line's hold-back

    def reference_path(self, condition, choice):
        """Figures of the hold-back, the word line's rise behind EN_N and the delayed fall of the reference lines,
        all from the edge of WROW at half the supply."""
        vdd = condition.supply
        s = self.settings
        lines = self.lines(condition)
        part = lambda kind, key, l=LENGTH: self.part(kind, condition, choice[key], l)
        nor_n, nor_p = part("n", "nor_n"), part("p", "nor_p")
        line_p, line_n = part("p", "line_p"), part("n", "line_n")
        sense_p, sense_n = part("p", "sense_p"), part("n", "sense_n", choice["sense_l"])
        delay_p = part("p", "delay_p", choice["delay_l"])
        delay_n = part("n", "delay_n", choice["delay_l"])
        row_p, row_n = part("p", "wwl_p"), part("n", "wwl_n")
        stage_p, stage_n = part("p", "wwl_input_p"), part("n", "wwl_input_n")

        # X: eight NOR drains, the two line drivers' gates on X and the first delay stage
        x_node = 8 * nor_n.drain() + nor_p.drain() + 2 * (line_p.gate() + line_n.gate()) \
            + delay_p.gate() + delay_n.gate()
        x_fall = pull_time(nor_n, vdd, vdd, vdd / 2, x_node)
        # each line: its cells and wiring, the driver's two PMOS and its NMOS drain, and the sense gate
        reference = lines["ref"].capacitance + 2 * line_p.drain() + line_n.drain() + sense_p.gate() + sense_n.gate()
        line_up = on_resistance(line_p, vdd, True, 0.9 * vdd)
        threshold = switching_point(sense_p, sense_n, vdd)
        line_half = pull_time(line_p, vdd, 0.0, threshold, reference)
        line_full = x_fall + far_edge(line_up, reference, lines["ref"], 0.9)

        # EN_N, the sources of every row's first WWL stage, falls through the sense NAND2's two NMOS and takes
        # the selected row's WWL_N with it through that stage's NMOS
        enable = lines["enable"].capacitance + 2 * sense_p.drain() + sense_n.drain() + self.rows * stage_n.drain()
        inner = row_p.gate() + row_n.gate() + stage_p.drain() + stage_n.drain()
        down_sense = on_resistance(sense_n, vdd, False, vdd / 2, stack=2)
        down_stage = on_resistance(stage_n, vdd, False, vdd / 2)
        sense_fall = math.log(2) * (down_sense * (enable + inner) + down_stage * inner)

        # WWL through the row's driver
        row = lines["wwl"]
        word = row.capacitance + row_p.drain() + row_n.drain()
        up_row = on_resistance(row_p, vdd, True, 0.9 * vdd)
        start = x_fall + line_half + sense_fall
        rise = start + far_edge(up_row, word, row, 0.9)
        near_off = start + math.log(vdd / (vdd - s.off_level)) * up_row * word

        # fall: the stage before the driver, then the row's NMOS to the off level at the far end
        word_off = pull_time(stage_p, vdd, 0.0, vdd / 2, inner) + math.log(vdd / s.off_level) * (
            on_resistance(row_n, vdd, False, s.off_level) * word + row.elmore())
        # the reference line: X rises through eight PMOS in series, the delay chain turns, and the line driver's
        # two NMOS in series take the line below 90 %
        x_rise = pull_time(nor_p, vdd, 0.0, vdd / 2, x_node, stack=8)
        stage_load = delay_p.gate() + delay_n.gate() + delay_p.drain() + delay_n.drain()
        last_load = 2 * (line_p.gate() + line_n.gate()) + delay_p.drain() + delay_n.drain()
        chain = 0.0
        for index in range(choice["delay_stages"]):
            load = last_load if index == choice["delay_stages"] - 1 else stage_load
            chain += pull_time(delay_n if index % 2 == 0 else delay_p, vdd, vdd if index % 2 == 0 else 0.0,
                               vdd / 2, load)
        reference_fall = x_rise + chain + pull_time(line_n, vdd, vdd, 0.9 * vdd, reference, stack=2)
        return {"x_fall": x_fall, "line_rise": line_full, "line_half": line_half, "sense_fall": sense_fall,
                "sense_point": threshold,
                "wwl_rise": rise, "wwl_near_off": near_off, "rise_margin": near_off - line_full,
                "wwl_off": word_off, "x_rise": x_rise, "chain": chain, "reference_fall": reference_fall,
                "fall_margin": reference_fall - word_off, "r_sense": down_sense, "r_stage": down_stage,
                "r_row": up_row, "c_word": word, "c_enable": enable, "c_inner": inner, "c_reference": reference,
                "c_x": x_node}

    @staticmethod
    def row_widths(choice, width):
        """The WWL driver at width with the hold-back path in step: the first stage's NMOS, in series with the
        sense NMOS on the rise, at half its width, the sense NMOS at three quarters, the reference lines' PMOS at
        twice (or the width that their own rise asks for) and the NOR's NMOS at a fanout of 4 of the lines'
        gates."""
        choice["wwl_p"] = width
        stage_p, stage_n = first_stage(width, choice["wwl_n"])
        choice["wwl_input_p"], choice["wwl_input_n"] = stage_p, max(stage_n, round_width(width / 2))
        choice["line_p"] = max(choice["line_least"], round_width(2 * width))
        choice["line_n"] = round_width(choice["line_p"] / 2)
        choice["nor_n"] = round_width((choice["line_p"] + choice["line_n"]) * 2 / FANOUT)
        choice["sense_n"] = max(WIDTHS[2], round_width(0.75 * width))

    def size(self):
        s = self.settings
        target = s.edge * s.edge_fraction
        unmet = []
        choice = {}

        def record(name, met, what, value):
            if not met:
                unmet.append(f"{what} of the drivers is {value / NANO:.3f} ns at {self.edge_condition.name} "
                             f"against {target / NANO:.3g} ns")

        # read word line and write bitline: PMOS on the rise, NMOS on the fall
        for prefix, line_name in (("rwl", "rwl"), ("wbl", "wbl")):
            p, tried_p, met_p = self.least_buffer(line_name, "rise", fixed=WIDTHS[0])
            n, tried_n, met_n = self.least_buffer(line_name, "fall", fixed=p)
            choice[f"{prefix}_p"], choice[f"{prefix}_n"] = p, n
            choice[f"{prefix}_input_p"], choice[f"{prefix}_input_n"] = first_stage(p, n)
            choice[f"tried_{prefix}"] = (tried_p, tried_n)
            edges = self.buffer(self.edge_condition, first_stage(p, n), (p, n),
                                self.lines(self.edge_condition)[line_name])
            record(prefix, edges["rise"] <= target, f"the {prefix.upper()} rise", edges["rise"])
            record(prefix, edges["fall"] <= target, f"the {prefix.upper()} fall", edges["fall"])

        # the reference lines rise to 90 % within half the target, the NOR at a fanout of 4 of their gates
        condition = self.edge_condition
        lines = self.lines(condition)
        line_p = WIDTHS[-1]
        for width in WIDTHS:
            part = self.part("p", condition, width)
            load = lines["ref"].capacitance + 1.5 * part.drain()
            if far_edge(on_resistance(part, condition.supply, True, 0.9 * condition.supply), load, lines["ref"],
                        0.9) <= target / 2:
                line_p = width
                break
        choice.update(line_least=line_p, nor_p=WIDTHS[1], sense_p=WIDTHS[1], delay_p=DELAY_WIDTH,
                      delay_n=DELAY_WIDTH)

        # the row's WWL driver is the least that meets the rise, then its NMOS the least that meets the fall
        choice["wwl_n"] = WIDTHS[0]
        choice.update(delay_stages=DELAY_STAGES[0], delay_l=DELAY_LENGTHS[0], sense_l=s.sense_length)
        rises = {}
        for width in WIDTHS:
            self.row_widths(choice, width)
            rises[width] = self.reference_path(condition, choice)["wwl_rise"]
            if rises[width] <= target:
                break
        # past the target, the least width within 5 % of the fastest, since a wider driver loads its first
        # stage and the sense gate as much as it helps
        fastest = min(rises.values())
        width = next(width for width in WIDTHS if width in rises and rises[width] <= max(target, 1.05 * fastest))
        self.row_widths(choice, width)
        choice["tried_wwl"] = list(rises.items())
        choice["wwl_n"], _, _ = self.least_buffer("wwl", "fall", fixed=width)
        self.row_widths(choice, width)
        rise = self.reference_path(condition, choice)["wwl_rise"]
        record("wwl", rise <= target, "the WWL rise", rise)
        fall = self.buffer(condition, (choice["wwl_input_p"], choice["wwl_input_n"]),
                           (choice["wwl_p"], choice["wwl_n"]), lines["wwl"])["fall"]
        record("wwl", fall <= target, "the WWL fall", fall)

        # The RWL and WWL drivers of a row share one slice of gc3t_rowdrv, and so its diffusion widths: each
        # device of the two drivers takes the larger of the two, and the first stages follow at a fanout of 4.
        for kind in ("p", "n"):
            choice[f"rwl_{kind}"] = choice[f"wwl_{kind}"] = max(choice[f"rwl_{kind}"], choice[f"wwl_{kind}"])
        choice["rwl_input_p"], choice["rwl_input_n"] = first_stage(choice["rwl_p"], choice["rwl_n"])
        stage_p, stage_n = first_stage(choice["wwl_p"], choice["wwl_n"])
        choice["wwl_input_p"] = max(choice["wwl_input_p"], stage_p)
        choice["wwl_input_n"] = max(choice["wwl_input_n"], stage_n)

        # the delay chain: the fewest stages, then the shortest length, whose fall comes after the word line's
        # off level by the ratio at every condition
        chosen = None
        for stages in DELAY_STAGES:
            for length in DELAY_LENGTHS:
                choice.update(delay_stages=stages, delay_l=length)
                worst = min((self.reference_path(item, choice) for item in self.conditions),
                            key=lambda path: path["reference_fall"] / path["wwl_off"])
                if worst["reference_fall"] >= s.fall_ratio * worst["wwl_off"]:
                    chosen = (stages, length)
                    break
            if chosen:
                break
        if chosen is None:
            unmet.append("no delay chain of the tried stages and lengths holds the reference lines' fall "
                         f"{s.fall_ratio:g} times after the word line's off level at every condition")
            choice.update(delay_stages=DELAY_STAGES[-1], delay_l=DELAY_LENGTHS[-1])

        figures = []
        for item in self.conditions:
            lines_here = self.lines(item)
            values = {"wwl": self.reference_path(item, choice)}
            values["wwl"].update({"fall": self.buffer(item, (choice["wwl_input_p"], choice["wwl_input_n"]),
                                                      (choice["wwl_p"], choice["wwl_n"]), lines_here["wwl"])["fall"]})
            for prefix in ("rwl", "wbl"):
                values[prefix] = self.buffer(item, (choice[f"{prefix}_input_p"], choice[f"{prefix}_input_n"]),
                                             (choice[f"{prefix}_p"], choice[f"{prefix}_n"]), lines_here[prefix])
            figures.append(Figures(item, values))
        return Sizing(sizes_section(choice), figures, self.lines(condition), unmet, s, choice)


def device(kind, w, l=LENGTH):
    return {"device": NMOS if kind == "n" else PMOS, "w": round(float(w), 3), "l": round(float(l), 3)}


def sizes_section(choice):
    """The drivers section of the sizes file."""
    return {
        "row": {"wwl_input_p": device("p", choice["wwl_input_p"]), "wwl_input_n": device("n", choice["wwl_input_n"]),
                "wwl_p": device("p", choice["wwl_p"]), "wwl_n": device("n", choice["wwl_n"]),
                "rwl_input_p": device("p", choice["rwl_input_p"]), "rwl_input_n": device("n", choice["rwl_input_n"]),
                "rwl_p": device("p", choice["rwl_p"]), "rwl_n": device("n", choice["rwl_n"])},
        "write": {"input_p": device("p", choice["wbl_input_p"]), "input_n": device("n", choice["wbl_input_n"]),
                  "output_p": device("p", choice["wbl_p"]), "output_n": device("n", choice["wbl_n"])},
        "reference": {"nor_n": device("n", choice["nor_n"]), "nor_p": device("p", choice["nor_p"]),
                      "delay_n": device("n", choice["delay_n"], choice["delay_l"]),
                      "delay_p": device("p", choice["delay_p"], choice["delay_l"]),
                      "delay_stages": int(choice["delay_stages"]),
                      "line_p": device("p", choice["line_p"]), "line_n": device("n", choice["line_n"]),
                      "sense_p": device("p", choice["sense_p"]),
                      "sense_n": device("n", choice["sense_n"], choice["sense_l"])},
    }


def size(sizer, trial):
    """Sizes the row, write and reference drivers of the chosen cell."""
    return DriverSizer(sizer, trial.cell, trial.units, trial.timing_units).size()


def size_drivers(sizer, spec, trial, sizes, root, kit, drawing):
    """Sizes the drivers, as a periphery cell of size.run."""
    try:
        chosen = size(sizer, trial)
    except DriverError as error:
        raise sizing.SizeError(str(error)) from None
    return "drivers", chosen.sizes, chosen, chosen.unmet


# report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def ns(value):
    return f"{value / NANO:.3f}"


LINE_NAMES = {"wwl": "WWL", "rwl": "RWL", "wbl": "WBL", "ref": "WBL_REF", "tim": "WBL_TIM", "enable": "EN_N"}
GROUP_CELLS = {"row": "gc3t_rowdrv", "write": "gc3t_wdrv", "reference": "gc3t_refdrv"}


def report_lines(result):
    s, choice, sizes = result.settings, result.choice, result.sizes
    target = s.edge * s.edge_fraction
    edge = next(item for item in result.figures
                if (item.condition.process, item.condition.temperature, item.condition.supply) == s.edge_condition)
    out = ["## Drivers\n"]
    out.append(
        "Each word line and write bitline is driven by two inverters. WROW[i] and RROW[i] reach WWL[i] and RWL[i] "
        "through gc3t_rowdrv, DIN[j] reaches WBL[j] through gc3t_wdrv. The NMOS of each row's first WWL stage "
        "takes its source from EN_N, which the sense NAND2 of gc3t_refdrv pulls low only once WBL_REF and "
        "WBL_TIM are both high, so that a word line never rises before the reference lines. gc3t_refdrv drives both lines high from an OR of the "
        "eight WROW (a NOR of eight parallel NMOS and eight series PMOS, then a NAND2 driver of X and its delayed "
        "copy), so they rise one gate after X falls and fall only once X has risen through the PMOS stack and "
        "the delay chain has turned.\n")
    out.append(
        "A stage's edge is t = integral of C dV / I over the node's swing, with I from the tables at the gate "
        "fully on, scaled from the 1 um width, and a stack of k series devices carrying I / k. A driver's "
        "on resistance R_on = t / (C ln(1 / (1 - k))) is the resistor that takes a capacitor across the same "
        "swing to the fraction k in the same time. The far end of a line to the fraction k is then "
        "t = t_1 + ln(1 / (1 - k)) (R_on C_driven + R_w (C_w + C_L) / 2), with t_1 the stage before the driver "
        "to half the supply, C_driven the line with the driver's own drains, and the line's Elmore term for "
        "loads spread along it. The WWL rise adds the hold-back: X falls, the reference line reaches the sense "
        "NAND2's switching point V_M (where its two series NMOS carry what its two PMOS do), EN_N and the row's "
        "WWL_N fall through the sense NMOS and the first stage's NMOS in series to half the supply, "
        "ln 2 (R_sense (C_EN_N + C_WWL_N) + R_stage C_WWL_N), and the driver takes the far end to 90 %. "
        "Wiring is signoff's extraction of "
        f"gc3t_cell for each cell ({s.wwl_wiring / FEMTO:.3f} fF on WWL, {s.rwl_wiring / FEMTO:.3f} fF on RWL, "
        f"{s.wbl_wiring / FEMTO:.3f} fF on WBL), on metal 1 or 2 of {s.m1_sheet:g} ohm/sq, with the kit's high "
        "resistance and capacitance at ss and low at ff. Every driver holds its edge within "
        f"{s.edge_fraction:g} of the {s.edge / NANO:g} ns target at {edge.condition.name}.\n")
    lines = result.lines
    out.append(table(["line", "cells' gates or drains (fF)", "wiring (fF)", "series resistance (ohm)"], [
        [LINE_NAMES[name], f"{line.load / FEMTO:.2f}", f"{line.wiring / FEMTO:.2f}", f"{line.resistance:.1f}"]
        for name, line in lines.items()]) + "\n")
    rows = []
    for group, devices in sizes.items():
        for name, item in devices.items():
            if isinstance(item, dict):
                rows.append([GROUP_CELLS[group], name, item["device"], f"{item['w']:g}", f"{item['l']:g}"])
    out.append(table(["cell", "device", "kit model", "W (um)", "L (um)"], rows) + "\n")
    out.append(f"The reference lines' delay chain has {choice['delay_stages']} inverters of W "
               f"{choice['delay_p']:g} um at L {choice['delay_l']:g} um, the fewest whose fall comes at least "
               f"{s.fall_ratio:g} times the word line's fall to {s.off_level:g} V at every condition.\n")
    tried = ", ".join(f"W {width:g}: {ns(value)} ns" for width, value in choice["tried_wwl"])
    out.append(f"The WWL driver's PMOS was tried at {tried}. The sense "
               f"NAND2's NMOS is drawn at L {choice['sense_l']:g} um. The rise order is judged by the drivers "
               "bench at every corner, not by hand: the hand rise margin below takes each stage from a step at "
               "its input, so it leaves out the slow rise of the reference lines at the sense gate's input, and "
               "its negative figures are kept here as they come.\n")
    figure_rows = []
    for item in result.figures:
        wwl, rwl, wbl = item.values["wwl"], item.values["rwl"], item.values["wbl"]
        figure_rows.append([item.condition.name, ns(wwl["wwl_rise"]), ns(wwl["fall"]), ns(rwl["rise"]),
                            ns(rwl["fall"]), ns(wbl["rise"]), ns(wbl["fall"]), f"{wwl['rise_margin'] / PICO:.0f}",
                            f"{wwl['fall_margin'] / PICO:.0f}"])
    out.append(table(["condition", "WWL rise (ns)", "WWL fall (ns)", "RWL rise (ns)", "RWL fall (ns)",
                      "WBL rise (ns)", "WBL fall (ns)", "reference rise margin (ps)", "reference fall margin (ps)"],
                     figure_rows) + "\n")
    wwl = edge.values["wwl"]
    out.append(f"At {edge.condition.name}: R_sense {wwl['r_sense']:.0f} ohm, R_stage {wwl['r_stage']:.0f} ohm and "
               f"R_row {wwl['r_row']:.0f} ohm, C_WWL {wwl['c_word'] / FEMTO:.1f} fF, C_EN_N "
               f"{wwl['c_enable'] / FEMTO:.1f} fF and C_WWL_N {wwl['c_inner'] / FEMTO:.1f} fF; X falls in "
               f"{wwl['x_fall'] / PICO:.0f} ps, the reference line reaches the sense NAND2's switching point "
               f"V_M = {wwl['sense_point']:.2f} V {wwl['line_half'] / PICO:.0f} ps later, and EN_N with WWL_N fall in "
               f"{wwl['sense_fall'] / PICO:.0f} ps. "
               f"The reference lines' rise margin is the time from their 90 % to the WWL near end at "
               f"{s.off_level:g} V, their fall margin the time from the WWL far end at {s.off_level:g} V to the lines "
               f"at 90 %. The target of each edge is {target / NANO:.3g} ns.\n")
    if result.unmet:
        out.append("Unmet by hand:\n")
        out.append("\n".join(f"- {item}" for item in result.unmet) + "\n")
    return out


# sizes file

ROW_DEVICES = ("wwl_input_p", "wwl_input_n", "wwl_p", "wwl_n", "rwl_input_p", "rwl_input_n", "rwl_p", "rwl_n")
WRITE_DEVICES = ("input_p", "input_n", "output_p", "output_n")
REFERENCE_DEVICES = ("nor_n", "nor_p", "delay_n", "delay_p", "line_p", "line_n", "sense_p", "sense_n")


def read_sizes(path=DEFAULT_SIZES):
    """The drivers section of a sizes file, every device a kit model with W and L on the 5 nm grid."""
    try:
        document = yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise DriverError(f"the sizes file {path} cannot be read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise DriverError(f"the sizes file {path} is not valid YAML: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("drivers"), dict):
        raise DriverError(f"the sizes file {path} has no drivers section")
    section = document["drivers"]
    found = {}
    for group, names in (("row", ROW_DEVICES), ("write", WRITE_DEVICES), ("reference", REFERENCE_DEVICES)):
        devices = section.get(group)
        if not isinstance(devices, dict):
            raise DriverError(f"{path}: drivers.{group} is missing")
        for name in names:
            item = devices.get(name)
            if not isinstance(item, dict):
                raise DriverError(f"{path}: drivers.{group}.{name} is missing")
            model = NMOS if name.endswith("_n") else PMOS
            if item.get("device") != model:
                raise DriverError(f"{path}: drivers.{group}.{name} must be {model}, not {item.get('device')!r}")
            for key in ("w", "l"):
                value = item.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise DriverError(f"{path}: drivers.{group}.{name}.{key} must be a number, not {value!r}")
                if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
                    raise DriverError(f"{path}: drivers.{group}.{name}.{key} = {value:g} is off the 0.005 um grid")
            if item["l"] < 0.15 or item["w"] < 0.42:
                raise DriverError(f"{path}: drivers.{group}.{name} W {item['w']:g} L {item['l']:g} um is below the "
                                  "least drawn size")
            found[(group, name)] = (model, float(item["w"]), float(item["l"]))
        if group == "reference":
            stages = devices.get("delay_stages")
            if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2 or stages % 2:
                raise DriverError(f"{path}: drivers.reference.delay_stages must be an even whole number of at "
                                  f"least 2, not {stages!r}")
            found[("reference", "delay_stages")] = stages
    return found


# bench

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    temperature: float
    rc: str


def corners(paths):
    """The corners of the lock and of the crossings, in order, each once."""
    found = {}
    for path in paths:
        try:
            table_ = tomllib.loads(Path(path).read_text())
            for entry in table_["corner"]:
                res, cap = entry.get("res", "nominal"), entry.get("cap", "nominal")
                if res != cap:
                    raise DriverError(f"{path}: corner {entry['name']} has res {res} and cap {cap}; the bench takes "
                                      "both alike")
                found.setdefault(entry["name"], Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                                       float(entry["temp"]), res))
        except OSError as error:
            raise DriverError(f"the corners of {path} cannot be read: {error.strerror}") from None
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise DriverError(f"the corners of {path} cannot be read: {error}") from None
    if not found:
        raise DriverError("no corners to run")
    return list(found.values())


# bench timing, s
WRITE_START, WRITE_END = 2 * NANO, 5 * NANO
DATA_START, DATA_END = 1 * NANO, 12 * NANO
READ_START, READ_END = 14 * NANO, 17 * NANO
STOP = 20 * NANO
EDGE = 0.1 * NANO
# the largest time step: each edge is read between steps by linear interpolation
STEP = 5 * PICO


def subcircuits(text, names, source):
    """The .subckt blocks of a netlist, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match[1].lower()] = match[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise DriverError(f"{source} holds no subcircuit {', '.join(missing)}")
    return [found[name] for name in names]


def pulse(start, end, supply_name="vdd"):
    return f"pulse(0 {{{supply_name}}} {start - EDGE / 2:.12g} {EDGE:.12g} {EDGE:.12g} {end - start:.12g} 1)"


def bench_deck(kit, corner, netlists, settings_, units, timing_units, rows=8, columns=8):
    """One corner: the reference driver, eight row drivers and eight write drivers on a block's worth of schematic
    gc3t_cell, with the wiring as an RC ladder of the hand figures. Row 0 is written from 2 ns to 5 ns while DIN0
    is high, and read from 14 ns to 17 ns."""
    s = settings_
    resistance, capacitance = rc_factors(corner.rc)
    segment_m1 = resistance * s.m1_sheet * s.cell_width / s.wordline_track
    segment_m2 = resistance * s.m2_sheet * s.cell_height / s.bitline_track
    lines = [f"gc3t drivers bench at {corner.name}", f".lib {kit.model_library} {corner.process}",
             f".param vdd={corner.supply:g}", f".temp {corner.temperature:g}", ".option gmin=1e-15 abstol=1e-15",
             *netlists, "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines.append("Vwrow0 wrow0 0 " + pulse(WRITE_START, WRITE_END))
    lines.append("Vrrow0 rrow0 0 " + pulse(READ_START, READ_END))
    lines.append("Vdin0 din0 0 " + pulse(DATA_START, DATA_END))
    for row in range(1, rows):
        lines += [f"Vwrow{row} wrow{row} 0 0", f"Vrrow{row} rrow{row} 0 0"]
    for column in range(1, columns):
        lines.append(f"Vdin{column} din{column} 0 0")
    lines.append("Xref " + " ".join(f"wrow{row}" for row in range(rows)) + " ref0 tim0 en_n vdd vss gc3t_refdrv")
    lines.append("Vrbl rbl 0 {vdd}")

    # columns from the row drivers: reference units, timing units, data
    names = [f"ref{unit}" for unit in range(units)] + [f"tim{unit}" for unit in range(timing_units)] + \
        [f"d{column}" for column in range(columns)]
    for row in range(rows):
        lines.append(f"Xrow{row} wrow{row} rrow{row} en_n wwl{row}_0 rwl{row}_0 vdd vss gc3t_rowdrv")
        for index, name in enumerate(names):
            for line_name in ("wwl", "rwl"):
                wiring = {"wwl": s.wwl_wiring, "rwl": s.rwl_wiring}[line_name]
                lines.append(f"R{line_name}{row}_{index} {line_name}{row}_{index} {line_name}{row}_{index + 1} "
                             f"{segment_m1:.6g}")
                lines.append(f"C{line_name}{row}_{index} {line_name}{row}_{index + 1} 0 {capacitance * wiring:.6g}")
            bitline = {"ref": "ref", "tim": "tim"}.get(name[:3], None)
            column_net = f"{bitline}{row}_u{name[3:]}" if bitline else f"wbl{name[1:]}_{row}"
            lines.append(f"Xc{row}_{name} wwl{row}_{index + 1} rwl{row}_{index + 1} {column_net} rbl vss gc3t_cell")

    # bitlines from the top: the driver at row 7's end, each cell a segment away
    for column in range(columns):
        lines.append(f"Xw{column} din{column} wbl{column}_top vdd vss gc3t_wdrv")
        previous = f"wbl{column}_top"
        for row in reversed(range(rows)):
            lines.append(f"Rwbl{column}_{row} {previous} wbl{column}_{row} {segment_m2:.6g}")
            lines.append(f"Cwbl{column}_{row} wbl{column}_{row} 0 {capacitance * s.wbl_wiring:.6g}")
            previous = f"wbl{column}_{row}"
    for bitline, count in (("ref", units), ("tim", timing_units)):
        for unit in range(count):
            previous = f"{bitline}0"
            for row in reversed(range(rows)):
                node = f"{bitline}{row}_u{unit}"
                lines.append(f"R{bitline}{unit}_{row} {previous} {node} {segment_m2:.6g}")
                lines.append(f"C{bitline}{unit}_{row} {node} 0 {capacitance * s.wbl_wiring:.6g}")
                previous = node
    far = len(names)
    vdd = corner.supply
    high, low, off = 0.9 * vdd, 0.1 * vdd, s.off_level
    lines += [".control", "set num_threads=1", f"tran {STEP:.12g} {STOP:.12g}",
              f"meas tran wrow_up when v(wrow0)={vdd / 2:g} rise=1",
              f"meas tran wrow_down when v(wrow0)={vdd / 2:g} fall=1",
              f"meas tran rrow_up when v(rrow0)={vdd / 2:g} rise=1",
              f"meas tran rrow_down when v(rrow0)={vdd / 2:g} fall=1",
              f"meas tran din_up when v(din0)={vdd / 2:g} rise=1",
              f"meas tran din_down when v(din0)={vdd / 2:g} fall=1",
              f"meas tran wwl_far_up when v(wwl0_{far})={high:g} rise=1",
              f"meas tran wwl_far_down when v(wwl0_{far})={low:g} fall=1",
              f"meas tran wwl_near_on when v(wwl0_0)={off:g} rise=1",
              f"meas tran wwl_far_off when v(wwl0_{far})={off:g} fall=1",
              f"meas tran rwl_far_up when v(rwl0_{far})={high:g} rise=1",
              f"meas tran rwl_far_down when v(rwl0_{far})={low:g} fall=1",
              # row 0 sits at the bottom, the farthest from the write drivers
              f"meas tran wbl_far_up when v(wbl0_0)={high:g} rise=1",
              f"meas tran wbl_far_down when v(wbl0_0)={low:g} fall=1",
              f"meas tran ref_far_up when v(ref0_u0)={high:g} rise=1",
              f"meas tran tim_far_up when v(tim0_u0)={high:g} rise=1",
              f"meas tran ref_near_down when v(ref0)={high:g} fall=1",
              f"meas tran tim_near_down when v(tim0)={high:g} fall=1",
              f"meas tran data_sn find v(xc0_d0.sn) at={WRITE_END + 2 * NANO:.12g}",
              f"meas tran ref_sn find v(xc0_ref0.sn) at={WRITE_END + 2 * NANO:.12g}",
              f"meas tran tim_sn find v(xc0_tim0.sn) at={WRITE_END + 2 * NANO:.12g}",
              "let wwl_rise_t = (wwl_far_up - wrow_up) * 1e9", "echo \"wwl_rise_ns = $&wwl_rise_t\"",
              "let wwl_fall_t = (wwl_far_down - wrow_down) * 1e9", "echo \"wwl_fall_ns = $&wwl_fall_t\"",
              "let rwl_rise_t = (rwl_far_up - rrow_up) * 1e9", "echo \"rwl_rise_ns = $&rwl_rise_t\"",
              "let rwl_fall_t = (rwl_far_down - rrow_down) * 1e9", "echo \"rwl_fall_ns = $&rwl_fall_t\"",
              "let wbl_rise_t = (wbl_far_up - din_up) * 1e9", "echo \"wbl_rise_ns = $&wbl_rise_t\"",
              "let wbl_fall_t = (wbl_far_down - din_down) * 1e9", "echo \"wbl_fall_ns = $&wbl_fall_t\"",
              *order_lines(), "echo \"data_sn_v = $&data_sn\"", "echo \"ref_sn_v = $&ref_sn\"",
              "echo \"tim_sn_v = $&tim_sn\"", ".endc", ".end", ""]
    return "\n".join(lines)


def order_lines():
    """The order figures of a bench: the lines' 90 % before the word line's near end passes the off level, and
    the word line's far end at the off level before the lines leave 90 %, in ns from WROW."""
    return ["let ref_up_t = (ref_far_up - wrow_up) * 1e9", "echo \"ref_up_ns = $&ref_up_t\"",
            "let tim_up_t = (tim_far_up - wrow_up) * 1e9", "echo \"tim_up_ns = $&tim_up_t\"",
            "let wwl_on_t = (wwl_near_on - wrow_up) * 1e9", "echo \"wwl_on_ns = $&wwl_on_t\"",
            "let wwl_off_t = (wwl_far_off - wrow_down) * 1e9", "echo \"wwl_off_ns = $&wwl_off_t\"",
            "let ref_down_t = (ref_near_down - wrow_down) * 1e9", "echo \"ref_down_ns = $&ref_down_t\"",
            "let tim_down_t = (tim_near_down - wrow_down) * 1e9", "echo \"tim_down_ns = $&tim_down_t\""]


ORDER_FIGURES = ("ref_up_ns", "tim_up_ns", "wwl_on_ns", "wwl_off_ns", "ref_down_ns", "tim_down_ns")
EDGE_FIGURES = ("wwl_rise_ns", "wwl_fall_ns", "rwl_rise_ns", "rwl_fall_ns", "wbl_rise_ns", "wbl_fall_ns")
LEVEL_FIGURES = ("data_sn_v", "ref_sn_v", "tim_sn_v")


def single_figures(text, names, source):
    """Each named figure printed exactly once as a finite number; anything else fails."""
    found = spice.figures(text, source)
    values = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise DriverError(f"{source}: {name} is printed {len(found.get(name, []))} times, not once")
        values[name] = found[name][0]
    return values


@dataclass
class Order:
    rise_margin: float
    fall_margin: float
    rise_by: str
    fall_by: str

    @property
    def holds(self):
        return self.rise_margin > 0 and self.fall_margin > 0


def order(values):
    """Rise margin: the word line's near end at the off level after the later of the two lines at 90 %. Fall
    margin: the earlier of the two lines below 90 % after the word line's far end at the off level. Either at
    or below zero breaks the order."""
    latest = max(("WBL_REF", values["ref_up_ns"]), ("WBL_TIM", values["tim_up_ns"]), key=lambda item: item[1])
    earliest = min(("WBL_REF", values["ref_down_ns"]), ("WBL_TIM", values["tim_down_ns"]), key=lambda item: item[1])
    return Order(values["wwl_on_ns"] - latest[1], earliest[1] - values["wwl_off_ns"], latest[0], earliest[0])


def check(deck, folder):
    """Run a bench deck and judge the order of its reference lines against its word line."""
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise DriverError(f"the deck {deck} cannot be read: {error.strerror}") from None
    log = spice.run(text, folder, deck.stem)
    return order(single_figures(log, ORDER_FIGURES, f"{folder}/{deck.stem}.log"))


CELLS = ("gc3t_cell", "gc3t_rowdrv", "gc3t_wdrv", "gc3t_refdrv")


def netlist_texts(folder):
    """The subcircuits of the cell and the three drivers from their schematics, each netlisted by xschem for
    simulation, which keeps the kit's diffusion areas that the LVS netlists leave out. xschem writes a top
    schematic's subcircuit lines commented out, and they are taken back."""
    from rajcellsizer import pss

    texts = []
    for name in CELLS:
        try:
            text = pss.netlist(Path("xschem") / f"{name}.sch", folder)
        except pss.PssError as error:
            raise DriverError(str(error)) from None
        text = re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", text)
        texts += subcircuits(text, [name], Path(folder) / f"{name}.spice")
    return texts


def sizing_spec(path):
    try:
        return sizing.read_spec(path)
    except sizing.SizeError as error:
        raise DriverError(str(error)) from None


def run_bench(spec_path=DEFAULT_SPEC, sizes_path=DEFAULT_SIZES,
              corner_files=(DEFAULT_LIMITS, DEFAULT_CROSSINGS), output=DEFAULT_OUTPUT, jobs=None):
    spec = sizing_spec(spec_path)
    s = settings(spec)
    read_sizes(sizes_path)
    document = yaml.safe_load(Path(sizes_path).read_text())
    try:
        units, timing_units = int(document["reference"]["units"]), int(document["timing"]["units"])
    except (KeyError, TypeError, ValueError) as error:
        raise DriverError(f"{sizes_path} gives no reference and timing unit counts ({error})") from None
    kit = kits.load(spec["kit"])
    output = Path(output)
    texts = netlist_texts(output / "netlist")
    chosen = corners(corner_files)
    decks = {corner.name: bench_deck(kit, corner, texts, s, units, timing_units) for corner in chosen}
    started = {}

    def job(name):
        started[name] = time.monotonic()
        log = spice.run(decks[name], output / "runs" / name, "drivers")
        values = single_figures(log, EDGE_FIGURES + ORDER_FIGURES + LEVEL_FIGURES,
                                output / "runs" / name / "drivers.log")
        values["seconds"] = time.monotonic() - started[name]
        return values

    results = spice.run_all({corner.name: (lambda name=corner.name: job(name)) for corner in chosen},
                            "drivers bench", jobs)
    rows = []
    for corner in chosen:
        values = results[corner.name]
        judged = order(values)
        rows.append({"corner": corner.name, "process": corner.process, "temperature": corner.temperature,
                     "supply": corner.supply, **values, "rise_margin_ns": judged.rise_margin,
                     "fall_margin_ns": judged.fall_margin, "order": judged.holds})
    target = s.edge / NANO
    text = bench_report(rows, target, s)
    output.mkdir(parents=True, exist_ok=True)
    (output / "bench.md").write_text(text)
    (output / "bench.json").write_text(json.dumps(rows, indent=1))
    return rows, output / "bench.md"


def edge_misses(rows, settings_):
    """Every edge over the target at the corners of the edge condition; a bench without such a corner fails."""
    process, temperature, supply = settings_.edge_condition
    judged = [row for row in rows if (row["process"], row["temperature"], row["supply"]) == (process, temperature,
                                                                                            supply)]
    if not judged:
        raise DriverError(f"no corner of the bench is at {process} {temperature:g} C {supply:g} V, where the edges "
                          "are judged")
    target = settings_.edge / NANO
    return [f"{row['corner']} {name} = {row[name]:.4f} ns, over {target:g} ns" for row in judged
            for name in EDGE_FIGURES if not row[name] <= target]


def bench_report(rows, target, s):
    out = ["# Drivers bench\n",
           "Schematic gc3t_refdrv, eight gc3t_rowdrv and eight gc3t_wdrv on 128 schematic gc3t_cell (eight rows of "
           "eight data cells with their reference and timing units), wiring as an RC ladder of signoff's "
           "extraction of gc3t_cell, run by `python -m rajcellsizer.drivers bench`. Edges run from the input at "
           f"half the supply to the far end at 90 % or 10 %; the target is {target:g} ns at "
           f"{s.edge_condition[0]} {s.edge_condition[1]:g} C {s.edge_condition[2]:g} V. The rise margin runs from "
           "the later reference line at 90 % to the WWL near end at "
           f"{s.off_level:g} V, the fall margin from the WWL far end at {s.off_level:g} V to the earlier line "
           "below 90 %.\n",
           table(["corner", "WWL rise", "WWL fall", "RWL rise", "RWL fall", "WBL rise", "WBL fall",
                  "rise margin", "fall margin", "order", "SN data / REF / TIM (V)", "run (s)"],
                 [[row["corner"], *(f"{row[name]:.3f}" for name in EDGE_FIGURES), f"{row['rise_margin_ns']:.3f}",
                   f"{row['fall_margin_ns']:.3f}", "holds" if row["order"] else "broken",
                   f"{row['data_sn_v']:.3f} / {row['ref_sn_v']:.3f} / {row['tim_sn_v']:.3f}", f"{row['seconds']:.1f}"]
                  for row in rows]) + "\n", "Times are in ns.\n"]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rajcellsizer.drivers",
                                     description="benches of the row, write and reference drivers")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="run the drivers bench at every corner of the lock and the crossings")
    bench.add_argument("--spec", default=str(DEFAULT_SPEC))
    bench.add_argument("--sizes", default=str(DEFAULT_SIZES))
    bench.add_argument("--output", default=str(DEFAULT_OUTPUT))
    bench.add_argument("--jobs", type=int, default=None)
    judge = commands.add_parser("check", help="run a bench deck and judge its reference lines' order")
    judge.add_argument("deck")
    judge.add_argument("--output", default=str(DEFAULT_OUTPUT / "check"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check":
            result = check(arguments.deck, arguments.output)
            print(f"rise_margin_ns = {result.rise_margin:.4f}")
            print(f"fall_margin_ns = {result.fall_margin:.4f}")
            if not result.holds:
                print(f"order broken: {result.rise_by if result.rise_margin <= 0 else result.fall_by}",
                      file=sys.stderr)
                return 1
            return 0
        rows, report = run_bench(arguments.spec, arguments.sizes, output=arguments.output, jobs=arguments.jobs)
        misses = edge_misses(rows, settings(sizing_spec(arguments.spec)))
    except (DriverError, spice.SpiceError, kits.KitError) as error:
        print(f"rajcellsizer drivers: {error}", file=sys.stderr)
        return 2
    broken = False
    for row in rows:
        for name in EDGE_FIGURES:
            print(f"{row['corner']} {name} = {row[name]:.4f}")
        print(f"{row['corner']} rise_margin_ns = {row['rise_margin_ns']:.4f}")
        print(f"{row['corner']} fall_margin_ns = {row['fall_margin_ns']:.4f}")
        if not row["order"]:
            print(f"order broken at {row['corner']}", file=sys.stderr)
            broken = True
    for item in misses:
        print(f"over target: {item}", file=sys.stderr)
        broken = True
    print(f"report = {report}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
