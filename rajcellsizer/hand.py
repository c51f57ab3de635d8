import math

import numpy as np

from rajcellsizer.tables import TableError

FLOOR = 1e-30
BISECTIONS = 24


def check_range(values, grid, what, path):
    values = np.asarray(values, dtype=float)
    if values.size and (values.min() < grid[0] - 1e-9 or values.max() > grid[-1] + 1e-9):
        raise TableError(f"{path}: {what} from {values.min():g} V to {values.max():g} V leaves the table "
                         f"({grid[0]:g} V to {grid[-1]:g} V)")
    return values


def locate(values, grid):
    index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
    weight = (values - grid[index]) / (grid[index + 1] - grid[index])
    return index, weight


class Device:
    """One size of one device in one table, looked up on arrays of bias points."""

    def __init__(self, table, w, l):
        row, column = table.index(w, l)
        self.w, self.l, self.path = w, l, table.path
        self.condition = (table.header["corner"], table.header["temperature"])
        self.vgs, self.vds = table["vgs"], table["vds"]
        self.log_id = np.log(np.maximum(table["id"][row, column], FLOOR))
        self.cgg = table["cgg"][row, column]
        self.leak_vds = table["leak_vds"]
        self.log_ioff = np.log(np.maximum(table["ioff"][row, column], FLOOR))
        self.capbd = table["capbd"][row, column]
        self.cgdo = table["cgdo"][row, column]
        self.follower = None
        if "follower_id" in table.arrays:
            self.supplies = table["follower_supply"]
            self.follower_vs = table["follower_vs"]
            self.follower = np.log(np.maximum(table["follower_id"][row, column], FLOOR))

    def bilinear(self, surface, vgs, vds, along_gate=lambda value: value):
        """A surface over (VDS, VGS), interpolated along VGS, mapped by along_gate, then linear along VDS."""
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        check_range(vgs, self.vgs, "VGS", self.path)
        check_range(vds, self.vds, "VDS", self.path)
        gate, gate_weight = locate(vgs, self.vgs)
        drain, drain_weight = locate(vds, self.vds)

        def at_drain(rows):
            low, high = surface[rows, gate], surface[rows, gate + 1]
            return along_gate(low + gate_weight * (high - low))

        below, above = at_drain(drain), at_drain(drain + 1)
        return below + drain_weight * (above - below)

    def current(self, vgs, vds):
        """Drain current, log-interpolated along VGS and linear along VDS (zero at VDS 0)."""
        return self.bilinear(self.log_id, vgs, vds, np.exp)

    def gate_capacitance(self, vgs, vds=0.0):
        return self.bilinear(self.cgg, vgs, vds)

    def off_current(self, vds):
        vds = check_range(vds, self.leak_vds, "VDS", self.path)
        return np.exp(np.interp(vds, self.leak_vds, self.log_ioff))

    def junction(self, bias):
        bias = check_range(bias, self.leak_vds, "junction bias", self.path)
        return np.interp(bias, self.leak_vds, self.capbd)

    def overlap(self, bias):
        bias = check_range(bias, self.leak_vds, "overlap bias", self.path)
        return np.interp(bias, self.leak_vds, self.cgdo)

    def follower_current(self, supply, source):
        """Current with gate and drain at the supply and the source at a given voltage."""
        if self.follower is None:
            raise TableError(f"{self.path} has no follower table")
        match = np.flatnonzero(np.isclose(self.supplies, supply, atol=1e-6))
        if not len(match):
            raise TableError(f"{self.path}: no follower table at a supply of {supply:g} V")
        source = check_range(source, np.array([0.0, supply]), "source", self.path)
        return np.exp(np.interp(source, self.follower_vs, self.follower[match[0]]))


class FixedGate:
    """One device at fixed gate voltages, interpolated along VGS once and then looked up along VDS only; the
    same values as Device.current, for the many look-ups of a bisection."""

    def __init__(self, device, vgs):
        vgs = check_range(np.atleast_1d(np.asarray(vgs, dtype=float)), device.vgs, "VGS", device.path)
        gate, weight = locate(vgs, device.vgs)
        low, high = device.log_id[:, gate], device.log_id[:, gate + 1]
        self.rows = np.exp(low + weight * (high - low)).T
        self.points = np.arange(len(vgs))
        self.vds, self.path = device.vds, device.path

    def current(self, vds):
        vds = check_range(vds, self.vds, "VDS", self.path)
        drain, weight = locate(vds, self.vds)
        below, above = self.rows[self.points, drain], self.rows[self.points, drain + 1]
        return below + weight * (above - below)


# storage node

def ms_overlap(ms):
    """The gate overlaps of MS to its drain and source, which the model's cgg leaves out; both sit at 0 V."""
    return 2 * float(ms.overlap(0.0))


def sn_capacitance(mw, ms, level, wiring):
    """C_SN = MS gate (cgg and its two overlaps) + MW junction + MW overlap + wiring, at the stored level."""
    return ms.gate_capacitance(level) + ms_overlap(ms) + mw.junction(level) + mw.overlap(level) + wiring


def charge_curve(mw, ms, supply, wiring, step=0.002):
    """Time to charge SN from 0 to each level through MW with WWL and WBL at the supply."""
    levels = np.arange(0.0, supply - step / 2, step)
    rate = sn_capacitance(mw, ms, levels, wiring) / mw.follower_current(supply, levels)
    time = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(levels))))
    return levels, time


def level_after(curve, time):
    levels, times = curve
    if time > times[-1]:
        raise TableError(f"the write curve ends at {times[-1]:g} s, before {time:g} s")
    return float(np.interp(time, times, levels))


def feedthrough(mw, ms, level, supply, wiring):
    """Step of SN when WWL falls from the supply, through the MW overlap."""
    return float(mw.overlap(level) * supply / sn_capacitance(mw, ms, level, wiring))


def written_one(mw, ms, supply, wiring, pulse):
    curve = charge_curve(mw, ms, supply, wiring)
    end = level_after(curve, pulse)
    return end - feedthrough(mw, ms, end, supply, wiring)


def write_time_one(mw, ms, supply, wiring, settle):
    """WWL edge to SN within 10 % of its swing, where the swing ends at the level after the settle pulse."""
    levels, times = charge_curve(mw, ms, supply, wiring)
    final = level_after((levels, times), settle)
    return float(np.interp(0.9 * final, levels, times))


def write_time_zero(mw, ms, supply, wiring, start, points=400):
    """Discharge of SN from a stored 1 to 10 % of it through MW with WBL at 0 V."""
    levels = np.linspace(0.1 * start, start, points)
    rate = sn_capacitance(mw, ms, levels, wiring) / mw.current(supply, levels)
    return float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(levels)))


# read

def stack(ms, mr, levels, supply, bitline, mr_shift=0.0, bisections=BISECTIONS):
    """Current and middle node of the MS and MR stack, solved by bisection; mr_shift raises the MR threshold."""
    levels, supply, bitline, mr_shift = np.broadcast_arrays(
        *(np.atleast_1d(np.asarray(value, dtype=float)) for value in (levels, supply, bitline, mr_shift)))
    low, high = np.zeros_like(levels), bitline.copy()
    # A shifted MR gate can leave the table, and is then held at its edge. That
    # happens only where the middle node is near ground or near the bitline,
    # far from the solution of any read judged here.
    top = mr.vgs[-1]
    storage = FixedGate(ms, levels)
    for _ in range(bisections):
        middle = 0.5 * (low + high)
        gate = np.clip(supply - middle - mr_shift, 0.0, top)
        short = storage.current(middle) < mr.current(gate, bitline - middle)
        low, high = np.where(short, middle, low), np.where(short, high, middle)
    middle = 0.5 * (low + high)
    return storage.current(middle), middle


def read_current(ms, mr, levels, supply, bitline, mr_shift=0.0):
    return stack(ms, mr, levels, supply, bitline, mr_shift)[0]


def threshold(device, vds, current_per_square):
    """Constant-current threshold: the VGS at which the drain current is current_per_square times W / L."""
    target = math.log(current_per_square * device.w / device.l)
    found = []
    for row in device.log_id:
        rising = np.maximum.accumulate(row)
        found.append(np.interp(target, rising, device.vgs) if rising[0] < target < rising[-1] else math.nan)
    return np.interp(vds, device.vds, np.array(found))


def lower_threshold_factor(device, shift, vds):
    """Off current of a device whose threshold is lower by shift, over the nominal: the channel current at VGS
    equal to the shift over that at VGS 0."""
    return float(device.current(shift, vds) / device.current(0.0, vds))


def sampling_time(timing_current, timing_capacitance, timing_drop, maximum_delay):
    """t_S = D_T C_RBL_TIM / I_TIM: the timing line, discharged by its units' current, has fallen by the timing
    drop; the latch fires at the maximum delay if it has not."""
    if timing_current <= 0:
        return maximum_delay
    return min(timing_drop * timing_capacitance / timing_current, maximum_delay)


def sampled_drop(one_current, sampling_time, bitline_capacitance):
    """Drop of a fresh 1 at the sampling edge, I_1 t_S / C_RBL."""
    return one_current * sampling_time / bitline_capacitance


def swing(one_current, zero_current, position, drop):
    """min((1 - f) I_1, f I_1 - I_0) t_S / C_RBL, with I_1 t_S / C_RBL the drop of a 1."""
    return drop * min(1.0 - position, position - zero_current / one_current)


def sample_swings(weak_one, strong_zero, position, strong_reference, weak_reference, sampling_time, bitline):
    """Swings of the weakest 1 and the strongest 0 against a reference of unit cells at f:
    (I_w1 - f I_ref) t_S / C_RBL and (f I_ref - I_s0) t_S / C_RBL, with the unit current of the reference the
    stronger for the 1 and the weaker for the 0, and t_S the edge that the timing units set."""
    scale = sampling_time / bitline
    return scale * (weak_one - position * strong_reference), scale * (position * weak_reference - strong_zero)


def line_capacitance(units, column, load):
    """A reference or timing line: N C_column for its unit cells' read devices and wiring, and its load (the
    amplifier or detector inputs on it and its MOS capacitors)."""
    return units * column + load


def precharge_count(line, bitline):
    """As many precharge devices as the line carries data bitlines' load, rounded up, so that it recovers as
    fast as a data bitline."""
    return max(1, math.ceil(line / bitline - 1e-6))


def reference_position(units, bitline, reference):
    """f = N C_RBL / C_RBL_REF, the drop of RBL_REF over that of a fresh 1 on a data bitline."""
    return units * bitline / reference


def zero_retention(mw, ms, supply, wiring, leakage, loss, points=200):
    """Time for a stored 0 to rise by loss. MW leaks in from WBL at the supply with SN as its source, so at a
    rise v it sees VGS = -v and VDS = VDD - v. Its current there is the given leakage at VGS 0 scaled by
    I(0, VDS) / I(0, VDD) and by I(0, VDS) / I(v, VDS), the subthreshold slope mirrored about VGS 0; the body
    effect of the raised source, which would cut the current further, is left out. The time is the integral
    of C_SN(v) / I(v) dv."""
    if loss <= 0:
        return 0.0
    levels = np.linspace(0.0, loss, points)
    drain = supply - levels
    at_zero = mw.current(0.0, drain)
    current = leakage * (at_zero / mw.current(0.0, supply)) * (at_zero / mw.current(levels, drain))
    rate = sn_capacitance(mw, ms, levels, wiring) / current
    return float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(levels)))


def retention(capacitance, loss, leakage):
    """t = C_SN dV_SN / I_off; a stored level with no margin left has none."""
    return capacitance * loss / leakage if loss > 0 else 0.0


# sense amplifier

def offset_sigma(input_pair, latch_n, latch_p, gain):
    """Input pair and each latch pair over the gain ahead of it, in quadrature."""
    return math.sqrt(input_pair ** 2 + (latch_n ** 2 + latch_p ** 2) / gain ** 2)
