import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from conftest import CASES, ROOT
from rajcellsizer import kit, size, timing

sys.path.insert(0, str(ROOT / "xschem"))
import gc3t_timing  # noqa: E402

NANO, PICO, MILLI, FEMTO = 1e-9, 1e-12, 1e-3, 1e-15
SPEC = ROOT / "specs" / "gc3t.yaml"
SIZES = ROOT / "specs" / "gc3t_sizes.yaml"
# the limits the cases are judged against: the sizing's maximum
# delay, the off margin, the late clock and the recovery of specs/gc3t.yaml
LIMITS = dict(maximum_ns=20.0, margin=0.1, late_ns=1.0, recovery_ns=3.9)


def judge(path):
    return timing.judge(*timing.read_result(path), **LIMITS)


def changed(tmp_path, old, new):
    text = (CASES / "timing_result.txt").read_text()
    assert old in text
    path = tmp_path / "result.txt"
    path.write_text(text.replace(old, new))
    return path


# the result file and its judgement

def test_the_written_result_passes():
    assert judge(CASES / "timing_result.txt") == []


def test_a_gap_of_minus_one_picosecond_fails():
    assert judge(CASES / "timing_result_gap_negative.txt") == [
        "slow: gap_ps = -1, CLK reaches half the supply before a switch is fully off"]


@pytest.mark.parametrize("value, fails", [("1", False), ("0", True)])
def test_a_gap_just_inside_passes_and_none_fails(tmp_path, value, fails):
    found = judge(changed(tmp_path, "fast.timeout_gap_ps = 240", f"fast.timeout_gap_ps = {value}"))
    assert bool(found) == fails


def test_a_timeout_past_the_maximum_delay_fails():
    assert judge(CASES / "timing_result_timeout_late.txt") == [
        "slow: timeout_clk_ns = 20, past the maximum delay of 20 ns"]


def test_a_timeout_just_within_the_maximum_delay_passes(tmp_path):
    assert judge(changed(tmp_path, "slow.timeout_clk_ns = 17.8", "slow.timeout_clk_ns = 19.999")) == []


def test_a_detector_that_never_fires_fails():
    assert judge(CASES / "timing_result_never_fired.txt") == ["slow: the detector never fired"]


@pytest.mark.parametrize("old, new, message", [
    ("slow.timeout_iso_ns = 17.3", "slow.timeout_iso_ns = 5.3", "not after the natural firing"),
    ("slow.late_iso_v = 1.62", "slow.late_iso_v = 1.519", "when SAE rose late"),
    ("fast.late_clk_ps = 134", "fast.late_clk_ps = 1001", "does not follow a late SAE"),
    ("fast.late_clk_ps = 134", "fast.late_clk_ps = -5", "does not follow a late SAE"),
    ("slow.reset_ns = 0.78", "slow.reset_ns = 3.91", "later than the 3.9 ns recovery"),
    ("fast.iso_idle_v = 0.05", "fast.iso_idle_v = 0.101", "while idle"),
    ("fast.clk_idle_v = 0.05", "fast.clk_idle_v = 0.101", "while idle"),
    ("slow.iso_n_idle_v = 1.57", "slow.iso_n_idle_v = 1.519", "ISO_N fell"),
    ("slow.tim_end_mv = -23", "slow.tim_end_mv = 350", "RBL_TIM fell"),
])
def test_each_limit_just_past_fails(tmp_path, old, new, message):
    found = judge(changed(tmp_path, old, new))
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("old, new", [
    ("slow.late_iso_v = 1.62", "slow.late_iso_v = 1.521"),
    ("fast.late_clk_ps = 134", "fast.late_clk_ps = 999"),
    ("slow.reset_ns = 0.78", "slow.reset_ns = 3.89"),
    ("fast.iso_idle_v = 0.05", "fast.iso_idle_v = 0.099"),
    ("slow.iso_n_idle_v = 1.57", "slow.iso_n_idle_v = 1.521"),
])
def test_each_limit_just_inside_passes(tmp_path, old, new):
    assert judge(changed(tmp_path, old, new)) == []


def test_a_missing_figure_fails(tmp_path):
    found = judge(changed(tmp_path, "fast.reset_ns = 0.44\n", ""))
    assert found == ["fast: no reset_ns"]


def test_a_corner_without_figures_fails(tmp_path):
    found = judge(changed(tmp_path, "corners = slow fast", "corners = slow fast lost"))
    assert found == ["lost: the detector never fired"]


@pytest.mark.parametrize("path, message", [
    (CASES / "timing_result_garbled.txt", "is not a number"),
    (CASES / "nothing.txt", "cannot be read"),
])
def test_a_garbled_or_missing_result_fails(path, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.read_result(path)


@pytest.mark.parametrize("old, new, message", [
    ("fast.supply_v = 1.98", "fast.supply_v 1.98", "cannot be read"),
    ("corners = slow fast", "# no corners", "names no corners"),
    ("fast.supply_v = 1.98", "fast.supply_v = 1.98\nfast.supply_v = 1.98", "a second time"),
    ("fast.supply_v = 1.98", "fast.supply_v = 1.98\nlost.supply_v = 1.8", "does not name: lost"),
    ("fast.supply_v = 1.98", "fast.supply_v = inf", "not a finite number"),
])
def test_a_result_that_cannot_be_read_fails(tmp_path, old, new, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.read_result(changed(tmp_path, old, new))


def test_the_judge_command_fails_on_a_failing_result(capsys):
    assert timing.main(["judge", str(CASES / "timing_result_gap_negative.txt")]) == 1
    assert "fail slow: gap_ps = -1" in capsys.readouterr().out
    assert timing.main(["judge", str(CASES / "timing_result.txt")]) == 0
    assert timing.main(["judge", str(CASES / "nothing.txt")]) == 2


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_least_and_greatest_are_picked_in_either_order(order):
    names, figures = timing.read_result(CASES / "timing_result.txt")
    found = timing.extremes(list(order), figures)
    assert found["gap_ps"] == ((235.0, "fast"), (420.0, "slow"))
    assert found["timeout_clk_ns"] == ((4.6, "fast"), (17.8, "slow"))
    assert found["trip_mv"] == ((700.0, "slow"), (712.0, "fast"))


# waveform measures

def test_a_crossing_is_interpolated_and_its_sense_kept():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert timing.crossing(times, values, 0.25, 0.0) == pytest.approx(0.25)
    assert timing.crossing(times, values, 0.25, 0.0, rising=False) == pytest.approx(1.75)
    assert timing.crossing(times, values, 0.25, 1.0) == pytest.approx(2.25)
    assert timing.crossing(times, values, 2.0, 0.0) is None
    assert timing.crossing(times, values, 0.5, 5.0) is None


def vectors(columns=2, fired=True):
    """Waveforms of a short bench: the detector fires 1 ns into the natural read, ISO follows and CLK 0.3 ns
    after ISO is off, the timeout 10 ns into its read, and the late SAE's CLK 0.2 ns after SAE."""
    times = np.linspace(0.0, timing.STOP, 200001)
    supply = 1.8

    def step(at, fall=None, width=0.05 * NANO):
        rise = np.clip((times - at) / width, 0.0, 1.0)
        if fall is not None:
            rise = rise * np.clip(1.0 - (times - fall) / width, 0.0, 1.0)
        return supply * rise

    natural, timeout, late = timing.NATURAL, timing.TIMEOUT, timing.LATE
    end = timing.WINDOW
    rbl = supply - np.clip((times - natural) / NANO, 0.0, None) * 0.6 * ((times > natural) & (times < natural + end))
    det = step(natural + 0.975 * NANO, natural + end) if fired else 0 * times
    iso = step(natural + 1.05 * NANO, natural + end) + step(timeout + 10 * NANO, timeout + end) \
        + step(late + 1.05 * NANO)
    clk = step(natural + 1.4 * NANO, natural + end) + step(timeout + 10.35 * NANO, timeout + end) \
        + step(late + timing.LATE_SAE + 0.225 * NANO)
    found = {"time": times, "v(vdd)": supply + 0 * times, "v(rbl_tim)": rbl, "v(xtiming.det)": det,
             "v(iso_far)": iso}
    for column in range(columns + 1):
        found[f"v(iso{column})"] = iso
        found[f"v(iso_n{column})"] = supply - iso
        found[f"v(clk{column})"] = clk
    return found


def test_measure_reads_the_sequence_from_its_waveforms():
    found = timing.measure(vectors(), 2, 0.1)
    assert found["fire_ns"] == pytest.approx(1.0 - 0.05, abs=0.002)
    assert found["trip_mv"] == pytest.approx(600 * 1.0, rel=0.01)
    assert found["gap_ps"] == pytest.approx(350 + 25 - 47.2, abs=2)
    assert found["timeout_clk_ns"] == pytest.approx(10.35 + 0.025 - 0.05, abs=0.002)
    assert found["late_clk_ps"] == pytest.approx(200, abs=2)
    assert found["reset_ns"] < 0.1 and found["iso_idle_v"] <= 0.1 and found["iso_n_idle_v"] >= 1.7


def test_a_detector_that_never_fires_leaves_its_trip_out():
    found = timing.measure(vectors(fired=False), 2, 0.1)
    assert "trip_mv" not in found and "fire_ns" not in found


def test_measure_refuses_a_short_or_garbled_run():
    found = vectors()
    short = {name: values[:1000] for name, values in found.items()}
    with pytest.raises(timing.TimingError, match="before"):
        timing.measure(short, 2, 0.1)
    found["v(clk1)"] = found["v(clk1)"].copy()
    found["v(clk1)"][5] = math.nan
    with pytest.raises(timing.TimingError, match="not one finite value"):
        timing.measure(found, 2, 0.1)
    del found["v(iso_far)"]
    with pytest.raises(timing.TimingError, match="no vector v\\(iso_far\\)"):
        timing.measure(found, 2, 0.1)


# hand equations

class Linear:
    """A device whose current rises linearly with its gate drive above a threshold, at any drain bias."""

    def __init__(self, slope, threshold=0.0):
        self.slope, self.threshold = slope, threshold

    def current(self, vgs, vds):
        return np.maximum(np.asarray(vgs, dtype=float) - self.threshold, 0.0) * self.slope + 0 * np.asarray(vds)


def test_trip_drop_is_where_the_pmos_overtakes_the_pull_down():
    # I_p = 10 uA/V (D - 0.3) against I_n = 1 uA/V (VDD - D - 0.3) at 1.8 V: D = (1.5 + 3) / 11 + ... solved
    pmos, nmos = Linear(10e-6, 0.3), Linear(1e-6, 0.3)
    expected = (1.8 - 0.3 + 10 * 0.3) / 11
    assert timing.trip_drop(pmos, nmos, 1.8) == pytest.approx(expected, abs=1e-5)
    # a stronger pull-down trips later, and one that is never beaten never trips
    assert timing.trip_drop(pmos, Linear(4e-6, 0.3), 1.8) > expected
    assert timing.trip_drop(Linear(0.0), Linear(1e-6, 0.0), 1.8) == math.inf


def test_an_edge_of_constant_current_is_c_dv_over_i():
    class Flat:
        def current(self, vgs, vds):
            return np.full_like(np.asarray(vds, dtype=float), 20e-6)

    # 10 fF from 0 to 1.7 V of a 1.8 V supply on 20 uA: 0.85 ns
    assert timing.edge(Flat(), 1, 10 * FEMTO, 1.8, 0.1) == pytest.approx(0.85 * NANO, rel=1e-3)
    assert timing.edge(Flat(), 2, 10 * FEMTO, 1.8, 0.1) == pytest.approx(0.425 * NANO, rel=1e-3)
    wire = timing.Wire(20.0, 0.14, 1000.0, 10 * FEMTO)
    # and the wire adds R (C_wire + C) / 2 ln(VDD / (VDD - V))
    extra = 1000.0 * 10 * FEMTO * math.log(1.8 / 0.1)
    assert timing.edge(Flat(), 1, 10 * FEMTO, 1.8, 0.1, wire) == pytest.approx(0.85 * NANO + extra, rel=1e-3)


# wiring from the kit's extraction rules

def test_wire_constants_come_from_the_kits_magic_tech_file():
    constants = timing.wire_constants(kit.load("sky130A"), "metal2")
    # the ngspice style of sky130A.tech: metal 2 at 125, 145 and 105 mohm per
    # square, 17.5, 23.5 and 14.0 aF/um2 and 37.76, 46.03 and 32.60 aF/um
    assert constants[""]["resistance"] == pytest.approx(0.125)
    assert constants["hrhc"]["resistance"] == pytest.approx(0.145)
    assert constants["lrlc"]["resistance"] == pytest.approx(0.105)
    assert constants[""]["area"] == pytest.approx(17.5e-18)
    assert constants["hrhc"]["fringe"] == pytest.approx(46.03e-18)
    assert constants["lrlc"]["area"] == pytest.approx(14.0e-18)
    wire = timing.wire_of(constants, "", 22.24, 0.14)
    assert wire.resistance == pytest.approx(0.125 * 22.24 / 0.14)
    assert wire.capacitance == pytest.approx(22.24 * (17.5e-18 * 0.14 + 2 * 37.76e-18))


def test_a_garbled_tech_file_and_an_unknown_layer_fail(tmp_path):
    real = kit.load("sky130A")
    (tmp_path / "sky130A.magicrc").write_text("")
    (tmp_path / "sky130A.tech").write_text("style ngspice variants ()\n variants ()\n resist (allm2)/metal2 125\n")
    fake = real.__class__(**{**real.__dict__, "magicrc": tmp_path / "sky130A.magicrc"})
    with pytest.raises(timing.TimingError, match="gives no area, fringe of metal2"):
        timing.wire_constants(fake, "metal2")
    with pytest.raises(timing.TimingError, match="no wiring layer 'metal9'"):
        timing.wire_constants(real, "metal9")
    (tmp_path / "sky130A.tech").unlink()
    with pytest.raises(timing.TimingError, match="cannot be read"):
        timing.wire_constants(fake, "metal2")


@pytest.mark.parametrize("res, cap, variant", [(None, None, ""), ("high", "high", "hrhc"), ("low", "low", "lrlc"),
                                               ("low", "high", "lrhc")])
def test_a_corners_res_and_cap_name_its_variant(res, cap, variant):
    assert timing.variant_of(res, cap) == variant


def test_a_corner_of_one_res_alone_is_refused():
    with pytest.raises(timing.TimingError, match="no extraction variant"):
        timing.variant_of("high", None)


# the specification section

@pytest.mark.parametrize("key, value, message", [
    ("off_margin_v", -0.1, "must be a number of 0 or more"),
    ("timeout_fraction", 1.5, "at most 1"),
    ("timeout_margin", 0.9, "at least 1"),
    ("fanout", "four", "must be a number"),
    ("detector_device", 3, "must be a name"),
])
def test_a_bad_timing_section_is_refused(key, value, message):
    spec = yaml.safe_load(SPEC.read_text())
    spec["timing_detector"][key] = value
    with pytest.raises(timing.TimingError, match=message):
        timing.read(spec)


def test_a_specification_without_the_section_is_refused():
    spec = yaml.safe_load(SPEC.read_text())
    del spec["timing_detector"]
    with pytest.raises(timing.TimingError, match="timing_detector is missing"):
        timing.read(spec)


def test_corners_are_read_with_their_res_and_cap(tmp_path):
    corners = timing.read_corners(ROOT / "signoff" / "gc3t_array.limits.toml", ROOT / "signoff" / "gc3t_crossings.toml")
    names = [corner.name for corner in corners]
    assert names == ["tt", "ss_hot", "ff_hot", "sf_hot", "fs_hot", "ss_cold", "sf_hot_low", "fs_hot_low",
                     "ff_hot_low", "ss_hot_low_rc", "ff_hot_high_rc", "ff_cold", "fs_cold"]
    assert corners[1].variant == "hrhc" and corners[9].variant == "lrlc" and corners[0].variant == ""
    (tmp_path / "bad.toml").write_text("[[corner]]\nname = 'x'\n")
    with pytest.raises(timing.TimingError, match="cannot be read"):
        timing.read_corners(tmp_path / "bad.toml")


# the schematic, held to the sizes file

def test_committed_schematic_is_the_generators(tmp_path):
    target = tmp_path / "gc3t_timing.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gc3t_timing.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / "gc3t_timing.sch").read_text()


def test_schematic_devices_follow_the_sizes_file():
    sizes = yaml.safe_load(SIZES.read_text())
    timed = sizes["timing_detector"]
    found = {}
    for block in re.findall(r"^C \{sky130_fd_pr/[^}]*\} \S+ \S+ \S+ \S+ \{([^}]*)\}",
                            (ROOT / "xschem" / "gc3t_timing.sch").read_text(), re.MULTILINE):
        attributes = dict(re.findall(r"(?:^|\s)(name|W|L|model)=([^\s\"']+)", block))
        found[attributes["name"]] = (attributes["model"], float(attributes["W"]), float(attributes["L"]))
    assert found["MDET_P"] == (timed["detector_p"]["device"], timed["detector_p"]["w"], timed["detector_p"]["l"])
    assert found["MTIM_S"] == (sizes["cell"]["read_device"], sizes["cell"]["ms"]["w"], sizes["cell"]["ms"]["l"])
    assert sum(name.startswith("MISO") and name.endswith("_P") and not name.startswith("MISON")
               for name in found) == timed["isolation_fingers"]
    assert sum(name.startswith("MTIM_C") for name in found) == timed["timer_capacitor"]["count"]
    assert sum(name.startswith("MDELAY") for name in found) == 2 * timed["delay_stages"]


@pytest.mark.parametrize("change, message", [
    (lambda timed: timed.pop("detector_p"), "detector_p must give a device"),
    (lambda timed: timed.update(delay_stages=1), "delay_stages must be even"),
    (lambda timed: timed.update(isolation_fingers=0), "isolation_fingers must be a whole number of at least 1"),
    (lambda timed: timed["timer_capacitor"].update(count="four"), "timer_capacitor.count must be a whole number"),
    (lambda timed: timed["fire_n"].update(w=0), "positive W and L"),
])
def test_a_bad_sizes_section_stops_the_generator(change, message):
    sizes = yaml.safe_load(SIZES.read_text())
    change(sizes["timing_detector"])
    with pytest.raises(gc3t_timing.SizesError, match=message):
        gc3t_timing.schematic(sizes)


def test_the_generator_refuses_a_sizes_file_without_the_section(tmp_path):
    (tmp_path / "sizes.yaml").write_text("cell: {}\n")
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / "gc3t_timing.py"), str(tmp_path / "out.sch"),
                             str(tmp_path / "sizes.yaml")], capture_output=True, text=True)
    assert result.returncode == 2 and "no timing_detector section" in result.stderr
    assert not (tmp_path / "out.sch").exists()


def test_netlist_has_the_ports_in_order(tools, tmp_path):
    from test_ref import netlist, project_copy

    lines = netlist(project_copy(tmp_path), "gc3t_timing")
    assert ".subckt gc3t_timing RBL_TIM PRE_N SAE ISO_FAR ISO ISO_N CLK VDD VSS" in lines
    assert not any("m=" in line and not line.rstrip().endswith("m=1") for line in lines if line.startswith("X"))


def test_the_bench_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(timing.TimingError, match="is missing; make netlists writes it"):
        timing.load_bench(SPEC, SIZES, tmp_path)


# hand figures against the bench at one corner

CORNER = "ss_cold"
CONDITION = size.Condition("ss", -40.0, 1.62)
# At ss_cold the bench's trip drop read 1.04 times the hand figure, its
# ISO-to-CLK delay 1.49 times and its SAE-to-CLK maximum delay 1.13 times
# (the hand CLK path takes the replica's NMOS at full drive). Each window
# fails a hand figure half or twice as large.
WINDOWS = {"trip": (0.8, 1.25), "delay": (1.05, 1.95), "maximum": (0.8, 1.5)}


@pytest.fixture(scope="module")
def corner_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timing")
    code = timing.main(["bench", "--corners", CORNER, "--output", str(folder), "--jobs", "1"])
    names, figures = timing.read_result(folder / timing.RESULT)
    return code, figures[CORNER]


@pytest.fixture(scope="module")
def hand():
    return timing.committed(SPEC, SIZES, CONDITION)


def ratio_holds(measured, figure, window):
    low, high = window
    return low <= measured / figure <= high


def test_the_bench_passes_at_its_corner(corner_run):
    code, found = corner_run
    assert code == 0, found


@pytest.mark.parametrize("scale, holds", [(1.0, True), (0.5, False), (2.0, False)])
def test_trip_drop_against_the_bench(corner_run, hand, scale, holds):
    assert ratio_holds(corner_run[1]["trip_mv"] * MILLI, scale * hand["drop"], WINDOWS["trip"]) == holds


@pytest.mark.parametrize("scale, holds", [(1.0, True), (0.5, False), (2.0, False)])
def test_iso_to_clk_delay_against_the_bench(corner_run, hand, scale, holds):
    assert ratio_holds(corner_run[1]["iso_to_clk_ps"] * PICO, scale * hand["iso_to_clock"], WINDOWS["delay"]) == holds


def test_a_swapped_edge_fails_the_delay(corner_run, hand):
    # the delay taken to ISO falling back at reset instead of rising is the wrong edge by the whole window
    wrong = corner_run[1]["iso_to_clk_ps"] * PICO + timing.WINDOW
    assert not ratio_holds(wrong, hand["iso_to_clock"], WINDOWS["delay"])


@pytest.mark.parametrize("scale, holds", [(1.0, True), (0.5, False), (2.0, False)])
def test_maximum_delay_against_the_bench(corner_run, hand, scale, holds):
    assert ratio_holds(corner_run[1]["timeout_clk_ns"] * NANO, scale * hand["timeout_clock"],
                       WINDOWS["maximum"]) == holds
