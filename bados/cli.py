"""Command line"""

import argparse
import importlib
import sys

from bados.errors import BadosError

# each module registers its own subcommand through add_parser(subparsers)
COMMAND_MODULES = (
    "bados.lut",
    "bados.pelgrom",
    "bados.size",
    "bados.xschem",
    "bados.layout",
    "bados.pex",
    "bados.gain",
)


def build_parser():
    parser = argparse.ArgumentParser(prog="bados", description="gm/ID sizing tool for SKY130")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for name in COMMAND_MODULES:
        module = importlib.import_module(name)
        module.add_parser(subparsers)
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        status = args.func(args)
    except BadosError as error:
        print(f"bados {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0 if status is None else status


if __name__ == "__main__":
    sys.exit(main())
