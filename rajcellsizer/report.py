import math

import numpy as np

from rajcellsizer import amplifier as amplifiers
from rajcellsizer import drivers, hand, tables
from rajcellsizer.timing import DETECTOR_OVERDRIVE
from rajcellsizer.size import (DROP_STEP, FEMTO, MICRO, MILLI, NANO, PICO, SHORT_LENGTH, THRESHOLD_CURRENT,
                               leakage_against_length, window_leakage)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def set_by(trial):
    """The tightest figure of the candidate that choose_read returned, with its condition and margin."""
    return f"{trial.what} at {trial.condition.name} ({trial.margin:.2f} of its target)" if trial.condition else \
        trial.what


def drawn(trial):
    if math.isinf(trial.area):
        return "over, as a smaller cell is"
    return "not drawn" if math.isnan(trial.area) else f"{trial.area:.3f}"


def save_figure(figure, axes, folder, name):
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / name, dpi=110)
    from matplotlib import pyplot
    pyplot.close(figure)
    return name


def plots(sizer, chosen, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cell = chosen["cell"]
    pictures = {}

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    lengths = np.array(tables.LENGTHS)
    for process in sizer.processes:
        condition = max((condition for condition in sizer.hot if condition.process == process),
                        key=lambda condition: condition.supply)
        table_ = sizer.cell.table(condition.process, condition.temperature)
        point = leakage_against_length(table_, cell["mw_w"], condition.supply)
        window = [window_leakage(table_, cell["mw_w"], l, condition.supply)[0] for l in lengths]
        line, = axes.semilogy(lengths, np.array(point) / PICO, marker=".", label=f"{condition.name}")
        axes.semilogy(lengths, np.array(window) / PICO, linestyle="--", color=line.get_color())
    axes.axvline(cell["mw_l"], color="black", linewidth=0.8)
    axes.set_xlabel("MW length (um)")
    axes.set_ylabel("off current at VGS 0, VDS at the supply (pA)")
    axes.set_title(f"{sizer.choices['cell_device']} W {cell['mw_w']:g} um; dashed: worst within 0.02 um")
    pictures["leakage"] = save_figure(figure, axes, folder, "leakage_vs_length.png")

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    storage = sizer.library_of(cell)
    for process in sizer.processes:
        for temperature in sizer.temperatures:
            device = storage.size(process, temperature, cell["ms_w"], cell["ms_l"])
            column = int(np.argmin(np.abs(device.vds - 0.9)))
            currents = np.exp(device.log_id[column])
            table_ = storage.table(process, temperature)
            row, length = table_.index(cell["ms_w"], cell["ms_l"])
            transconductance = table_["gm"][row, length][column]
            keep = currents > 1e-12
            axes.plot(device.vgs[keep], transconductance[keep] / currents[keep], label=f"{process} {temperature:g} C")
    axes.set_xlabel("VGS (V)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"MS, {storage.device} W {cell['ms_w']:g} L {cell['ms_l']:g} um, VDS 0.9 V")
    pictures["gm_id"] = save_figure(figure, axes, folder, "gm_id.png")
    return pictures


def misses(sizer, spec, figures):
    """Every figure of the chosen design below its target: figure, condition, value, target and shortfall."""
    limit, targets = spec["limit"], spec["targets"]
    nominal_target = limit["retention"]["min"] * targets["retention_margin"]
    worst_target = limit["retention"]["min"] * targets["worst_cell_retention_margin"]
    write_target = limit["write_time"]["max"] * targets["write_fraction"]
    found = []
    for condition, item in figures.items():
        swing_target = sizer.swing_target(condition) / MILLI
        checks = [("swing of the weakest 1", item.weak_one_swing / MILLI, swing_target, "mV", True),
                  ("swing of the strongest 0", item.strong_zero_swing / MILLI, swing_target, "mV", True),
                  ("write time of a 1", item.write_one / NANO, write_target, "ns", False),
                  ("write time of a 0", item.write_zero / NANO, write_target, "ns", False)]
        if condition in sizer.hot:
            checks += [("retention of a 1", item.retention_one / MICRO, nominal_target, "us", True),
                       ("retention of a 0", item.retention_zero / MICRO, nominal_target, "us", True),
                       ("worst-cell retention of a 1", item.worst_retention_one / MICRO, worst_target, "us", True),
                       ("worst-cell retention of a 0", item.worst_retention_zero / MICRO, worst_target, "us", True)]
        if condition in sizer.access:
            checks.append(("sampling time", item.sampling_time / NANO, spec["assumptions"]["sampling_time_ns"],
                           "ns", False))
        for what, value, target, unit, at_least in checks:
            if (value < target) if at_least else (value > target):
                found.append([what, condition.name, f"{value:.3g} {unit}", f"{target:g} {unit}",
                              f"{abs(target - value):.3g} {unit}"])
    return found


class Context:
    """What every section reads: the sizer, the specification, the chosen design and its figures at every
    condition."""

    def __init__(self, sizer, spec, build, chosen, attempts, amplifier, unmet, folder, command):
        self.sizer, self.spec, self.build, self.chosen = sizer, spec, build, chosen
        self.attempts, self.amplifier, self.unmet, self.command = attempts, amplifier, unmet, command
        self.cell, self.trial = chosen["cell"], chosen["trial"]
        self.limit, self.assume, self.targets, self.rows = spec["limit"], spec["assumptions"], spec["targets"], \
            spec["rows"]
        self.device = spec["choices"]["cell_device"]
        self.read_device = self.cell.get("read_device", self.device)
        self.pictures = plots(sizer, chosen, folder)
        self.figures = {condition: self.evaluate(condition, hot=condition in sizer.hot, write=True)
                        for condition in sizer.conditions}
        self.hot_figures = [item for condition, item in self.figures.items() if condition in sizer.hot]

    def evaluate(self, condition, hot=False, write=False, drop=None):
        trial = self.trial
        return self.sizer.evaluate(self.cell, condition, trial.units, trial.drop if drop is None else drop, hot=hot,
                                   write=write, timing_units=trial.timing_units,
                                   reference_load=trial.reference_load)


def load_text(load):
    return "none" if not load.count else f"{load.count} x W {load.w:g} L {load.l:g}"


def section_header(context):
    sizer, spec, limit, targets, rows = context.sizer, context.spec, context.limit, context.targets, context.rows
    swing_limit = limit["swing"]["min"]
    mismatch_corners = ", ".join(condition.name for condition in spec["mismatch"]["swing_mismatch"]["corners"])
    out = ["# gc3t sizing report\n"]
    out.append(f"Generated by `{context.command or 'rajcellsizer size'}` from `{spec['path']}`, with the limits of "
               f"`{spec['limits_path'].name}`. Tables are under the kit's model library "
               f"`{next(iter(sizer.cell.tables.values())).header['kit']}`, simulated with "
               f"{next(iter(sizer.cell.tables.values())).header['ngspice']}. This run swept "
               f"{len(context.build.ran)} table runs and reused {len(context.build.cached)} tables.\n")
    out.append("The conditions are every requested corner at every requested temperature and every supply of "
               "the block's range. Retention is judged at the hot conditions, those at the temperature of row "
               f"{rows['retention']} ({spec['hot']:g} C). The swing, the retention and the reference are judged on "
               "the worst cell and the worst row over the mismatch samples as well as on nominal devices.\n")
    out.append(table(["row", "figure", "limit", "design target"], [
        [rows["retention"], "retention", f"at least {limit['retention']['min']:g} us",
         f"hand figure at least {targets['retention_margin']:g} times the limit"],
        [spec["mismatch"]["retention_mismatch"]["name"], "retention of the worst cell",
         f"at least {limit['retention']['min']:g} us",
         f"hand figure at least {targets['worst_cell_retention_margin']:g} times the limit, at every hot "
         "condition"],
        [rows["write_time"], "write time", f"at most {limit['write_time']['max']:g} ns",
         f"hand figure at most {targets['write_fraction']:g} of the limit"],
        [rows["swing"], "read swing", f"at least {swing_limit:g} mV", "hand figure at least the limit"],
        [spec["mismatch"]["swing_mismatch"]["name"], "read swing of the weakest sample",
         f"at least {swing_limit:g} mV",
         f"hand figure at least {targets['swing_margin']:g} times the limit at {mismatch_corners}, and the limit "
         "at every other condition"],
        [rows["offset"], "offset sigma", f"at most {limit['offset']['max']:g} mV",
         f"{targets['offset_sigma_mv']:g} mV"],
        [rows["access"], "sampling time at its corners", f"read access at most {limit['access']['max']:g} ns",
         f"t_S at most t_RS = {context.assume['sampling_time_ns']:g} ns"],
        [rows["area"], "cell area as drawn", f"at most {limit['area']['max']:g} um2", "the limit"],
    ]) + "\n")
    return out


def section_mismatch(context):
    sizer, spec, cell, assume = context.sizer, context.spec, context.cell, context.assume
    mismatch = sizer.mismatch[context.device]
    samples = max(row["samples"] for row in spec["mismatch"].values())
    write_shift, storage_shift, read_shift = sizer.shifts(cell)
    out = ["## Mismatch of the cell devices\n"]
    out.append(f"Rows {spec['mismatch']['retention_mismatch']['name']} and "
               f"{spec['mismatch']['swing_mismatch']['name']} run {samples} fixed-seed samples of the whole block "
               f"and judge its worst cell, so the worst of {assume['rows']:g} x {assume['columns']:g} data cells "
               f"in {samples} samples is the worst of {sizer.draws} draws. Each device of the worst cell is taken "
               f"z = {sizer.z:.2f} sigma of its threshold from nominal, the level that one draw in {sizer.draws} "
               "passes, z = Phi^-1(1 - 1 / n). Every device of that cell is put at z at once, so the worst cell "
               "here is a bound on the bench's: the devices of one cell are independent, and a cell with all "
               "of them that far out is much rarer than one in the block.\n")
    out.append(f"The reference and timing units of a row serve its {assume['columns']:g} cells, so the worst row "
               f"is the worst of {sizer.row_draws} draws, z = {sizer.row_z:.2f}, and its weakest cell the worst of "
               f"{assume['columns']:g}, z = {sizer.in_row_z:.2f}. Section Reference and timing units takes both "
               "cases.\n")
    out.append("The kit's mismatch model is a Gaussian shift of each instance's threshold (its delvto), whose "
               "sigma depends on W and L only, not on the process corner or the temperature. The sigma of one "
               f"device is measured at the kit's {tables.MISMATCH_CORNER}_mm section as the spread of delvto over "
               f"{tables.CELL_MISMATCH_COUNT} instances of each size (seeds "
               f"{', '.join(str(seed) for seed in mismatch.seeds)} for {context.device}), which has a sampling "
               f"error of about {100 / math.sqrt(2 * (tables.CELL_MISMATCH_COUNT - 1)):.0f} %.\n")
    out.append(table(["device", "kit model", "W (um)", "L (um)", "threshold sigma (mV)", "z sigma (mV)",
                      "shifted to"], [
        ["MW", context.device, f"{cell['mw_w']:g}", f"{cell['mw_l']:g}", f"{write_shift / sizer.z / MILLI:.2f}",
         f"{write_shift / MILLI:.1f}", "lower for the leakage, higher for the written 1"],
        ["MS", context.read_device, f"{cell['ms_w']:g}", f"{cell['ms_l']:g}",
         f"{storage_shift / sizer.z / MILLI:.2f}", f"{storage_shift / MILLI:.1f}",
         "higher for the weakest 1, lower for the strongest 0"],
        ["MR", context.read_device, f"{cell['mr_w']:g}", f"{cell['mr_l']:g}", f"{read_shift / sizer.z / MILLI:.2f}",
         f"{read_shift / MILLI:.1f}", "higher for the weakest 1, lower for the strongest 0"],
    ]) + "\n")
    out.append("A device with its threshold lower by z sigma leaks as the nominal device does at VGS = z sigma, so "
               "the off current of the worst MW is I_off exp(z sigma / (n kT/q)), with the factor taken from the "
               "table as the channel current at VGS = z sigma over that at VGS 0 at the same VDS. The whole off "
               "current, junction included, is raised by it. The written 1 of the worst cell is lower by the MS "
               "gate drive that the MW shift takes, z sigma, and a shift of MS is the same as a shift of the "
               "stored level.\n")
    out.append(table(["condition", "factor, stored 1", "factor, stored 0", "n kT/q at the supply (mV)"], [
        [item.condition.name, f"{item.factor_one:.2f}", f"{item.factor_zero:.2f}",
         f"{write_shift / math.log(item.factor_zero) / MILLI:.1f}"] for item in context.hot_figures]) + "\n")
    for name in sorted({context.device, context.read_device}):
        sigmas = [(w, l, float(sizer.mismatch[name].sigma(w, l))) for w, l in tables.CELL_MISMATCH_SIZES]
        out.append(f"The threshold sigma of {name} at every size of the cell's widths and lengths, in mV:\n")
        lengths = sorted({l for _, l, _ in sigmas})
        out.append(table(["W (um)"] + [f"L {l:g}" for l in lengths], [
            [f"{w:g}"] + [f"{value / MILLI:.1f}" for w_, l, value in sigmas if w_ == w]
            for w in tables.CELL_MISMATCH_WIDTHS]) + "\n")
    return out


def section_write_length(context):
    cell, spec = context.cell, context.spec
    out = ["## Write device length\n"]
    out.append("The off current of the write device is not monotonic in L, so each length is judged by the "
               "worst off current within 0.02 um of it (lengths between grid points are interpolated in log), at "
               "VGS 0 and VDS at the supply, at every hot condition, raised to the worst cell by the factor of "
               "its own threshold sigma. The length with the least judged leakage "
               f"up to {spec['choices']['mw_max_length_um']:g} um is chosen first; a shorter length wins a tie. "
               "The longest length, whose threshold sigma is the least, is tried too (section Write device sizes "
               "tried).\n")
    judged = context.chosen["judged"]
    out.append(table(["L (um)", "window leakage (pA)", "worst cell (pA)", "set at", "from L (um)"], [
        [f"{l:g}" + (" (chosen)" if abs(l - cell["mw_l"]) < 1e-9 else ""), f"{nominal / PICO:.3g}",
         f"{value / PICO:.3g}", condition.name, f"{where:g}"]
        for l, (value, condition, where, nominal) in judged.items()]) + "\n")
    out.append(f"![off current against length]({context.pictures['leakage']})\n")
    return out


def section_write_width(context):
    cell, assume = context.cell, context.assume
    out = ["## Write device width\n"]
    out.append("The write time is t_write = C_SN dV / I_on, integrated over the storage node's own voltage: "
               "t(V) = integral from 0 to V of C_SN(v) / I(v) dv. For a 1, I(v) is the follower current of MW "
               "with WWL and WBL at the supply and its source at v; the final level is the one reached after "
               f"{assume['settle_pulse_ns']:g} ns, and the write time ends at 90 % of it. For a 0, I(v) is the "
               "current with VGS at the supply and VDS at v, from the settled 1 down to 10 % of it.\n")
    out.append(table(["condition", "write 1 (ns)", "write 0 (ns)"], [
        [condition.name, f"{item.write_one / NANO:.3f}", f"{item.write_zero / NANO:.3f}"]
        for condition, item in context.figures.items()]) + "\n")
    value, condition, what = context.chosen["write_worst"]
    target = context.targets["write_fraction"] * context.limit["write_time"]["max"]
    out.append(f"The worst is the write of a {what} at {condition.name}, {value / NANO:.3f} ns, against a target "
               f"of {target:.2f} ns. MW is W {cell['mw_w']:g} um, L {cell['mw_l']:g} um.\n")
    return out


def section_storage_node(context):
    sizer, cell, assume = context.sizer, context.cell, context.assume
    out = ["## Storage node\n"]
    out.append("C_SN = C_gate(MS) + C_ov(MS) + C_j(MW) + C_ov(MW) + C_wire, each part at the stored level: the MS "
               "gate capacitance (cgg at VGS equal to the level, VDS 0), the overlaps of the MS gate to its drain "
               "and source (twice cgdo at 0 V, which the model's cgg leaves out), the MW junction (capbd, with the "
               f"contacted diffusion of {tables.DIFFUSION_LENGTH:g} um) and overlap (cgdo), and "
               f"{assume['sn_wiring_ff']:g} fF of wiring. A 1 is the level at the end of the "
               f"{assume['write_pulse_ns']:g} ns write pulse, less the step of the falling WWL through the MW "
               "overlap, C_ov VDD / C_SN.\n")
    rows_out = []
    for condition, item in context.figures.items():
        mw, ms, _ = sizer.devices(cell, condition)
        for stored, level, total in (("1", item.one_level, item.one_capacitance),
                                     ("0", 0.0, item.zero_capacitance)):
            rows_out.append([condition.name, stored, f"{level:.3f}", f"{float(ms.gate_capacitance(level)) / FEMTO:.3f}",
                             f"{hand.ms_overlap(ms) / FEMTO:.3f}", f"{float(mw.junction(level)) / FEMTO:.3f}",
                             f"{float(mw.overlap(level)) / FEMTO:.3f}", f"{assume['sn_wiring_ff']:g}",
                             f"{total / FEMTO:.3f}"])
    out.append(table(["condition", "stored", "level (V)", "C_gate MS (fF)", "C_ov MS (fF)", "C_j MW (fF)",
                      "C_ov MW (fF)", "C_wire (fF)", "C_SN (fF)"], rows_out) + "\n")
    return out


def section_timing_drop(context):
    sizer, cell, assume, trial = context.sizer, context.cell, context.assume, context.trial
    limits = sizer.timing_limits(cell)
    setting = context.chosen["timing"]
    out = ["## Timing drop\n"]
    out.append("The timing bitline RBL_TIM carries M timing unit cells a row and is loaded as M data bitlines in "
               "parallel (section Reference and timing units), and the switches open when its units have pulled it "
               "down by D_T, which is when a data bitline holding a fresh 1 has fallen by D_T. D_T is the largest "
               "drop, in "
               f"{DROP_STEP / MILLI:.0f} mV steps, at which MR of that 1 is still saturated, V_DS >= V_GS - V_th "
               "with V_DS = V_RBL - V_mid and V_GS = V_RWL - V_mid, which is V_RBL >= V_RWL - V_th, and at which "
               f"the bitline stays at or above {assume['amplifier_common_mode_v']:g} V, the least input assumed for "
               "the NMOS StrongARM pair behind its isolation switches (its threshold and the headroom of its "
               "tail). V_mid comes from the stack solution at each drop. V_th is the constant-current threshold of "
               f"MR at its V_DS, the VGS at {THRESHOLD_CURRENT / NANO:g} nA times W / L, taken without body effect; "
               "the source of MR sits above ground, which would raise V_th and allow a larger drop, so leaving it "
               "out is on the safe side. Every condition is judged, including ff 85 C 1.98 V. Where a fresh 1 "
               f"does not reach a drop by the latest edge (t_max = {assume['maximum_delay_ns']:g} ns) that "
               "condition does not bound D_T. The drop sets the size of both swings, not their ratio.\n")
    out.append(table(["condition", "largest drop (mV)", "ended by", "reached by t_max (mV)", "V_mid (V)",
                      "V_DS (V)", "V_GS - V_th (V)"], [
        [item.condition.name, f"{item.drop / MILLI:.0f}", item.bound,
         f"{item.reach / MILLI:.0f}" if item.reach < item.condition.supply else "the whole supply",
         f"{item.middle:.3f}", f"{item.drain:.3f}", f"{item.overdrive:.3f}"] for item in limits]) + "\n")
    access = context.figures[sizer.access[0]] if sizer.access else None
    out.append(f"D_T is {trial.drop / MILLI:.0f} mV, set by {setting.bound} at {setting.condition.name}. "
               + (f"The sampling edge t_S = min(D_T C_RBL_TIM / (M I_1), t_max) at {access.condition.name} is "
                  f"{access.sampling_time / NANO:.2f} ns against t_RS = {assume['sampling_time_ns']:g} ns.\n"
                  if access else "\n"))
    return out


def section_units(context):
    sizer, spec, assume, trial, chosen = context.sizer, context.spec, context.assume, context.trial, context.chosen
    swing_condition = chosen["swing_condition"]
    out = ["## Reference and timing units\n"]
    nominal = context.figures[chosen["nominal"]]
    out.append("The reference of each row is N unit cells and its timing line M unit cells, copies of gc3t_cell "
               "written with a 1 on every write of the row. Every read line carries, besides its cells, what the "
               "benches stand in for the sense amplifier with: an amplifier input (a "
               f"{assume['amplifier_input_ff']:g} fF capacitor, the isolation switch, whose gate and junctions join "
               "line and input while it is on, and the dummy switch) and a precharge device, all taken from the "
               "stand-in device's tables at each condition with their junctions at no bias, since every node sits "
               f"near the supply. At {chosen['nominal'].name} an input is {nominal.input_capacitance / FEMTO:.2f} fF "
               f"and a precharge device {nominal.precharge_capacitance / FEMTO:.2f} fF. A data bitline carries "
               "C_RBL = C_column + C_input + C_precharge, with C_column = "
               f"{assume['rows']:g} (C_j(MR) + {assume['rbl_wiring_ff']:g} fF), the MR drain junctions at the "
               "supply and the wiring of every row. RBL_TIM carries an input and a precharge device for each timing "
               "unit, so C_RBL_TIM = M C_RBL and it falls by D_T when a data bitline holding a fresh 1 has; the "
               "first input is the detector's. RBL_REF carries the N cells of every row, an input for each of the "
               f"{assume['columns']:g} columns, its MOS capacitors and as many precharge devices as it carries data "
               "bitlines' load, rounded up: C_RBL_REF = N C_column + "
               f"{assume['columns']:g} C_input + C_load + P C_precharge. Each capacitor is a "
               f"{spec['choices']['load_device']} of W {spec['choices']['load_width_um']:g} um with its gate on the "
               "line and its source, drain and body at VSS, counted as cgg at VGS at the supply plus its two "
               "overlaps, since the line stays in inversion within a timing drop of the supply.\n")
    out.append("The sampling edge is t_S = D_T C_RBL_TIM / (M I_1), and the reference falls by "
               "f = N C_RBL / C_RBL_REF of a fresh 1's drop. The weakest sample is the lesser of two cases at each "
               f"condition. The worst cell of the block (z = {sizer.z:.2f}) is read against a nominal row: "
               "(I_w1 - f I_1) t_S / C_RBL for a 1 and (f I_1 - I_s0) t_S / C_RBL for a 0. The worst row has its "
               f"reference units weaker for a 0 and stronger for a 1 and its timing units stronger, each device of "
               f"the N or M units {sizer.row_z:.2f} sigma out over sqrt(N) or sqrt(M), read with the weakest of its "
               f"cells ({sizer.in_row_z:.2f} sigma): (I_w1,row - f I_ref,s) t_S,early / C_RBL for a 1 and "
               "(f I_ref,w - I_s0,row) t_S,early / C_RBL for a 0, with t_S,early = D_T C_RBL_TIM / (M I_tim,s). "
               "The timing units set the sampling edge of their row, so strong ones sample both swings early. "
               "The reference capacitors are chosen, among none and one to "
               f"{spec['choices']['load_count_max']} devices at every length of the tables, for the greatest "
               "margin of the weakest-sample swing over every condition, the least gate area winning a tie.\n")
    out.append(f"The chosen design has MS and MR in {context.read_device}, N = {trial.units} reference units, "
               f"M = {trial.timing_units} timing units, reference capacitors {load_text(trial.reference_load)} and "
               f"{nominal.reference_precharge} precharge devices on RBL_REF. Its figures at every condition:\n")
    out.append(table(["condition", "C_RBL (fF)", "C_RBL_REF (fF)", "C_RBL_TIM (fF)", "f", "I_1 (uA)",
                      "I_ref,w (uA)", "I_ref,s (uA)", "I_tim,s (uA)", "I_w1,row (uA)", "t_S (ns)",
                      "t_S,early (ns)", "worst cell 1 (mV)", "worst cell 0 (mV)", "worst row 1 (mV)",
                      "worst row 0 (mV)"], [
        [condition.name, f"{item.bitline_capacitance / FEMTO:.2f}", f"{item.reference_capacitance / FEMTO:.1f}",
         f"{item.timing_capacitance / FEMTO:.1f}", f"{item.position:.3f}", f"{item.one_current / MICRO:.3f}",
         f"{item.weak_reference_current / MICRO:.3f}", f"{item.strong_reference_current / MICRO:.3f}",
         f"{item.strong_timing_current / MICRO:.3f}", f"{item.row_one_current / MICRO:.3f}",
         f"{item.sampling_time / NANO:.2f}", f"{item.early_sampling_time / NANO:.2f}",
         f"{item.cell_one_swing / MILLI:.1f}", f"{item.cell_zero_swing / MILLI:.1f}",
         f"{item.row_one_swing / MILLI:.1f}", f"{item.row_zero_swing / MILLI:.1f}"]
        for condition, item in context.figures.items()]) + "\n")
    row = context.figures[swing_condition]
    out.append(f"At {swing_condition.name}, the corner of row {spec['mismatch']['swing_mismatch']['name']}, the "
               f"worst row's swings are {row.row_one_swing / MILLI:.1f} mV for a 1 and "
               f"{row.row_zero_swing / MILLI:.1f} mV for a 0, and the worst cell's {row.cell_one_swing / MILLI:.1f} "
               f"mV and {row.cell_zero_swing / MILLI:.1f} mV. The retention bench prints each row's first-read "
               "swing over its mismatch samples at that corner, which tests/test_units_proof.py holds to these "
               "figures.\n")
    out.append("Each device and each pair of counts up to "
               f"{spec['choices']['reference_units_max']} reference and {spec['choices']['timing_units_max']} timing "
               "units is sized: the least MS gate area, with its own timing drop and reference capacitors, whose "
               "weakest-sample swing, retention and sampling edge hold every target and whose cell fits the area "
               "limit as drawn, or else the candidate of greatest margin. The block area is the rows' cells "
               "(data, reference and timing) as drawn and the capacitors' gate area; the least block area that "
               "holds every target is chosen.\n")
    candidates = []
    for item in sorted(chosen["tried"], key=lambda option: (option.device, option.unit_cells, option.units)):
        met = item.margin >= 1.0
        candidates.append([
            item.device + (" (chosen)" if item is trial else ""), f"{item.units}", f"{item.timing_units}",
            f"{item.cell['ms_w']:g} x {item.cell['ms_l']:g}", load_text(item.reference_load),
            f"{item.drop / MILLI:.0f}", f"{item.margin:.2f}",
            set_by(item) if not met else "met", drawn(item),
            f"{sizer.block_area(item):.0f}" if met and not math.isnan(item.area) else ""])
    out.append(table(["MS and MR", "N", "M", "MS W x L (um)", "reference capacitors",
                      "D_T (mV)", "worst margin", "tightest figure", "cell area (um2)", "block area (um2)"],
                     candidates) + "\n")
    return out


def section_read(context):
    sizer, cell, limit, rows, spec = context.sizer, context.cell, context.limit, context.rows, context.spec
    out = ["## Read and storage devices\n"]
    out.append("The read current is that of the MS and MR stack with RWL and RBL at the supply, the middle node "
               "solved from the two tables (MR without its small body effect). The sampling edge is self-timed, "
               "and a fresh 1 has then dropped I_1 t_S / C_RBL, which is D_T C_RBL_TIM / (M C_RBL) wherever the "
               f"timing bitline fires. At the corners of row {rows['access']} "
               f"({', '.join(condition.name for condition in spec['access_corners'])}) t_S must be within "
               f"t_RS = {context.assume['sampling_time_ns']:g} ns, which leaves the rest of the "
               f"{limit['access']['max']:g} ns read access to the row driver, the latch and the output. The nominal "
               "swing is min((1 - f) I_1, f I_1 - I_0) t_S / C_RBL; the swings of the weakest sample are those of "
               f"section Reference and timing units. MS and MR share one width; MR stays at L {cell['mr_l']:g} um.\n")
    out.append(table(["condition", "1 level (V)", "I_1 (uA)", "I_0 (nA)", "worst 1 level (V)", "I_w1 (uA)",
                      "I_s0 (nA)", "t_S (ns)", "drop (mV)", "swing (mV)", "weakest 1 (mV)", "strongest 0 (mV)"], [
        [condition.name, f"{item.one_level:.3f}", f"{item.one_current / MICRO:.3f}",
         f"{item.zero_current / NANO:.4f}", f"{item.weak_level:.3f}", f"{item.weak_one_current / MICRO:.3f}",
         f"{item.strong_zero_current / NANO:.4f}", f"{item.sampling_time / NANO:.2f}", f"{item.drop / MILLI:.0f}",
         f"{item.swing / MILLI:.1f}", f"{item.weak_one_swing / MILLI:.1f}", f"{item.strong_zero_swing / MILLI:.1f}"]
        for condition, item in context.figures.items()]) + "\n")
    weakest = min(context.figures.values(), key=lambda item: item.sample_swing / sizer.swing_target(item.condition))
    side = "1" if weakest.weak_one_swing <= weakest.strong_zero_swing else "0"
    out.append(f"The weakest-sample swing against its target is {weakest.sample_swing / MILLI:.1f} mV, for a "
               f"stored {side} at {weakest.condition.name}, against "
               f"{sizer.swing_target(weakest.condition) / MILLI:g} mV. The weakest nominal swing is "
               f"{min(item.swing for item in context.figures.values()) / MILLI:.1f} mV.\n")
    return out


def section_retention(context):
    targets, limit = context.targets, context.limit
    hot_figures = context.hot_figures
    retention_limit = limit["retention"]["min"]
    out = ["## Retention\n"]
    out.append("t_ret = C_SN dV_SN / I_off for a stored 1, with its own C_SN. dV_SN is the change of SN "
               "that brings the swing down to the limit: a 1 fails when its read current falls to "
               "(f + swing / drop) I_1, a 0 when its read current rises to (f - swing / drop) I_1, with the "
               "reference held at its fresh position. I_off is the worst within 0.02 um of the MW length, with "
               "VDS at the 1 level for a stored 1 (WBL low) and at the supply for a stored 0 (WBL high). A stored "
               "0 is the source of MW, so its leakage falls as it rises: at a rise v MW sees VGS = -v and "
               "VDS = VDD - v, its current is I_off scaled by the table's I(0, VDS) / I(0, VDD) and "
               "I(0, VDS) / I(v, VDS) (the subthreshold slope mirrored about VGS 0, with no body effect), and "
               "t 0 is the integral of C_SN(v) / I(v) dv. The table gives C_SN and I_off of a 0 at SN 0 V.\n")
    out.append(table(["condition", "C_SN 1 (fF)", "dV 1 (mV)", "I_off 1 (pA)", "t 1 (us)", "C_SN 0 (fF)",
                      "dV 0 (mV)", "I_off 0 (pA)", "t 0 (us)"], [
        [item.condition.name, f"{item.one_capacitance / FEMTO:.3f}", f"{item.loss_one / MILLI:.1f}",
         f"{item.leakage_one / PICO:.3g}", f"{item.retention_one / MICRO:.1f}",
         f"{item.zero_capacitance / FEMTO:.3f}", f"{item.loss_zero / MILLI:.1f}",
         f"{item.leakage_zero / PICO:.3g}", f"{item.retention_zero / MICRO:.1f}"] for item in hot_figures]) + "\n")
    shortest = min(hot_figures, key=lambda item: item.retention)
    out.append(f"The shortest nominal hand retention is {shortest.retention / MICRO:.1f} us at "
               f"{shortest.condition.name}, a stored "
               f"{'1' if shortest.retention_one <= shortest.retention_zero else '0'}, against a target of "
               f"{targets['retention_margin'] * retention_limit:g} us.\n")

    out.append("## Retention of the worst cell\n")
    out.append("The worst cell starts from its own written 1, lower by the MW shift, and leaks through MW with "
               "its threshold lower by the same shift; both at once bound the two real cells, because the MW "
               "that leaks most writes the highest 1 and the one that writes the lowest 1 leaks least. A stored 1 "
               "is read through MS and MR shifted weaker and fails when that read falls to (f + swing / drop) I_1; "
               "a stored 0 is read through MS and MR shifted stronger and fails when that read rises to "
               "(f - swing / drop) I_1, rising as in section Retention. I_off is the window leakage raised by the "
               "factor of section Mismatch of the cell devices. The target is "
               f"{targets['worst_cell_retention_margin']:g} times the {retention_limit:g} us limit at every hot "
               "condition.\n")
    out.append(table(["condition", "start 1 (V)", "C_SN 1 (fF)", "dV 1 (mV)", "I_off 1 (pA)", "t 1 (us)",
                      "C_SN 0 (fF)", "dV 0 (mV)", "I_off 0 (pA)", "t 0 (us)"], [
        [item.condition.name, f"{item.weak_level:.3f}", f"{item.weak_capacitance / FEMTO:.3f}",
         f"{item.worst_loss_one / MILLI:.1f}", f"{item.worst_leakage_one / PICO:.3g}",
         f"{item.worst_retention_one / MICRO:.1f}", f"{item.zero_capacitance / FEMTO:.3f}",
         f"{item.worst_loss_zero / MILLI:.1f}", f"{item.worst_leakage_zero / PICO:.3g}",
         f"{item.worst_retention_zero / MICRO:.1f}"] for item in hot_figures]) + "\n")
    shortest = min(hot_figures, key=lambda item: item.worst_retention)
    out.append(f"The shortest worst-cell retention is {shortest.worst_retention / MICRO:.1f} us at "
               f"{shortest.condition.name}, a stored "
               f"{'1' if shortest.worst_retention_one <= shortest.worst_retention_zero else '0'}, against a target "
               f"of {targets['worst_cell_retention_margin'] * retention_limit:g} us.\n")
    return out


def section_short_write_length(context):
    sizer, cell, spec, rows = context.sizer, context.cell, context.spec, context.rows
    retention_limit = context.limit["retention"]["min"]
    out = ["## short_write_length\n"]
    out.append(f"The fault draws MW at L {SHORT_LENGTH:g} um. Its leakage factor is the off current at "
               f"L {SHORT_LENGTH:g} um over that at the chosen length, without the window, at every hot condition. "
               "The retention below uses the same point currents for the drawn and the faulted cell, on nominal "
               "devices, so the factor divides it.\n")
    fault_rows = []
    for item in context.hot_figures:
        condition = item.condition
        mw = sizer.cell.size(condition.process, condition.temperature, cell["mw_w"], cell["mw_l"])
        short = sizer.cell.size(condition.process, condition.temperature, cell["mw_w"], SHORT_LENGTH)
        factor_one = float(short.off_current(item.one_level) / mw.off_current(item.one_level))
        factor_zero = float(short.off_current(condition.supply) / mw.off_current(condition.supply))
        drawn_retention = min(hand.retention(item.one_capacitance, item.loss_one, item.leakage_one_point),
                              hand.retention(item.zero_capacitance, item.loss_zero, item.leakage_zero_point))
        faulted = min(hand.retention(item.one_capacitance, item.loss_one, item.leakage_one_point * factor_one),
                      hand.retention(item.zero_capacitance, item.loss_zero, item.leakage_zero_point * factor_zero))
        fault_rows.append([condition.name, f"{factor_one:.2f}", f"{factor_zero:.2f}",
                           f"{drawn_retention / MICRO:.1f}", f"{drawn_retention / (retention_limit * MICRO):.1f}",
                           f"{faulted / MICRO:.1f}", "yes" if faulted < retention_limit * MICRO else "no"])
    out.append(table(["condition", "factor, stored 1", "factor, stored 0", "retention drawn (us)",
                      "margin over the limit", "retention at L 0.15 (us)", "below the limit"], fault_rows) + "\n")
    caught = [row for row in fault_rows if row[-1] == "yes"]
    corners = {condition.name for condition in spec["retention_corners"]}
    at_corners = [row[0] for row in caught if row[0] in corners]
    out.append(("By hand, the fault takes retention below the limit at " + ", ".join(row[0] for row in caught) + "; "
                + (f"of these, {', '.join(at_corners)} " + ("is a corner" if len(at_corners) == 1 else "are corners")
                   if at_corners else "none is a corner")
                + f" of row {rows['retention']} ({', '.join(sorted(corners))}).\n")
               if caught else
               "By hand, the fault leaves retention above the limit at every hot condition: the drawn design's "
               "margin exceeds the leakage factor, so the fault stays a listed miss until a bench shows otherwise.\n")
    return out


def section_amplifier(context):
    amplifier = context.amplifier
    nmos, pmos = amplifier["nmos"], amplifier["pmos"]
    out = ["## Sense amplifier\n"]
    out.append("sigma_os^2 = sigma_in^2 + (sigma_latch_n^2 + sigma_latch_p^2) / G^2, with G = "
               f"{amplifier['gain']:g} and each sigma the difference sigma of a pair of that size, measured in the "
               f"kit's mismatch corner ({tables.MISMATCH_CORNER}, {tables.MISMATCH_TEMPERATURE:g} C) as the gate "
               f"voltage difference of {tables.MISMATCH_PAIRS} diode-connected pairs at "
               f"{tables.MISMATCH_CURRENT_DENSITY / MICRO:g} uA/um (seed {int(nmos.arrays['seed'])} for "
               f"{nmos.header['device']}, {int(pmos.arrays['seed'])} for {pmos.header['device']}). "
               "A = sigma sqrt(W L) is given for comparison only. The least gate area that meets the target is "
               "chosen, the shorter input pair winning a tie.\n")
    measured = []
    for mismatch_ in (nmos, pmos):
        for w, l, sigma, coefficient in zip(mismatch_.arrays["w"], mismatch_.arrays["l"], mismatch_.arrays["sigma"],
                                            mismatch_.arrays["coefficient"]):
            measured.append([mismatch_.header["device"], f"{w:g}", f"{l:g}", f"{sigma / MILLI:.2f}",
                             f"{coefficient / MILLI:.2f}"])
    out.append(table(["device", "W (um)", "L (um)", "pair sigma (mV)", "A (mV um)"], measured) + "\n")
    out.append(f"The input pair is W {amplifier['input'][0]:g} L {amplifier['input'][1]:g} um "
               f"({nmos.sigma(*amplifier['input']) / MILLI:.2f} mV), the NMOS latch pair W "
               f"{amplifier['latch_n'][0]:g} L {amplifier['latch_n'][1]:g} um "
               f"({nmos.sigma(*amplifier['latch_n']) / MILLI:.2f} mV) and the PMOS latch pair W "
               f"{amplifier['latch_p'][0]:g} L {amplifier['latch_p'][1]:g} um "
               f"({pmos.sigma(*amplifier['latch_p']) / MILLI:.2f} mV), which give sigma_os = "
               f"{amplifier['sigma'] / MILLI:.2f} mV against a target of {amplifier['target'] / MILLI:g} mV.\n")
    return out


def section_amplifier_devices(context):
    amplifier, assume, targets = context.amplifier, context.assume, context.targets
    devices, detail = amplifier["devices"], amplifier["detail"]
    switch, decided = detail["switch"], detail["decision"]
    out = ["## Sense amplifier devices\n"]
    out.append("Every other device of gc3t_sa is the least width of the tables (L 0.15 um) that holds its figure at "
               "every condition, the tail at the read access corner. The isolation switch must let its amplifier "
               "input follow the line within a fraction of the sampling edge, its lag tau = C_in / g_on (g_on "
               f"= I(V_SG, {amplifiers.LINEAR_VDS:g} V) / {amplifiers.LINEAR_VDS:g} V with the line a timing drop "
               "below the supply) at most "
               f"{targets['settle_fraction']:g} t_S. When it opens its channel charge Q_ch = C_gg (V_SG - |V_tp|) "
               "splits between the amplifier input and the line by their capacitances, and the half-width dummy "
               "switch takes half of it back, so an input rises by Q_ch (C_in / (C_in + C_line) - 1/2) / C_in. "
               "A data input shares with its own line, a reference input with an eighth of RBL_REF, and the "
               "difference of the two rises is held to the offset budget of row "
               f"{context.rows.get('offset_total', 'offset_total')} less three offset sigmas, "
               f"{detail['budget'] / MILLI:.1f} mV. This split is the fast-edge bound; the retention bench and "
               "sa_offset measure the rise on the drawn switches, and the swing at the latch inputs carries it.\n")
    rows = []
    for item in detail["switches"]:
        rows.append([f"{item['w']:g}", f"{item['dummy_w']:g}", f"{item['lag']:.3f} at {item['lag_condition'].name}",
                     f"{item['difference'] / MILLI:.1f} at {item['difference_condition'].name}"])
    out.append(table(["switch W (um)", "dummy W (um)", "largest lag (of t_S)", "widest rise difference (mV)"],
                     rows) + "\n")
    chosen_rows = switch["rows"]
    out.append(table(["condition", "line (V)", "C_in (fF)", "Q_ch (fC)", "data rise (mV)", "reference rise (mV)",
                      "lag (of t_S)"],
                     [[condition.name, f"{item['level']:.2f}", f"{item['amplifier'] / FEMTO:.2f}",
                       f"{item['charge'] / FEMTO:.2f}", f"{item['data'] / MILLI:.1f}",
                       f"{item['reference'] / MILLI:.1f}", f"{item['lag']:.3f}"]
                      for condition, item in chosen_rows.items()]) + "\n")
    out.append("The precharge device of RBL must pull the line back from the lowest level a fresh 1 reaches in the "
               f"{assume['maximum_delay_ns']:g} ns window to {targets['settle_mv']:g} mV below the supply within "
               f"the {assume['recovery_ns']:g} ns recovery, t = integral of C_RBL dV / I_p(V_SG = VDD, V_SD = VDD - "
               "V). RBL_REF carries as many of them as it carries data bitlines' load, so it recovers as fast. "
               "The reset devices pull X and the outputs from VSS to the same level in the same time. Each output "
               "of the latch drives one inverter, so that the SR latch of two NOR gates loads both outputs alike "
               "whatever it holds, and the inverter and the NOR gate turn DOUT over within "
               f"{targets['output_delay_ns']:g} ns with {assume['output_load_ff']:g} fF on it, each t = C (VDD / 2) "
               "/ I, the NOR gate's PMOS stacked. One width serves the inverters and the NOR gates.\n")
    rows = []
    for name in ("isolation", "isolation_dummy", "precharge", "reset", "output", "tail"):
        choice = devices[name]
        tried = ", ".join(f"W {w:g}: {amplifiers.figure_text(value, choice.unit)}" for w, value, _ in choice.tried)
        rows.append([name.replace("_", " "), choice.device, f"{choice.w:g}", f"{choice.l:g}", choice.equation,
                     f"{amplifiers.figure_text(choice.figure, choice.unit)} at {choice.condition.name}",
                     amplifiers.figure_text(choice.limit, choice.unit), "yes" if choice.met else "no", tried])
    out.append(table(["device", "kit model", "W (um)", "L (um)", "equation", "figure", "limit", "met", "tried"],
                     rows) + "\n")
    out.append("The decision time at "
               f"{targets['decision_input_mv']:g} mV is taken at the read access corner with the inputs at "
               f"{detail['common_mode']:.3f} V, the reference's level at the sampling edge. The inputs float on the "
               "pair's gates once the switches open, so the latch clock, pulling the tail node from a threshold "
               f"below them to VSS, takes them down to {decided.gate:.3f} V; the tail node then sits at "
               f"{decided.tail_node * 1000:.0f} mV with {decided.pair_current / MICRO:.1f} uA in each input device. "
               f"The X nodes fall by V_tn in t_1 = {decided.integration / PICO:.0f} ps, the outputs by |V_tp| in "
               f"t_2 = {decided.handover / PICO:.0f} ps, and the latch regenerates the integrated difference "
               f"(gain {decided.gain:.2f}) in t_3 = {decided.regeneration / PICO:.0f} ps, about the point where its "
               f"two inverters balance, each output at {decided.balance:.3f} V with "
               f"{decided.balance_current / MICRO:.2f} uA through them: "
               f"{decided.time / PICO:.0f} ps against {targets['decision_fraction']:g} of the "
               f"{targets['decision_time_ns']:g} ns target.\n")
    return out


def section_area(context):
    width, height = context.sizer.area.dimensions(context.cell)
    limit = context.limit
    out = ["## Cell area\n"]
    out.append(f"The generator `{context.spec['layout']}` draws the chosen cell {width:.3f} um by {height:.3f} um, "
               f"{width * height:.3f} um2 with its tap, against the {limit['area']['max']:g} um2 of row "
               f"{context.rows['area']}. The area is the bounding box of the GDS that Magic writes from a sizes file "
               "of the candidate. The block's rows hold "
               f"{context.assume['rows']:g} x ({context.assume['columns']:g} + {context.trial.unit_cells}) cells, "
               f"{context.sizer.block_area(context.trial):.0f} um2 with the capacitors' gate area.\n")
    return out


def section_write_sizes(context):
    out = ["## Write device sizes tried\n"]
    out.append("Widths are taken from the narrowest, each at the length of least worst-cell leakage and then at "
               "the longest length. The write time of the least MS gate area bounds each size's write margin. "
               "Sizes whose bound reaches the target are sized first, in that order, and the first that holds "
               "every target is kept. Without one, the others are sized from the largest bound down while the "
               "bound exceeds the margin kept, and the size of greatest margin over the read and write targets "
               "is kept. For each size sized, MS and MR, the units, the capacitors and the timing drop are chosen, "
               "then the write time is judged.\n")
    rows_out = [[f"{attempt['cell']['mw_w']:g}", f"{attempt['cell']['mw_l']:g}", attempt["why"],
                 f"{attempt['bound']:.2f}", attempt["trial"].device,
                 f"{attempt['cell']['ms_w']:g} x {attempt['cell']['ms_l']:g}",
                 f"{attempt['trial'].units} and {attempt['trial'].timing_units}",
                 f"{attempt['trial'].drop / MILLI:.0f}", f"{attempt['trial'].margin:.2f}",
                 "met" if attempt["read_met"] else set_by(attempt["trial"]), f"{attempt['write_worst'][0] / NANO:.3f}",
                 f"{attempt['write_worst'][1].name}, a {attempt['write_worst'][2]}"] for attempt in context.attempts]
    rows_out += [[f"{item['mw_w']:g}", f"{item['mw_l']:g}", item["why"], f"{item['bound']:.2f}", "", "", "", "", "",
                  "not sized: its bound cannot beat the margin kept", "", ""] for item in context.chosen["skipped"]]
    out.append(table(["MW W (um)", "MW L (um)", "length by", "write bound", "MS and MR", "MS W x L (um)",
                      "N and M", "D_T (mV)", "read margin", "read figure", "worst write (ns)", "at"], rows_out) + "\n")
    return out


def section_misses(context):
    sizer, trial = context.sizer, context.trial
    found = misses(sizer, context.spec, context.figures)
    if not found:
        return []
    out = ["## Targets missed\n"]
    out.append("Every hand figure of the chosen design below its target, with its condition:\n")
    out.append(table(["figure", "condition", "value", "target", "short by"], found) + "\n")
    out.append("The attempts to mend them are the MW sizes of section Write device sizes tried, the candidates of "
               "section Reference and timing units and the drops below.\n")
    weakest = min(context.figures.values(), key=lambda item: item.sample_swing / sizer.swing_target(item.condition))
    condition = trial.condition or weakest.condition
    steps = [DROP_STEP * step for step in range(1, int(round(trial.drop / DROP_STEP)) + 1)]
    drop_rows = []
    for step in steps:
        item = context.evaluate(condition, hot=condition in sizer.hot, drop=step)
        margin = sizer.judge(context.cell, trial.units, step, trial.timing_units, trial.reference_load)[0]
        drop_rows.append([f"{step / MILLI:.0f}" + (" (chosen)" if abs(step - trial.drop) < 1e-9 else ""),
                          f"{item.drop / MILLI:.0f}", f"{item.weak_one_swing / MILLI:.1f}",
                          f"{item.strong_zero_swing / MILLI:.1f}", f"{margin:.2f}"])
    out.append(f"At {condition.name}, with N = {trial.units} and M = {trial.timing_units}, each timing drop up to "
               f"D_T; a larger one takes MR out of saturation at {context.chosen['timing'].condition.name}:\n")
    out.append(table(["D_T (mV)", "drop (mV)", "weakest 1 (mV)", "strongest 0 (mV)", "worst margin"], drop_rows)
               + "\n")
    return out


def section_stand_ins(context):
    assume = context.assume
    out = ["## Bench stand-ins\n"]
    out.append("Until gc3t_sa is drawn, the retention and refresh benches stand in for the amplifier side of every "
               f"read line with these entries of `{context.spec['path'].name}`, from which the sizing takes the "
               "lines' load:\n")
    stand_ins = [("amplifier_input_ff", "a capacitor on each amplifier input", "fF"),
                 ("isolation_switch_um", "a pfet_01v8 isolation switch, W and L", "um"),
                 ("isolation_dummy_um", "a pfet_01v8 dummy switch on the amplifier side, W and L", "um"),
                 ("precharge_um", "a pfet_01v8 precharge device, W and L", "um")]
    out.append(table(["entry", "stands for", "value"], [
        [key, what, (" / ".join(f"{value:g}" for value in assume[key]) if isinstance(assume.get(key), list)
                     else f"{assume[key]:g}" if key in assume else "not given") + f" {unit}"]
        for key, what, unit in stand_ins]) + "\n")
    return out


def section_sizes(context):
    sizer, cell, trial, chosen, amplifier = context.sizer, context.cell, context.trial, context.chosen, \
        context.amplifier
    nmos, pmos = amplifier["nmos"], amplifier["pmos"]
    judged = chosen["judged"]
    out = ["## Sizes\n"]
    out.append(table(["device", "kit model", "W (um)", "L (um)", "set by"], [
        ["MW", context.device, f"{cell['mw_w']:g}", f"{cell['mw_l']:g}",
         (f"least worst-cell leakage at {judged[cell['mw_l']][1].name}" if chosen["why"] == "least worst-cell leakage"
          else "the longest length, for the least threshold mismatch")
         + f"; write time at {chosen['write_worst'][1].name}"],
        ["MS", context.read_device, f"{cell['ms_w']:g}", f"{cell['ms_l']:g}", set_by(trial)],
        ["MR", context.read_device, f"{cell['mr_w']:g}", f"{cell['mr_l']:g}", "width of MS"],
        ["input pair", nmos.header["device"], f"{amplifier['input'][0]:g}", f"{amplifier['input'][1]:g}",
         "offset at tt"],
        ["latch NMOS", nmos.header["device"], f"{amplifier['latch_n'][0]:g}", f"{amplifier['latch_n'][1]:g}",
         "offset at tt"],
        ["latch PMOS", pmos.header["device"], f"{amplifier['latch_p'][0]:g}", f"{amplifier['latch_p'][1]:g}",
         "offset at tt"],
    ]) + "\n")
    nominal = context.figures.get(chosen["nominal"]) or context.evaluate(chosen["nominal"])
    out.append(table(["choice", "value", "set by"], [
        ["reference unit count N", f"{trial.units}", "least block area (section Reference and timing units)"],
        ["timing unit count M", f"{trial.timing_units}", "least block area (section Reference and timing units)"],
        ["reference capacitors", load_text(trial.reference_load), "greatest weakest-sample margin"],
        ["precharge devices on RBL_REF", f"{nominal.reference_precharge}", "its load over a data bitline's"],
        ["reference position f", f"{nominal.position:.3f} at {chosen['nominal'].name}",
         f"{min(item.position for item in context.figures.values()):.3f} to "
         f"{max(item.position for item in context.figures.values()):.3f} over the conditions"],
        ["timing drop D_T", f"{trial.drop / MILLI:.0f} mV",
         f"{chosen['timing'].bound} at {chosen['timing'].condition.name}"],
    ]) + "\n")
    out.append(f"![gm/ID of MS]({context.pictures['gm_id']})\n")
    if context.unmet:
        out.append("## Unmet\n")
        out.append("\n".join(f"- {item}" for item in context.unmet) + "\n")
    else:
        out.append("Every design target above is met by hand.\n")
    return out


def section_drivers(context):
    return drivers.report_lines(context.chosen["drivers"]) if "drivers" in context.chosen else []


def section_timing(context):
    if "timing_detector" not in context.chosen:
        return []
    timed = context.chosen["timing_detector"]
    detail, rows, devices = timed.detail, timed.rows, timed.devices
    section, wire, targets = detail["section"], detail["wire"], detail["targets"]
    drop = context.trial.drop
    out = ["## Timing detector\n"]
    out.append(f"gc3t_timing opens the isolation switches of all {context.assume['columns']:g} amplifiers when RBL_TIM "
               f"has fallen by its trip drop, against the timing drop D_T = {drop / MILLI:.0f} mV. The detector is a "
               f"{devices['detector_p'].device} W {devices['detector_p'].w:g} L {devices['detector_p'].l:g} um from "
               f"VDD against a {devices['detector_n'].device} W {devices['detector_n'].w:g} L "
               f"{devices['detector_n'].l:g} um to VSS, both gates on RBL_TIM, and it trips where DET stands at half "
               "the supply, I_p(V_SG = D, V_SD = VDD / 2) = I_n(V_GS = VDD - D, V_DS = VDD / 2). Its trip follows "
               "the PMOS threshold, not the timing drop, so it is held only from below: the weakest-sample swing is "
               f"linear in the drop, and D is at least {section['drop_margin']:g} D_T target / swing at every "
               "condition. Of the pairs that hold that, load RBL_TIM with no more than the amplifier input they "
               f"stand in for and raise DET within {section['detector_rise_ns']:g} ns with "
               f"{DETECTOR_OVERDRIVE:g} V past the trip, the least greatest trip is chosen "
               f"({detail['detectors_tried']} pairs tried).\n")
    out.append(f"ISO = PRE_N (DET + TIMEOUT), through an inverter, two NAND gates and a driver of "
               f"{devices['isolation_p'].count} fingers, each stage sized to drive at most {section['fanout']:g} "
               "times its input. The switch counts as fully off once its gate is above VDD less "
               f"{section['off_margin_v']:g} V at the far column, and the driver is the least that brings the far "
               f"end there within {section['isolation_edge_ns']:g} ns, t = integral of C dV / (n I_p(VDD, V_SD)) "
               "plus the wire's R (C_wire + C) / 2 ln(VDD / (VDD - V)). The line runs over "
               f"{context.assume['columns']:g} columns, {wire.length:.2f} um of {section['wire_layer']} "
               f"{wire.width:g} um wide, {wire.resistance:.1f} ohm and {wire.capacitance / FEMTO:.2f} fF with the "
               "kit's nominal extraction rules. A replica of a switch gate at the far end (the switch's PMOS at "
               "least width against the weakest NMOS of the tables) raises SEEN, which drives ISO_N and, after "
               f"{detail['stages']} delay stages, CLK = SAE SEEN through a NAND gate and a clock driver of "
               f"{devices['clock_p'].count} fingers that brings the far latch to half the supply within "
               f"{section['clock_edge_ns']:g} ns. The dummies turn on and the latch fires only after the replica has "
               "seen the isolation edge, and the gap from the far switch being off to CLK at half the supply there "
               f"is held to {section['clock_gap_ps']:g} ps by hand at every condition.\n")
    out.append("The maximum delay is a replica of a timing unit cell: while SAE is high its write device, gate on "
               "SAE, writes its storage node as a 1 is written (the write curve of the cell), and its read stack "
               f"pulls TIMER, which carries {devices['timer_capacitor'].count} {devices['timer_capacitor'].device} "
               f"W {devices['timer_capacitor'].w:g} L {devices['timer_capacitor'].l:g} capacitors, from the supply "
               "to the switching point of the sense inverter, C dV/dt = -I(V_SN(t), V_TIMER), stepped in time. "
               "While SAE is low the storage node is held at VSS and TIMER at VDD, so the timer draws no current. "
               "The latest natural firing is t = D C_RBL_TIM / (M I_tim,w), the worst row's timing units weaker. The "
               f"capacitors are the fewest with SAE to ISO at least {section['timeout_margin']:g} times that and SAE "
               f"to CLK within {section['timeout_fraction']:g} of the {context.assume['maximum_delay_ns']:g} ns "
               "maximum delay at every condition.\n")
    out.append(table(["condition", "trip D (mV)", "D / D_T", "least D (mV)", "t_S at D (ns)", "latest firing (ns)",
                      "ISO off (ps)", "CLK at half (ps)", "gap (ps)", "ISO to CLK (ps)", "SAE to ISO (ns)",
                      "SAE to CLK (ns)"], [
        [condition.name, f"{row['drop'] / MILLI:.0f}", f"{row['drop'] / drop:.2f}", f"{row['least'] / MILLI:.0f}",
         f"{row['sampling'] / NANO:.2f}", f"{row['late'] / NANO:.2f}", f"{row['off'] / PICO:.0f}",
         f"{row['clock_at'] / PICO:.0f}", f"{row['gap'] / PICO:.0f}", f"{row['iso_to_clock'] / PICO:.0f}",
         f"{row['timeout_iso'] / NANO:.2f}", f"{row['timeout_clock'] / NANO:.2f}"]
        for condition, row in rows.items()]) + "\n")
    out.append("t_S at D is the sizing's sampling edge scaled by D / D_T, and the ISO and CLK times run from the edge "
               "into the isolation driver. The bench `python -m rajcellsizer.timing bench` runs the cell on the "
               "schematic amplifiers at every corner of the lock and the crossings.\n")
    out.append(table(["device", "kit model", "W (um)", "L (um)", "count"], [
        [key.replace("_", " "), item.device, f"{item.w:g}", f"{item.l:g}", f"{item.count}"]
        for key, item in devices.items()]) + "\n")
    return out


SECTIONS = (section_header, section_mismatch, section_write_length, section_write_width, section_storage_node,
            section_timing_drop, section_units, section_read, section_retention, section_short_write_length,
            section_amplifier, section_amplifier_devices, section_area, section_write_sizes, section_misses,
            section_stand_ins, section_drivers, section_timing, section_sizes)


def write(sizer, spec, build, chosen, attempts, amplifier, unmet, folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    context = Context(sizer, spec, build, chosen, attempts, amplifier, unmet, folder, command)
    out = []
    for section in SECTIONS:
        out += section(context)
    return "\n".join(out)
