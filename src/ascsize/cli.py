import argparse
import importlib
import sys

from . import InputError

COMMANDS = ["lut", "size", "export", "compare", "loops", "linearity", "offset", "plot", "layoutcheck"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ascsize")
    sub = parser.add_subparsers(dest="command", required=True)
    modules = {}
    for name in COMMANDS:
        module = importlib.import_module(f"ascsize.{name}")
        module.register(sub)
        modules[name] = module
    args = parser.parse_args(argv)
    try:
        return modules[args.command].run(args) or 0
    except InputError as err:
        print(f"ascsize {args.command}: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
