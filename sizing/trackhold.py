"""Track-and-hold sizing: the follower search, the [track_hold] sizes and their report."""
import argparse
import os
import sys
import time
from pathlib import Path

from sizing import decks, records, runner, signoff_run, sizes, trackhold_hold, trackhold_report, trackhold_search, trackhold_tables
from sizing.sizes import SizesError
from sizing.trackhold_circuits import SIZES, KINDS, CircuitError, Follower, Switch, check_kind, read_sizes, section_text
from sizing.trackhold_search import INPUT_HIGH_V, INPUT_LOW_V, SETTLE_LIMIT_MV, SearchError

ROOT = Path(__file__).resolve().parent.parent
SEARCH_RECORD = ROOT / "data" / "trackhold_search.csv"
COMMAND = "python -m sizing.trackhold"

# CANDIDATES
# (follower current in uA, pull-up and pull-down copies of the replica) of each type; class A has no replica
GRID = {
    "class_a": ((1.0, 1), (2.0, 1), (3.0, 1)),
    "push_pull": ((0.525, 6), (0.7, 6), (0.675, 8), (0.875, 6), (0.9, 8), (1.125, 8)),
    "fvf": ((0.525, 6), (1.05, 6), (2.1, 6)),
}
IREF_UA = {"class_a": 0.1, "push_pull": 0.025, "fvf": 0.025}  # each channel's bias diode
SHORT_CORNER = "tt"
HOLD_SWITCH = (0.84, 0.15)  # um, the dummy is half as wide

BENCHMARK_RECORD = ROOT / "data" / "trackhold_benchmark.csv"
# The sweep by transients alone: the search's push-pull candidates around its choice, each at
# every pair of replica widths below instead of the widths that the tables give
BENCHMARK_CURRENTS = ((0.525, 6), (0.675, 8), (0.875, 6))
BENCHMARK_REPLICA_P = (0.84, 1.68, 3.36)  # um, pfet_01v8_lvt
BENCHMARK_REPLICA_N = (0.42, 0.84)  # um, nfet_01v8_lvt
BENCHMARK_COLUMNS = ("candidate", "follower_ua", "replica_p_um", "replica_n_um", "corner", "settle_mv",
                     "mean_ua", "headroom_mv", "gain", "cpu_s")

EXTRACTED_RECORD = ROOT / "data" / "trackhold_extracted.csv"
EXTRACTED_COLUMNS = ("candidate", "corner", "settle_schematic_mv", "settle_extracted_mv", "worst_cycle",
                     "mean_schematic_ua", "mean_extracted_ua", "headroom_mv", "cpu_s")
# Push-pull currents tried on the extracted cdac at the committed follower's worst corner there
EXTRACTED_CURRENTS = (1.35, 1.8, 2.25, 2.7, 3.15)
EXTRACTED_RATIO = 8

SEARCH_COLUMNS = ("candidate", "kind", "follower_ua", "corner", "settle_mv", "error_1_mv", "error_2_mv",
                  "error_3_mv", "error_4_mv", "error_5_mv", "quiescent_ua", "mean_ua", "headroom_mv", "gain",
                  "output_cm_v", "cpu_s", "devices")


class TrackholdError(ValueError):
    pass


def candidate_name(kind, follower_ua, ratio):
    return f"{kind}_{round(1000 * follower_ua)}na" + (f"_x{ratio}" if kind != "class_a" else "")


def candidates(seed, grid=GRID, kinds=KINDS):
    found = []
    for kind in kinds:
        check_kind(kind)
        for follower_ua, ratio in grid[kind]:
            follower = seed(kind, follower_ua, ratio)
            found.append(trackhold_search.Candidate(candidate_name(kind, follower_ua, ratio), follower, follower_ua))
    if not found:
        raise TrackholdError("no candidates")
    return found


def same_follower(first, second):
    def key(follower):
        return (follower.kind, round(follower.iref_ua, 9), round(follower.bypass_um, 6),
                sorted((name, mos.type, round(mos.w, 6), round(mos.l, 6)) for name, mos in follower.devices.items()))
    return key(first) == key(second)


def device_text(follower):
    return " ".join(f"{name}={mos.type}:{mos.w:g}/{mos.l:g}" for name, mos in follower.devices.items())


# SEARCH RECORD

def record_rows(results):
    rows = []
    for result in results:
        run = result.run
        rows.append([result.candidate.name, result.candidate.follower.kind, f"{result.candidate.follower_ua:g}",
                     result.corner, f"{run.settle_mv:.4g}", *(f"{e:.4g}" for e in run.cycle_errors_mv),
                     f"{run.quiescent_ua:.4g}", f"{run.mean_ua:.4g}", f"{run.headroom_mv:.4g}", f"{run.gain:.4f}",
                     f"{sum(run.settled.values()) / len(run.settled):.4f}", f"{run.cpu_s:.1f}",
                     device_text(result.candidate.follower)])
    return rows


def summary(results, corner_names, chosen=None):
    found = trackhold_search.verdicts(results, corner_names)
    lines = []
    for name, (current, bad, reason) in sorted(found.items(), key=lambda item: item[1][0]):
        mark = "chosen" if name == chosen else (reason or "meets at every corner run")
        lines.append(f"{name}: mean {current:.3g} uA for four followers, worst {bad.run.settle_mv:.3g} mV at "
                     f"{bad.corner}; {mark}")
    return lines


def hold_side(path=trackhold_hold.RECORD):
    """The hold MIM's side from the hold sizing's record."""
    _, meta, _ = records.read(path, trackhold_hold.COLUMNS, ("chosen_side_um",))
    try:
        return float(meta["chosen_side_um"])
    except ValueError:
        raise TrackholdError(f"{records.shown(path)}: cannot read the chosen side") from None


def swept(follower_ua, ratio, replica_p_um, replica_n_um, iref_ua=IREF_UA["push_pull"]):
    """A push-pull follower of the benchmark's sweep, sized without the tables."""
    bias = trackhold_tables.BIAS_W, trackhold_tables.BIAS_L
    copies = round(follower_ua / (1 + ratio) / iref_ua)
    mos = decks.Mos
    devices = {
        "bias": mos("pfet_01v8", *bias), "source": mos("pfet_01v8", bias[0] * copies, bias[1]),
        "replica_n": mos("nfet_01v8_lvt", replica_n_um, trackhold_tables.FOLLOWER_L),
        "replica_p": mos("pfet_01v8_lvt", replica_p_um, trackhold_tables.FOLLOWER_L),
        "pull_up": mos("nfet_01v8_lvt", round(replica_n_um * ratio, 6), trackhold_tables.FOLLOWER_L),
        "pull_down": mos("pfet_01v8_lvt", round(replica_p_um * ratio, 6), trackhold_tables.FOLLOWER_L),
    }
    return Follower("push_pull", iref_ua, devices, trackhold_tables.BYPASS_UM)


def benchmark_command(args):
    _, meta, rows = records.read(SEARCH_RECORD, SEARCH_COLUMNS, ("chosen", "phase_deg"))
    names = [corner.name for corner in trackhold_search.all_corners()]
    wanted = {candidate_name("push_pull", ua, ratio) for ua, ratio in BENCHMARK_CURRENTS}
    seeded_rows = [row for row in rows if row[0] in wanted]
    if {row[0] for row in seeded_rows} != wanted or len(seeded_rows) != len(wanted) * len(names):
        raise TrackholdError(f"{records.shown(SEARCH_RECORD)} lacks runs of {', '.join(sorted(wanted))}")
    before = os.times()
    trackhold_tables.make_tables(trackhold_search.RUNS / "benchmark" / "tables", runner.ngspice_version(),
                                 runs=trackhold_search.RUNS / "benchmark" / "table_runs")
    after = os.times()
    tables_cpu = after.children_user + after.children_system - before.children_user - before.children_system
    seeded_cpu = sum(float(row[SEARCH_COLUMNS.index("cpu_s")]) for row in seeded_rows) + tables_cpu
    found = []
    for ua, ratio in BENCHMARK_CURRENTS:
        for p_um in BENCHMARK_REPLICA_P:
            for n_um in BENCHMARK_REPLICA_N:
                name = f"{candidate_name('push_pull', ua, ratio)}_p{p_um:g}_n{n_um:g}"
                found.append(trackhold_search.Candidate(name, swept(ua, ratio, p_um, n_um), ua))
    phase = float(meta["phase_deg"])
    started = time.time()
    results = trackhold_search.run_all(found, trackhold_search.all_corners(), Switch(*HOLD_SWITCH, hold_side()),
                                       phase, runs=trackhold_search.RUNS / "benchmark", jobs_at_once=args.jobs)
    wall = time.time() - started
    chosen, verdicts = trackhold_search.choose(results, names)
    sweep_cpu = sum(result.run.cpu_s for result in results)
    ratio_cpu = sweep_cpu / seeded_cpu
    best = verdicts[chosen]
    print(f"sweep by transients: {len(found)} candidates, {2 * len(results)} runs, {sweep_cpu:.0f} s of CPU; "
          f"chosen {chosen} at {best[0]:.3g} uA, worst {best[1].run.settle_mv:.3g} mV at {best[1].corner}")
    print(f"table seeding: {len(wanted)} candidates, {2 * len(seeded_rows)} runs and the tables, {seeded_cpu:.0f} s "
          f"of CPU; the search chose {meta['chosen']}")
    print(f"CPU ratio, sweep over seeding: {ratio_cpu:.2f}")
    if args.write:
        rows_out = [[result.candidate.name.rsplit("_p", 1)[0], f"{result.candidate.follower_ua:g}",
                     f"{result.candidate.follower.devices['replica_p'].w:g}",
                     f"{result.candidate.follower.devices['replica_n'].w:g}", result.corner,
                     f"{result.run.settle_mv:.4g}", f"{result.run.mean_ua:.4g}", f"{result.run.headroom_mv:.4g}",
                     f"{result.run.gain:.4f}", f"{result.run.cpu_s:.1f}"] for result in results]
        info = {"tree": records.describe_tree(), "phase_deg": f"{phase:g}", "sweep_chosen": chosen,
                "sweep_mean_ua": f"{best[0]:.4g}", "seeded_chosen": meta["chosen"], "sweep_cpu_s": f"{sweep_cpu:.0f}",
                "seeded_cpu_s": f"{seeded_cpu:.0f}", "tables_cpu_s": f"{tables_cpu:.1f}", "cpu_ratio": f"{ratio_cpu:.3g}", "wall_s": f"{wall:.0f}"}
        records.write(BENCHMARK_RECORD, f"{COMMAND} benchmark --write", info, BENCHMARK_COLUMNS, rows_out)
        print(f"wrote {records.shown(BENCHMARK_RECORD)}")
    return 0


def extracted_command(args):
    """The committed follower on the extracted cdac of a sign-off run at every corner of the search, and
    larger push-pull currents at the worst of them."""
    follower, switch, _ = read_sizes(args.sizes)
    netlist = Path(args.run) / "netlists" / "cdac.spice"
    if not netlist.is_file():
        raise TrackholdError(f"{records.shown(netlist)}: no extracted cdac; run the sign-off first")
    _, meta, rows = records.read(SEARCH_RECORD, SEARCH_COLUMNS, ("chosen", "phase_deg"))
    schematic = {(row[0], row[3]): dict(zip(SEARCH_COLUMNS, row)) for row in rows}
    corners = trackhold_search.all_corners()
    missing = [corner.name for corner in corners if (meta["chosen"], corner.name) not in schematic]
    if missing:
        raise TrackholdError(f"{records.shown(SEARCH_RECORD)} has no run of {meta['chosen']} at {', '.join(missing)}")
    phase = float(meta["phase_deg"])
    started = time.time()
    committed = trackhold_search.Candidate(meta["chosen"], follower, 0.0)
    results = trackhold_search.run_all([committed], corners, switch, phase, runs=trackhold_search.RUNS / "extracted",
                                       jobs_at_once=args.jobs, cdac=netlist)
    worst = trackhold_search.worst(results)
    tables = trackhold_tables.load()
    larger = [trackhold_search.Candidate(candidate_name("push_pull", ua, EXTRACTED_RATIO),
                                         trackhold_tables.seed("push_pull", ua, tables, ratio=EXTRACTED_RATIO,
                                                               iref_ua=IREF_UA["push_pull"]), ua)
              for ua in EXTRACTED_CURRENTS]
    results += trackhold_search.run_all(larger, [corner_named(worst.corner)], switch, phase,
                                        runs=trackhold_search.RUNS / "extracted", jobs_at_once=args.jobs, cdac=netlist)
    wall = time.time() - started
    found = []
    for result in results:
        run = result.run
        before = schematic.get((result.candidate.name, result.corner))
        cycle = max(range(5), key=lambda index: abs(run.cycle_errors_mv[index])) + 1
        found.append([result.candidate.name, result.corner, before["settle_mv"] if before else "",
                      f"{run.settle_mv:.4g}", str(cycle), before["mean_ua"] if before else "", f"{run.mean_ua:.4g}",
                      f"{run.headroom_mv:.4g}", f"{run.cpu_s:.1f}"])
        on_schematic = f"{float(before['settle_mv']):.3g} mV on the schematic, " if before else ""
        print(f"{result.candidate.name} at {result.corner}: settle {on_schematic}{run.settle_mv:.3g} mV extracted "
              f"(cycle {cycle}), mean {run.mean_ua:.3g} uA for four followers")
    cpu = sum(result.run.cpu_s for result in results)
    print(f"{2 * len(results)} runs, {cpu:.0f} s of CPU, {wall:.0f} s; limit {SETTLE_LIMIT_MV:g} mV")
    if args.write:
        info = {"tree": records.describe_tree(), "cdac": records.shown(netlist),
                "signoff_run": signoff_run.describe_signoff_run(args.run), "chosen": meta["chosen"],
                "worst_corner": worst.corner, "phase_deg": f"{phase:g}", "cpu_s": f"{cpu:.0f}",
                "wall_s": f"{wall:.0f}"}
        records.write(EXTRACTED_RECORD, f"{COMMAND} extracted --write", info, EXTRACTED_COLUMNS, found)
        print(f"wrote {records.shown(EXTRACTED_RECORD)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    commands = parser.add_subparsers(dest="command", required=True)
    find = commands.add_parser("search", help="every candidate at every corner and crossing")
    find.add_argument("--kinds", default=",".join(KINDS))
    find.add_argument("--corners", help="a short form at these corners only, which checks the committed follower "
                      "and writes nothing")
    find.add_argument("--sizes", default=str(SIZES))
    find.add_argument("--jobs", type=int, default=None)
    find.add_argument("--data", default=str(trackhold_tables.DATA), help="the folder of the follower tables")
    find.add_argument("--write", action="store_true", help="write [track_hold] and the search record")
    bench = commands.add_parser("benchmark", help="the table seeding against a sweep by transients alone")
    bench.add_argument("--jobs", type=int, default=None)
    bench.add_argument("--write", action="store_true", help=f"write {BENCHMARK_RECORD.name}")
    commands.add_parser("report", help=f"write {records.shown(trackhold_report.REPORT)} from the records")
    against = commands.add_parser("extracted", help="the committed follower on a sign-off run's extracted cdac")
    against.add_argument("--run", default=str(signoff_run.SIGNOFF_RUN), help="the sign-off run's folder")
    against.add_argument("--sizes", default=str(SIZES))
    against.add_argument("--jobs", type=int, default=None)
    against.add_argument("--write", action="store_true", help=f"write {EXTRACTED_RECORD.name}")
    short = commands.add_parser("short", help=f"the committed follower at {SHORT_CORNER} against the limit")
    short.add_argument("--sizes", default=str(SIZES))
    short.add_argument("--corner", default=SHORT_CORNER)
    args = parser.parse_args(argv)
    try:
        if args.command == "search":
            return search_command(args)
        if args.command == "benchmark":
            return benchmark_command(args)
        if args.command == "extracted":
            return extracted_command(args)
        if args.command == "report":
            path = trackhold_report.write(SEARCH_COLUMNS, SEARCH_RECORD, BENCHMARK_COLUMNS, BENCHMARK_RECORD,
                                          EXTRACTED_COLUMNS, EXTRACTED_RECORD)
            print(f"wrote {records.shown(path)}")
            return 0
        return short_command(args)
    except (TrackholdError, SearchError, SizesError, CircuitError, records.RecordError,
            trackhold_tables.TableError, trackhold_tables.SeedError, trackhold_report.ReportError,
            signoff_run.SignoffRunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def corner_named(name):
    found = {corner.name: corner for corner in trackhold_search.all_corners()}
    if name not in found:
        raise TrackholdError(f"unknown corner {name!r}; the search knows {', '.join(found)}")
    return found[name]


def short_command(args):
    follower, switch, (low_v, high_v) = read_sizes(args.sizes)
    corner = corner_named(args.corner)
    phase = trackhold_search.worst_phase(trackhold_search.SHIFT_V, low_v=low_v, high_v=high_v)
    run = trackhold_search.simulate(follower, switch, corner, phase, trackhold_search.RUNS / "short" / corner.name,
                                    low_v=low_v, high_v=high_v)
    print(f"{follower.kind} at {corner.name}, phase {phase:g} degrees: settle {run.settle_mv:.3g} mV "
          f"(cycles {', '.join(f'{e:.3g}' for e in run.cycle_errors_mv)}), mean {run.mean_ua:.3g} uA, "
          f"headroom {run.headroom_mv:.0f} mV, gain {run.gain:.3f}, {run.cpu_s:.0f} s of CPU")
    if run.settle_mv > SETTLE_LIMIT_MV or run.headroom_mv < 0 or run.gain < trackhold_search.MIN_GAIN:
        print(f"error: the committed follower misses at {corner.name}", file=sys.stderr)
        return 1
    return 0


def search_command(args):
    tables = trackhold_tables.load(data=Path(args.data))
    kinds = [check_kind(kind) for kind in args.kinds.split(",")]

    def seed(kind, follower_ua, ratio):
        return trackhold_tables.seed(kind, follower_ua, tables, ratio=ratio, iref_ua=IREF_UA[kind])

    found = candidates(seed, kinds=kinds)
    corners = trackhold_search.all_corners()
    if args.corners:
        if args.write:
            raise TrackholdError("a search at some corners only cannot write the sizes")
        corners = [corner_named(name) for name in args.corners.split(",")]
    names = [corner.name for corner in corners]
    phase = trackhold_search.worst_phase(trackhold_search.SHIFT_V)
    started = time.time()
    hold_um = hold_side()
    results = trackhold_search.run_all(found, corners, Switch(*HOLD_SWITCH, hold_um), phase, jobs_at_once=args.jobs)
    wall = time.time() - started
    chosen, verdicts = trackhold_search.choose(results, names)
    print("\n".join(summary(results, names, chosen)))
    cpu = sum(result.run.cpu_s for result in results)
    print(f"{len(results)} candidate-corner pairs, {2 * len(results)} runs, {cpu:.0f} s of CPU, {wall:.0f} s")
    if args.corners:
        committed = read_sizes(args.sizes)[0]
        same = [candidate.name for candidate in found if same_follower(candidate.follower, committed)]
        if not same:
            raise TrackholdError("the committed [track_hold] follower is none of the candidates; the tables or the "
                                 "seeding changed since the full search")
        reason = verdicts[same[0]][2]
        print(f"committed follower: {same[0]}, {reason or 'meets ' + ', '.join(names)}")
        if reason:
            raise TrackholdError(f"the committed follower {same[0]} {reason}")
    if args.write:
        meta = {"tree": records.describe_tree(), "phase_deg": f"{phase:g}",
                "input_range_v": f"{INPUT_LOW_V:g} to {INPUT_HIGH_V:g}", "limit_mv": f"{SETTLE_LIMIT_MV:g}",
                "corners": " ".join(names), "chosen": chosen, "cpu_s": f"{cpu:.0f}", "wall_s": f"{wall:.0f}"}
        records.write(SEARCH_RECORD, f"{COMMAND} search --write", meta, SEARCH_COLUMNS, record_rows(results))
        follower = next(c.follower for c in found if c.name == chosen)
        switch = Switch(*HOLD_SWITCH, hold_um)
        sizes.write_section(SIZES, "track_hold", section_text(follower, switch, INPUT_LOW_V, INPUT_HIGH_V,
                                                              f"chosen by `{COMMAND} search --write`"), "sky130A")
        print(f"wrote {records.shown(SEARCH_RECORD)} and [track_hold] of {records.shown(SIZES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
