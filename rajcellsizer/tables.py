import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rajcellsizer import raw, spice

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
TEMPERATURES = (-40.0, 25.0, 85.0)

# The kit's off current is not monotonic in L, so lengths run in 0.01 um
# steps up to 0.3 um and coarser above.
WIDTHS = (0.42, 0.63, 0.84, 1.0, 2.0, 4.0)
LENGTHS = tuple(round(0.15 + 0.01 * step, 2) for step in range(16)) + (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0)

# sweeps as ngspice dc arguments: start, stop, step (magnitudes)
GATE_SWEEP = (0.0, 1.98, 0.03)
DRAIN_SWEEP = (0.0, 1.98, 0.09)
LEAKAGE_SWEEP = (0.0, 1.98, 0.02)
FOLLOWER_STEP = 0.02
FOLLOWER_SUPPLIES = (1.62, 1.8, 1.98)

# the cell's contacted diffusion, as the kit's xschem symbols draw it
DIFFUSION_LENGTH = 0.29

MISMATCH_SIZES = ((0.42, 0.15), (0.42, 0.5), (1.0, 0.5), (2.0, 0.5), (4.0, 0.5), (1.0, 1.0), (2.0, 1.0),
                  (4.0, 1.0))
MISMATCH_PAIRS = 64
MISMATCH_CORNER = "tt"
MISMATCH_TEMPERATURE = 25.0
MISMATCH_CURRENT_DENSITY = 1e-6
MISMATCH_SEEDS = {"nfet_01v8": 31, "pfet_01v8": 37, "nfet_01v8_lvt": 41}

# threshold shift of single devices at every size a cell device can take, read
# back as each instance's delvto
CELL_MISMATCH_WIDTHS = (0.42, 0.63, 0.84, 1.0)
CELL_MISMATCH_SIZES = tuple((w, l) for w in CELL_MISMATCH_WIDTHS for l in LENGTHS)
CELL_MISMATCH_COUNT = 64
CELL_MISMATCH_SEEDS = {"nfet_01v8": 43, "nfet_01v8_lvt": 53}
# An instance of these models costs ngspice about 0.8 MB, and a deck of more
# than about 2000 of them slows more than linearly, so the sizes are split over
# runs of 32.
CELL_MISMATCH_PART = 32

FORMAT = 1


class TableError(Exception):
    pass


def grid_signature(kind="device"):
    """A signature of what a table of one kind (device, pairs or cells) is swept over."""
    grids = {"device": (FORMAT, WIDTHS, LENGTHS, GATE_SWEEP, DRAIN_SWEEP, LEAKAGE_SWEEP, FOLLOWER_STEP,
                        FOLLOWER_SUPPLIES, DIFFUSION_LENGTH),
             "pairs": (FORMAT, MISMATCH_SIZES, MISMATCH_PAIRS, MISMATCH_CURRENT_DENSITY,
                       sorted(MISMATCH_SEEDS.items())),
             "cells": (FORMAT, CELL_MISMATCH_SIZES, CELL_MISMATCH_COUNT, sorted(CELL_MISMATCH_SEEDS.items()),
                       CELL_MISMATCH_PART)}
    return hashlib.sha256(repr(grids[kind]).encode()).hexdigest()[:16]


def lengths(kit, device):
    """The lengths a device is swept at: the grid, from the kit's shortest modelled length of the device."""
    shortest = kit.shortest_length(device)
    return LENGTHS if shortest is None else tuple(l for l in LENGTHS if l >= shortest - 1e-9)


def header(kit, device, corner, temperature, ngspice, kind="device"):
    grid = grid_signature(kind)
    # a device of a shorter grid signs its own lengths; the full grid keeps its signature
    if kind == "device" and lengths(kit, device) != LENGTHS:
        grid = hashlib.sha256(repr((grid, lengths(kit, device))).encode()).hexdigest()[:16]
    return {"kit": str(kit.model_library), "device": device, "corner": corner,
            "temperature": float(temperature), "ngspice": ngspice, "grid": grid}


def table_path(root, device, corner, temperature):
    return Path(root) / device / f"{corner}_{temperature:g}C.npz"


def mismatch_path(root, device):
    return Path(root) / device / f"mismatch_{MISMATCH_CORNER}_{MISMATCH_TEMPERATURE:g}C.npz"


def cell_mismatch_parts():
    return [CELL_MISMATCH_SIZES[start:start + CELL_MISMATCH_PART]
            for start in range(0, len(CELL_MISMATCH_SIZES), CELL_MISMATCH_PART)]


def cell_mismatch_path(root, device, part):
    return Path(root) / device / f"cell_mismatch_{MISMATCH_CORNER}_{MISMATCH_TEMPERATURE:g}C_{part + 1}.npz"


def read_header(path):
    try:
        with np.load(path) as stored:
            return json.loads(str(stored["header"]))
    except (OSError, KeyError, ValueError, EOFError):
        return None


def is_current(path, expected):
    return path.is_file() and read_header(path) == expected


def save(path, head, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part.npz")
    np.savez(partial, header=json.dumps(head, sort_keys=True), **arrays)
    partial.replace(path)


def sweep_values(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def polarity(device):
    return -1.0 if device.startswith("pfet") else 1.0


def is_nmos(device):
    return polarity(device) > 0


def instance(device):
    return f"msky130_fd_pr__{device}"


def geometry(grid=LENGTHS):
    return [(w, l) for w in WIDTHS for l in grid]


def device_deck(kit, device, corner, temperatures):
    model = kit.model(device)
    sign = polarity(device)
    inner = instance(device)
    lines = [f"rajcellsizer tables: {device} at {corner}",
             f".lib {kit.model_library} {corner}",
             ".option gmin=1e-15 abstol=1e-15",
             "Vgate gate 0 0", "Vdrain drain 0 0", "Vleak leak 0 0"]
    saves = ["v(gate)", "v(drain)", "v(leak)"]
    for index, (w, l) in enumerate(geometry(lengths(kit, device))):
        area, perimeter = w * DIFFUSION_LENGTH, 2 * (w + DIFFUSION_LENGTH)
        lines.append(f"Xg{index} drain gate 0 0 {model} w={w} l={l}")
        lines.append(f"Vm{index} leak lk{index} 0")
        lines.append(f"Xl{index} lk{index} 0 0 0 {model} w={w} l={l} "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
        saves += [f"@m.xg{index}.{inner}[{name}]" for name in ("id", "gm", "gds", "cgg")]
        saves += [f"i(vm{index})", f"@m.xl{index}.{inner}[capbd]", f"@m.xl{index}.{inner}[cgdo]"]
        if is_nmos(device):
            lines.append(f"Xf{index} supply supply follower 0 {model} w={w} l={l}")
            saves.append(f"@m.xf{index}.{inner}[id]")
    if is_nmos(device):
        lines += ["Vsupply supply 0 1.8", "Vfollower follower 0 0"]
        saves.append("v(follower)")

    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for start in range(0, len(saves), 16):
        lines.append("save " + " ".join(saves[start:start + 16]))

    def dc(source, sweep):
        start, stop, step = (sign * value for value in sweep)
        return f"{source} {start:g} {stop:g} {step:g}"

    for temperature in temperatures:
        tag = f"{temperature:g}"
        lines.append(f"option temp={temperature:g}")
        lines.append(f"dc {dc('vgate', GATE_SWEEP)} {dc('vdrain', DRAIN_SWEEP)}")
        lines.append(f"write gmid_{tag}.raw")
        lines.append(f"dc {dc('vleak', LEAKAGE_SWEEP)}")
        lines.append(f"write leak_{tag}.raw")
        if is_nmos(device):
            for supply in FOLLOWER_SUPPLIES:
                lines.append(f"alter vsupply dc={supply:g}")
                lines.append(f"dc vfollower 0 {supply:g} {FOLLOWER_STEP:g}")
                lines.append(f"write follower_{tag}_{supply:g}.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vector(vectors, name, source):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise TableError(f"{source}: no vector {name}") from None


def check_sweep(found, expected, name, source):
    if found.shape != expected.shape or not np.allclose(found, expected, atol=1e-6):
        raise TableError(f"{source}: the {name} sweep does not match the grid")


def parse_device(folder, device, temperature, grid=LENGTHS):
    sign = polarity(device)
    inner = instance(device)
    tag = f"{temperature:g}"
    shape = (len(WIDTHS), len(grid))
    arrays = {"w": np.array(WIDTHS), "l": np.array(grid)}
    count = len(geometry(grid))

    path = folder / f"gmid_{tag}.raw"
    vectors = raw.read(path)
    gates, drains = sweep_values(*GATE_SWEEP), sweep_values(*DRAIN_SWEEP)
    points = (len(drains), len(gates))
    check_sweep(sign * vector(vectors, "v(gate)", path), np.tile(gates, len(drains)), "gate", path)
    check_sweep(sign * vector(vectors, "v(drain)", path), np.repeat(drains, len(gates)), "drain", path)
    arrays["vgs"], arrays["vds"] = gates, drains
    for name in ("id", "gm", "gds", "cgg"):
        stack = [vector(vectors, f"@m.xg{index}.{inner}[{name}]", path) for index in range(count)]
        values = np.array(stack).reshape(shape + points)
        arrays[name] = np.abs(values) if name == "id" else values

    path = folder / f"leak_{tag}.raw"
    vectors = raw.read(path)
    leak = sweep_values(*LEAKAGE_SWEEP)
    check_sweep(sign * vector(vectors, "v(leak)", path), leak, "leakage", path)
    arrays["leak_vds"] = leak
    arrays["ioff"] = np.abs(np.array(
        [vector(vectors, f"i(vm{index})", path) for index in range(count)])).reshape(shape + leak.shape)
    for name in ("capbd", "cgdo"):
        arrays[name] = np.array([vector(vectors, f"@m.xl{index}.{inner}[{name}]", path)
                                 for index in range(count)]).reshape(shape + leak.shape)

    if is_nmos(device):
        follower = []
        for supply in FOLLOWER_SUPPLIES:
            path = folder / f"follower_{tag}_{supply:g}.raw"
            vectors = raw.read(path)
            sources = sweep_values(0.0, supply, FOLLOWER_STEP)
            check_sweep(vector(vectors, "v(follower)", path), sources, "follower", path)
            currents = np.abs(np.array([vector(vectors, f"@m.xf{index}.{inner}[id]", path)
                                        for index in range(count)])).reshape(shape + sources.shape)
            # sources above the supply are padded with zero current
            padded = np.zeros(shape + (len(sweep_values(0.0, max(FOLLOWER_SUPPLIES), FOLLOWER_STEP)),))
            padded[..., :len(sources)] = currents
            follower.append(padded)
        arrays["follower_supply"] = np.array(FOLLOWER_SUPPLIES)
        arrays["follower_vs"] = sweep_values(0.0, max(FOLLOWER_SUPPLIES), FOLLOWER_STEP)
        arrays["follower_id"] = np.stack(follower, axis=2)
    return arrays


def mismatch_header(kit, title, seed):
    return [f"rajcellsizer tables: {title}", f".lib {kit.model_library} {kit.mismatch(MISMATCH_CORNER)}",
            f".temp {MISMATCH_TEMPERATURE:g}", f".option gmin=1e-15 abstol=1e-15 seed={seed}"]


def mismatch_deck(kit, device):
    model = kit.model(device)
    sign = polarity(device)
    lines = mismatch_header(kit, f"{device} threshold mismatch at {MISMATCH_CORNER}", MISMATCH_SEEDS[device])
    names = []
    for size, (w, l) in enumerate(MISMATCH_SIZES):
        current = MISMATCH_CURRENT_DENSITY * w
        for pair in range(MISMATCH_PAIRS):
            for side in "ab":
                node = f"g{side}{size}_{pair}"
                # diode-connected, so each side settles at the gate voltage of its own current
                feed = f"0 {node}" if sign > 0 else f"{node} 0"
                lines.append(f"I{node} {feed} {current:.6g}")
                lines.append(f"X{node} {node} {node} 0 0 {model} w={w} l={l}")
            names.append((size, pair))
    lines += [".control", "set num_threads=1", "op"]
    for size, pair in names:
        lines.append(f"let d = v(ga{size}_{pair}) - v(gb{size}_{pair})")
        lines.append(f'echo "pair_{size}_{pair} = $&d"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_mismatch(text, device, source):
    found = spice.figures(text, source)
    sign = polarity(device)
    differences = np.zeros((len(MISMATCH_SIZES), MISMATCH_PAIRS))
    for size in range(len(MISMATCH_SIZES)):
        for pair in range(MISMATCH_PAIRS):
            values = found.get(f"pair_{size}_{pair}")
            if not values or len(values) != 1:
                raise TableError(f"{source}: no single value for pair {pair} of size {MISMATCH_SIZES[size]}")
            differences[size, pair] = sign * values[0]
    sigma = differences.std(axis=1, ddof=1)
    area = np.array([w * l for w, l in MISMATCH_SIZES])
    return {"w": np.array([w for w, _ in MISMATCH_SIZES]), "l": np.array([l for _, l in MISMATCH_SIZES]),
            "differences": differences, "sigma": sigma, "coefficient": sigma * np.sqrt(area)}


def cell_mismatch_deck(kit, device, part):
    model = kit.model(device)
    inner = instance(device)
    lines = mismatch_header(kit, f"{device} threshold shift of single devices at {MISMATCH_CORNER}, part {part + 1}",
                            CELL_MISMATCH_SEEDS[device] + part)
    saves = []
    for size, (w, l) in enumerate(cell_mismatch_parts()[part]):
        for copy in range(CELL_MISMATCH_COUNT):
            lines.append(f"X{size}_{copy} 0 0 0 0 {model} w={w} l={l}")
            saves.append(f"@m.x{size}_{copy}.{inner}[delvto]")
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for start in range(0, len(saves), 16):
        lines.append("save " + " ".join(saves[start:start + 16]))
    lines += ["op", "write cell_mismatch.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_cell_mismatch(path, device, part):
    vectors = raw.read(path)
    inner = instance(device)
    sizes = cell_mismatch_parts()[part]
    shifts = np.zeros((len(sizes), CELL_MISMATCH_COUNT))
    for size in range(len(sizes)):
        for copy in range(CELL_MISMATCH_COUNT):
            values = vector(vectors, f"@m.x{size}_{copy}.{inner}[delvto]", path)
            if values.shape != (1,) or not np.isfinite(values[0]):
                raise TableError(f"{path}: no single threshold shift for copy {copy} of size {sizes[size]}")
            shifts[size, copy] = values[0]
    return {"w": np.array([w for w, _ in sizes]), "l": np.array([l for _, l in sizes]), "shifts": shifts,
            "sigma": shifts.std(axis=1, ddof=1)}


@dataclass
class Build:
    ran: list
    cached: list


def build(kit, corners, temperatures, root="build/tables", devices=DEVICES, jobs=None, pairs=None, cells=None,
          extra=()):
    """Sweep what is missing or stale under root; returns the names run and those kept.

    Every device is swept at every corner and temperature, and extra adds single (device, corner, temperature)
    tables. Pair mismatch is measured for the devices in pairs and single-device mismatch for those in cells, by
    default every device and every NMOS device."""
    pairs = devices if pairs is None else pairs
    cells = [device for device in devices if is_nmos(device)] if cells is None else cells
    for corner in corners:
        kit.check_corner(corner)
    for temperature in temperatures:
        kit.check_temperature(temperature)
    for device in list(devices) + list(pairs) + list(cells):
        kit.model(device)
    for device, corner, temperature in extra:
        kit.model(device)
        kit.check_corner(corner)
        kit.check_temperature(temperature)
    for device in cells:
        if device not in CELL_MISMATCH_SEEDS:
            raise TableError(f"single-device mismatch is not measured for {device}")
    root = Path(root)
    ngspice = spice.version()

    wanted = {}
    for device in devices:
        for corner in corners:
            wanted.setdefault((device, corner), []).extend(temperatures)
    for device, corner, temperature in extra:
        wanted.setdefault((device, corner), []).append(temperature)

    work, kept = {}, []
    for (device, corner), temperatures_wanted in wanted.items():
        stale = []
        for temperature in dict.fromkeys(float(value) for value in temperatures_wanted):
            path = table_path(root, device, corner, temperature)
            if is_current(path, header(kit, device, corner, temperature, ngspice)):
                kept.append(f"{device} {corner} {temperature:g} C")
            else:
                stale.append(temperature)
        if stale:
            work[f"{device} {corner}"] = (device_job, (kit, device, corner, tuple(stale), root, ngspice))
    for device in pairs:
        expected = header(kit, device, kit.mismatch(MISMATCH_CORNER), MISMATCH_TEMPERATURE, ngspice, "pairs")
        if is_current(mismatch_path(root, device), expected):
            kept.append(f"{device} mismatch")
        else:
            work[f"{device} mismatch"] = (mismatch_job, (kit, device, root, ngspice))
    for device in cells:
        expected = header(kit, device, kit.mismatch(MISMATCH_CORNER), MISMATCH_TEMPERATURE, ngspice, "cells")
        for part in range(len(cell_mismatch_parts())):
            name = f"{device} cell mismatch {part + 1}"
            if is_current(cell_mismatch_path(root, device, part), expected):
                kept.append(name)
            else:
                work[name] = (cell_mismatch_job, (kit, device, part, root, ngspice))

    jobs_by_name = {name: (lambda job=job, arguments=arguments: job(*arguments))
                    for name, (job, arguments) in work.items()}
    spice.run_all(jobs_by_name, "tables", jobs)
    return Build(ran=sorted(work), cached=kept)


def device_job(kit, device, corner, temperatures, root, ngspice):
    folder = root / "runs" / f"{device}_{corner}"
    spice.run(device_deck(kit, device, corner, temperatures), folder, "sweep")
    for temperature in temperatures:
        try:
            arrays = parse_device(folder, device, temperature, lengths(kit, device))
        except raw.RawError as error:
            raise TableError(str(error)) from None
        save(table_path(root, device, corner, temperature), header(kit, device, corner, temperature, ngspice), arrays)
    for stale in folder.glob("*.raw"):
        stale.unlink()


def mismatch_job(kit, device, root, ngspice):
    folder = root / "runs" / f"{device}_mismatch"
    text = spice.run(mismatch_deck(kit, device), folder, "mismatch")
    arrays = parse_mismatch(text, device, folder / "mismatch.log")
    arrays["seed"] = np.array(MISMATCH_SEEDS[device])
    save(mismatch_path(root, device), header(kit, device, kit.mismatch(MISMATCH_CORNER), MISMATCH_TEMPERATURE,
                                             ngspice, "pairs"), arrays)


def cell_mismatch_job(kit, device, part, root, ngspice):
    folder = root / "runs" / f"{device}_cell_mismatch_{part + 1}"
    spice.run(cell_mismatch_deck(kit, device, part), folder, "cell_mismatch")
    try:
        arrays = parse_cell_mismatch(folder / "cell_mismatch.raw", device, part)
    except raw.RawError as error:
        raise TableError(str(error)) from None
    arrays["seed"] = np.array(CELL_MISMATCH_SEEDS[device] + part)
    save(cell_mismatch_path(root, device, part), header(kit, device, kit.mismatch(MISMATCH_CORNER),
                                                        MISMATCH_TEMPERATURE, ngspice, "cells"), arrays)
    (folder / "cell_mismatch.raw").unlink()


class Stored:
    """A saved table file: its header and its arrays."""

    def __init__(self, path):
        if not path.is_file():
            raise TableError(f"{path} is missing; run rajcellsizer tables")
        with np.load(path) as stored:
            self.header = json.loads(str(stored["header"]))
            self.arrays = {name: stored[name] for name in stored.files if name != "header"}
        self.path = path


class Table(Stored):
    """Tables of one device at one corner and temperature; W and L are taken only at grid points."""

    def __getitem__(self, name):
        return self.arrays[name]

    def index(self, w, l):
        widths, lengths = self.arrays["w"], self.arrays["l"]
        row = np.flatnonzero(np.isclose(widths, w, atol=1e-6))
        column = np.flatnonzero(np.isclose(lengths, l, atol=1e-6))
        if not len(row) or not len(column):
            raise TableError(f"{self.path}: W {w:g} L {l:g} um is not a point of the table")
        return row[0], column[0]


class Mismatch(Stored):
    """Pair mismatch of one device, measured at the kit's mismatch corner."""

    def sigma(self, w, l):
        """Difference sigma of a pair, in V."""
        match = np.flatnonzero(np.isclose(self.arrays["w"], w) & np.isclose(self.arrays["l"], l))
        if not len(match):
            raise TableError(f"{self.path}: W {w:g} L {l:g} um was not measured")
        return float(self.arrays["sigma"][match[0]])


class CellMismatch:
    """Threshold shifts of single devices of one kind, gathered from the parts of the measurement."""

    def __init__(self, root, device):
        parts = [Stored(cell_mismatch_path(root, device, part)) for part in range(len(cell_mismatch_parts()))]
        self.device = device
        self.header = parts[0].header
        self.paths = [part.path for part in parts]
        self.seeds = [int(part.arrays["seed"]) for part in parts]
        self.arrays = {name: np.concatenate([part.arrays[name] for part in parts])
                       for name in ("w", "l", "sigma", "shifts")}

    def sigma(self, w, l):
        """Threshold sigma of one device, in V."""
        match = np.flatnonzero(np.isclose(self.arrays["w"], w) & np.isclose(self.arrays["l"], l))
        if not len(match):
            raise TableError(f"{self.paths[0].parent}: the threshold of {self.device} W {w:g} L {l:g} um was not "
                             "measured")
        return float(self.arrays["sigma"][match[0]])


def load(root, device, corner, temperature):
    return Table(table_path(root, device, corner, temperature))


def load_mismatch(root, device):
    return Mismatch(mismatch_path(root, device))


def load_cell_mismatch(root, device):
    return CellMismatch(root, device)
