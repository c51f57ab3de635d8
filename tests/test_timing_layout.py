"""The layout of gc3t_timing: it builds from the sizes file, follows it device by device, and refuses a sizes
file whose timing_detector section is missing or garbled."""

import re
import shlex
import sys
from collections import Counter

import pytest
import yaml

from conftest import CASES, ROOT, magic
from rajcellsizer.area import bounding_box

SCRIPT = ROOT / "layout" / "gc3t_timing.tcl"
SIZES = ROOT / "specs" / "gc3t_sizes.yaml"


def generator():
    # the generator imports sheet from its own folder, as it does when run as a script
    if str(ROOT / "xschem") not in sys.path:
        sys.path.insert(0, str(ROOT / "xschem"))
    import gc3t_timing
    return gc3t_timing


def build(folder, sizes=None):
    environment = {"LAYOUT_DIR": str(folder)}
    if sizes:
        environment["GC3T_SIZES"] = str(sizes)
    return magic(SCRIPT, environment)


def sizes_with(folder, change):
    document = yaml.safe_load(SIZES.read_text())
    change(document)
    path = folder / "sizes.yaml"
    path.write_text(yaml.safe_dump(document))
    return path


def labels(path):
    return {match[5]: match[0] for match in re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$",
                                                       path.read_text(), re.MULTILINE)}


def drawn_devices(folder):
    """Every extracted device as (model, w, l) in um, with the gate net where it is a port."""
    script = folder / "extract.tcl"
    script.write_text("load gc3t_timing -silent\nextract no all\nextract all\nquit -noprompt\n")
    result = magic(script, {}, cwd=folder)
    assert result.returncode == 0, result.stderr
    devices = Counter()
    for line in (folder / "gc3t_timing.ext").read_text().splitlines():
        if line.startswith("device "):
            fields = shlex.split(line)
            length, width = (int(field.split("=")[1]) * 0.005 for field in fields[7:9])
            devices[(fields[2].removeprefix("sky130_fd_pr__"), round(width, 3), round(length, 3))] += 1
    return devices


def schematic_devices(path):
    return Counter((model, round(w, 3), round(l, 3))
                   for _, model, w, l, _ in generator().devices(yaml.safe_load(path.read_text())))


def test_layout_builds_with_the_ports_of_the_schematic(tools, tmp_path):
    result = build(tmp_path)
    assert result.returncode == 0, result.stderr
    size = re.search(r"gc3t_timing: (\S+) x (\S+) um", result.stdout)
    assert size, result.stdout
    width, height = bounding_box(tmp_path / "gc3t_timing.gds", "gc3t_timing")
    print(f"gc3t_timing: {size[1]} x {size[2]} um drawn, bounding box {width:.3f} x {height:.3f} um")
    # the n-well and implants reach past the drawn box by at most their enclosure
    assert float(size[1]) <= width <= float(size[1]) + 0.5
    assert float(size[2]) <= height <= float(size[2]) + 0.5
    ports = labels(tmp_path / "gc3t_timing.mag")
    assert set(ports) == {name for name, _ in generator().PORTS}
    assert set(ports.values()) == {"metal2"}


@pytest.mark.parametrize("change", [
    None,
    # fewer switch drivers, two delay stages and the detector at regular threshold
    lambda d: d["timing_detector"].update(isolation_fingers=2, delay_stages=2,
                                          detector_p={"device": "pfet_01v8", "w": 3, "l": 0.15}),
])
def test_layout_follows_the_sizes_device_by_device(tools, tmp_path, change):
    sizes = sizes_with(tmp_path, change) if change else SIZES
    result = build(tmp_path, sizes)
    assert result.returncode == 0, result.stderr
    assert drawn_devices(tmp_path) == schematic_devices(sizes)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("timing_detector"), "has no timing_detector section"),
    (lambda d: d.update(timing_detector="garbled"), "timing_detector of"),
    (lambda d: d["timing_detector"].pop("select_n"), "has no device timing_detector.select_n"),
    (lambda d: d["timing_detector"]["fire_p"].update(w="2um"), "timing_detector.fire_p.w of"),
    (lambda d: d["timing_detector"]["fire_p"].pop("l"), "timing_detector.fire_p.l of"),
    (lambda d: d["timing_detector"]["clock_n"].update(l=0.1525), "off the 0.005 um grid"),
    (lambda d: d["timing_detector"]["logic_n"].update(l=0.145), "is below the least size"),
    (lambda d: d["timing_detector"]["logic_n"].update(w=0.415), "is below the least size"),
    (lambda d: d["timing_detector"]["detector_n"].update(device="nfet_01v8_nokit"), "is a nfet_01v8_nokit"),
    (lambda d: d["timing_detector"].update(isolation_fingers=0), "isolation_fingers = 0 must be a whole number"),
    (lambda d: d["timing_detector"].update(delay_stages=1), "delay_stages = 1 must be even"),
    (lambda d: d["timing_detector"]["timer_capacitor"].pop("count"), "timer_capacitor.count"),
    (lambda d: d["timing_detector"]["timer_capacitor"].update(count=-1), "must be a whole number"),
])
def test_bad_sizes_stop_the_layout(tools, tmp_path, change, message):
    result = build(tmp_path, sizes_with(tmp_path, change))
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gc3t_timing.gds").exists()
    assert not (tmp_path / "gc3t_timing.mag").exists()


@pytest.mark.parametrize("case, message", [
    ("timing_sizes_garbled.yaml", "is not valid YAML"),
    ("no_such_sizes.yaml", "cannot be read"),
])
def test_unreadable_sizes_stop_the_layout(tools, tmp_path, case, message):
    result = build(tmp_path, CASES / case)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gc3t_timing.gds").exists()


def test_a_failed_build_removes_the_last_layout(tools, tmp_path):
    assert build(tmp_path).returncode == 0
    assert build(tmp_path, sizes_with(tmp_path, lambda d: d.pop("timing_detector"))).returncode == 1
    assert not (tmp_path / "gc3t_timing.gds").exists()
