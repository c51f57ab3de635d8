import argparse
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from rajcellsizer import amplifier as amplifiers
from rajcellsizer import hand, raw, spice, tables
from rajcellsizer import kit as kits
from rajcellsizer import size

FEMTO, PICO, NANO, MILLI = 1e-15, 1e-12, 1e-9, 1e-3
ATTO = 1e-18
SHORT = 0.15
NMOS, PMOS = "nfet_01v8", "pfet_01v8"
BISECTIONS = 24
# the detector's DET node, with this much overdrive past its trip, must
# rise within the isolation edge target
DETECTOR_OVERDRIVE = 0.1
# the lengths tried for the detector's PMOS and its pull-down
DETECTOR_LENGTHS = (0.35, 0.5)
PULL_DOWN_LENGTHS = (0.15, 0.2, 0.25, 0.3, 0.5, 0.8, 1.0)
# MOS capacitors of the timer, at the longest length of the tables
CAPACITOR_WIDTHS = (1.0, 2.0, 4.0)
CAPACITOR_LENGTH = 1.0
CAPACITORS_LARGEST = 12
# the timer's node is stepped in time for its hand figure, up to a limit
# well past the maximum delay
TIMER_STEP = 20e-12
TIMER_END = 60e-9

DEFAULT_SPEC = Path("specs/gc3t.yaml")
DEFAULT_SIZES = Path("specs/gc3t_sizes.yaml")
DEFAULT_LIMITS = Path("signoff/gc3t_array.limits.toml")
DEFAULT_CROSSINGS = Path("signoff/gc3t_crossings.toml")


class TimingError(Exception):
    pass


# specification

NUMBERS = ("off_margin_v", "isolation_edge_ns", "detector_rise_ns", "clock_edge_ns", "clock_gap_ps",
           "drop_margin", "timeout_margin", "timeout_fraction", "fanout", "late_clock_ns")
NAMES = ("detector_device", "wire_layer")


def read(spec):
    """The timing_detector section of the sizing specification, checked."""
    path = spec.get("path", "the sizing specification")
    section = spec.get("timing_detector")
    if not isinstance(section, dict):
        raise TimingError(f"{path}: timing_detector is missing")
    for key in NUMBERS:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise TimingError(f"{path}: timing_detector.{key} must be a number of 0 or more, not {value!r}")
    for key in NAMES:
        if not isinstance(section.get(key), str):
            raise TimingError(f"{path}: timing_detector.{key} must be a name")
    if not 0 < section["timeout_fraction"] <= 1:
        raise TimingError(f"{path}: timing_detector.timeout_fraction must lie above 0 and at most 1")
    if min(section["timeout_margin"], section["drop_margin"], section["fanout"]) < 1:
        raise TimingError(f"{path}: timing_detector.timeout_margin, drop_margin and fanout must be at least 1")
    return section


# wiring, from the kit's extraction rules

LAYERS = {"metal1": ("allm1", "m1"), "metal2": ("allm2", "m2"), "metal3": ("allm3", "m3")}
# magic's extraction variants by a corner's res and cap
VARIANTS = {(None, None): "", ("high", "high"): "hrhc", ("low", "high"): "lrhc", ("high", "low"): "hrlc",
            ("low", "low"): "lrlc"}


def variant_of(res, cap):
    key = (res or None, cap or None)
    if key not in VARIANTS:
        raise TimingError(f"no extraction variant for res {res!r} and cap {cap!r}")
    return VARIANTS[key]


def wire_constants(kit, layer):
    """Sheet resistance (ohm per square), area capacitance (F/um2) and fringe capacitance (F/um of edge) of a
    metal layer in each extraction variant of the kit's magic tech file, read from its ngspice style."""
    if layer not in LAYERS:
        raise TimingError(f"no wiring layer {layer!r}; known: {', '.join(LAYERS)}")
    tech = kit.magicrc.with_suffix(".tech")
    try:
        lines = tech.read_text(errors="replace").splitlines()
    except OSError as error:
        raise TimingError(f"the kit's magic tech file {tech} cannot be read: {error.strerror}") from None
    name = LAYERS[layer][0]
    patterns = {"resistance": re.compile(rf"^\s*resist\s+\({name}\)/{layer}\s+([0-9.]+)\s*$"),
                "area": re.compile(rf"^\s*defaultareacap\s+{name}\s+{layer}\s+([0-9.]+)\s*$"),
                "fringe": re.compile(rf"^\s*defaultperimeter\s+{name}\s+{layer}\s+([0-9.]+)\s*$")}
    scale = {"resistance": MILLI, "area": ATTO, "fringe": ATTO}
    found, inside, current = {}, False, []
    for line in lines:
        if re.match(r"^\s*style\s+ngspice\b", line):
            inside = True
            continue
        if inside and re.match(r"^\s*style\s+", line):
            break
        if not inside:
            continue
        chosen = re.match(r"^\s*variants\s+(.*)$", line)
        if chosen:
            current = ["*"] if chosen[1].strip() == "*" else re.findall(r"\((\w*)\)", chosen[1])
            continue
        for kind, pattern in patterns.items():
            match = pattern.match(line)
            if match:
                for variant in current:
                    found.setdefault(variant, {})[kind] = float(match[1]) * scale[kind]
    result = {}
    for variant in VARIANTS.values():
        values = {**found.get("*", {}), **found.get(variant, {})}
        if set(values) != set(patterns):
            raise TimingError(f"{tech}: the ngspice extraction style gives no {', '.join(sorted(set(patterns) - set(values)))} "
                              f"of {layer} for variant ({variant})")
        result[variant] = values
    return result


@dataclass(frozen=True)
class Wire:
    length: float
    width: float
    resistance: float
    capacitance: float


def wire_of(constants, variant, length, width):
    values = constants[variant]
    return Wire(length, width, values["resistance"] * length / width,
                length * (values["area"] * width + 2 * values["fringe"]))


def rule(name, rules=Path(__file__).resolve().parent.parent / "layout" / "rules.tcl"):
    """One number of the layout rules."""
    try:
        text = Path(rules).read_text()
    except OSError as error:
        raise TimingError(f"the layout rules {rules} cannot be read: {error.strerror}") from None
    match = re.search(rf"^\s*{name}\s+([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise TimingError(f"{rules} gives no rule {name}")
    return float(match[1])


# hand equations

def bisect(function, low, high, steps=BISECTIONS):
    """The root of a rising function between low and high; None where it does not change sign."""
    if function(low) > 0 or function(high) < 0:
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trip_drop(pmos, nmos, supply):
    """The drop of RBL_TIM below the supply at which DET, the common drain of a PMOS from VDD and an NMOS to
    VSS whose gates are on RBL_TIM, stands at half the supply: I_p(V_SG = D, V_SD = VDD / 2) =
    I_n(V_GS = VDD - D, V_DS = VDD / 2). A pull-down that the PMOS never beats gives infinity."""
    half = 0.5 * supply

    def excess(drop):
        return float(pmos.current(drop, half)) - float(nmos.current(supply - drop, half))

    if excess(supply) <= 0:
        return math.inf
    found = bisect(excess, 0.0, supply)
    return math.inf if found is None else found


def switching_point(pmos, nmos, supply):
    """The input level at which an inverter's output stands at half the supply."""
    half = 0.5 * supply
    found = bisect(lambda level: float(nmos.current(level, half)) - float(pmos.current(supply - level, half)),
                   0.0, supply)
    if found is None:
        raise TimingError("an inverter of the timing cell has no switching point within the supply")
    return found


def gate_load(device, supply):
    """A gate as a load: cgg at half the supply and its two overlaps, which the model's cgg leaves out."""
    return float(device.gate_capacitance(0.5 * supply)) + 2 * float(device.overlap(0.0))


def on_gate(device, supply):
    """The gate of an on switch or a MOS capacitor: cgg at V_GS at the supply and its two overlaps."""
    return float(device.gate_capacitance(supply)) + 2 * float(device.overlap(0.0))


def drain(device):
    return float(device.junction(0.0)) + float(device.overlap(0.0))


def stage_delay(load, device, count, supply):
    """t = C (VDD / 2) / I(V_GS = VDD, V_DS = VDD / 2) of count devices in parallel."""
    return load * 0.5 * supply / (count * float(device.current(supply, 0.5 * supply)))


def edge(device, count, load, supply, level, wire=None):
    """Time for count devices with their gates at full drive to pull a node from one rail to within level of
    the other: integral of C dV / (n I(VDD, V_DS)), with the wire's Elmore delay R (C_wire + C_load) / 2 scaled
    by ln(VDD / (VDD - V)) for the far end."""
    reached = supply - level
    taken = amplifiers.recovery_time(device, count, load, 0.0, supply, supply - reached)
    if wire is not None:
        taken += wire.resistance * 0.5 * (wire.capacitance + load) * math.log(supply / max(supply - reached, 1e-6))
    return taken


def fall_time(capacitance, currents, levels):
    """integral of C(V) dV / I(V) over the levels a node falls through."""
    rate = np.asarray(capacitance) / np.maximum(np.asarray(currents), 1e-30)
    return float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.abs(np.diff(levels))))




@dataclass
class Device:
    device: str
    w: float
    l: float
    count: int = 1

    def entry(self):
        return {"device": self.device, "w": round(self.w, 3), "l": round(self.l, 3)}


@dataclass
class Result:
    sizes: dict
    devices: dict
    rows: dict
    detail: dict
    unmet: list = field(default_factory=list)


def pwl_level(curve, time):
    levels, times = curve
    return float(np.interp(time, times, levels))


class TimingSizer:
    """Sizes gc3t_timing on the chosen cell and amplifier: the detector, the isolation and clock drivers, the
    replica of a switch gate with its delay stages, and the maximum-delay timer."""

    def __init__(self, sizer, spec, trial, sizes, root, kit, pitch):
        self.sizer, self.spec, self.trial, self.sizes = sizer, spec, trial, sizes
        self.section = read(spec)
        self.assume, self.targets = spec["assumptions"], spec["targets"]
        self.conditions = list(sizer.conditions)
        self.detector_device = self.section["detector_device"]
        shortest = kit.shortest_length(self.detector_device) or tables.LENGTHS[0]
        if any(l < shortest - 1e-9 for l in DETECTOR_LENGTHS):
            raise TimingError(f"the detector's lengths start below the {shortest:g} um that {self.detector_device} "
                              "is modelled at")
        tables.build(kit, sizer.processes, sizer.temperatures, root=root, devices=[self.detector_device],
                     pairs=[], cells=[])
        self.libraries = {library.device: library for library in sizer.libraries + [sizer.stand_in]}
        for device in (NMOS, PMOS, self.detector_device):
            if device not in self.libraries:
                self.libraries[device] = size.Library(root, device, sizer.processes, sizer.temperatures)
        self.figures = {condition: sizer.evaluate(trial.cell, condition, trial.units, trial.drop,
                                                  timing_units=trial.timing_units, reference_load=trial.reference_load)
                        for condition in self.conditions}
        self.weak_timing = {condition: sizer.unit_currents(trial.cell, condition, trial.timing_units)[0]
                            for condition in self.conditions}
        layer = self.section["wire_layer"]
        if layer not in LAYERS:
            raise TimingError(f"no wiring layer {layer!r}; known: {', '.join(LAYERS)}")
        self.wire = wire_of(wire_constants(kit, layer), "", self.assume["columns"] * pitch,
                            rule(f"{LAYERS[layer][1]}_width"))
        self.settle = self.targets["settle_mv"] * MILLI
        self.recovery = self.assume["recovery_ns"] * NANO
        self.maximum = self.assume["maximum_delay_ns"] * NANO
        self.margin = self.section["off_margin_v"]

    def dev(self, device, condition, w, l):
        return self.libraries[device].size(condition.process, condition.temperature, w, l)

    def part(self, item, condition):
        return self.dev(item.device, condition, item.w, item.l)

    def amplifier(self, key, condition):
        entry = self.sizes["sense_amplifier"][key]
        return self.dev(entry["device"], condition, float(entry["w"]), float(entry["l"]))

    def cell_device(self, key):
        """MW, MS or MR of the cell, for the timer's replica of a timing unit."""
        cell = self.sizes["cell"]
        device = cell["device"] if key == "mw" else cell.get("read_device", cell["device"])
        return Device(device, float(cell[key]["w"]), float(cell[key]["l"]))

    # loads

    def line_loads(self, condition):
        """Gate loads of the ISO, ISO_N and CLK lines over every column: two isolation switches, two dummy
        switches, and the tail and four reset devices of each amplifier, each on, with its overlaps."""
        supply, columns = condition.supply, self.assume["columns"]
        return {"iso": columns * 2 * on_gate(self.amplifier("isolation", condition), supply),
                "iso_n": columns * 2 * on_gate(self.amplifier("isolation_dummy", condition), supply),
                "clk": columns * (on_gate(self.amplifier("tail", condition), supply)
                                  + 4 * on_gate(self.amplifier("reset", condition), supply))}

    def input_of(self, devices, key, condition, inputs=1):
        """The gate load that one input of a gate of n and p devices puts on its driver."""
        supply = condition.supply
        n, p = devices[f"{key}_n"], devices[f"{key}_p"]
        return n.count * gate_load(self.part(n, condition), supply) + p.count * gate_load(self.part(p, condition),
                                                                                           supply)

    def own(self, devices, key, condition, parallel_p=1):
        n, p = devices[f"{key}_n"], devices[f"{key}_p"]
        return n.count * drain(self.part(n, condition)) + parallel_p * p.count * drain(self.part(p, condition))

    def taper(self, load_of):
        """The least width of the tables, NMOS and PMOS alike, whose input times the fanout carries the load of
        the next stage at every condition."""
        for w in tables.WIDTHS:
            gate = {"x_n": Device(NMOS, w, SHORT), "x_p": Device(PMOS, w, SHORT)}
            if all(self.section["fanout"] * self.input_of(gate, "x", condition) >= load_of(condition)
                   for condition in self.conditions):
                return w
        return tables.WIDTHS[-1]

    # drivers

    def driver_options(self, pull="p"):
        """A width of the tables a finger, the NMOS at half of it where the tables have it, and 1 to 8 fingers,
        in order of the pulling device's width."""
        options = []
        for w in tables.WIDTHS:
            half = amplifiers.half_width(w) or w
            for fingers in range(1, 9):
                options.append((w, half, fingers))
        pulling = 0 if pull == "p" else 1
        return sorted(options, key=lambda option: (option[pulling] * option[2], option[2], option[0]))

    def choose_driver(self, load_of, level_of, target, pull="p"):
        """The least driver whose far-end edge reaches its level (given from the far rail) within the target at
        every condition: the first that holds, else the fastest."""
        tried = []
        for p_w, n_w, fingers in self.driver_options(pull):
            worst = (-1.0, None)
            for condition in self.conditions:
                supply = condition.supply
                p, n = self.dev(PMOS, condition, p_w, SHORT), self.dev(NMOS, condition, n_w, SHORT)
                own = fingers * (drain(p) + drain(n))
                taken = edge(p if pull == "p" else n, fingers, load_of(condition) + own, supply, level_of(condition),
                             self.wire)
                if taken > worst[0]:
                    worst = (taken, condition)
            tried.append((p_w, n_w, fingers, worst[0], worst[1]))
            if worst[0] <= target:
                return tried[-1], True
        return min(tried, key=lambda row: row[3]), False

    # detector

    def least_drops(self):
        """The least trip drop at each condition that keeps the weakest-sample swing at its target, with the drop
        margin: the swing is linear in the drop, so D_min = margin D_T target / swing."""
        margin = self.section["drop_margin"]
        return {condition: margin * self.trial.drop * self.sizer.swing_target(condition)
                / max(item.sample_swing, 1e-30) for condition, item in self.figures.items()}

    def detector_rows(self, p_size, n_size, det_load):
        rows = {}
        for condition in self.conditions:
            supply = condition.supply
            pmos = self.dev(self.detector_device, condition, *p_size)
            nmos = self.dev(NMOS, condition, *n_size)
            drop = trip_drop(pmos, nmos, supply)
            if math.isfinite(drop):
                gate = (float(pmos.gate_capacitance(drop)) + float(pmos.overlap(0.0))
                        + float(nmos.gate_capacitance(supply - drop)) + float(nmos.overlap(0.0)))
                level = min(drop + DETECTOR_OVERDRIVE, supply)
                net = float(pmos.current(level, 0.5 * supply)) - float(nmos.current(supply - level, 0.5 * supply))
                load = det_load(condition) + drain(pmos) + drain(nmos)
                rise = load * 0.5 * supply / net if net > 0 else math.inf
            else:
                gate, rise = math.inf, math.inf
            rows[condition] = {"drop": drop, "gate": gate, "rise": rise}
        return rows

    def choose_detector(self, det_load, target):
        """Of every PMOS of the detector device and every NMOS of least width, the pairs whose trip drop holds the
        least drop at every condition, whose gates load RBL_TIM no more than the amplifier input they stand in
        for, and whose DET rises within the isolation edge with 0.1 V of overdrive past its trip; of those, the
        least greatest trip drop."""
        least = self.least_drops()
        tried = []
        for p_w in tables.WIDTHS:
            for p_l in DETECTOR_LENGTHS:
                for n_l in PULL_DOWN_LENGTHS:
                    n_size = (tables.WIDTHS[0], n_l)
                    rows = self.detector_rows((p_w, p_l), n_size, det_load)
                    margin = min(rows[condition]["drop"] / least[condition] for condition in self.conditions)
                    loaded = all(rows[condition]["gate"] <= self.figures[condition].input_capacitance
                                 for condition in self.conditions)
                    rise = max(row["rise"] for row in rows.values())
                    greatest = max(row["drop"] for row in rows.values())
                    tried.append({"p": (p_w, p_l), "n": n_size, "rows": rows, "margin": margin, "loaded": loaded,
                                  "rise": rise, "greatest": greatest,
                                  "met": margin >= 1.0 and loaded and rise <= target})
        passing = [item for item in tried if item["met"]]
        if passing:
            chosen = min(passing, key=lambda item: (round(item["greatest"], 6), item["p"][0] * item["p"][1]))
        else:
            chosen = max(tried, key=lambda item: (item["loaded"], min(item["margin"], 1.0), -item["rise"]))
        return chosen, least, len(tried), bool(passing)

    # the whole cell

    def size(self):
        section = self.section
        loads = {condition: self.line_loads(condition) for condition in self.conditions}
        unmet = []
        least_w = tables.WIDTHS[0]
        logic_p = 2 * least_w if any(abs(2 * least_w - grid) < 1e-9 for grid in tables.WIDTHS) else least_w
        switch = self.sizes["sense_amplifier"]["isolation"]
        devices = {
            "logic_n": Device(NMOS, least_w, SHORT), "logic_p": Device(PMOS, logic_p, SHORT),
            "sense_n": Device(NMOS, least_w, SHORT), "sense_p": Device(PMOS, least_w, SHORT),
            # the replica is the switch's PMOS at least width against the weakest NMOS of the tables, so that it
            # switches as late in the isolation edge as the tables allow
            "replica_p": Device(switch["device"], least_w, float(switch["l"])),
            "replica_n": Device(NMOS, least_w, tables.LENGTHS[-1]),
            "timer_write": self.cell_device("mw"), "timer_storage": self.cell_device("ms"),
            "timer_read": self.cell_device("mr"), "timer_reset": Device(NMOS, least_w, SHORT),
        }

        # isolation driver: 0 to VDD less the off margin at the far switch
        iso_target = section["isolation_edge_ns"] * NANO
        replica = {condition: self.input_of(devices, "replica", condition) for condition in self.conditions}
        iso, iso_met = self.choose_driver(lambda condition: loads[condition]["iso"] + self.wire.capacitance
                                          + replica[condition], lambda condition: self.margin, iso_target)
        devices["isolation_n"] = Device(NMOS, iso[1], SHORT, iso[2])
        devices["isolation_p"] = Device(PMOS, iso[0], SHORT, iso[2])
        if not iso_met:
            unmet.append(f"isolation line of the timing cell: its far end reaches VDD less {self.margin:g} V in "
                         f"{iso[3] / NANO:.3g} ns at {iso[4].name} against {section['isolation_edge_ns']:g} ns")

        # ISO_N from SEEN: VDD to the off margin at the far dummy
        dummy, dummy_met = self.choose_driver(lambda condition: loads[condition]["iso_n"] + self.wire.capacitance,
                                              lambda condition: self.margin, iso_target, pull="n")
        devices["dummy_n"] = Device(NMOS, dummy[1], SHORT, dummy[2])
        devices["dummy_p"] = Device(PMOS, dummy[0], SHORT, dummy[2])
        if not dummy_met:
            unmet.append(f"dummy line of the timing cell: its far end falls to {self.margin:g} V in "
                         f"{dummy[3] / NANO:.3g} ns at {dummy[4].name} against {section['isolation_edge_ns']:g} ns")

        # clock driver: 0 to half the supply at the far latch
        clock_target = section["clock_edge_ns"] * NANO
        clock, clock_met = self.choose_driver(lambda condition: loads[condition]["clk"] + self.wire.capacitance,
                                              lambda condition: 0.5 * condition.supply, clock_target)
        devices["clock_n"] = Device(NMOS, clock[1], SHORT, clock[2])
        devices["clock_p"] = Device(PMOS, clock[0], SHORT, clock[2])
        if not clock_met:
            unmet.append(f"clock line of the timing cell: its far end reaches half the supply in "
                         f"{clock[3] / NANO:.3g} ns at {clock[4].name} against {section['clock_edge_ns']:g} ns")

        # the gates ahead of each driver, tapered back from it by the fanout
        for key, following in (("select", "isolation"), ("fire", "select"), ("buffer", "fire"),
                               ("enable", "clock")):
            w = self.taper(lambda condition, following=following: self.input_of(devices, following, condition))
            devices[f"{key}_n"], devices[f"{key}_p"] = Device(NMOS, w, SHORT), Device(PMOS, w, SHORT)

        detector, least, detectors_tried, detector_met = self.choose_detector(
            lambda condition: self.input_of(devices, "buffer", condition), section["detector_rise_ns"] * NANO)
        devices["detector_p"] = Device(self.detector_device, *detector["p"])
        devices["detector_n"] = Device(NMOS, *detector["n"])
        if not detector_met:
            unmet.append("timing detector: no pair of the tables holds the least drop, the gate load and the DET "
                         f"rise at every condition; the best holds {min(detector['margin'], 9.99):.2f} of the least "
                         f"drop with a DET rise of {detector['rise'] / NANO:.3g} ns")

        # delay stages: the least even count whose hand gap holds at every condition
        gap_target = section["clock_gap_ps"] * PICO
        stages, gaps = None, None
        for count in range(0, 21, 2):
            gaps = {condition: self.gap(condition, devices, count, loads[condition]) for condition in self.conditions}
            if all(item["gap"] >= gap_target for item in gaps.values()):
                stages = count
                break
        gap_met = stages is not None
        if stages is None:
            stages = 20
            worst = min(gaps, key=lambda condition: gaps[condition]["gap"])
            unmet.append(f"latch clock of the timing cell: the hand gap is {gaps[worst]['gap'] / PICO:.0f} ps at "
                         f"{worst.name} against {section['clock_gap_ps']:g} ps")

        timer = self.choose_timer(devices, detector, gaps)
        devices.update(timer["devices"])
        if not timer["met"]:
            unmet.append(f"maximum delay of the timing cell: {timer['why']}")

        order = ("detector_p", "detector_n", "buffer_n", "buffer_p", "fire_n", "fire_p", "select_n", "select_p",
                 "isolation_n", "isolation_p", "replica_p", "replica_n", "logic_n", "logic_p", "dummy_n", "dummy_p",
                 "enable_n", "enable_p", "clock_n", "clock_p", "timer_precharge", "timer_write", "timer_reset",
                 "timer_read", "timer_storage", "timer_capacitor", "sense_n", "sense_p")
        sizes = {key: devices[key].entry() for key in order}
        sizes["timer_capacitor"]["count"] = devices["timer_capacitor"].count
        sizes.update({"isolation_fingers": devices["isolation_p"].count, "dummy_fingers": devices["dummy_p"].count,
                      "clock_fingers": devices["clock_p"].count, "delay_stages": stages,
                      "wire": {"layer": section["wire_layer"], "width": self.wire.width,
                               "length": round(self.wire.length, 3)}})

        rows = {}
        for condition in self.conditions:
            drop = detector["rows"][condition]["drop"]
            rows[condition] = {"drop": drop, "least": least[condition], "gate": detector["rows"][condition]["gate"],
                               "sampling": self.figures[condition].sampling_time * drop / self.trial.drop,
                               "late": self.late_firing(condition, drop), **gaps[condition],
                               **timer["rows"][condition]}
        detail = {"detector": detector, "detectors_tried": detectors_tried, "detector_met": detector_met,
                  "iso": iso, "iso_met": iso_met, "dummy": dummy, "dummy_met": dummy_met, "clock": clock,
                  "clock_met": clock_met, "gap_met": gap_met, "timer": timer, "wire": self.wire, "loads": loads,
                  "section": section, "stages": stages,
                  "targets": {"isolation": iso_target, "clock": clock_target, "gap": gap_target}}
        return Result(sizes, devices, rows, detail, unmet)

    def late_firing(self, condition, drop):
        """The latest natural firing: the worst row's timing units, each device of its M units the worst row's z
        over sqrt(M) weaker, pull RBL_TIM down by the trip drop, t = D C_RBL_TIM / (M I_tim,w)."""
        current = self.trial.timing_units * self.weak_timing[condition]
        return drop * self.figures[condition].timing_capacitance / current if current > 0 else math.inf

    def gap(self, condition, devices, stages, loads):
        """From the edge into the isolation driver: ISO at the far switch passes VDD less the off margin, and the
        latch clock reaches half the supply at the far latch after the replica has switched, its inverter, the
        delay stages, the enabling NAND gate and the clock driver."""
        supply = condition.supply

        def part(key):
            return self.part(devices[key], condition)

        iso = devices["isolation_p"]
        iso_load = loads["iso"] + self.wire.capacitance + self.own(devices, "isolation", condition) \
            + self.input_of(devices, "replica", condition)
        off = edge(part("isolation_p"), iso.count, iso_load, supply, self.margin, self.wire)
        half = edge(part("isolation_p"), iso.count, iso_load, supply, 0.5 * supply, self.wire)
        level = switching_point(part("replica_p"), part("replica_n"), supply)
        seen_at = edge(part("isolation_p"), iso.count, iso_load, supply, supply - level, self.wire)
        # the return wire from the far end back to the cell
        seen_at += self.wire.resistance * (0.5 * self.wire.capacitance + self.input_of(devices, "replica", condition))
        seen_b = stage_delay(self.input_of(devices, "logic", condition) + self.own(devices, "replica", condition),
                             part("replica_n"), 1, supply)
        following = self.input_of(devices, "logic" if stages else "enable", condition)
        seen = stage_delay(self.input_of(devices, "dummy", condition) + following
                           + self.own(devices, "logic", condition), part("logic_p"), 1, supply)
        chain = 0.0
        for stage in range(stages):
            following = self.input_of(devices, "enable" if stage == stages - 1 else "logic", condition)
            pull = part("logic_n") if stage % 2 == 0 else part("logic_p")
            chain += stage_delay(following + self.own(devices, "logic", condition), pull, 1, supply)
        # CLK_B falls through the NAND gate's two NMOS in series
        enable = stage_delay(self.input_of(devices, "clock", condition)
                             + self.own(devices, "enable", condition, parallel_p=2), part("enable_n"), 0.5, supply)
        clock = edge(part("clock_p"), devices["clock_p"].count,
                     loads["clk"] + self.wire.capacitance + self.own(devices, "clock", condition), supply,
                     0.5 * supply, self.wire)
        clock_at = seen_at + seen_b + seen + chain + enable + clock
        return {"off": off, "iso_half": half, "replica_level": level, "seen": seen_at, "clock_at": clock_at,
                "gap": clock_at - off, "iso_to_clock": clock_at - half, "clock_edge": clock}

    def firing(self, condition, devices, timeout=False):
        """From DET (or TIMEOUT_B) to the edge into the isolation driver: the detector's inverter, the FIRE gate
        (its PMOS) and the select gate (its NMOS in series)."""
        supply = condition.supply

        def part(key):
            return self.part(devices[key], condition)

        fire = stage_delay(self.input_of(devices, "select", condition) + self.own(devices, "fire", condition, 2),
                           part("fire_p"), 1, supply)
        select = stage_delay(self.input_of(devices, "isolation", condition)
                             + self.own(devices, "select", condition, 2), part("select_n"), 0.5, supply)
        if timeout:
            return fire + select
        buffer = stage_delay(self.input_of(devices, "fire", condition) + self.own(devices, "buffer", condition),
                             part("buffer_n"), 1, supply)
        return buffer + fire + select

    def timer_grid(self, condition, devices):
        """The replica's write curve, the sense inverter's switching point and the read stack's current over a
        grid of storage-node and TIMER levels, kept for each condition."""
        key = ("timer", condition)
        if key not in self.__dict__.setdefault("kept", {}):
            supply = condition.supply

            def part(name):
                return self.part(devices[name], condition)

            wiring = self.assume["sn_wiring_ff"] * FEMTO
            curve = hand.charge_curve(part("timer_write"), part("timer_storage"), supply, wiring)
            point = switching_point(part("sense_p"), part("sense_n"), supply)
            stored = np.linspace(0.0, curve[0][-1], 64)
            timer = np.linspace(point, supply, 24)
            grid_stored, grid_timer = np.meshgrid(stored, timer, indexing="ij")
            currents = hand.read_current(part("timer_storage"), part("timer_read"), grid_stored.ravel(), supply,
                                         grid_timer.ravel()).reshape(grid_stored.shape)
            fixed = gate_load(part("sense_n"), supply) + gate_load(part("sense_p"), supply) + drain(
                part("timer_read"))
            self.kept[key] = (curve, point, stored, timer, currents, fixed)
        return self.kept[key]

    def timer_fall(self, condition, devices, capacitor):
        """TIMER from the supply to the sense inverter's switching point: the replica's storage node charges
        through its write device as a written 1 does (hand.charge_curve), and its read stack, MR's gate on SAE
        and MS's on that node, pulls TIMER down, C dV/dt = -I, stepped in time."""
        curve, point, stored, timer, currents, fixed = self.timer_grid(condition, devices)
        supply = condition.supply
        device = self.dev(capacitor.device, condition, capacitor.w, capacitor.l)
        capacitance = capacitor.count * (np.array([float(device.gate_capacitance(level)) for level in timer])
                                         + 2 * float(device.overlap(0.0))) + fixed \
            + drain(self.part(devices["timer_precharge"], condition))
        level, now = supply, 0.0
        while level > point:
            if now > TIMER_END:
                return math.inf
            held = pwl_level(curve, now)
            row = min(int(np.searchsorted(stored, held)), len(stored) - 1)
            low = max(row - 1, 0)
            weight = 0.0 if row == low else (held - stored[low]) / (stored[row] - stored[low])
            current = (1 - weight) * np.interp(level, timer, currents[low]) + weight * np.interp(level, timer,
                                                                                                 currents[row])
            level -= current * TIMER_STEP / float(np.interp(level, timer, capacitance))
            now += TIMER_STEP
        return now

    def choose_timer(self, devices, detector, gaps):
        """The least gate area of MOS capacitors on TIMER whose maximum delay, SAE to ISO at the far switch, comes
        after the latest natural firing by the timeout margin at every condition, and whose SAE to CLK stays
        within the timeout fraction of the sizing's maximum delay; then the least precharge device that
        recharges TIMER from VSS to VDD less the settle within the recovery."""
        section = self.section
        trial = dict(devices)
        trial["timer_precharge"] = Device(PMOS, tables.WIDTHS[0], SHORT)
        options = sorted({(w if count else 0.0, count) for w in CAPACITOR_WIDTHS
                          for count in range(CAPACITORS_LARGEST + 1)}, key=lambda option: (option[0] * option[1],
                                                                                            option[1]))
        tried, chosen = [], None
        for w, count in options:
            capacitor = Device(NMOS, w or CAPACITOR_WIDTHS[0], CAPACITOR_LENGTH, count)
            rows = {}
            for condition in self.conditions:
                fall = self.timer_fall(condition, trial, capacitor)
                to_driver = fall + self.timeout_sense(condition, trial) + self.firing(condition, trial, timeout=True)
                rows[condition] = {"fall": fall, "timeout_iso": to_driver + gaps[condition]["iso_half"],
                                   "timeout_clock": to_driver + gaps[condition]["clock_at"],
                                   "late": self.late_firing(condition, detector["rows"][condition]["drop"])}
            low = min(row["timeout_iso"] / (section["timeout_margin"] * row["late"]) for row in rows.values())
            high = max(row["timeout_clock"] for row in rows.values()) / (section["timeout_fraction"] * self.maximum)
            tried.append({"capacitor": capacitor, "low": low, "high": high, "rows": rows})
            if low >= 1.0 and high <= 1.0:
                chosen = tried[-1]
                break
        met = chosen is not None
        why = ""
        if chosen is None:
            chosen = max(tried, key=lambda item: min(item["low"], 1.0 / item["high"]))
            why = (f"with {chosen['capacitor'].count} capacitors the timeout reaches {chosen['low']:.2f} of its "
                   f"margin over the latest natural firing and {chosen['high']:.2f} of its share of the maximum "
                   "delay")
        capacitor = chosen["capacitor"]
        precharge = None
        for w in tables.WIDTHS:
            worst = (0.0, None)
            for condition in self.conditions:
                supply = condition.supply
                load = capacitor.count * on_gate(self.part(capacitor, condition), supply) \
                    + drain(self.dev(PMOS, condition, w, SHORT)) + self.timer_grid(condition, trial)[5]
                taken = amplifiers.recovery_time(self.dev(PMOS, condition, w, SHORT), 1, load, 0.0, supply,
                                                 self.settle)
                worst = max(worst, (taken, condition), key=lambda row: row[0])
            precharge = (w, *worst)
            if worst[0] <= self.recovery:
                break
        if precharge[1] > self.recovery:
            met = False
            why = (why + "; " if why else "") + (f"the timer's precharge recovers in {precharge[1] / NANO:.3g} ns at "
                                                  f"{precharge[2].name} against {self.recovery / NANO:g} ns")
        devices_out = {"timer_precharge": Device(PMOS, precharge[0], SHORT), "timer_capacitor": capacitor}
        return {**chosen, "devices": devices_out, "met": met, "why": why, "precharge": precharge, "tried": tried}

    def timeout_sense(self, condition, devices):
        """The sense inverter and the inverter behind it, TIMER falling to TIMEOUT_B falling."""
        supply = condition.supply
        sense = stage_delay(self.input_of(devices, "logic", condition) + self.own(devices, "sense", condition),
                            self.part(devices["sense_p"], condition), 1, supply)
        return sense + stage_delay(self.input_of(devices, "fire", condition) + self.own(devices, "logic", condition),
                                   self.part(devices["logic_n"], condition), 1, supply)


    def figures_of(self, devices, stages, condition):
        """Hand figures of given devices at one condition: the trip drop, the gap and the ISO-to-CLK delay, and
        SAE to ISO and to CLK when the detector has not fired."""
        loads = self.line_loads(condition)
        supply = condition.supply
        pmos, nmos = self.part(devices["detector_p"], condition), self.part(devices["detector_n"], condition)
        drop = trip_drop(pmos, nmos, supply)
        gaps = self.gap(condition, devices, stages, loads)
        fall = self.timer_fall(condition, devices, devices["timer_capacitor"])
        to_driver = fall + self.timeout_sense(condition, devices) + self.firing(condition, devices, timeout=True)
        return {"drop": drop, **gaps, "fall": fall, "timeout_iso": to_driver + gaps["iso_half"],
                "timeout_clock": to_driver + gaps["clock_at"], "late": self.late_firing(condition, drop),
                "sampling": self.figures[condition].sampling_time * drop / self.trial.drop}


def size_timing(sizer, spec, trial, sizes, root, kit, drawing):
    """Sizes gc3t_timing, as a periphery cell of size.run."""
    try:
        timed = TimingSizer(sizer, spec, trial, sizes, root, kit, drawing.pitch(trial.cell)[0]).size()
    except TimingError as error:
        raise size.SizeError(str(error)) from None
    return "timing_detector", timed.sizes, timed, timed.unmet


def devices_of(timing):
    """The devices of a sizes file's timing_detector section, with their finger and capacitor counts."""
    counts = {"isolation": timing["isolation_fingers"], "dummy": timing["dummy_fingers"],
              "clock": timing["clock_fingers"]}
    devices = {}
    for key, entry in timing.items():
        if isinstance(entry, dict) and "device" in entry:
            count = entry.get("count", counts.get(key.rsplit("_", 1)[0], 1))
            devices[key] = Device(entry["device"], float(entry["w"]), float(entry["l"]), int(count))
    return devices


def committed(spec_path, sizes_path, condition, root="build/tables"):
    """The hand figures of the gc3t_timing of a sizes file at one condition of the sizing, from tables already
    swept, for the proofs against the bench."""
    spec = size.read_sizing(size.read_spec(spec_path))
    try:
        sizes = yaml.safe_load(Path(sizes_path).read_text())
        cell, timing = sizes["cell"], sizes["timing_detector"]
        candidate = {f"{name}_{key}": float(cell[name][key]) for name in ("mw", "ms", "mr") for key in ("w", "l")}
        read_device = cell.get("read_device", cell["device"])
        load = size.Capacitor(int(sizes["reference"]["load"]["count"]), float(sizes["reference"]["load"]["w"]),
                              float(sizes["reference"]["load"]["l"]))
        trial = size.Trial(candidate, int(sizes["reference"]["units"]), float(sizes["timing"]["drop_mv"]) * MILLI,
                           math.nan, None, "", timing_units=int(sizes["timing"]["units"]), reference_load=load)
        devices, stages = devices_of(timing), int(timing["delay_stages"])
        pitch = float(timing["wire"]["length"]) / spec["assumptions"]["columns"]
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise TimingError(f"the sizes file {sizes_path} cannot be read: {error}") from None
    if read_device != cell["device"]:
        candidate["read_device"] = read_device
    access = spec["access_corners"][0]
    processes = sorted({condition.process, access.process})
    temperatures = sorted({condition.temperature, access.temperature})
    kit = kits.load(spec["kit"])
    tables.build(kit, processes, temperatures, root=root, devices=sorted({cell["device"], read_device, NMOS, PMOS}),
                 pairs=[], cells=sorted({cell["device"], read_device}))
    comparison = size.Library(root, read_device, processes, temperatures) if read_device != cell["device"] else None
    sizer = size.Sizer(spec, root, processes, temperatures, comparison=comparison)
    if condition not in sizer.conditions:
        raise TimingError(f"{condition.name} is not a condition of the sizing")
    timer = TimingSizer(sizer, spec, trial, sizes, root, kit, pitch)
    return timer.figures_of(devices, stages, condition)


# sequence bench

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    temperature: float
    res: str | None = None
    cap: str | None = None

    @property
    def variant(self):
        return variant_of(self.res, self.cap)

    @property
    def condition(self):
        return size.Condition(self.process, self.temperature, self.supply)


def read_corners(*paths):
    """The corners of the lock and of the crossings, in file order, with their res and cap."""
    found = []
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
            for entry in table["corner"]:
                found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                    entry.get("res"), entry.get("cap")))
        except OSError as error:
            raise TimingError(f"the corners of {path} cannot be read: {error.strerror}") from None
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise TimingError(f"the corners of {path} cannot be read: {error}") from None
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise TimingError("a corner is named twice in the lock and the crossings")
    return found


EDGE = 0.1 * NANO
WRITE_START, WRITE_END, LINE_TAIL = 1.0 * NANO, 4.0 * NANO, 1.0 * NANO
# the reads: natural (SAE with RWL), timeout (RWL left low) and late SAE
WINDOW = 25 * NANO
RECOVERY = 7 * NANO
NATURAL = 8 * NANO
TIMEOUT = NATURAL + WINDOW + RECOVERY
LATE = TIMEOUT + WINDOW + RECOVERY
# SAE rises this long after the read's start in the late read, past every
# natural firing of the bench
LATE_SAE = 10 * NANO
STOP = LATE + LATE_SAE + WINDOW
SEGMENTS = 8
# the latch inputs hold a 1 to start, below the lowest supply
HELD_ONE = 1.5
FIGURES = ("trip_mv", "sampled_mv", "fire_ns", "gap_ps", "gap_far_ps", "iso_to_clk_ps", "timeout_iso_ns",
           "timeout_clk_ns", "timeout_gap_ps", "late_iso_v", "late_clk_ps", "reset_ns", "iso_idle_v",
           "iso_n_idle_v", "clk_idle_v", "tim_end_mv", "supply_v")


@dataclass
class BenchInputs:
    spec: dict
    sizes: dict
    sizes_path: Path
    kit: object
    netlists: dict
    constants: dict


def load_bench(spec_path=DEFAULT_SPEC, sizes_path=DEFAULT_SIZES, netlists="build/netlist"):
    try:
        spec = size.read_sizing(size.read_spec(spec_path))
    except size.SizeError as error:
        raise TimingError(str(error)) from None
    read(spec)
    try:
        sizes = yaml.safe_load(Path(sizes_path).read_text())
    except OSError as error:
        raise TimingError(f"the sizes file {sizes_path} cannot be read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise TimingError(f"{sizes_path} is not valid YAML: {error}") from None
    timing = sizes.get("timing_detector") if isinstance(sizes, dict) else None
    if not isinstance(timing, dict) or not isinstance(timing.get("wire"), dict):
        raise TimingError(f"{sizes_path} has no timing_detector section with its wire")
    try:
        float(timing["wire"]["length"]), float(timing["wire"]["width"]), str(timing["wire"]["layer"])
        [float(timing["detector_p"][key]) for key in ("w", "l")]
    except (KeyError, TypeError, ValueError) as error:
        raise TimingError(f"{sizes_path}: timing_detector cannot be read ({error})") from None
    found = {}
    for cell in ("gc3t_timing", "gc3t_sa", "gc3t_cell"):
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise TimingError(f"{path} is missing; make netlists writes it")
        if not re.search(rf"^\.subckt\s+{cell}\b", path.read_text(), re.MULTILINE | re.IGNORECASE):
            raise TimingError(f"{path} holds no subcircuit {cell}")
        found[cell] = path.resolve()
    kit = kits.load(spec["kit"])
    return BenchInputs(spec, sizes, Path(sizes_path), kit, found, wire_constants(kit, timing["wire"]["layer"]))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def pulses(edges, high="{vdd}"):
    """A logic line from 0 that rises at the first edge, falls at the second and so on, each edge EDGE long."""
    points, level = [(0, 0)], 0
    for when in edges:
        points += [(when, high if level else 0), (when + EDGE, 0 if level else high)]
        level = 1 - level
    return pwl(points)


def hand_loads(inputs, corner, root="build/tables"):
    """The lines' hand capacitances at the corner, as the sizing counts them: a data line's column, an
    amplifier input, the reference line less its amplifier inputs and precharge devices, and the detector's
    gates, which stand for the first of RBL_TIM's amplifier inputs."""
    try:
        figures = size.sized_figures(inputs.spec["path"], inputs.sizes_path, corner.condition, root).figures
    except (size.SizeError, tables.TableError) as error:
        raise TimingError(str(error)) from None
    timing = inputs.sizes["timing_detector"]
    tables.build(inputs.kit, [corner.process], [corner.temperature], root=root,
                 devices=[timing["detector_p"]["device"], timing["detector_n"]["device"]], pairs=[], cells=[])
    pmos = hand.Device(tables.load(root, timing["detector_p"]["device"], corner.process, corner.temperature),
                       float(timing["detector_p"]["w"]), float(timing["detector_p"]["l"]))
    nmos = hand.Device(tables.load(root, timing["detector_n"]["device"], corner.process, corner.temperature),
                       float(timing["detector_n"]["w"]), float(timing["detector_n"]["l"]))
    drop = trip_drop(pmos, nmos, corner.supply)
    level = min(drop, corner.supply) if math.isfinite(drop) else 0.5 * corner.supply
    detector = float(pmos.gate_capacitance(level)) + float(pmos.overlap(0.0)) \
        + float(nmos.gate_capacitance(corner.supply - level)) + float(nmos.overlap(0.0))
    return {"figures": figures, "detector": detector, "trip": drop}


def bench_deck(inputs, corner, loads):
    """One corner's deck: gc3t_timing driving eight gc3t_sa along wires of the sized length, RBL_TIM with the
    four timing unit cells of row 0, written with a 1 in the bench, and those of the other rows idle."""
    spec, sizes = inputs.spec, inputs.sizes
    timing = sizes["timing_detector"]
    figures = loads["figures"]
    columns, rows, units = spec["assumptions"]["columns"], spec["assumptions"]["rows"], sizes["timing"]["units"]
    wire = wire_of(inputs.constants, corner.variant, float(timing["wire"]["length"]), float(timing["wire"]["width"]))
    segment_r, segment_c = wire.resistance / SEGMENTS, wire.capacitance / SEGMENTS
    precharge = spec["assumptions"]["precharge_um"]
    amplifier = sizes["sense_amplifier"]["precharge"]
    reference_precharge = int(sizes["reference"]["precharge"])
    line_load = units * figures.input_capacitance - loads["detector"]
    reference_load = figures.reference_capacitance - columns * figures.input_capacitance \
        - reference_precharge * figures.precharge_capacitance

    lines = [f"gc3t_timing sequence bench at {corner.name}", f".lib {inputs.kit.model_library} {corner.process}",
             f".temp {corner.temperature:g}", f".param vdd={corner.supply:g}", ".option gmin=1e-15 abstol=1e-15",
             *(f".include {path}" for path in inputs.netlists.values()), "Vvdd VDD 0 {vdd}"]
    late_sae = LATE + LATE_SAE
    stimulus = {
        "PRE_N": [NATURAL, NATURAL + WINDOW, TIMEOUT, TIMEOUT + WINDOW, LATE],
        "RWL0": [NATURAL, NATURAL + WINDOW, LATE],
        "SAE": [NATURAL, NATURAL + WINDOW, TIMEOUT, TIMEOUT + WINDOW, late_sae],
        "WWL0": [WRITE_START, WRITE_END],
        "WBL_TIM": [WRITE_START - 0.5 * NANO, WRITE_END + EDGE + LINE_TAIL],
    }
    for node, edges in stimulus.items():
        lines.append(f"V{node} {node} 0 {pulses(edges)}")

    # RBL_TIM: the timing units of every row, row 0 written and read
    for row in range(rows):
        for unit in range(units):
            wwl, rwl, wbl = ("WWL0", "RWL0", "WBL_TIM") if row == 0 else ("0", "0", "0")
            lines.append(f"Xtim{row}_{unit} {wwl} {rwl} {wbl} RBL_TIM 0 gc3t_cell")
    for unit in range(units):
        lines.append(f"XMpre_tim{unit} RBL_TIM PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W={precharge[0]:g} "
                     f"L={precharge[1]:g} nf=1")
    lines.append(f"Ctim_inputs RBL_TIM 0 {max(line_load, 0.0):.6g}")

    # the cell at the near end of the lines, the amplifiers along them,
    # and the far end of ISO back to the cell
    lines.append("Xtiming RBL_TIM PRE_N SAE ISO_FAR ISO0 ISO_N0 CLK0 VDD 0 gc3t_timing")
    for column in range(columns):
        for line in ("ISO", "ISO_N", "CLK"):
            lines.append(f"R{line}{column} {line}{column} {line}{column + 1} {segment_r:.6g}")
            lines.append(f"C{line}{column} {line}{column + 1} 0 {segment_c:.6g}")
        lines.append(f"Xsa{column} PRE_N ISO{column + 1} ISO_N{column + 1} CLK{column + 1} RBL{column} RBL_REF "
                     f"DOUT{column} VDD 0 gc3t_sa")
        lines.append(f"Crbl{column} RBL{column} 0 {figures.column_capacitance:.6g}")
    for index in range(SEGMENTS):
        start = f"ISO{columns}" if index == 0 else f"ISO_BACK{index}"
        end = "ISO_FAR" if index == SEGMENTS - 1 else f"ISO_BACK{index + 1}"
        lines.append(f"RISO_BACK{index} {start} {end} {segment_r:.6g}")
        lines.append(f"CISO_BACK{index} {end} 0 {segment_c:.6g}")
    lines.append(f"Cref RBL_REF 0 {max(reference_load, 0.0):.6g}")
    for index in range(reference_precharge):
        lines.append(f"XMpre_ref{index} RBL_REF PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W={float(amplifier['w']):g} "
                     f"L={float(amplifier['l']):g} nf=1")
    lines.append(".ic " + " ".join(f"v(DOUT{column})={HELD_ONE:g}" for column in range(columns)))

    control = [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(saved(columns)),
               f"tran 5p {STOP:.12g} 0 50p", f"write {RAW}", ".endc"]
    return "\n".join(lines + control + [".end", ""])


RAW = "timing.raw"


def saved(columns):
    return (["v(vdd)", "v(rbl_tim)", "v(xtiming.det)", "v(iso_far)"]
            + [f"v({line}{column})" for line in ("iso", "iso_n", "clk") for column in range(columns + 1)])


def crossing(times, values, level, after, rising=True):
    """The first time after a moment at which a waveform crosses a level in one sense, interpolated between
    points; None if it does not."""
    times, values = np.asarray(times), np.asarray(values)
    start = int(np.searchsorted(times, after))
    if start >= len(times):
        return None
    if start > 0:
        start -= 1
    side = values[start:] - level if rising else level - values[start:]
    found = np.flatnonzero((side[:-1] < 0) & (side[1:] >= 0))
    found = found[times[start + found + 1] > after]
    if not len(found):
        return None
    index = start + found[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def window(times, values, start, end, pick):
    inside = (times >= start) & (times <= end)
    if not inside.any():
        raise TimingError(f"the run holds no point between {start:g} s and {end:g} s")
    return float(pick(values[inside]))


def measure(vectors, columns, margin):
    """The bench's figures from its waveforms; a crossing that never happens leaves its figure out."""
    for name in ["time"] + saved(columns):
        if name not in vectors:
            raise TimingError(f"the raw file has no vector {name}")
        if len(vectors[name]) != len(vectors["time"]) or not np.all(np.isfinite(vectors[name])):
            raise TimingError(f"the vector {name} of the raw file is not one finite value a time point")
    times = vectors["time"]
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise TimingError("the time vector of the raw file does not rise at every point")
    if times[-1] < STOP * (1 - 1e-6):
        raise TimingError(f"the run ends at {times[-1]:g} s, before {STOP:g} s")
    supply = float(np.median(vectors["v(vdd)"]))
    half, off = 0.5 * supply, supply - margin
    drop = supply - vectors["v(rbl_tim)"]
    middle = EDGE / 2
    far = f"v(iso{columns})"

    def at(name, moment):
        return float(np.interp(moment, times, vectors[name] if name != "drop" else drop))

    def cross(name, level, after, rising=True):
        return crossing(times, vectors[name], level, after, rising)

    found = {}
    fired = cross("v(xtiming.det)", half, NATURAL)
    if fired is not None:
        found["trip_mv"] = at("drop", fired) / MILLI
        found["fire_ns"] = (fired - NATURAL - middle) / NANO
    off_far = cross(far, off, NATURAL)
    if off_far is not None:
        found["sampled_mv"] = at("drop", off_far) / MILLI
    gaps = []
    for column in range(1, columns + 1):
        switched = cross(f"v(iso{column})", off, NATURAL)
        clocked = cross(f"v(clk{column})", half, NATURAL)
        if switched is not None and clocked is not None:
            gaps.append((clocked - switched) / PICO)
    if len(gaps) == columns:
        found["gap_ps"] = min(gaps)
        found["gap_far_ps"] = gaps[-1]
    half_far = cross(far, half, NATURAL)
    clocked_far = cross(f"v(clk{columns})", half, NATURAL)
    if half_far is not None and clocked_far is not None:
        found["iso_to_clk_ps"] = (clocked_far - half_far) / PICO

    timeout_iso = cross(far, half, TIMEOUT)
    timeout_clk = cross(f"v(clk{columns})", half, TIMEOUT)
    timeout_off = cross(far, off, TIMEOUT)
    if timeout_iso is not None and timeout_iso < TIMEOUT + WINDOW:
        found["timeout_iso_ns"] = (timeout_iso - TIMEOUT - middle) / NANO
    if timeout_clk is not None and timeout_clk < TIMEOUT + WINDOW:
        found["timeout_clk_ns"] = (timeout_clk - TIMEOUT - middle) / NANO
        if timeout_off is not None:
            found["timeout_gap_ps"] = (timeout_clk - timeout_off) / PICO
    found["tim_end_mv"] = at("drop", TIMEOUT + WINDOW - EDGE) / MILLI

    late = LATE + LATE_SAE
    found["late_iso_v"] = at(far, late)
    late_clk = cross(f"v(clk{columns})", half, late)
    if late_clk is not None:
        found["late_clk_ps"] = (late_clk - late - middle) / PICO

    # idle: every output at both ends of its line must come within the margin
    # of its rail after each reset and stay there while RBL_TIM is
    # precharged, until the next read; from power-up it must be there at once.
    # A move away from the rail past the margin is a glitch; an undershoot
    # beyond the rail is not.
    spans = [(0.0, NATURAL), (NATURAL + WINDOW, TIMEOUT), (TIMEOUT + WINDOW, LATE)]
    outputs = [(f"v({line}{column})", line, low) for line, low in (("iso", True), ("clk", True), ("iso_n", False))
               for column in (0, columns)]
    settled, levels = 0.0, {"iso": 0.0, "clk": 0.0, "iso_n": supply}
    for start, end in spans:
        inside = (times >= start) & (times <= end)
        span_times = times[inside]
        for name, line, low in outputs:
            values = vectors[name][inside]
            band = values <= margin if low else values >= supply - margin
            if not band.any():
                settled = math.inf
                continue
            first = int(np.argmax(band))
            settled = max(settled, span_times[first] - start)
            rest = values[first:]
            levels[line] = max(levels[line], float(rest.max())) if low else min(levels[line], float(rest.min()))
    found["reset_ns"] = settled / NANO
    found["iso_idle_v"], found["clk_idle_v"], found["iso_n_idle_v"] = levels["iso"], levels["clk"], levels["iso_n"]
    found["supply_v"] = supply
    return found


def run_corner(inputs, corner, folder, root="build/tables"):
    """One corner's run and its figures, with the hand trip drop there and the run's time."""
    loads = hand_loads(inputs, corner, root)
    start = time.monotonic()
    try:
        spice.run(bench_deck(inputs, corner, loads), folder, "timing")
        vectors = raw.read(Path(folder) / RAW)
    except spice.SpiceError as error:
        raise TimingError(str(error)) from None
    except (OSError, raw.RawError) as error:
        raise TimingError(f"{corner.name}: the run's waveforms cannot be read: {error}") from None
    found = measure(vectors, inputs.spec["assumptions"]["columns"], read(inputs.spec)["off_margin_v"])
    found["hand_trip_mv"] = loads["trip"] / MILLI
    found["seconds"] = time.monotonic() - start
    (Path(folder) / RAW).unlink()
    return found


# result file

RESULT = "timing_bench.txt"
TABLE = "timing_bench.md"
COLUMNS = (("trip_mv", "trip drop (mV)", ".0f"), ("hand_trip_mv", "hand trip drop (mV)", ".0f"),
           ("fire_ns", "firing (ns)", ".2f"), ("sampled_mv", "drop at the far switch off (mV)", ".0f"),
           ("gap_ps", "switch off to CLK, least (ps)", ".0f"), ("iso_to_clk_ps", "ISO to CLK (ps)", ".0f"),
           ("timeout_iso_ns", "SAE to ISO, timeout (ns)", ".2f"), ("timeout_clk_ns", "SAE to CLK, timeout (ns)", ".2f"),
           ("late_clk_ps", "late SAE to CLK (ps)", ".0f"), ("reset_ns", "reset (ns)", ".2f"))


def table_text(corners, results):
    """The bench's figures at every corner as a markdown table; a corner that failed to run shows its figures
    as missing."""
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    for corner in corners:
        found = results.get(corner.name, {})
        cells = [format(found[name], form) if name in found else "none" for name, _, form in COLUMNS]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def result_text(corners, results, command):
    lines = [f"# generated by {command}; do not edit", "corners = " + " ".join(corner.name for corner in corners)]
    for corner in corners:
        for name, value in results.get(corner.name, {}).items():
            lines.append(f"{corner.name}.{name} = {value:.6g}")
    return "\n".join(lines) + "\n"


def read_result(path):
    """Corner names and each corner's figures from a result file; a line that cannot be read fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"the result file {path} cannot be read: {error.strerror}") from None
    corners, figures = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = re.fullmatch(r"corners\s*=\s*(.*)", stripped)
        if match:
            if corners is not None:
                raise TimingError(f"{path}: line {number} names the corners a second time")
            corners = match[1].split()
            continue
        match = re.fullmatch(r"([A-Za-z]\w*)\.([a-z]\w*)\s*=\s*(\S+)", stripped)
        if not match:
            raise TimingError(f"{path}: line {number} cannot be read: {stripped}")
        try:
            value = float(match[3])
        except ValueError:
            raise TimingError(f"{path}: line {number} is not a number: {stripped}") from None
        if not math.isfinite(value):
            raise TimingError(f"{path}: line {number} is not a finite number: {stripped}")
        if match[2] in figures.setdefault(match[1], {}):
            raise TimingError(f"{path}: line {number} gives {match[1]}.{match[2]} a second time")
        figures[match[1]][match[2]] = value
    if not corners:
        raise TimingError(f"{path} names no corners")
    stray = sorted(set(figures) - set(corners))
    if stray:
        raise TimingError(f"{path} gives figures of corners it does not name: {', '.join(stray)}")
    return corners, figures


def judge(corners, figures, maximum_ns, margin, late_ns, recovery_ns):
    """Every failure of the sequence at every corner: a detector that never fired, a switch not fully off
    (VDD less the margin at its gate) when CLK at its latch reaches half the supply, a timeout past the
    maximum delay or ahead of the natural firing, a late SAE whose CLK does not follow it, outputs that reach
    their idle levels later than the recovery or leave them again, and a figure missing."""
    failures = []
    for name in corners:
        found = figures.get(name, {})
        if "trip_mv" not in found:
            failures.append(f"{name}: the detector never fired")
            continue
        missing = [figure for figure in FIGURES if figure not in found]
        if missing:
            failures.append(f"{name}: no {', '.join(missing)}")
            continue
        supply = found["supply_v"]
        for figure in ("gap_ps", "timeout_gap_ps"):
            if found[figure] <= 0:
                failures.append(f"{name}: {figure} = {found[figure]:.4g}, CLK reaches half the supply before a "
                                "switch is fully off")
        if found["timeout_clk_ns"] > maximum_ns:
            failures.append(f"{name}: timeout_clk_ns = {found['timeout_clk_ns']:.4g}, past the maximum delay of "
                            f"{maximum_ns:g} ns")
        if found["timeout_iso_ns"] <= found["fire_ns"]:
            failures.append(f"{name}: timeout_iso_ns = {found['timeout_iso_ns']:.4g}, not after the natural firing "
                            f"at {found['fire_ns']:.4g} ns")
        if found["tim_end_mv"] >= 0.5 * found["trip_mv"]:
            failures.append(f"{name}: RBL_TIM fell by {found['tim_end_mv']:.4g} mV in the timeout read")
        if found["late_iso_v"] < supply - margin:
            failures.append(f"{name}: ISO stood at {found['late_iso_v']:.4g} V when SAE rose late, below VDD less "
                            f"{margin:g} V")
        if not 0 < found["late_clk_ps"] <= late_ns / PICO * NANO:
            failures.append(f"{name}: late_clk_ps = {found['late_clk_ps']:.4g}, CLK does not follow a late SAE "
                            f"within {late_ns:g} ns")
        if not 0 <= found["reset_ns"] <= recovery_ns:
            failures.append(f"{name}: reset_ns = {found['reset_ns']:.4g}, the outputs reach their idle levels later "
                            f"than the {recovery_ns:g} ns recovery")
        if found["iso_idle_v"] > margin or found["clk_idle_v"] > margin:
            failures.append(f"{name}: ISO or CLK rose to {max(found['iso_idle_v'], found['clk_idle_v']):.4g} V "
                            f"while idle, above {margin:g} V")
        if found["iso_n_idle_v"] < supply - margin:
            failures.append(f"{name}: ISO_N fell to {found['iso_n_idle_v']:.4g} V while idle, below VDD less "
                            f"{margin:g} V")
    return failures


def extremes(corners, figures):
    """The least and greatest of each figure over the corners that give it, with the corner: (value, corner)."""
    found = {}
    for figure in FIGURES:
        given = [(figures[name][figure], name) for name in corners if figure in figures.get(name, {})]
        if given:
            found[figure] = (min(given, key=lambda item: item[0]), max(given, key=lambda item: item[0]))
    return found


def bench(arguments):
    inputs = load_bench(arguments.spec, arguments.sizes, arguments.netlists)
    corners = read_corners(arguments.limits, arguments.crossings)
    if arguments.corners:
        wanted = [name.strip() for name in arguments.corners.split(",")]
        unknown = [name for name in wanted if name not in {corner.name for corner in corners}]
        if unknown or not wanted:
            raise TimingError(f"unknown corners: {', '.join(unknown) or arguments.corners!r}")
        corners = [corner for corner in corners if corner.name in wanted]
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    (output / RESULT).unlink(missing_ok=True)
    results, errors = {}, {}

    def job(corner):
        def run():
            try:
                results[corner.name] = run_corner(inputs, corner, output / corner.name, arguments.tables)
            except TimingError as error:
                errors[corner.name] = str(error)
        return run

    spice.run_all({corner.name: job(corner) for corner in corners}, "timing bench", arguments.jobs)
    command = "python -m rajcellsizer.timing bench" + (f" --corners {arguments.corners}" if arguments.corners else "")
    (output / RESULT).write_text(result_text(corners, results, command))
    (output / TABLE).write_text(table_text(corners, results))
    section = read(inputs.spec)
    names, figures = read_result(output / RESULT)
    for corner in corners:
        found = figures.get(corner.name, {})
        print(f"{corner.name}: " + " ".join(f"{figure} = {found[figure]:.4g}" for figure in
                                            ("trip_mv", "hand_trip_mv", "sampled_mv", "fire_ns", "gap_ps",
                                             "iso_to_clk_ps", "timeout_iso_ns", "timeout_clk_ns", "late_clk_ps",
                                             "seconds") if figure in found))
    for name, text in errors.items():
        print(f"{name}: the run failed: {text}")
    for figure, ((low, low_at), (high, high_at)) in extremes(names, figures).items():
        print(f"{figure} = {low:.4g} at {low_at} to {high:.4g} at {high_at}")
    failures = judge(names, figures, inputs.spec["assumptions"]["maximum_delay_ns"], section["off_margin_v"],
                     section["late_clock_ns"], inputs.spec["assumptions"]["recovery_ns"])
    for failure in failures:
        print(f"fail {failure}")
    print(f"result = {output / RESULT}")
    print("timing bench " + ("failed" if failures else "passed"))
    return 1 if failures else 0


def judged(arguments):
    spec = size.read_spec(arguments.spec)
    section = read(spec)
    names, figures = read_result(arguments.result)
    failures = judge(names, figures, spec["assumptions"]["maximum_delay_ns"], section["off_margin_v"],
                     section["late_clock_ns"], spec["assumptions"]["recovery_ns"])
    for failure in failures:
        print(f"fail {failure}")
    print("timing bench " + ("failed" if failures else "passed"))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rajcellsizer.timing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="run the sequence bench of gc3t_timing at every corner and judge it")
    run.add_argument("--corners", default="", help="comma-separated corners (default: the lock and the crossings)")
    run.add_argument("--netlists", default="build/netlist")
    run.add_argument("--output", default="build/timing")
    run.add_argument("--tables", default="build/tables")
    run.add_argument("--limits", type=Path, default=DEFAULT_LIMITS)
    run.add_argument("--crossings", type=Path, default=DEFAULT_CROSSINGS)
    run.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    check = commands.add_parser("judge", help="judge a result file of the sequence bench")
    check.add_argument("result", type=Path)
    for command in (run, check):
        command.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    run.add_argument("--sizes", type=Path, default=DEFAULT_SIZES)
    arguments = parser.parse_args(argv)
    try:
        return bench(arguments) if arguments.command == "bench" else judged(arguments)
    except (TimingError, size.SizeError, kits.KitError, tables.TableError, spice.SpiceError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
