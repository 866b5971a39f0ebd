"""Command line of the Monte-Carlo checks: the comparator's offset and the DAC's levels."""
import argparse
import sys
import time
from pathlib import Path

from sizing import capdac_model, comparator_model, kit_header, records, signoff_run
from sizing import sizes as sizes_module
from sizing.level_montecarlo import (
    LEVELS_RECORD, dac_prediction, level_table, levels_check, levels_predicted, write_levels_record,
)
from sizing.montecarlo_runs import MIN_SAMPLES, RUNS, MonteCarloError, check_samples
from sizing.offset_montecarlo import (
    ATTEMPTS_RECORD, CIRCUITS, EXTRACTED_RECORD, IN_PLACE_RECORD, SCHEMATIC_RECORD, attempt_table_text,
    check_circuits, compare_signoff, in_place_check, read_signoff, schematic_check, table, write_attempts,
    write_record,
)
from sizing.signoff_run import SIGNOFF_RUN
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent


def levels_main(args):
    try:
        check_samples(args.samples)
        corner = kit_header.corners()["tt"]
        design, prediction = dac_prediction(corner)
        load_ff = prediction.top_ff - capdac_model.UNITS * prediction.unit_ff
        start = time.monotonic()
        comparisons, cpu = levels_check(design.unit_um, design.groups, corner, args.samples, load_ff,
                                        levels_predicted(prediction), args.runs, args.jobs)
        print(level_table(comparisons), end="")
        print(f"{len(cpu)} runs, {sum(cpu):.1f} s CPU, {time.monotonic() - start:.1f} s wall")
        if args.write:
            command = f"python -m sizing.montecarlo levels --samples {args.samples} --write"
            source = f"schematic DAC of design/sizes.toml at {records.describe_tree(MonteCarloError)}"
            write_levels_record(LEVELS_RECORD, command, source, comparisons)
    except (MonteCarloError, SizesError, capdac_model.CapdacError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def _corners(text, corners):
    names = text.split(",")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise MonteCarloError(f"unknown corner {unknown[0]!r}; the limits give {', '.join(corners)}")
    return [corners[name] for name in names]


def in_place_main(args):
    try:
        check_samples(args.samples)
        if args.jobs is not None and args.jobs < 1:
            raise MonteCarloError(f"--jobs {args.jobs}: one run at once or more")
        chosen = _corners(args.corner, kit_header.corners())
        sizes = sizes_module.load(ROOT / "design" / "sizes.toml", "comparator")
        source = records.describe_tree(MonteCarloError)
        comparisons, attempts = [], []
        for corner in chosen:
            found, tried, cpu = in_place_check(sizes, corner, _predict(sizes, corner, {}), args.samples,
                                               args.runs, args.jobs)
            comparisons += found
            attempts += tried
            print(f"{corner.name}: {len(cpu)} runs, {sum(cpu):.1f} s CPU, {max(cpu):.1f} s in the longest")
        print(table(comparisons))
        print(attempt_table_text(attempts), end="")
        if args.write:
            command = (f"python -m sizing.montecarlo latch-in-place --corner {args.corner} --samples {args.samples} "
                       "--write")
            described = f"schematic of design/sizes.toml at {source}"
            write_record(IN_PLACE_RECORD, command, described, comparisons)
            write_attempts(ATTEMPTS_RECORD, command, described, attempts)
    except (MonteCarloError, SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def _predict(sizes, corner, wiring):
    try:
        return comparator_model.predict(sizes, corner, wiring)
    except ValueError as error:
        raise MonteCarloError(f"no prediction at {corner.name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.montecarlo")
    commands = parser.add_subparsers(dest="command", required=True)
    schematic = commands.add_parser("schematic", help="new mismatch runs of the schematic")
    schematic.add_argument("--corner", default="tt", help="a corner, or several with commas")
    schematic.add_argument("--samples", type=int, default=MIN_SAMPLES)
    schematic.add_argument("--sizes", default=str(ROOT / "design" / "sizes.toml"))
    schematic.add_argument("--circuits", default=",".join(CIRCUITS))
    schematic.add_argument("--runs", default=str(RUNS))
    schematic.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, the cores by default")
    schematic.add_argument("--write", action="store_true", help=f"keep the comparisons in {SCHEMATIC_RECORD.name}")
    extracted = commands.add_parser("extracted", help="the offset samples of a finished sign-off run")
    extracted.add_argument("--run", default=str(SIGNOFF_RUN))
    extracted.add_argument("--sizes", default=str(ROOT / "design" / "sizes.toml"))
    extracted.add_argument("--corners", default=None, help="every corner of the run's values table by default")
    extracted.add_argument("--write", action="store_true", help=f"keep the comparisons in {EXTRACTED_RECORD.name}")
    dac = commands.add_parser("levels", help="new mismatch runs of the DAC's schematic levels at tt")
    dac.add_argument("--samples", type=int, default=MIN_SAMPLES)
    dac.add_argument("--runs", default=str(RUNS))
    dac.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, the cores by default")
    dac.add_argument("--write", action="store_true", help=f"keep the comparisons in {LEVELS_RECORD.name}")
    in_place = commands.add_parser("latch-in-place", help="the latch inputs at the trip point, schematic, "
                                   "and the attempts on the latch in place")
    in_place.add_argument("--corner", default="tt", help="a corner, or several with commas")
    in_place.add_argument("--samples", type=int, default=MIN_SAMPLES)
    in_place.add_argument("--runs", default=str(RUNS))
    in_place.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, the cores by default")
    in_place.add_argument("--write", action="store_true",
                          help=f"keep the comparisons in {IN_PLACE_RECORD.name} and the attempts in "
                               f"{ATTEMPTS_RECORD.name}")
    args = parser.parse_args(argv)
    if args.command == "levels":
        return levels_main(args)
    if args.command == "latch-in-place":
        return in_place_main(args)
    try:
        corners = kit_header.corners()
        if args.write and Path(args.sizes).resolve() != (ROOT / "design" / "sizes.toml").resolve():
            raise MonteCarloError("--write keeps the check of design/sizes.toml only")
        if args.command == "schematic":
            check_samples(args.samples)
            circuits = check_circuits(args.circuits.split(","))
            names = args.corner.split(",")
            unknown = [name for name in names if name not in corners]
            if unknown:
                raise MonteCarloError(f"unknown corner {unknown[0]!r}; the limits give {', '.join(corners)}")
            if args.jobs is not None and args.jobs < 1:
                raise MonteCarloError(f"--jobs {args.jobs}: one run at once or more")
            sizes = sizes_module.load(args.sizes, "comparator")
            source = records.describe_tree(MonteCarloError)
            comparisons = []
            for name in names:
                corner = corners[name]
                result = schematic_check(sizes, corner, _predict(sizes, corner, {}), args.samples, circuits,
                                         args.runs, args.jobs)
                comparisons += result.comparisons
                for circuit, times in result.cpu_s.items():
                    print(f"{name} {circuit}: {len(times)} runs, {sum(times):.1f} s CPU, "
                          f"{max(times):.1f} s in the longest")
                cpu = sum(sum(times) for times in result.cpu_s.values())
                print(f"{name}: {cpu:.1f} s CPU, {result.wall_s:.1f} s wall")
            print(table(comparisons))
            if args.write:
                command = (f"python -m sizing.montecarlo schematic --corner {args.corner} --samples {args.samples} "
                           f"--circuits {args.circuits} --write")
                write_record(SCHEMATIC_RECORD, command, f"schematic of design/sizes.toml at {source}", comparisons)
        else:
            samples = read_signoff(args.run, args.corners.split(",") if args.corners else None)
            sizes = sizes_module.load(args.sizes, "comparator")
            predictions = {}
            for name in samples:
                if name not in corners:
                    raise MonteCarloError(f"{args.run}: corner {name!r} is not in the limits")
                predictions[name] = _predict(sizes, corners[name], comparator_model.WIRING_FF)
            comparisons = compare_signoff(samples, predictions)
            print(table(comparisons), end="")
            if args.write:
                source = f"the offset samples of {signoff_run.describe_signoff_run(args.run, MonteCarloError)}"
                write_record(EXTRACTED_RECORD, "python -m sizing.montecarlo extracted --write", source, comparisons)
    except (MonteCarloError, SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
