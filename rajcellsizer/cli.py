import argparse
import sys

from rajcellsizer import __version__, kit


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


def parser():
    top = argparse.ArgumentParser(prog="rajcellsizer", description="Sizing of gain-cell eDRAM on SKY130 1.8 V devices.")
    top.add_argument("--version", action="version", version=f"rajcellsizer {__version__}")
    commands = top.add_subparsers(dest="command", required=True)
    kit_command = commands.add_parser("kit", help="check and print the process kit the tool will use")
    kit_command.add_argument("--kit", default="sky130A", help="kit name under PDK_ROOT (default sky130A)")
    kit_command.set_defaults(run=show_kit)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except kit.KitError as error:
        print(f"rajcellsizer: {error}", file=sys.stderr)
        return 2
