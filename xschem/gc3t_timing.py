#!/usr/bin/env python3
import itertools
import sys
from pathlib import Path

import yaml

from sheet import header, place, transistor

ROOT = Path(__file__).resolve().parent.parent
PORTS = [("RBL_TIM", "ipin"), ("PRE_N", "ipin"), ("SAE", "ipin"), ("ISO_FAR", "ipin"), ("ISO", "opin"),
         ("ISO_N", "opin"), ("CLK", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

COLUMNS = 12


class SizesError(Exception):
    pass


def inverter(name, key, output, source):
    return [(f"{name}_P", f"{key}_p", (output, source, "VDD", "VDD")),
            (f"{name}_N", f"{key}_n", (output, source, "VSS", "VSS"))]


def nand(name, key, output, first, second):
    """A two-input NAND gate; the first input, the later to arrive, has its NMOS at the output."""
    middle = f"{output}_N"
    return [(f"{name}_P0", f"{key}_p", (output, first, "VDD", "VDD")),
            (f"{name}_P1", f"{key}_p", (output, second, "VDD", "VDD")),
            (f"{name}_N0", f"{key}_n", (output, first, middle, "VSS")),
            (f"{name}_N1", f"{key}_n", (middle, second, "VSS", "VSS"))]


def count(timing, path, least=1):
    value = timing
    for key in path:
        value = value.get(key) if isinstance(value, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizesError(f"timing_detector.{'.'.join(path)} must be a whole number of at least {least}, "
                         f"not {value!r}")
    return value


def devices(sizes):
    """Name, size key and terminals (D G S B) of every device."""
    timing = sizes.get("timing_detector") if isinstance(sizes, dict) else None
    if not isinstance(timing, dict):
        raise SizesError("the sizes file has no timing_detector section")
    placed = [
        # the detector: DET rises once RBL_TIM has fallen by the trip drop
        ("MDET_P", "detector_p", ("DET", "RBL_TIM", "VDD", "VDD")),
        ("MDET_N", "detector_n", ("DET", "RBL_TIM", "VSS", "VSS")),
    ]
    placed += inverter("MDETB", "buffer", "DET_B", "DET")
    # FIRE = DET or the timeout; ISO_B = not (PRE_N and FIRE)
    placed += nand("MFIRE", "fire", "FIRE", "DET_B", "TIMEOUT_B")
    placed += nand("MSEL", "select", "ISO_B", "FIRE", "PRE_N")
    for finger in range(count(timing, ("isolation_fingers",))):
        placed += inverter(f"MISO{finger}", "isolation", "ISO", "ISO_B")
    # The replica of a switch gate sees the far end of ISO: SEEN rises once
    # it has passed the replica's switching point, near where a switch on a
    # line at the supply is off. ISO_N and CLK both follow SEEN, so that the
    # dummies turn on and the latch fires only after the switches are off.
    placed += [("MREP_P", "replica_p", ("SEEN_B", "ISO_FAR", "VDD", "VDD")),
               ("MREP_N", "replica_n", ("SEEN_B", "ISO_FAR", "VSS", "VSS"))]
    placed += inverter("MSEEN", "logic", "SEEN", "SEEN_B")
    for finger in range(count(timing, ("dummy_fingers",))):
        placed += inverter(f"MISON{finger}", "dummy", "ISO_N", "SEEN")
    stages = count(timing, ("delay_stages",), least=0)
    if stages % 2:
        raise SizesError(f"timing_detector.delay_stages must be even, not {stages}")
    previous = "SEEN"
    for stage in range(stages):
        node = "OFF" if stage == stages - 1 else f"DELAY{stage}"
        placed += inverter(f"MDELAY{stage}", "logic", node, previous)
        previous = node
    # CLK_B = not (SAE and the switches off)
    placed += nand("MENABLE", "enable", "CLK_B", previous, "SAE")
    for finger in range(count(timing, ("clock_fingers",))):
        placed += inverter(f"MCLK{finger}", "clock", "CLK", "CLK_B")
    # Maximum delay: a replica of a timing unit cell, written through its
    # own write device while SAE is high, pulls TIMER down from the supply.
    # While SAE is low its storage node is held at VSS and TIMER at VDD, so
    # the timer draws no current.
    placed += inverter("MSAEB", "logic", "SAE_B", "SAE")
    placed += [("MTIM_PRE", "timer_precharge", ("TIMER", "SAE", "VDD", "VDD")),
               ("MTIM_W", "timer_write", ("VDD", "SAE", "TIMER_SN", "VSS")),
               ("MTIM_RST", "timer_reset", ("TIMER_SN", "SAE_B", "VSS", "VSS")),
               ("MTIM_R", "timer_read", ("TIMER", "SAE", "TIMER_MID", "VSS")),
               ("MTIM_S", "timer_storage", ("TIMER_MID", "TIMER_SN", "VSS", "VSS"))]
    for index in range(count(timing, ("timer_capacitor", "count"), least=0)):
        placed.append((f"MTIM_C{index}", "timer_capacitor", ("VSS", "TIMER", "VSS", "VSS")))
    placed += inverter("MSENSE", "sense", "SENSE", "TIMER")
    placed += inverter("MSENSE2", "logic", "TIMEOUT_B", "SENSE")

    result = []
    for name, key, terminals in placed:
        size = timing.get(key)
        try:
            model, w, l = size["device"], float(size["w"]), float(size["l"])
        except (KeyError, TypeError, ValueError):
            raise SizesError(f"timing_detector.{key} must give a device, W and L") from None
        if not isinstance(model, str) or not model.startswith(("nfet_", "pfet_")) or min(w, l) <= 0:
            raise SizesError(f"timing_detector.{key} must be a kit transistor of positive W and L")
        result.append((name, model, w, l, terminals))
    return result


def schematic(sizes):
    lines = header("generated by xschem/gc3t_timing.py from specs/gc3t_sizes.yaml, do not edit", -1100, PORTS)

    labels = itertools.count(1)
    for index, (name, model, w, l, terminals) in enumerate(devices(sizes)):
        lines += transistor(name, model, w, l, terminals, *place(index % COLUMNS, index // COLUMNS), labels)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("gc3t_timing.sch")
    sizes_path = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "specs" / "gc3t_sizes.yaml"
    try:
        text = schematic(yaml.safe_load(sizes_path.read_text()))
    except (OSError, yaml.YAMLError, SizesError) as error:
        print(f"gc3t_timing.py: {error}", file=sys.stderr)
        sys.exit(2)
    target.write_text(text)
