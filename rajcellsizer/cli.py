import argparse
import sys
import time

import numpy as np

from rajcellsizer import __version__, area, drivers, kit, offset, pss, raw, report, size, spice, tables, timing


def show_kit(arguments):
    chosen = kit.load(arguments.kit)
    print(f"kit = {chosen.name}")
    print(f"root = {chosen.root}")
    print(f"model_library = {chosen.model_library}")
    print(f"magicrc = {chosen.magicrc}")
    print(f"xschemrc = {chosen.xschemrc}")
    print(f"devices = {' '.join(chosen.model(device) for device in chosen.devices)}")
    print(f"corners = {' '.join(chosen.corners)}")
    return 0


def corner_list(text):
    return size.parse_list(text, "corners", str)


def temperature_list(text):
    return [float(value) for value in size.parse_list(text, "temps", float)]


def make_tables(arguments):
    chosen = kit.load(arguments.kit)
    start = time.monotonic()
    built = tables.build(chosen, corner_list(arguments.corners), temperature_list(arguments.temps),
                         root=arguments.tables, jobs=arguments.jobs)
    print(f"tables = {arguments.tables}")
    print(f"runs = {len(built.ran)}")
    print(f"reused = {len(built.cached)}")
    print(f"seconds = {time.monotonic() - start:.1f}")
    return 0


def make_sizes(arguments, argv):
    start = time.monotonic()
    result = size.run(arguments.spec, corner_list(arguments.corners), temperature_list(arguments.temps), report.write,
                      tables_root=arguments.tables, report_path=arguments.report, sizes_path=arguments.sizes,
                      command=size.command_line(argv[2:]), jobs=arguments.jobs,
                      periphery=(timing.size_timing, drivers.size_drivers))
    cell = result.sizes["cell"]
    amplifier = result.sizes["sense_amplifier"]
    for name in ("mw", "ms", "mr"):
        print(f"{name} = W {cell[name]['w']:g} L {cell[name]['l']:g}")
    for name in ("input", "latch_n", "latch_p", "tail", "reset", "isolation", "isolation_dummy", "precharge",
                 "buffer_n", "buffer_p", "sr_n", "sr_p"):
        print(f"sa_{name} = W {amplifier[name]['w']:g} L {amplifier[name]['l']:g}")
    reference, load = result.sizes["reference"], result.sizes["reference"]["load"]
    print(f"read_device = {cell['read_device']}")
    print(f"reference_units = {reference['units']}")
    print(f"timing_units = {result.sizes['timing']['units']}")
    print("reference_capacitors = " + (f"{load['count']} x {load['device']} W {load['w']:g} L {load['l']:g}"
                                       if load["count"] else "none"))
    print(f"reference_precharge = {reference['precharge']}")
    print(f"reference_position = {reference['position']:.3f}")
    print(f"timing_drop_mv = {result.sizes['timing']['drop_mv']}")
    for group, devices in result.sizes.get("drivers", {}).items():
        for name, item in devices.items():
            print(f"{group}_driver_{name} = " + (f"W {item['w']:g} L {item['l']:g}" if isinstance(item, dict)
                                                  else f"{item}"))
    timed = result.sizes["timing_detector"]
    print(f"timing_detector = {timed['detector_p']['device']} W {timed['detector_p']['w']:g} L "
          f"{timed['detector_p']['l']:g} against {timed['detector_n']['device']} W {timed['detector_n']['w']:g} L "
          f"{timed['detector_n']['l']:g}, {timed['delay_stages']} delay stages, "
          f"{timed['timer_capacitor']['count']} timer capacitors")
    print(f"report = {result.report}")
    print(f"sizes = {result.sizes_path}")
    for item in result.unmet:
        print(f"unmet: {item}")
    print(f"seconds = {time.monotonic() - start:.1f}")
    return 0


def periodic_state(arguments):
    result = pss.find(arguments.bench, pss.period_of(arguments.period), arguments.output)
    solution = result.solution
    print(f"bench = {arguments.bench}")
    print(f"period_us = {result.period * 1e6:g}")
    print(f"iterations = {solution.iterations}")
    print(f"simulated_periods = {result.periods}")
    print(f"residual_mv = {np.max(np.abs(solution.residual)) * 1e3:.4g}")
    print(f"largest_multiplier = {np.max(np.abs(solution.multipliers)):.4f}")
    print("multipliers = " + " ".join(pss.multiplier_text(value).replace(" ", "") for value in solution.multipliers))
    for node, value in zip(result.states, solution.state):
        print(f"state {node} = {value:.5f}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"seconds = {result.seconds:.1f}")
    print(f"report = {result.files['report']}")
    print(f"plot = {result.files['plot']}")
    return 0


def comparator(arguments):
    result = offset.measure(arguments.bench, arguments.mc, arguments.seed, arguments.output, jobs=arguments.jobs,
                            at=arguments.input_mv * offset.MILLI)
    figures = offset.summary(result, arguments.input_mv * offset.MILLI)
    sizing = result.sizing
    print(f"bench = {arguments.bench}")
    print(f"samples = {figures['samples']}")
    print(f"first_seed = {result.samples[0].seed}")
    print(f"last_seed = {result.samples[-1].seed}")
    print(f"kt_c_mv = {sizing.kt_c / offset.MILLI:.4f}")
    print(f"storage_capacitance_ff = {sizing.storage_capacitance / offset.FEMTO:.4f}")
    print(f"comparator_noise_mv = {sizing.comparator_sigma / offset.MILLI:.4f}")
    for name in ("offset_mean_mv", "offset_sigma_mv", "noise_mean_mv", "noise_sigma_mv", "noise_largest_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"error_past_trip_mv = {figures['input_mv']:g}")
    print(f"error_probability = {figures['error_probability']:.4g}")
    check = result.check.fit
    print(f"comparator_alone_noise_mv = {check.sigma / offset.MILLI:.4f}")
    for name, value in result.seconds.items():
        print(f"seconds_{name} = {value:.1f}")
    print(f"report = {result.files['report']}")
    print(f"plot = {result.files['plot']}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="rajcellsizer", description="Sizing of gain-cell eDRAM on SKY130 1.8 V devices.")
    top.add_argument("--version", action="version", version=f"rajcellsizer {__version__}")
    commands = top.add_subparsers(dest="command", required=True)
    kit_command = commands.add_parser("kit", help="check and print the process kit the tool will use")
    kit_command.add_argument("--kit", default="sky130A", help="kit name under PDK_ROOT (default sky130A)")
    kit_command.set_defaults(run=show_kit)

    tables_command = commands.add_parser("tables", help="sweep the kit's devices into gm/ID and leakage tables")
    tables_command.add_argument("--kit", default="sky130A", help="kit name under PDK_ROOT (default sky130A)")
    tables_command.add_argument("--corners", default="tt,ss,ff,sf,fs", help="process corners (default all five)")
    tables_command.add_argument("--temps", default="-40,25,85", help="temperatures in C (default -40,25,85)")
    tables_command.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    tables_command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    tables_command.set_defaults(run=make_tables)

    size_command = commands.add_parser("size", help="choose the cell and sense amplifier sizes")
    size_command.add_argument("--spec", required=True, help="sizing specification, such as specs/gc3t.yaml")
    size_command.add_argument("--corners", required=True, help="process corners, such as tt,ss,ff,sf,fs")
    size_command.add_argument("--temps", required=True, help="temperatures in C, such as -40,85")
    size_command.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    size_command.add_argument("--report", default="build/size/gc3t_sizing.md", help="report to write")
    size_command.add_argument("--sizes", default=None, help="sizes file (default: SPEC_sizes.yaml beside the spec)")
    size_command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    size_command.set_defaults(run=make_sizes)

    pss_command = commands.add_parser("pss", help="find a bench's periodic steady state by shooting-Newton")
    pss_command.add_argument("bench", help="bench schematic, such as benches/retention_refresh.sch")
    pss_command.add_argument("--period", required=True, help="period of the bench's pattern, such as 10u")
    pss_command.add_argument("--output", default="build/pss", help="report folder (default build/pss)")
    pss_command.set_defaults(run=periodic_state)

    offset_command = commands.add_parser("offset", help="fit offset and noise sigma of the sense amplifier as a "
                                                        "clocked comparator over mismatch samples")
    offset_command.add_argument("bench", help="bench schematic, such as benches/sa_decision.sch")
    # checked by the command, which first clears an earlier report
    offset_command.add_argument("--mc", required=True, help="mismatch samples, 1 or more")
    offset_command.add_argument("--seed", required=True, help="seed of the first sample, a whole number")
    offset_command.add_argument("--output", default="build/offset", help="report folder (default build/offset)")
    offset_command.add_argument("--input-mv", type=float, default=offset.INPUT_MV,
                                help="distance past each sample's trip point at which the error probability is read "
                                     "(default 30 mV)")
    offset_command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    offset_command.set_defaults(run=comparator)
    return top


def joined(argv):
    """--temps -40,85 as --temps=-40,85, and --period -2u as --period=-2u, which argparse would take for options."""
    out = []
    values = iter(argv)
    for argument in values:
        if argument in ("--temps", "--corners", "--period", "--mc", "--seed"):
            following = next(values, None)
            out.append(argument if following is None else f"{argument}={following}")
        else:
            out.append(argument)
    return out


def main(argv=None):
    argv = list(sys.argv if argv is None else ["rajcellsizer"] + list(argv))
    arguments = parser().parse_args(joined(argv[1:]))
    try:
        if arguments.run is make_sizes:
            return make_sizes(arguments, argv)
        return arguments.run(arguments)
    except (kit.KitError, size.SizeError, tables.TableError, spice.SpiceError, raw.RawError,
            area.AreaError, pss.PssError, offset.OffsetError) as error:
        print(f"rajcellsizer: {error}", file=sys.stderr)
        return 2
