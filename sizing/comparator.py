"""Command line of the comparator sizing: predictions, the search, the sign-off figures and the report."""
import argparse
import sys
from pathlib import Path

from sizing import comparator_coupling, kit_header, signoff_run, sizes, tables, targets
from sizing.comparator_benches import BARS, BENCH_RECORD, COMPARED, judged, measured, write_bench_record
from sizing.comparator_coupling import COUPLING_RECORD, CouplingError
from sizing.comparator_model import WIRING_FF, ModelError, predict
from sizing.comparator_report import REPORT, prediction_table, report
from sizing.comparator_search import (
    SEARCH_COMMAND, SEARCH_RECORD, budgets, build_sizes, choice_key, search, section_text, write_record,
)
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"


def corners(names):
    known = kit_header.corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ModelError(f"unknown corners {unknown}; the specification has {list(known)}")
    return [known[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.comparator")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("predict", help="every prediction for a sizes file")
    show.add_argument("--sizes", default=str(SIZES))
    show.add_argument("--corners", default="tt,ss,ff")
    find = commands.add_parser("search", help="the candidate of least area and current that meets the targets")
    find.add_argument("--targets", default=str(targets.DEFAULT), help="the targets and the candidate grid")
    find.add_argument("--write", action="store_true", help="write design/sizes.toml and the search record")
    find.add_argument("--jobs", type=int, default=None)
    bench = commands.add_parser("measured", help="the predictions against a finished sign-off run")
    bench.add_argument("--run", default=str(signoff_run.SIGNOFF_RUN))
    bench.add_argument("--write", action="store_true", help=f"keep them in {BENCH_RECORD.name}")
    couple = commands.add_parser("coupling", help="the extracted couplings onto the inputs and the preamplifier outputs")
    couple.add_argument("--run", default=str(signoff_run.SIGNOFF_RUN))
    couple.add_argument("--write", action="store_true", help=f"keep them in {COUPLING_RECORD.name}")
    commands.add_parser("report", help=f"write {REPORT.relative_to(ROOT)} from the sizes and the records")
    args = parser.parse_args(argv)
    try:
        chosen_corners = corners(args.corners.split(",") if args.command == "predict" else ["tt", "ss", "ff"])
        if args.command == "report":
            REPORT.write_text(report())
            print(f"wrote {REPORT.relative_to(ROOT)}")
            return 0
        if args.command == "coupling":
            netlist = Path(args.run) / "netlists" / f"{comparator_coupling.CELL}.spice"
            couplings = comparator_coupling.read_netlist(netlist)
            for (net, other), value in sorted(couplings.items()):
                print(f"{net:<5}{other:<20}{value:>10.4f} fF")
            if args.write:
                source = signoff_run.describe_signoff_run(args.run, CouplingError)
                comparator_coupling.write_record(couplings, netlist, source)
                print(f"wrote {COUPLING_RECORD.relative_to(ROOT)}")
            return 0
        if args.command == "measured":
            sized = sizes.load(SIZES, "comparator")
            figures = measured(args.run, [c.name for c in chosen_corners])
            predictions = {c.name: predict(sized, c) for c in chosen_corners}
            for label, name, unit in COMPARED:
                print(f"{label}: " + ", ".join(f"{c} {getattr(predictions[c], name):.3g} against {figures[c][name]:.3g}"
                                               for c in figures))
            for name, corner, predicted, found, said in judged(predictions, figures):
                print(f"{name} at {corner}: {predicted:.4g} against {found:.4g}, {predicted / found - 1:+.1%} "
                      f"(bar {BARS[name]:.0%}): {said}")
            if args.write:
                write_bench_record(predictions, figures, signoff_run.describe_signoff_run(args.run, ModelError))
            return 0
        if args.command == "predict":
            sized = sizes.load(args.sizes, "comparator")
            for wiring, label in ((WIRING_FF, "with the layout's wiring"), ({}, "schematic")):
                predictions = {c.name: predict(sized, c, wiring) for c in chosen_corners}
                print("\n".join(prediction_table(predictions, label)) + "\n")
            return 0
        goals = targets.load(args.targets)
        choice, predictions, evaluated = search(chosen_corners, goals.comparator, goals.grid, jobs=args.jobs)
        feasible = sum(1 for _, p, _ in evaluated if p and not targets.misses(p, goals.comparator))
        print(f"{len(evaluated)} candidates, {feasible} meet the targets; chosen: {choice_key(choice)}")
        print("\n".join(prediction_table(predictions, "with the layout's wiring")))
        if args.write:
            chosen = build_sizes(choice, goals.grid)
            sizes.write_section(SIZES, "comparator", section_text(chosen), chosen["kit"])
            write_record(evaluated, goals.comparator, budgets(), SEARCH_RECORD, targets.record_command(SEARCH_COMMAND, args.targets))
            print(f"wrote design/sizes.toml and {SEARCH_RECORD.relative_to(ROOT)}")
    except (ModelError, CouplingError, SizesError, tables.TableError, targets.TargetsError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
