"""Command line of the device characterisation: the tables under data/, their CI rerun and benchmark."""
import argparse
import os
import sys

from sizing import kit_header, runner, tables
from sizing.gmid_tables import make_gmid
from sizing.mim_tables import make_mim
from sizing.mismatch_tables import make_mismatch
from sizing.netlist import pick_writer
from sizing.sizes import SizesError
from sizing.switch_tables import make_switch
from sizing.table_checks import CHECK_RELATIVE, benchmark, check


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.characterise")
    parser.add_argument("command", choices=("tables", "gmid", "mismatch", "mim", "switch", "check", "benchmark"))
    parser.add_argument("--writer", choices=("auto", "hdl21", "plain"), default="auto")
    parser.add_argument("--data", default=str(tables.DATA))
    args = parser.parse_args(argv)
    writer = pick_writer(args.writer)
    try:
        version = runner.ngspice_version()
        steps = {
            "gmid": lambda: make_gmid(list(kit_header.corners()), writer, args.data, version),
            "mismatch": lambda: make_mismatch(writer, args.data, version),
            "mim": lambda: make_mim(args.data, version),
            "switch": lambda: make_switch(args.data, version),
        }
        for name, step in steps.items():
            if args.command in ("tables", name):
                before = os.times()
                step()
                after = os.times()
                cpu = after.children_user + after.children_system - before.children_user - before.children_system
                print(f"{name}: {cpu:.1f} s CPU")
        if args.command == "check":
            problems = check(writer, args.data)
            for problem in problems:
                print(f"differs: {problem}")
            if problems:
                return 1
            print(f"check: the rerun agrees with the committed tables within {100 * CHECK_RELATIVE:g} %")
        if args.command == "benchmark":
            times = benchmark(writer)
            for label, (cpu, wall) in times.items():
                print(f"{label}: {cpu:.1f} s CPU, {wall:.1f} s wall")
            print(f"ratio = {times['separate runs'][0] / times['one deck'][0]:.1f}")
    except (runner.RunError, SizesError, tables.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.command}: done ({writer} writer)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
