import argparse
import sys
from pathlib import Path

from . import cases as case_table
from .cases import ROOT


def _chosen(args):
    table = case_table.load()
    if args.all:
        return list(table.values())
    if not args.names:
        return case_table.sample()
    if unknown := [name for name in args.names if name not in table]:
        raise SystemExit(f"nodred: unknown cases {unknown}")
    return [table[name] for name in args.names]


def extract(args):
    from . import extract as extraction

    for case in _chosen(args):
        fixture = ROOT / "tests" / "cases" / f"{case.name}.spice"
        networks = extraction.build(case, ROOT / "build" / "layout" / case.name, fixture)
        sizes = ", ".join(f"{net.corner} {len(net.resistors)} R {net.route_af / 1000:.3f} fF" for net in networks)
        print(f"{case.name}: {sizes} -> {fixture.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nodred")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("extract", help="draw and extract cases in Magic into tests/cases")
    one.add_argument("names", nargs="*")
    one.add_argument("--all", action="store_true", help="every case and segment of the table")
    one.set_defaults(run=extract)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"nodred {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
