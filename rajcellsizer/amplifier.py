import math
from dataclasses import dataclass, field

import numpy as np

from rajcellsizer import hand, tables

NANO, MILLI, FEMTO = 1e-9, 1e-3, 1e-15
SHORT = 0.15
# the linear region of a switch or a precharge device is read at this drain bias
LINEAR_VDS = 0.09
THRESHOLD_DENSITY = 1e-7
SR_STACK = 2


class AmplifierError(Exception):
    pass


@dataclass
class Choice:
    """One device of gc3t_sa: its size, the figure that set it, where, and every width tried."""
    name: str
    device: str
    w: float
    l: float
    figure: float
    limit: float
    condition: object
    equation: str
    met: bool
    unit: str
    tried: list = field(default_factory=list)


def linear_conductance(device, overdrive_gate, vds=LINEAR_VDS):
    """g_on = I(VGS, VDS) / VDS near VDS 0, a switch or precharge device fully on."""
    return float(device.current(overdrive_gate, vds)) / vds


def gm_at(device, vgs, vds, step=0.015):
    low = max(vgs - step, float(device.vgs[0]))
    high = min(vgs + step, float(device.vgs[-1]))
    return float(device.current(high, vds) - device.current(low, vds)) / (high - low)


def recovery_time(device, count, capacitance, start, supply, settle, points=200):
    """t = integral of C dV / (n I_p(VSG = VDD, VSD = VDD - V)) from the start level to VDD less the settle error,
    a line or node pulled up by count PMOS devices with their gates at 0 V."""
    levels = np.linspace(max(start, 0.0), supply - settle, points)
    currents = count * device.current(np.full_like(levels, supply), supply - levels)
    if np.any(currents <= 0):
        return math.inf
    slowness = capacitance / currents
    return float(np.sum(0.5 * (slowness[1:] + slowness[:-1]) * np.diff(levels)))


def channel_charge(device, gate_drive, threshold):
    """Q_ch = C_gg (V_SG - |V_tp|), the inversion charge of an on switch."""
    return float(device.gate_capacitance(gate_drive)) * max(gate_drive - threshold, 0.0)


def injected_rise(charge, amplifier_side, line_side):
    """The rise of an amplifier input when its switch opens: the channel charge splits by capacitance, and the
    half-width dummy switch, turning on, takes half of it back."""
    return charge * (amplifier_side / (amplifier_side + line_side) - 0.5) / amplifier_side


@dataclass
class Decision:
    time: float
    integration: float
    handover: float
    regeneration: float
    gain: float
    gate: float
    tail_node: float
    pair_current: float
    balance: float = 0.0
    balance_current: float = 0.0


def kicked_gate(pair, common_mode, fixed_capacitance):
    """The input gate after the latch clock: the gate floats on its sampled charge, and the tail node, which sat a
    threshold below the inputs, falls to VSS and takes the gate down by C_gs / (C_gs + C_fixed) of its fall."""
    threshold = float(hand.threshold(pair, LINEAR_VDS, THRESHOLD_DENSITY))
    fall = max(common_mode - threshold, 0.0)
    gate_source = float(pair.gate_capacitance(threshold))
    return common_mode - fall * gate_source / (gate_source + fixed_capacitance)


def decision_time(parts, supply, common_mode, difference):
    """StrongARM decision time with floating inputs. The kicked gates drive the pair, whose current the tail
    carries in its linear region at the tail node V_T where I_T(V_T) = 2 I_pair(V_g - V_T). The X nodes fall by
    V_tn on I_pair, t_1 = C_X V_tn / I_pair, the outputs by |V_tp|, t_2 = C_out |V_tp| / I_pair, and the
    cross-coupled pair regenerates the difference that the input pair integrated, A = g_m,in t_1 / C_X, with
    tau = C_out / (g_mn + g_mp): t_3 = tau ln((VDD / 2) / (A dV_in)). By then the X nodes and the tail node
    have fallen to VSS, so g_mn and g_mp are taken where the two cross-coupled inverters balance, the NMOS
    source at VSS and each output at V_m, I_n(V_m, V_m) = I_p(VDD - V_m, VDD - V_m), and not at the pair's
    current."""
    tail, pair, latch_n, latch_p = parts["tail"], parts["input"], parts["latch_n"], parts["latch_p"]
    middle = 0.5 * supply
    gate = kicked_gate(pair, common_mode, parts["gate_fixed_capacitance"])
    drain = supply - 0.5 * float(hand.threshold(latch_n, middle, THRESHOLD_DENSITY))

    low, high = 0.0, gate
    for _ in range(30):
        node = 0.5 * (low + high)
        if float(tail.current(supply, node)) < 2 * float(pair.current(gate - node, drain - node)):
            low = node
        else:
            high = node
    node = 0.5 * (low + high)
    current = float(pair.current(gate - node, drain - node))

    gm_pair = gm_at(pair, gate - node, drain - node)
    vtn = float(hand.threshold(latch_n, middle, THRESHOLD_DENSITY))
    vtp = float(hand.threshold(latch_p, middle, THRESHOLD_DENSITY))
    integration = parts["x_capacitance"] * vtn / current
    handover = parts["out_capacitance"] * vtp / current
    gain = gm_pair * integration / parts["x_capacitance"]
    low, high = 0.0, supply
    for _ in range(40):
        balance = 0.5 * (low + high)
        if float(latch_p.current(supply - balance, supply - balance)) > float(latch_n.current(balance, balance)):
            low = balance
        else:
            high = balance
    balance = 0.5 * (low + high)
    gm_latch = gm_at(latch_n, balance, balance) + gm_at(latch_p, supply - balance, supply - balance)
    tau = parts["out_capacitance"] / gm_latch
    start = max(gain * difference, 1e-6)
    regeneration = tau * math.log(max(middle / start, 1.0))
    return Decision(integration + handover + regeneration, integration, handover, regeneration, gain, gate, node,
                    current, balance, float(latch_n.current(balance, balance)))


# sizing of every device of gc3t_sa

TARGETS = ("decision_time_ns", "decision_input_mv", "decision_fraction", "settle_fraction", "settle_mv",
           "output_delay_ns")
ASSUMPTIONS = ("recovery_ns", "output_load_ff", "input_wiring_ff", "x_wiring_ff", "out_wiring_ff")


def read_amplifier(spec):
    path = spec["path"]
    for group, keys in (("targets", TARGETS), ("assumptions", ASSUMPTIONS)):
        for key in keys:
            value = spec[group].get(key)
            if value is None:
                raise AmplifierError(f"{path}: {group}.{key} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise AmplifierError(f"{path}: {group}.{key} must be a positive number, not {value!r}")
    fingers = spec["choices"].get("input_fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise AmplifierError(f"{path}: choices.input_fingers must be an even whole number of at least 2, "
                             f"not {fingers!r}")
    return spec


SCALES = {"ns": NANO, "mV": MILLI, "of t_S": 1.0}


def figure_text(value, unit):
    return f"{value / SCALES[unit]:.3g} {unit}"


def half_width(w):
    """The dummy switch's width, half the switch's, where the tables have it."""
    match = [grid for grid in tables.WIDTHS if abs(grid - w / 2) < 1e-9]
    return match[0] if match else None


class AmplifierSizer:
    """Sizes the devices of gc3t_sa around the chosen input pair and latch, from the tables of the amplifier's
    NMOS and PMOS devices and the chosen cell's figures at every condition."""

    def __init__(self, spec, nmos, pmos, figures, pair, latch_n, latch_p):
        self.spec, self.nmos, self.pmos, self.figures = spec, nmos, pmos, figures
        self.pair, self.latch_n, self.latch_p = pair, latch_n, latch_p
        self.targets, self.assume = spec["targets"], spec["assumptions"]
        self.conditions = list(figures)
        self.recovery = self.assume["recovery_ns"] * NANO
        self.settle = self.targets["settle_mv"] * MILLI

    def wiring(self, node):
        """The wiring of one node of the drawn amplifier, carried back from signoff's extraction of gc3t_sa."""
        return self.assume[f"{node}_wiring_ff"] * FEMTO

    def n(self, condition, w, l):
        return self.nmos.size(condition.process, condition.temperature, w, l)

    def p(self, condition, w, l):
        return self.pmos.size(condition.process, condition.temperature, w, l)

    # isolation switches (B1, R17)

    def amplifier_side(self, condition, switch_w, dummy_w):
        """The input node once its switch is open: the pair's gate at its threshold, where the tail node leaves
        it before the clock, the switch's junction and overlap, the dummy's two junctions and overlaps, and the
        node's wiring."""
        pair = self.n(condition, *self.pair)
        switch, dummy = self.p(condition, switch_w, SHORT), self.p(condition, dummy_w, SHORT)
        threshold = float(hand.threshold(pair, LINEAR_VDS, THRESHOLD_DENSITY))
        return (float(pair.gate_capacitance(threshold)) + float(switch.junction(0.0)) + float(switch.overlap(0.0))
                + 2 * float(dummy.junction(0.0)) + 2 * float(dummy.overlap(0.0)) + self.wiring("input"))

    def switch_figures(self, condition, w):
        figures = self.figures[condition]
        dummy_w = half_width(w)
        switch = self.p(condition, w, SHORT)
        level = condition.supply - figures.drop
        amplifier = self.amplifier_side(condition, w, dummy_w)
        lag = amplifier / linear_conductance(switch, level) / figures.sampling_time
        threshold = float(hand.threshold(switch, LINEAR_VDS, THRESHOLD_DENSITY))
        charge = channel_charge(switch, condition.supply - figures.position * figures.drop, threshold)
        columns = self.assume["columns"]
        data_side = figures.column_capacitance + figures.precharge_capacitance
        reference_side = (figures.reference_capacitance - columns * figures.input_capacitance) / columns
        data = injected_rise(charge, amplifier, data_side)
        reference = injected_rise(charge, amplifier, reference_side)
        return {"lag": lag, "amplifier": amplifier, "charge": charge, "data": data, "reference": reference,
                "difference": reference - data, "level": level}

    def choose_switch(self):
        tried = []
        for w in tables.WIDTHS:
            if half_width(w) is None:
                continue
            rows = {condition: self.switch_figures(condition, w) for condition in self.conditions}
            slowest = max(rows, key=lambda condition: rows[condition]["lag"])
            widest = max(rows, key=lambda condition: abs(rows[condition]["difference"]))
            tried.append({"w": w, "dummy_w": half_width(w), "rows": rows, "lag": rows[slowest]["lag"],
                          "lag_condition": slowest, "difference": rows[widest]["difference"],
                          "difference_condition": widest})
        settled = [row for row in tried if row["lag"] <= self.targets["settle_fraction"]]
        chosen = settled[0] if settled else min(tried, key=lambda row: row["lag"])
        return chosen, tried, bool(settled)

    # precharge and reset

    def precharge_figures(self, condition, w):
        figures = self.figures[condition]
        start = condition.supply - figures.one_current * self.assume["maximum_delay_ns"] * NANO \
            / figures.bitline_capacitance
        return recovery_time(self.p(condition, w, SHORT), 1, figures.bitline_capacitance, start, condition.supply,
                             self.settle), max(start, 0.0)

    def node_capacitances(self, condition, sizes):
        """C_X and C_out of the latch, and the input gate's fixed capacitance, from the devices and the wiring on
        each node."""
        pair = self.n(condition, *self.pair)
        latch_n, latch_p = self.n(condition, *self.latch_n), self.p(condition, *self.latch_p)
        reset = self.p(condition, sizes["reset"], SHORT)
        buffer_n, buffer_p = self.n(condition, sizes["buffer"], SHORT), self.p(condition, sizes["buffer"], SHORT)
        switch, dummy = self.p(condition, sizes["isolation"], SHORT), self.p(condition, sizes["isolation_dummy"],
                                                                          SHORT)
        middle = 0.5 * condition.supply
        x = float(pair.junction(0.0)) + float(pair.overlap(0.0)) + float(latch_n.junction(0.0)) \
            + float(latch_n.overlap(0.0)) + float(reset.junction(0.0)) + self.wiring("x")
        out = float(latch_n.junction(0.0)) + float(latch_p.junction(0.0)) + float(reset.junction(0.0)) \
            + float(latch_n.gate_capacitance(middle, middle)) + float(latch_p.gate_capacitance(middle, middle)) \
            + float(buffer_n.gate_capacitance(middle)) + float(buffer_p.gate_capacitance(middle)) \
            + self.wiring("out")
        fixed = float(switch.junction(0.0)) + float(switch.overlap(0.0)) + 2 * float(dummy.junction(0.0)) \
            + 2 * float(dummy.overlap(0.0)) + float(pair.overlap(0.0)) + self.wiring("input")
        return x, out, fixed

    def reset_time(self, condition, w, sizes):
        x, out, _ = self.node_capacitances(condition, {**sizes, "reset": w})
        device = self.p(condition, w, SHORT)
        return max(recovery_time(device, 1, capacitance, 0.0, condition.supply, self.settle)
                   for capacitance in (x, out))

    # decision and output

    def decision(self, condition, sizes, tail_w, common_mode=None):
        """The decision time at the target's input, by default with the inputs about the reference's level at
        the sampling edge."""
        x, out, fixed = self.node_capacitances(condition, sizes)
        difference = self.targets["decision_input_mv"] * MILLI
        if common_mode is None:
            figures = self.figures[condition]
            common_mode = condition.supply - figures.position * figures.drop - 0.5 * difference
        parts = {"tail": self.n(condition, tail_w, SHORT), "input": self.n(condition, *self.pair),
                 "latch_n": self.n(condition, *self.latch_n), "latch_p": self.p(condition, *self.latch_p),
                 "x_capacitance": x, "out_capacitance": out, "gate_fixed_capacitance": fixed}
        return decision_time(parts, condition.supply, common_mode, difference), common_mode

    def output_delay(self, condition, w):
        """From an output of the latch to DOUT: its inverter turns the SR latch's input over, t = C (VDD / 2) / I,
        with the NOR gate's two gates as its load, and the NOR gate turns DOUT over with the load, the other
        NOR's two gates and its own junctions on it, through one NMOS or the two stacked PMOS."""
        nmos, pmos = self.n(condition, w, SHORT), self.p(condition, w, SHORT)
        middle = 0.5 * condition.supply
        gates = float(nmos.gate_capacitance(middle)) + float(pmos.gate_capacitance(middle))
        junctions = float(nmos.junction(0.0)) + float(pmos.junction(0.0))
        pull_down = float(nmos.current(condition.supply, middle))
        pull_up = float(pmos.current(condition.supply, middle))
        buffer = (gates + junctions) * middle / min(pull_down, pull_up)
        load = self.assume["output_load_ff"] * FEMTO + gates + 2 * float(nmos.junction(0.0)) \
            + float(pmos.junction(0.0))
        latch = load * middle / min(pull_down, pull_up / SR_STACK)
        return buffer + latch

    def least(self, name, device, widths, figure, limit, equation, l=SHORT):
        """The least width whose worst figure over every condition is within the limit, else the best."""
        tried = []
        for w in widths:
            values = {condition: figure(condition, w) for condition in self.conditions}
            worst = max(values, key=values.get)
            tried.append((w, values[worst], worst))
        passing = [row for row in tried if row[1] <= limit]
        w, value, condition = passing[0] if passing else min(tried, key=lambda row: row[1])
        return Choice(name, device, w, l, value, limit, condition, equation, bool(passing), "ns", tried)

    def size(self, budget, access):
        nmos, pmos = self.nmos.device, self.pmos.device
        switch, switch_tried, switch_met = self.choose_switch()
        choices = {"isolation": Choice("isolation", pmos, switch["w"], SHORT, switch["lag"],
                                       self.targets["settle_fraction"], switch["lag_condition"],
                                       "tau / t_S = C_in / (g_on t_S)", switch_met, "of t_S",
                                       [(row["w"], row["lag"], row["lag_condition"]) for row in switch_tried])}
        choices["isolation_dummy"] = Choice("isolation_dummy", pmos, switch["dummy_w"], SHORT, switch["difference"],
                                            budget, switch["difference_condition"],
                                            "dV = Q_ch (C_in / (C_in + C_line) - 1/2) / C_in, reference less data",
                                            abs(switch["difference"]) <= budget, "mV")
        choices["precharge"] = self.least(
            "precharge", pmos, tables.WIDTHS, lambda condition, w: self.precharge_figures(condition, w)[0],
            self.recovery, "t = integral of C_RBL dV / I_p from the window's lowest level to VDD less the settle")
        sizes = {"isolation": switch["w"], "isolation_dummy": switch["dummy_w"]}

        choices["output"] = self.least("output", nmos, tables.WIDTHS, self.output_delay,
                                       self.targets["output_delay_ns"] * NANO,
                                       "t = C (VDD / 2) / I of the inverter and then the NOR gate, whose PMOS "
                                       "are stacked")
        sizes["buffer"] = choices["output"].w
        choices["reset"] = self.least("reset", pmos, tables.WIDTHS,
                                      lambda condition, w: self.reset_time(condition, w, {**sizes, "reset": w}),
                                      self.recovery, "t = integral of C dV / I_p from VSS to VDD less the settle, "
                                                     "X and the outputs")
        sizes["reset"] = choices["reset"].w
        target = self.targets["decision_time_ns"] * NANO * self.targets["decision_fraction"]
        tried = []
        for w in tables.WIDTHS:
            decided, common_mode = self.decision(access, sizes, w)
            tried.append((w, decided.time, access))
            if decided.time <= target:
                break
        passing = [row for row in tried if row[1] <= target]
        w = passing[0][0] if passing else min(tried, key=lambda row: row[1])[0]
        decided, common_mode = self.decision(access, sizes, w)
        choices["tail"] = Choice("tail", nmos, w, SHORT, decided.time, target, access,
                                 "t_1 + t_2 + t_3 of the StrongARM with floating inputs", bool(passing), "ns", tried)
        return choices, {"switch": switch, "switches": switch_tried, "decision": decided,
                         "common_mode": common_mode, "sizes": {**sizes, "tail": w}}
