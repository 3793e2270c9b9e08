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


def run(args):
    from . import flow, report

    chosen = _chosen(args)
    results = flow.run(chosen, args.jobs)
    for corner, nets in results["corners"].items():
        for name, figures in nets.items():
            worst = max(figures["sinks"].values(), key=lambda sink: sink["first_moment_error_pct"])
            state = "; ".join(figures["misses"]) or "within limits, model written"
            print(f"{corner} {name}: worst sink {figures['worst_sink']}, "
                  f"first moment error up to {worst['first_moment_error_pct']:.2e} %, {state}")
    report.write(results, args.all)

    # a missed net stands in signoff/pending by name until it passes
    unlisted, stale = flow.unlisted(results, ROOT / "signoff" / "pending")
    for key in unlisted:
        print(f"nodred run: {key} missed and has no row nodred:model:{key} in signoff/pending", file=sys.stderr)
    for key in stale:
        print(f"nodred run: {key} passes, so its row nodred:model:{key} must leave signoff/pending", file=sys.stderr)
    return bool(unlisted or stale)


def bench(args):
    from . import flow

    for line in flow.bench(args.kind):
        print(line)


def pending(args):
    from . import flow

    rows = flow.pending_rows(ROOT / "signoff" / "pending")
    for key, reason in rows:
        print(f"{key}  {reason}")
    gates = flow.accuracy_rows(rows)
    for key in gates:
        print(f"nodred pending: {key} leaves an accuracy gate open, which the pending list may not hold", file=sys.stderr)
    return bool(gates)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nodred")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("extract", help="draw and extract cases in Magic into tests/cases")
    one.add_argument("names", nargs="*")
    one.add_argument("--all", action="store_true", help="every case and segment of the table")
    one.set_defaults(run=extract)

    one = commands.add_parser("run", help="nets, analysis, ngspice proofs, models and report")
    one.add_argument("names", nargs="*")
    one.add_argument("--all", action="store_true", help="every case of the table")
    one.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, one thread each")
    one.set_defaults(run=run)

    one = commands.add_parser("bench", help="a signoff command bench, from the SIGNOFF_ variables")
    one.add_argument("kind", choices=["moments", "poles"])
    one.set_defaults(run=bench)

    one = commands.add_parser("pending", help="print signoff/pending and fail on an accuracy gate there")
    one.set_defaults(run=pending)

    args = parser.parse_args(argv)
    try:
        failed = args.run(args)
    except (ValueError, RuntimeError, OSError, ArithmeticError) as error:
        print(f"nodred {args.command}: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
