import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import yaml

DEFAULT_OFFSET = Path("build/offset/offset.json")
DEFAULT_SWINGS = Path("specs/gc3t_swings.yaml")
DEFAULT_BENCH = Path("benches/sa_decision.sch")
OFFSET_ALLOWANCE_MV = 30.0
FIGURE = re.compile(r"^(first_swing_(?:one|zero)_mv) = (\S+)$", re.MULTILINE)


class DecisionError(Exception):
    pass


def error_probability(swing_mv, sigma_mv, allowance_mv=OFFSET_ALLOWANCE_MV):
    """Phi(-(swing - allowance) / sigma): a read whose swing, less the offset allowance, noise overturns."""
    if not sigma_mv > 0 or not math.isfinite(sigma_mv):
        raise DecisionError(f"the noise sigma must be a positive number, not {sigma_mv}")
    if not math.isfinite(swing_mv):
        raise DecisionError(f"the swing must be a number, not {swing_mv}")
    margin = (swing_mv - allowance_mv) / sigma_mv
    return 0.5 * math.erfc(margin / math.sqrt(2)), margin


def corner_sigma(record, corner, comparator_mv):
    """The noise sigma at a corner: the sigma that the sources predict there, the storage node's kT/C from the
    offset run's sizing and the comparator's from .noise on the extracted amplifier, times the largest fitted
    sigma of the offset run over the sigma predicted at its own corner."""
    try:
        fitted = float(record["summary"]["noise_largest_mv"])
        home = float(record["corners"][record["corner"]]["predicted_sigma_mv"])
        kt_c = float(record["corners"][corner]["kt_c_mv"])
    except KeyError as error:
        raise DecisionError(f"the offset report gives no {error} (corner {corner})") from None
    except (TypeError, ValueError) as error:
        raise DecisionError(f"the offset report holds a figure that is not a number: {error}") from None
    if not all(value > 0 and math.isfinite(value) for value in (fitted, home, kt_c, comparator_mv)):
        raise DecisionError("a sigma of the offset report or of the comparator is not a positive number")
    return fitted / home * math.hypot(kt_c, comparator_mv)


def worst_swing(swings, corner):
    try:
        entry = swings["corners"][corner]
        least = min(float(entry["one_mv"]), float(entry["zero_mv"]))
    except (KeyError, TypeError) as error:
        raise DecisionError(f"the swing file gives no swing of a 1 and a 0 at {corner} ({error})") from None
    except ValueError as error:
        raise DecisionError(f"the swing file holds a swing at {corner} that is not a number: {error}") from None
    if not math.isfinite(least):
        raise DecisionError(f"the swing file holds a swing at {corner} that is not a number")
    return least


def load(offset_path, swings_path):
    try:
        record = json.loads(Path(offset_path).read_text())
    except OSError as error:
        raise DecisionError(f"the offset report {offset_path} cannot be read ({error.strerror}): run "
                            "rajcellsizer offset first") from None
    except json.JSONDecodeError as error:
        raise DecisionError(f"the offset report {offset_path} is not JSON: {error}") from None
    try:
        swings = yaml.safe_load(Path(swings_path).read_text())
    except OSError as error:
        raise DecisionError(f"the swing file {swings_path} cannot be read ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise DecisionError(f"the swing file {swings_path} cannot be read: {error}") from None
    if not isinstance(record, dict) or not isinstance(swings, dict):
        raise DecisionError("the offset report or the swing file holds no table")
    return record, swings


def figures(record, swings, corner, comparator_mv):
    swing = worst_swing(swings, corner)
    sigma = corner_sigma(record, corner, comparator_mv)
    probability, margin = error_probability(swing, sigma)
    return {"worst_swing_mv": swing, "comparator_noise_mv": comparator_mv, "noise_sigma_mv": sigma,
            "margin_sigma": margin, "error_probability": probability}


def extracted_comparator(record, corner, bench, netlist, top, folder):
    """The comparator's sigma that .noise gives on signoff's extracted gc3t_sa at the corner, with the latch
    NMOS threshold of the offset run's sizing there."""
    from rajcellsizer import offset, pss

    try:
        threshold = float(record["corners"][corner]["threshold_v"])
        deck = offset.split_deck(pss.netlist(bench, Path(folder) / "netlist"), str(bench))
        noise = offset.comparator_noise(offset.extracted(deck, netlist), top, offset.bench_level(deck), folder,
                                        threshold)
    except (KeyError, TypeError, ValueError) as error:
        raise DecisionError(f"the offset report gives no threshold at {corner} ({error})") from None
    except (pss.PssError, offset.OffsetError) as error:
        raise DecisionError(str(error)) from None
    return noise.sigma / offset.MILLI


def read_swings(folder, corners):
    """The least first-read swing of a stored 1 and of a 0 at each corner, from signoff sim's runs of the
    retention bench on nominal devices, one folder a corner."""
    found = {}
    for corner in corners:
        log = Path(folder) / corner / "spec" / "retention" / corner / "post.log"
        try:
            values = dict(FIGURE.findall(log.read_text()))
        except OSError as error:
            raise DecisionError(f"{log} cannot be read ({error.strerror})") from None
        try:
            found[corner] = {"one_mv": round(float(values["first_swing_one_mv"]), 1),
                             "zero_mv": round(float(values["first_swing_zero_mv"]), 1)}
        except KeyError as error:
            raise DecisionError(f"{log} gives no {error}: a first read was lost") from None
        except ValueError as error:
            raise DecisionError(f"{log} holds a swing that is not a number: {error}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rajcellsizer.decision")
    commands = parser.add_subparsers(dest="command", required=True)
    judge = commands.add_parser("measure", help="print the error probability at signoff's corner")
    judge.add_argument("--offset", type=Path, default=DEFAULT_OFFSET)
    judge.add_argument("--swings", type=Path, default=DEFAULT_SWINGS)
    judge.add_argument("--bench", type=Path, default=DEFAULT_BENCH)
    table = commands.add_parser("swings", help="write the swing file from signoff sim's retention runs")
    table.add_argument("folder", type=Path)
    table.add_argument("--corners", required=True, help="comma-separated corner names")
    table.add_argument("--run", required=True, help="the run that made the folder, written into the file")
    table.add_argument("--output", type=Path, default=DEFAULT_SWINGS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "swings":
            corners = [name for name in arguments.corners.split(",") if name]
            found = read_swings(arguments.folder, corners)
            text = (f"# generated by python3 -m rajcellsizer.decision swings from {arguments.run}; do not edit\n"
                    "# least first-read swing of a stored 1 and 0, worst cell, retention bench on nominal devices\n"
                    + yaml.safe_dump({"corners": found}, sort_keys=False))
            arguments.output.write_text(text)
            return 0
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DecisionError(f"{', '.join(missing)} not set: signoff runs this bench")
        corner, header, netlist, folder = (os.environ[name] for name in names)
        record, swings = load(arguments.offset, arguments.swings)
        worst_swing(swings, corner)
        top = [f".include {header}", ".option trtol=1 reltol=1e-4"]
        comparator_mv = extracted_comparator(record, corner, arguments.bench, netlist, top, folder)
        result = figures(record, swings, corner, comparator_mv)
    except DecisionError as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    print(f"* noise sigma: kT/C here and the extracted comparator's .noise figure, times the largest fitted "
          f"sigma over the predicted one at {record.get('corner')}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
