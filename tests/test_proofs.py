import math

import numpy as np
import pytest

from rajcellsizer import hand, spice, tables
from rajcellsizer import kit as kits

# the proof point
DEVICE = "nfet_01v8"
CORNER = "sf"
TEMPERATURE = 85.0
SUPPLY = 1.8
WIRING = 0.0
MW = (0.42, 0.18)
MW_SHORT = (0.42, 0.15)
MS = (1.0, 0.6)
MR = (1.0, 0.15)

SN_LEVELS = (1.0, 0.0)
READ_LEVELS = (1.2, 0.0)
WRITE_PULSE = 3e-9
WRITE_SETTLE = 20e-9

# sense amplifier input pair and a narrower one, at the bias of the mismatch table
OFFSET_SIZES = ((4.0, 0.5), (1.0, 0.5))
OFFSET_PAIRS = 100
OFFSET_SEED = 97


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def table_root(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("tables")
    tables.build(kit, [CORNER], [TEMPERATURE], root=root, devices=[DEVICE], jobs=1)
    return root


@pytest.fixture(scope="module")
def cell(table_root):
    table = tables.load(table_root, DEVICE, CORNER, TEMPERATURE)
    sizes = {"mw": MW, "mw_short": MW_SHORT, "ms": MS, "mr": MR}
    return {name: hand.Device(table, *size) for name, size in sizes.items()}


def instance(kit, name, drain, gate, source, body, size, diffusion=True):
    w, l = size
    line = f"X{name} {drain} {gate} {source} {body} {kit.model(DEVICE)} w={w:g} l={l:g}"
    if diffusion:
        area, perimeter = w * tables.DIFFUSION_LENGTH, 2 * (w + tables.DIFFUSION_LENGTH)
        line += f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
    return line


def simulate(kit, folder, name, netlist, control, section=CORNER, temperature=TEMPERATURE, seed=None):
    options = ".option gmin=1e-15 abstol=1e-15" + (f" seed={seed}" if seed is not None else "")
    deck = [f"rajcellsizer proof: {name}", f".lib {kit.model_library} {section}", f".temp {temperature:g}", options,
            *netlist, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    log = folder / f"{name}.log"
    found = spice.figures(spice.run("\n".join(deck), folder, name), log)
    for key, values in found.items():
        if len(values) != 1:
            raise spice.SpiceError(f"{log}: {len(values)} values of {key}")
    return {key: values[0] for key, values in found.items()}


def agrees(hand_value, simulated, tolerance):
    return abs(hand_value / simulated - 1.0) <= tolerance


def within_factor(hand_value, simulated, factor):
    return 1.0 / factor <= hand_value / simulated <= factor


def compare(label, hand_value, simulated, tolerance):
    for scale in (2.0, 0.5):
        assert not agrees(scale * hand_value, simulated, tolerance), f"{label}: a factor {scale:g} would pass"
    assert agrees(hand_value, simulated, tolerance), \
        f"{label}: hand {hand_value:.6g} against simulation {simulated:.6g} ({hand_value / simulated - 1:+.1%})"


# off current

@pytest.fixture(scope="module")
def off_simulation(kit, tmp_path_factory):
    netlist = [f"Vshort dshort 0 {SUPPLY:g}", f"Vlong dlong 0 {SUPPLY:g}",
               instance(kit, "long", "dlong", "0", "0", "0", MW),
               instance(kit, "short", "dshort", "0", "0", "0", MW_SHORT)]
    control = ["op", "let ioff_long = -i(vlong)", "let ioff_short = -i(vshort)", "print ioff_long ioff_short"]
    return simulate(kit, tmp_path_factory.mktemp("off"), "off", netlist, control)


@pytest.mark.parametrize("device, figure", [("mw", "ioff_long"), ("mw_short", "ioff_short")], ids=["L0.18", "L0.15"])
def test_off_current(cell, off_simulation, device, figure):
    compare(f"MW off current at {cell[device].l:g} um", float(cell[device].off_current(SUPPLY)),
            off_simulation[figure], 0.10)


def test_off_current_ratio_of_lengths(cell, off_simulation):
    ratio = float(cell["mw_short"].off_current(SUPPLY) / cell["mw"].off_current(SUPPLY))
    compare("off current L 0.15 over L 0.18", ratio, off_simulation["ioff_short"] / off_simulation["ioff_long"], 0.10)


# storage node capacitance

@pytest.fixture(scope="module")
def sn_simulation(kit, tmp_path_factory):
    # 100 Mohm holds SN within 0.2 mV against the MW leakage and is 300 times the SN reactance at 100 MHz
    netlist = []
    for index, level in enumerate(SN_LEVELS):
        netlist += [f"Vlevel{index} level{index} 0 {level:g}", f"Rhold{index} level{index} sn{index} 1e8",
                    f"Idrive{index} 0 sn{index} dc 0 ac 1",
                    instance(kit, f"mw{index}", "0", "0", f"sn{index}", "0", MW),
                    instance(kit, f"ms{index}", "0", f"sn{index}", "0", "0", MS)]
    control = ["op"]
    control += [f"let held{index} = v(sn{index})" for index in range(len(SN_LEVELS))]
    control += ["print " + " ".join(f"held{index}" for index in range(len(SN_LEVELS))), "ac lin 1 100meg 100meg"]
    for index in range(len(SN_LEVELS)):
        control += [f"let csn{index} = real(1 / (2 * pi * frequency * mag(v(sn{index}))))", f"print csn{index}"]
    return simulate(kit, tmp_path_factory.mktemp("sn"), "sn", netlist, control)


def sn_figures(cell, sn_simulation, level):
    index = SN_LEVELS.index(level)
    return float(hand.sn_capacitance(cell["mw"], cell["ms"], level, WIRING)), sn_simulation[f"csn{index}"]


@pytest.mark.parametrize("level", SN_LEVELS)
def test_sn_held_at_level(sn_simulation, level):
    assert sn_simulation[f"held{SN_LEVELS.index(level)}"] == pytest.approx(level, abs=1e-3)


# the hand figure once left out the MS gate overlaps, 0.493 fF here, and missed the 0 V level by 22.9 %
@pytest.mark.parametrize("level", [1.0, 0.0])
def test_sn_capacitance(cell, sn_simulation, level):
    capacitance, simulated = sn_figures(cell, sn_simulation, level)
    assert agrees(capacitance, simulated, 0.20), \
        f"C_SN at {level:g} V: hand {capacitance:.6g} against simulation {simulated:.6g}"


@pytest.mark.parametrize("level", SN_LEVELS)
def test_sn_capacitance_factor_two_fails(cell, sn_simulation, level):
    capacitance, simulated = sn_figures(cell, sn_simulation, level)
    for scale in (2.0, 0.5):
        assert not agrees(scale * capacitance, simulated, 0.20)


# write of a 1

@pytest.fixture(scope="module")
def write_simulation(kit, tmp_path_factory):
    # two copies, one held for the settle time and one whose WWL falls after the pulse
    edge = 10e-12
    netlist = [f"Vwbl wbl 0 pwl(0 0 {edge:g} {SUPPLY:g})",
               f"Vheld wwlheld 0 pwl(0 0 {edge:g} {SUPPLY:g})",
               f"Vpulse wwlpulse 0 pwl(0 0 {edge:g} {SUPPLY:g} {WRITE_PULSE:g} {SUPPLY:g} "
               f"{WRITE_PULSE + edge:g} 0)",
               instance(kit, "mwheld", "wbl", "wwlheld", "snheld", "0", MW),
               instance(kit, "msheld", "0", "snheld", "0", "0", MS),
               instance(kit, "mwpulse", "wbl", "wwlpulse", "snpulse", "0", MW),
               instance(kit, "mspulse", "0", "snpulse", "0", "0", MS),
               ".ic v(snheld)=0 v(snpulse)=0"]
    control = [f"tran 2p {WRITE_SETTLE:g} 0 5p",
               f"meas tran settled find v(snheld) at={WRITE_SETTLE:g}",
               "let target = 0.9 * settled",
               "meas tran rise90 when v(snheld)=$&target rise=1",
               f"meas tran before find v(snpulse) at={WRITE_PULSE:g}",
               f"meas tran after find v(snpulse) at={WRITE_PULSE + 1e-9:g}"]
    return simulate(kit, tmp_path_factory.mktemp("write"), "write", netlist, control)


def test_written_level_before_wwl_falls(cell, write_simulation):
    level = hand.level_after(hand.charge_curve(cell["mw"], cell["ms"], SUPPLY, WIRING), WRITE_PULSE)
    compare("SN at the end of the pulse", level, write_simulation["before"], 0.05)


def test_written_level_after_wwl_falls(cell, write_simulation):
    level = hand.written_one(cell["mw"], cell["ms"], SUPPLY, WIRING, WRITE_PULSE)
    compare("SN after WWL falls", level, write_simulation["after"], 0.05)


def test_wwl_fall_feedthrough(cell, write_simulation):
    # the sign matters too, so a step added on the falling edge fails here
    level = hand.level_after(hand.charge_curve(cell["mw"], cell["ms"], SUPPLY, WIRING), WRITE_PULSE)
    step = hand.feedthrough(cell["mw"], cell["ms"], level, SUPPLY, WIRING)
    simulated = write_simulation["before"] - write_simulation["after"]
    compare("SN step on the WWL fall", step, simulated, 0.25)
    assert not agrees(-step, simulated, 0.25)


def test_write_time_one(cell, write_simulation):
    time = hand.write_time_one(cell["mw"], cell["ms"], SUPPLY, WIRING, settle=WRITE_SETTLE)
    compare("write time of a 1", time, write_simulation["rise90"], 0.25)


# read current

@pytest.fixture(scope="module")
def read_simulation(kit, tmp_path_factory):
    netlist = [f"Vrwl rwl 0 {SUPPLY:g}", f"Vrbl rbl 0 {SUPPLY:g}"]
    for index, level in enumerate(READ_LEVELS):
        netlist += [f"Vsn{index} sn{index} 0 {level:g}", f"Vbitline{index} rbl bitline{index} 0",
                    instance(kit, f"mr{index}", f"bitline{index}", "rwl", f"middle{index}", "0", MR),
                    instance(kit, f"ms{index}", f"middle{index}", f"sn{index}", "0", "0", MS)]
    control = ["op"]
    for index in range(len(READ_LEVELS)):
        control += [f"let iread{index} = i(vbitline{index})", f"print iread{index}"]
    return simulate(kit, tmp_path_factory.mktemp("read"), "read", netlist, control)


def hand_read(cell, level):
    return float(hand.read_current(cell["ms"], cell["mr"], level, SUPPLY, SUPPLY)[0])


def test_read_current_of_a_one(cell, read_simulation):
    compare("read current at SN 1.2 V", hand_read(cell, 1.2), read_simulation["iread0"], 0.15)


def test_read_current_of_a_zero(cell, read_simulation):
    current, simulated = hand_read(cell, 0.0), read_simulation["iread1"]
    for scale in (2.0, 0.5):
        assert not within_factor(scale * current, simulated, 1.5)
    assert within_factor(current, simulated, 1.5), \
        f"read current at SN 0 V: hand {current:.6g} against simulation {simulated:.6g}"


# offset

@pytest.fixture(scope="module")
def offset_simulation(kit, tmp_path_factory):
    # drains tied to the gates and body to the tail, so each side sits at the diode bias of the table pairs
    netlist = ["Vgate gate 0 1"]
    for size, (w, l) in enumerate(OFFSET_SIZES):
        tail = 2 * tables.MISMATCH_CURRENT_DENSITY * w
        for pair in range(OFFSET_PAIRS):
            name = f"{size}_{pair}"
            netlist += [f"Itail{name} tail{name} 0 {tail:.6g}",
                        f"Va{name} gate da{name} 0", f"Vb{name} gate db{name} 0",
                        instance(kit, f"a{name}", f"da{name}", "gate", f"tail{name}", f"tail{name}", (w, l), False),
                        instance(kit, f"b{name}", f"db{name}", "gate", f"tail{name}", f"tail{name}", (w, l), False)]
    model = f"msky130_fd_pr__{DEVICE}"
    control = ["op"]
    for size in range(len(OFFSET_SIZES)):
        for pair in range(OFFSET_PAIRS):
            name = f"{size}_{pair}"
            gm = f"(@m.xa{name}.{model}[gm] + @m.xb{name}.{model}[gm]) / 2"
            control += [f"let offset_{name} = (i(va{name}) - i(vb{name})) / ({gm})", f"print offset_{name}"]
    figures = simulate(kit, tmp_path_factory.mktemp("offset"), "offset", netlist, control,
                       section=kit.mismatch(tables.MISMATCH_CORNER), temperature=tables.MISMATCH_TEMPERATURE,
                       seed=OFFSET_SEED)
    return [np.array([figures[f"offset_{size}_{pair}"] for pair in range(OFFSET_PAIRS)])
            for size in range(len(OFFSET_SIZES))]


@pytest.mark.parametrize("size", range(len(OFFSET_SIZES)), ids=[f"W{w:g}_L{l:g}" for w, l in OFFSET_SIZES])
def test_pair_sigma_by_differential_pair(table_root, offset_simulation, size):
    w, l = OFFSET_SIZES[size]
    mismatch = tables.load_mismatch(table_root, DEVICE)
    assert int(mismatch.arrays["seed"]) != OFFSET_SEED
    compare(f"pair sigma W {w:g} L {l:g}", mismatch.sigma(w, l), float(offset_simulation[size].std(ddof=1)), 0.30)


def test_offset_sigma_in_quadrature():
    assert hand.offset_sigma(3.0, 4.0, 4.0, 4.0) == pytest.approx(math.sqrt(9.0 + 2.0))
    assert hand.offset_sigma(3.0, 4.0, 4.0, 1.0) == pytest.approx(math.sqrt(41.0))


# threshold mismatch of single cell devices

# The kit's nfet_01v8 shifts each instance's threshold by 3.356 mV um over
# sqrt(L W) times a unit Gaussian, scaled by (0.008 * 8 / L + 0.992)
# (0.035 * 7 / W + 0.965) (0.001 * 56 / (W L) + 0.999), in its subcircuit in
# libs.tech/combined/continuous/models_fet.spice and the coefficient in
# models_global.spice.
KIT_SIZES = ((0.42, 0.15), (0.42, 0.5), (0.84, 0.23), (1.0, 0.3), (1.0, 1.0), (0.63, 0.6))


def kit_sigma(w, l):
    return 3.356e-3 / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) \
        * (0.001 * 56 / (w * l) + 0.999)


@pytest.mark.parametrize("size", KIT_SIZES, ids=[f"W{w:g}_L{l:g}" for w, l in KIT_SIZES])
def test_cell_device_sigma_against_the_kit_formula(table_root, size):
    # 64 instances give the sigma to about 9 %, so 30 % is more than three of its own sigma
    measured = tables.load_cell_mismatch(table_root, DEVICE).sigma(*size)
    compare(f"threshold sigma W {size[0]:g} L {size[1]:g}", measured, kit_sigma(*size), 0.30)


def test_cell_device_sigmas_agree_with_the_kit_formula_on_average(table_root):
    mismatch = tables.load_cell_mismatch(table_root, DEVICE)
    ratios = [mismatch.sigma(w, l) / kit_sigma(w, l) for w, l in tables.CELL_MISMATCH_SIZES]
    assert abs(float(np.mean(ratios)) - 1.0) < 0.05


# the worst write device over mismatch

WORST_MW = (0.84, 0.23)
WORST_VDS = 1.0
WORST_SAMPLES = 64
WORST_SEED = 61


@pytest.fixture(scope="module")
def worst_simulation(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("worst")
    inner = kit.model(DEVICE)
    netlist = [f"Vdrain drain 0 {WORST_VDS:g}"]
    control = ["op"]
    for index in range(WORST_SAMPLES):
        netlist += [f"Vsense{index} drain d{index} 0", instance(kit, f"w{index}", f"d{index}", "0", "0", "0", WORST_MW)]
        control += [f"let shift_{index} = @m.xw{index}.m{inner}[delvto]", f"let ioff_{index} = i(vsense{index})",
                    f"print shift_{index} ioff_{index}"]
    sampled = simulate(kit, folder, "worst", netlist, control, section=kit.mismatch(CORNER), seed=WORST_SEED)
    nominal = simulate(kit, folder, "nominal", [instance(kit, "n", "0", "0", "0", "0", WORST_MW)],
                       ["op", f"let shift = @m.xn.m{inner}[delvto]", "print shift"])
    return sampled, nominal["shift"]


def test_worst_write_device_off_current_against_the_kit_mismatch(table_root, worst_simulation):
    # the leakiest of 64 samples, whose threshold is lowest, against I_off times the factor of its own shift
    sampled, nominal_shift = worst_simulation
    worst = max(range(WORST_SAMPLES), key=lambda index: sampled[f"ioff_{index}"])
    lower = nominal_shift - sampled[f"shift_{worst}"]
    assert lower > 0
    table = tables.load(table_root, DEVICE, CORNER, TEMPERATURE)
    device = hand.Device(table, *WORST_MW)
    predicted = float(device.off_current(WORST_VDS)) * hand.lower_threshold_factor(device, lower, WORST_VDS)
    # the junction part is raised with the channel, which puts the hand figure a little high
    compare("off current of the leakiest sample", predicted, sampled[f"ioff_{worst}"], 0.25)


def test_lower_threshold_factor_against_the_subthreshold_slope(table_root):
    # exp(z sigma / (n kT/q)) with n kT/q from the table's gm/ID at VGS 0, an independent column of the table
    table = tables.load(table_root, DEVICE, CORNER, TEMPERATURE)
    device = hand.Device(table, *WORST_MW)
    shift = 3.28 * tables.load_cell_mismatch(table_root, DEVICE).sigma(*WORST_MW)
    row, column = table.index(*WORST_MW)
    drain = int(np.argmin(np.abs(table["vds"] - WORST_VDS)))
    slope = table["gm"][row, column][drain, 0] / table["id"][row, column][drain, 0]
    compare("worst-cell leakage factor", hand.lower_threshold_factor(device, shift, table["vds"][drain]),
            math.exp(shift * slope), 0.15)
