"""Command line of the DAC sizing: predictions, the search and the report."""
import argparse
import sys
import tomllib
from pathlib import Path

from sizing import cdac_strays, kit_header, signoff_run, sizes, tables, targets
from sizing.capdac_model import (
    SIZES, STRAY_MODEL, CapdacError, cdac_area, load_tables, read_design, read_stray_model, strays_for,
)
from sizing.capdac_report import REPORT, prediction_table, report
from sizing.capdac_search import SEARCH_COMMAND, SEARCH_RECORD, predict_design, search, section_text, write_record
from sizing.comparator_model import ModelError
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.capdac")
    parser.add_argument("--data", default=str(tables.DATA), help="the folder of the tables")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("predict", help="every prediction for the [cdac] sizes")
    show.add_argument("--sizes", default=str(SIZES))
    show.add_argument("--stray-model", default=str(STRAY_MODEL), help="the stray model's table")
    find = commands.add_parser("search", help="the smallest unit that meets the target, and its switches")
    find.add_argument("--targets", default=str(targets.DEFAULT), help="the targets of the DAC search")
    find.add_argument("--stray-model", default=str(STRAY_MODEL), help="the stray model's table")
    find.add_argument("--write", action="store_true", help="write the [cdac] sizes and the search record")
    commands.add_parser("report", help=f"write {REPORT.relative_to(ROOT)}")
    strays = commands.add_parser("strays", help="the levels from the extracted strays against the levels bench")
    strays.add_argument("--netlist", default=str(cdac_strays.NETLIST), help="the extracted netlist of the DAC")
    strays.add_argument("--run-log", default=str(cdac_strays.RUN_LOG), help="the levels bench's log at tt")
    strays.add_argument("--write", action="store_true",
                        help=f"keep the comparison in {cdac_strays.STRAYS_RECORD.name}")
    fit = commands.add_parser("fit-strays", help="fit the stray model to the extracted strays")
    fit.add_argument("--netlist", default=str(cdac_strays.NETLIST), help="the extracted netlist of the DAC")
    fit.add_argument("--write", action="store_true", help=f"keep the model in {STRAY_MODEL.name}")
    against = commands.add_parser("measured", help="the predictions against a sign-off run")
    against.add_argument("--run", default=str(signoff_run.SIGNOFF_RUN), help="the sign-off run's folder")
    against.add_argument("--write", action="store_true",
                         help=f"keep the comparison in {cdac_strays.MEASURED_RECORD.name}")
    args = parser.parse_args(argv)
    corners = list(kit_header.corners().values())
    try:
        if args.command == "predict":
            predictions, crossing = predict_design(read_design(args.sizes), corners, args.data, args.sizes,
                                                   stray_path=args.stray_model)
            print("\n".join(prediction_table(predictions)))
            print(f"crossing ss, -40 C, 1.62 V: reset tau {crossing[0]:.2f} ns, bottom tau {crossing[2]:.3f} ns")
        elif args.command == "search":
            goals = targets.load(args.targets).capdac
            model = read_stray_model(args.stray_model)
            chosen, evaluated = search(corners, goals, sizes_path=SIZES, data=args.data, stray_path=args.stray_model)
            for candidate in sorted(evaluated, key=lambda c: c.design.unit_um):
                print(f"{candidate.design.unit_um:g} um: {candidate.reason or 'meets the target'}; "
                      f"gates {candidate.design.switch_um:g} um, reset {candidate.design.reset_um:g} um")
            print(f"chosen: {chosen.design}")
            if args.write:
                kit = tomllib.loads(SIZES.read_text())["kit"]
                sizes.write_section(SIZES, "cdac", section_text(chosen.design), kit)
                write_record(evaluated, goals, SEARCH_RECORD, targets.record_command(SEARCH_COMMAND, args.targets), model)
                print(f"wrote [cdac] in {SIZES} and {SEARCH_RECORD}")
        elif args.command == "strays":
            return strays_check(args)
        elif args.command == "fit-strays":
            return fit_strays(args)
        elif args.command == "measured":
            return measured(args, corners)
        else:
            REPORT.write_text(report(args.data))
            print(f"wrote {REPORT.relative_to(ROOT)}")
    except (CapdacError, SizesError, tables.TableError, ModelError, targets.TargetsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def strays_command(args):
    command = cdac_strays.STRAYS_COMMAND
    for option, given, default in (("--netlist", args.netlist, cdac_strays.NETLIST),
                                   ("--run-log", args.run_log, cdac_strays.RUN_LOG)):
        if Path(given).resolve() != Path(default).resolve():
            command += f" {option} {given}"
    return command


def strays_check(args):
    design = read_design()
    mim, _, _ = load_tables(args.data)
    result = cdac_strays.check(args.netlist, args.run_log, mim.mean_ff(design.unit_um, design.unit_um), design.groups)
    print("\n".join(cdac_strays.table(result)))
    if args.write:
        cdac_strays.write_record(result, strays_command(args), cdac_strays.STRAYS_RECORD)
        print(f"wrote {cdac_strays.shown(cdac_strays.STRAYS_RECORD)}")
    return 1 if result.levels.verdict == "miss" else 0


def fit_strays(args):
    design = read_design()
    fit = cdac_strays.fit_strays(cdac_strays.read_strays(args.netlist), design.unit_um, design.groups, args.netlist)
    print("\n".join(cdac_strays.fit_table(fit)))
    if args.write:
        command = cdac_strays.STRAY_MODEL_COMMAND
        if Path(args.netlist).resolve() != Path(cdac_strays.NETLIST).resolve():
            command += f" --netlist {args.netlist}"
        cdac_strays.write_stray_model(fit, command, STRAY_MODEL)
        print(f"wrote {cdac_strays.shown(STRAY_MODEL)}")
    return 0


def measured(args, corners):
    run = Path(args.run)
    design = read_design()
    model = read_stray_model()
    strays = strays_for(design.unit_um, design.groups, model)
    predictions, _ = predict_design(design, corners, args.data, SIZES, strays=strays)
    mim, _, _ = load_tables(args.data)
    rows = cdac_strays.measured(run, predictions, mim.mean_ff(design.unit_um, design.unit_um),
                                cdac_area(design).area_um2, strays, design.groups)
    print("\n".join(cdac_strays.measured_table(rows)))
    if args.write:
        command = cdac_strays.MEASURED_COMMAND
        if run.resolve() != signoff_run.SIGNOFF_RUN.resolve():
            command += f" --run {args.run}"
        source = f"{cdac_strays.shown(STRAY_MODEL)}, fitted on {model.source}"
        cdac_strays.write_measured(rows, run, source, command, cdac_strays.MEASURED_RECORD)
        print(f"wrote {cdac_strays.shown(cdac_strays.MEASURED_RECORD)}")
    return 1 if any(row.verdict == "miss" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
