"""Brute-force ngspice sweep over comparator candidates, the benchmark of the table search."""
import argparse
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from sizing import comparator, models, montecarlo, records, tables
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


def wired(text, wiring=comparator.WIRING_FF):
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
    sized = comparator.build_sizes(choice)
    cells = wired(render(sized, "plain", "comparator"))
    key = comparator.choice_key(choice).replace(" ", "_").replace("/", "f").replace("=", "")
    made = []
    for corner in corners:
        for bench, figures in BENCH_FIGURES.items():
            deck = montecarlo.comparator_deck(corner, 1, BENCHES / f"{bench}.sp", mismatch=False)
            made.append(montecarlo.Job(f"{key}_{corner.name}_{bench}", deck, cells, figures))
        for seed in range(1, SAMPLES + 1):
            made.append(montecarlo.Job(f"{key}_{corner.name}_offset_{seed}", montecarlo.comparator_deck(corner, seed),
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


def judge(choice, by_corner):
    """(worst figures, cost, meets) by the search's own rule, from figures by corner."""
    area = comparator.gate_area(comparator.build_sizes(choice))
    measured = {name: SimpleNamespace(**figures, area_um2=area) for name, figures in by_corner.items()}
    worst = {figure: comparator.worst(measured, figure)[1] for figure in comparator.TARGETS}
    return worst, comparator.cost(measured), not comparator.misses(measured)


def run(corners, jobs_at_once=None):
    source = montecarlo.describe_tree()
    comparator.load_tables(corners)
    choices = list(comparator.candidates(GRID))

    start = time.process_time()
    evaluated = [comparator.evaluate(choice, corners) for choice in choices]
    table_cpu = time.process_time() - start
    table_choice, _ = comparator.pick(evaluated)

    planned = [jobs(choice, corners) for choice in choices]
    wall = time.monotonic()
    results = montecarlo.run_all([job for group in planned for job in group], RUNS, jobs_at_once)
    wall = time.monotonic() - wall
    spice_cpu = sum(r.cpu_s for r in results)

    rows = []
    best = None
    offset = 0
    for choice, (_, predictions, _), group in zip(choices, evaluated, planned):
        mine = results[offset:offset + len(group)]
        offset += len(group)
        worst, cost, meets = judge(choice, figures_of(choice, corners, mine))
        rows.append([comparator.choice_key(choice), "ngspice", *[worst[f] for f in comparator.TARGETS], cost, meets])
        table_worst = {f: comparator.worst(predictions, f)[1] for f in comparator.TARGETS}
        rows.append([comparator.choice_key(choice), "tables", *[table_worst[f] for f in comparator.TARGETS],
                     comparator.cost(predictions), not comparator.misses(predictions)])
        if meets and (best is None or (cost, comparator.choice_key(choice)) < best[:2]):
            best = (cost, comparator.choice_key(choice), choice)
    return {
        "source": source, "rows": rows, "table_cpu_s": table_cpu, "spice_cpu_s": spice_cpu, "spice_wall_s": wall,
        "runs": len(results), "table_choice": comparator.choice_key(table_choice),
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
    corners = list(models.corners().values())
    try:
        result = run(corners, args.jobs)
    except (BruteForceError, montecarlo.MonteCarloError, comparator.ModelError, tables.TableError) as error:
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
