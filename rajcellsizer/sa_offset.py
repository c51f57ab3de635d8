import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from rajcellsizer import retention
from rajcellsizer.retention import PINS, Sheet, line_load, pfet

NANO, MILLI = 1e-9, 1e-3
ROWS = COLUMNS = 8
DEFAULT_SPEC = Path("specs/gc3t.yaml")
DEFAULT_SIZES = Path("specs/gc3t_sizes.yaml")

# one decision: the line sources let go, the isolation switches open, and
# the latch clock follows 0.5 ns after the isolation edge, standing in for
# the fixed delay that gc3t_array has yet to set (design review, R18)
RELEASE = 0.1 * NANO
ISOLATE = 0.2 * NANO
EDGE = 0.1 * NANO
LATCH_DELAY = 0.5 * NANO
CLOCK = ISOLATE + LATCH_DELAY + EDGE / 2
# each step is judged by the sign of the outputs' difference 1 ns after the
# clock, well past their common fall: 0.3 ns after it, at ss_hot with a tail
# of W 0.63, both outputs still stood about 1.3 V and the search ended 183 mV
# from the trip point. At ss_hot the latch regenerates slowly: 1 ns after the
# clock the difference was about twelve times the input's distance from the
# trip point, 1.3 mV at 0.16 mV. A step whose outputs lie within BALANCED of
# each other, both below FIRED of the supply, has its inputs at the trip
# point, to far less than the search's step, and ends the search there (in
# one of the 30 samples of a missized_input copy, 8 uV from the trip point);
# outputs that stand together above it have not fired, and fail the run.
JUDGED = CLOCK + 1.0 * NANO
BALANCED = 0.1 * MILLI
FIRED = 0.75
STOP = JUDGED + 0.05 * NANO
DECIDED = CLOCK + 1.5 * NANO
# the input just before the latch clock, once the switches are off
SAMPLE = ISOLATE + LATCH_DELAY - 0.05 * NANO

# trip search on the data line's difference from RBL_REF
SPAN = 0.25
BISECTIONS = 10
DECISION_INPUT = 0.06
# below the lowest supply, in the latch's 1 state at every corner
HELD_ONE = 1.5

PINS["gc3t_sa.sym"] = {"PRE_N": (-100, -80), "ISO": (-100, -40), "ISO_N": (-100, 0), "CLK": (-100, 40),
                       "RBL": (100, -80), "RBL_REF": (100, -40), "DOUT": (100, 40), "VDD": (0, -120),
                       "VSS": (0, 120)}
PINS["devices/switch_ngspice.sym"] = {"P": (0, -30), "M": (0, 30), "CP": (-40, 0), "CM": (-40, 20)}


class OffsetError(Exception):
    pass


@dataclass
class Bench:
    reference_units: int
    reference_load: object
    reference_precharge: int
    precharge: tuple
    position: float
    timing_drop: float


def load(spec_path=DEFAULT_SPEC, sizes_path=DEFAULT_SIZES):
    try:
        cells = retention.load(spec_path, sizes_path)
    except retention.BenchError as error:
        raise OffsetError(str(error)) from None
    sizes = yaml.safe_load(Path(sizes_path).read_text())
    try:
        precharge = sizes["sense_amplifier"]["precharge"]
        dimensions = (float(precharge["w"]), float(precharge["l"]))
        position = float(sizes["reference"]["position"])
    except (KeyError, TypeError, ValueError) as error:
        raise OffsetError(f"{sizes_path}: the sense amplifier's precharge or the reference position cannot be "
                          f"read ({error})") from None
    if not 0 < position < 1 or min(dimensions) <= 0:
        raise OffsetError(f"{sizes_path}: the reference position must lie between 0 and 1 and the precharge "
                          "size must be positive")
    return Bench(cells.reference_units, cells.reference_load, cells.reference_precharge, dimensions, position,
                 cells.timing_drop)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def control(bench):
    """The trip search: each step moves the data line's difference from RBL_REF and runs one decision, the
    mismatch of the sample held across reset. OUTN above OUTP reads a 1, a data line below its trip point."""
    stop, judged, sample = f"{STOP:.12g}", f"{JUDGED:.12g}", f"{SAMPLE:.12g}"
    clock, decided, end = f"{CLOCK:.12g}", f"{DECIDED:.12g}", f"{DECIDED + 0.05 * NANO:.12g}"
    return "\n".join([
        # The trip point moved by 3 mV between reltol 1e-4 and 1e-5, and by
        # less than 0.1 mV at 1e-5 with a tenth of the largest step; at 1e-6
        # some decisions stop on a time step too small.
        ".option trtol=1 reltol=1e-5",
        ".control",
        "set num_threads=1",
        "save v(dout0) v(vdd) v(xsa0.in) v(xsa0.in_ref) v(xsa0.outn) v(xsa0.outp)",
        f"let low = {-SPAN:g}",
        f"let high = {SPAN:g}",
        "let step = 0",
        f"while step < {BISECTIONS}",
        "  let middle = (low + high) / 2",
        "  alterparam dv = $&middle",
        "  reset",
        f"  tran 10p {stop} 0 20p",
        f"  meas tran negative find v(xsa0.outn) at={judged}",
        f"  meas tran positive find v(xsa0.outp) at={judged}",
        f"  meas tran rail find v(vdd) at={judged}",
        "  echo step $&step line difference $&middle outputs $&negative $&positive",
        f"  if abs(negative - positive) < {BALANCED:g}",
        f"    if negative > {FIRED:g} * rail",
        "      echo the latch has not fired by the judging time",
        "      quit 1",
        "    end",
        "    echo the latch is balanced at step $&step: its inputs are at the trip point",
        "    let low = middle",
        "    let high = middle",
        "    break",
        "  end",
        "  if negative > positive",
        "    let low = middle",
        "  else",
        "    let high = middle",
        "  end",
        "  let step = step + 1",
        "end",
        # a trip point outside the span leaves a bound unmoved: no offset
        # is printed, and the run fails
        f"if low = {-SPAN:g}",
        "  echo trip point below the search span",
        "  quit 1",
        "end",
        f"if high = {SPAN:g}",
        "  echo trip point above the search span",
        "  quit 1",
        "end",
        # the trip point, read at the latch inputs before the clock, where
        # the switches' charge has already landed: the swing benches count
        # that charge, so it is left out of the offset
        "let middle = (low + high) / 2",
        "alterparam dv = $&middle",
        "reset",
        f"tran 10p {stop} 0 20p",
        f"meas tran data find v(xsa0.in) at={sample}",
        f"meas tran reference find v(xsa0.in_ref) at={sample}",
        "let offset_mv = 1000 * (data - reference)",
        "let common_mode_v = (data + reference) / 2",
        "print offset_mv",
        "print common_mode_v",
        # the same trip point on the lines, and what the switches moved
        # the inputs' difference by from the lines' as they opened
        "let line_mv = 1000 * middle",
        "let injection_mv = offset_mv - line_mv",
        "print line_mv",
        "print injection_mv",
        # decision time with the inputs 60 mV past the trip point, a 0 read,
        # which the SR latch must hold on DOUT: from the clock's middle until
        # OUTP stands half the supply above OUTN, where the hand figure ends
        f"let past = middle + {DECISION_INPUT:g}",
        "alterparam dv = $&past",
        "reset",
        f"tran 10p {end} 0 20p",
        f"meas tran supply find v(vdd) at={decided}",
        f"meas tran held find v(dout0) at={decided}",
        "let threshold = supply / 2",
        "let apart = v(xsa0.outp) - v(xsa0.outn)",
        f"meas tran crossed when apart = threshold rise=1 td={clock}",
        f"let decision_ns = (crossed - {clock}) * 1e9",
        "if held > threshold",
        "  echo DOUT does not hold the 0 read 60 mV past the trip point",
        "  quit 1",
        "end",
        "print decision_ns",
        ".endc",
    ])


def schematic(bench):
    sheet = Sheet()
    sheet.text("generated by rajcellsizer.sa_offset (make benches), do not edit", 0, -600)
    sheet.text("sa_offset bench: eight gc3t_sa on their data lines of eight gc3t_cell each and on one RBL_REF with "
               f"{bench.reference_units * ROWS} reference unit cells; trip search on column 0", 0, -560)

    # supply, clocks and the line level: RBL_REF sits where the reference
    # falls to by the sampling edge, f D_T below the supply
    level = f"vdd - {bench.position * bench.timing_drop:.6g}"
    rise = [(0, 0), (ISOLATE, 0), (ISOLATE + EDGE, "{vdd}")]
    fall = [(0, "{vdd}"), (ISOLATE, "{vdd}"), (ISOLATE + EDGE, 0)]
    clock = [(0, 0), (ISOLATE + LATCH_DELAY, 0), (ISOLATE + LATCH_DELAY + EDGE, "{vdd}")]
    release = [(0, 1), (RELEASE, 1), (RELEASE + EDGE, 0)]
    sources = [("Vvdd", "VDD", "{vdd}"), ("VPRE_N", "PRE_N", "{vdd}"), ("VISO", "ISO", pwl(rise)),
               ("VISO_N", "ISO_N", pwl(fall)), ("VCLK", "CLK", pwl(clock)), ("VHOLD", "HOLD", pwl(release))]
    for index, (name, node, value) in enumerate(sources):
        sheet.place("devices/vsource.sym", 120 * index, -400, {"name": name, "value": value},
                    {"p": node, "m": "GND"})

    # every line is held at its level by an ideal source until the release
    lines = [(f"RBL{column}", f"{{{level} + dv}}" if column == 0 else f"{{{level}}}") for column in range(COLUMNS)]
    lines.append(("RBL_REF", f"{{{level}}}"))
    for index, (line, value) in enumerate(lines):
        x = 150 * index
        sheet.place("devices/vsource.sym", x, -250, {"name": f"V{line}", "value": value},
                    {"p": f"SET_{line}", "m": "GND"})
        sheet.place("devices/switch_ngspice.sym", x + 60, -250, {"name": f"S{line}", "model": "line_switch"},
                    {"P": f"SET_{line}", "M": line, "CP": "HOLD", "CM": "GND"})

    # the measured column's data line of eight cells, RBL_REF with every
    # row's reference units; the other columns' lines only feed their own
    # amplifiers, which reach column 0 through RBL_REF alone
    for column in range(1):
        for row in range(ROWS):
            sheet.place("gc3t_cell.sym", 300 * column, 200 * row, {"name": f"Xcell{row}_{column}"},
                        {"WWL": "GND", "RWL": "GND", "WBL": "GND", "RBL": f"RBL{column}", "VSS": "GND"})
    for row in range(ROWS):
        for unit in range(bench.reference_units):
            sheet.place("gc3t_cell.sym", 300 * (COLUMNS + unit), 200 * row, {"name": f"Xref{row}_{unit}"},
                        {"WWL": "GND", "RWL": "GND", "WBL": "GND", "RBL": "RBL_REF", "VSS": "GND"})
    y = 200 * ROWS + 200
    line_load(sheet, "Mload_ref", 0, y, "RBL_REF", bench.reference_load)
    # one precharge device each, since a finger of the least width trips
    # the kit's bin check when drawn as fingers of one instance
    for unit in range(bench.reference_precharge):
        pfet(sheet, f"Mpre_rbl_ref{unit}", 200 + 100 * unit, y, "RBL_REF", "PRE_N", "VDD", bench.precharge)

    # the amplifiers, all eight reference switches on RBL_REF
    for column in range(COLUMNS):
        sheet.place("gc3t_sa.sym", 300 * column, y + 300, {"name": f"Xsa{column}"},
                    {"PRE_N": "PRE_N", "ISO": "ISO", "ISO_N": "ISO_N", "CLK": "CLK", "RBL": f"RBL{column}",
                     "RBL_REF": "RBL_REF", "DOUT": f"DOUT{column}", "VDD": "VDD", "VSS": "GND"})

    # Every SR latch starts holding a 1. Left to the operating point it
    # would sit between its states and fall into one during the decision,
    # coupling into the outputs; the decision run then turns it over to 0.
    held = " ".join(f"v(DOUT{column})={HELD_ONE:g}" for column in range(COLUMNS))
    deck = "\n".join([".param dv=0", ".model line_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15", f".ic {held}",
                      control(bench)])
    sheet.place("sky130_fd_pr/corner.sym", 600, y + 600, {"name": "CORNER", "only_toplevel": "true",
                                                          "corner": "tt"})
    sheet.place("devices/code_shown.sym", 900, y + 600, {"name": "CONTROL", "only_toplevel": "true",
                                                         "value": "\n" + deck + "\n"})
    return sheet.source()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rajcellsizer.sa_offset")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("schematic", help="type out the sa_offset bench from the sizes file")
    write.add_argument("target", type=Path)
    write.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    write.add_argument("--sizes", type=Path, default=DEFAULT_SIZES)
    arguments = parser.parse_args(argv)
    try:
        text = schematic(load(arguments.spec, arguments.sizes))
    except OffsetError as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 2
    arguments.target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
