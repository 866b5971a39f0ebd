"""Brute-force ngspice sweep over comparator candidates, the benchmark of the table search."""
import argparse
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from sizing import comparator_model, comparator_search, kit_header, records, tables, targets
from sizing.montecarlo_runs import Job, MonteCarloError, comparator_deck, run_all
from sizing.netlist import render

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "brute_force"
RECORD = ROOT / "data" / "comparator_benchmark.csv"
BENCHES = ROOT / "benches"

# The input pair and the load set the offset and the time constant; the latch input and the
# tail stay at the search's choice.
GRID = {
    "input_pair": ("nfet_01v8", 2.0, (1.0, 2.0), (4, 6, 8)),
    "load": ("pfet_01v8", 2.0, (2.0, 4.0), (1,)),
    "latch_input": ("pfet_01v8", 1.0, (1.0,), (2,)),
    "tail": ("nfet_01v8", 1.0, (2.0,), (4,)),
}
SAMPLES = 20
BENCH_FIGURES = {"preamp": ("tau_ns",), "current": ("supply_ua",), "decision": ("decision_ns",)}
COLUMNS = ("candidate", "method", "offset_mv", "tau_ns", "decision_ns", "supply_ua", "cost", "meets")


class BruteForceError(RuntimeError):
    pass


def wired(text, wiring=comparator_model.WIRING_FF):
    """The netlist with every net's wiring as a capacitor to ground in the subcircuit that holds it."""
    ground = {"comparator": "VSS", "preamp": "vss", "latch": "vss"}
    added = {}
    for net, value in wiring.items():
        cell, _, name = net.rpartition("/")
        cell = {"": "comparator", "pre": "preamp", "lat": "latch"}[cell]
        added.setdefault(cell, []).append(f"cwire_{name.lower()} {name} {ground[cell]} {value:g}f")
    for cell, lines in added.items():
        block = re.search(rf"(?ms)^\.SUBCKT {cell}\n.*?^\.ENDS$", text)
        if not block:
            raise BruteForceError(f"the netlist has no subcircuit {cell}")
        end = block.end() - len(".ENDS")
        text = text[:end] + "\n".join(lines) + "\n" + text[end:]
    return text


def jobs(choice, corners):
    sized = comparator_search.build_sizes(choice, GRID)
    cells = wired(render(sized, "plain", "comparator"))
    key = comparator_search.choice_key(choice).replace(" ", "_").replace("/", "f").replace("=", "")
    made = []
    for corner in corners:
        for bench, figures in BENCH_FIGURES.items():
            deck = comparator_deck(corner, 1, BENCHES / f"{bench}.sp", mismatch=False)
            made.append(Job(f"{key}_{corner.name}_{bench}", deck, cells, figures))
        for seed in range(1, SAMPLES + 1):
            made.append(Job(f"{key}_{corner.name}_offset_{seed}", comparator_deck(corner, seed, BENCHES / "offset.sp"),
                            cells, ("offset_mv",)))
    return made


def figures_of(choice, corners, results):
    """Per corner, the figures that the search judges, from the results of jobs(choice, corners)."""
    found = {}
    per_corner = len(BENCH_FIGURES) + SAMPLES
    for index, corner in enumerate(corners):
        mine = results[index * per_corner:(index + 1) * per_corner]
        figures = {}
        for result in mine[:len(BENCH_FIGURES)]:
            figures.update(result.figures)
        figures["offset_mv"] = float(np.std([r.figures["offset_mv"] for r in mine[len(BENCH_FIGURES):]], ddof=1))
        found[corner.name] = figures
    return found


def check_goals(goals):
    """The record holds the four figures of the committed targets, in their order."""
    if tuple(goals) != COLUMNS[2:6]:
        raise BruteForceError(f"the benchmark judges {', '.join(COLUMNS[2:6])}, the targets give {', '.join(goals)}")
    return goals


def judge(choice, by_corner, goals, budget):
    """(worst figures, cost, meets) by the search's own rule, from figures by corner."""
    area = comparator_model.gate_area(comparator_search.build_sizes(choice, GRID))
    measured = {name: SimpleNamespace(**figures, area_um2=area) for name, figures in by_corner.items()}
    worst = {figure: targets.worst(measured, figure)[1] for figure in goals}
    return worst, comparator_search.cost(measured, budget), not targets.misses(measured, goals)


def run(corners, jobs_at_once=None, goals=None):
    goals = check_goals(goals or targets.load().comparator)
    budget = comparator_search.budgets()
    source = records.describe_tree(BruteForceError)
    comparator_model.load_tables(corners)
    choices = list(comparator_search.candidates(GRID))

    start = time.process_time()
    evaluated = [comparator_search.evaluate(choice, GRID, corners) for choice in choices]
    table_cpu = time.process_time() - start
    table_choice, _ = comparator_search.pick(evaluated, goals, budget)

    planned = [jobs(choice, corners) for choice in choices]
    wall = time.monotonic()
    results = run_all([job for group in planned for job in group], RUNS, jobs_at_once)
    wall = time.monotonic() - wall
    spice_cpu = sum(r.cpu_s for r in results)

    rows = []
    best = None
    offset = 0
    for choice, (_, predictions, _), group in zip(choices, evaluated, planned):
        mine = results[offset:offset + len(group)]
        offset += len(group)
        key = comparator_search.choice_key(choice)
        worst, cost, meets = judge(choice, figures_of(choice, corners, mine), goals, budget)
        rows.append([key, "ngspice", *[worst[f] for f in goals], cost, meets])
        table_worst = {f: targets.worst(predictions, f)[1] for f in goals}
        rows.append([key, "tables", *[table_worst[f] for f in goals], comparator_search.cost(predictions, budget),
                     not targets.misses(predictions, goals)])
        if meets and (best is None or (cost, key) < best[:2]):
            best = (cost, key, choice)
    return {
        "source": source, "rows": rows, "table_cpu_s": table_cpu, "spice_cpu_s": spice_cpu, "spice_wall_s": wall,
        "runs": len(results), "table_choice": comparator_search.choice_key(table_choice),
        "spice_choice": best[1] if best else "none",
    }


def write(result, path=RECORD):
    meta = {
        "source": result["source"],
        "table_cpu_s": f"{result['table_cpu_s']:.3f}",
        "spice_cpu_s": f"{result['spice_cpu_s']:.1f}",
        "spice_wall_s": f"{result['spice_wall_s']:.1f}",
        "runs": result["runs"],
        "table_choice": result["table_choice"],
        "spice_choice": result["spice_choice"],
    }
    rows = [[row[0], row[1], *[f"{v:.6g}" for v in row[2:7]], "yes" if row[7] else "no"] for row in result["rows"]]
    records.write(path, "python -m sizing.brute_force --write", meta, COLUMNS, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.brute_force")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    corners = list(kit_header.corners().values())
    try:
        result = run(corners, args.jobs)
    except (BruteForceError, MonteCarloError, comparator_model.ModelError, tables.TableError,
            targets.TargetsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ratio = result["spice_cpu_s"] / result["table_cpu_s"]
    print(f"tables: {result['table_cpu_s']:.2f} s CPU, chose {result['table_choice']}")
    print(f"ngspice: {result['runs']} runs, {result['spice_cpu_s']:.0f} s CPU, {result['spice_wall_s']:.0f} s wall, "
          f"chose {result['spice_choice']}")
    print(f"ratio = {ratio:.0f}")
    if args.write:
        write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
