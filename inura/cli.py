"""Inura command line"""

import argparse
import sys
from pathlib import Path

from inura import ngspice, rate


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="inura",
        description="Size and calibrate the adaptive gate bias of a CMOS RF driver stage.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    # Define inura run
    run = commands.add_parser(
        "run",
        help="run a deck through batch ngspice and print its name = value lines",
        description="Run a deck through batch ngspice in build/runs/NAME under the "
        "project root and print the name = value lines that it printed.",
    )
    run.add_argument("deck", type=Path, help="netlist file, its stem names the run folder")
    run.add_argument(
        "--expect",
        nargs="+",
        action="extend",
        default=[],
        metavar="NAME",
        help="value the deck must print",
    )
    run.add_argument("--root", type=Path, help="project root, by default the current directory")
    run.add_argument("--kit", default=ngspice.KIT, help=f"process kit, by default {ngspice.KIT}")
    run.set_defaults(handler=run_command)

    # Define inura rate
    timing = commands.add_parser(
        "rate",
        help="time a 2.4 GHz transient of driver_core, schematic and extracted",
        description="Time a 2.4 GHz transient of driver_core on its schematic and on "
        "build/extracted/driver_core.spice, one ngspice thread each.",
    )
    timing.add_argument("--root", type=Path, default=Path.cwd(), help="project root")
    timing.set_defaults(handler=lambda arguments: rate.report(arguments.root))

    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)


def run_command(arguments: argparse.Namespace) -> int:
    # Read the deck
    try:
        deck = ngspice.read_deck(arguments.deck, arguments.expect)
    except OSError as error:
        print(f"inura: cannot read {arguments.deck}: {error.strerror}", file=sys.stderr)
        return 1

    # Run it and print the values
    try:
        values = ngspice.run_deck(deck, kit=arguments.kit, root=arguments.root)
    except ngspice.NgspiceError as error:
        print(f"inura: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    return 0
