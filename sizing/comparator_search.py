"""Search over the comparator's candidate sizes for the least area and current that meets the targets."""
import concurrent.futures
import itertools
from pathlib import Path

from sizing import comparator_model, records, runner, sizes, tables, targets
from sizing.comparator_model import DEVICES, WIRING_FF, ModelError, predict
from sizing.sizes import Device

ROOT = Path(__file__).resolve().parent.parent
SEARCH_RECORD = ROOT / "data" / "comparator_search.csv"
SEARCH_COMMAND = "python -m sizing.comparator search --write"

# Every device the search does not size. The bias diode and the tail are drawn in fingers of
# the same width, so that the mirror ratio is their finger count.
FIXED = {
    "bias_diode": ("nfet_01v8", 1.0, 2.0, 1),
    "en_switch": ("nfet_01v8", 2.0, 0.15, 2),
    "latch_tail": ("pfet_01v8", 2.0, 0.15, 2),
    "latch_ncross": ("nfet_01v8", 1.0, 0.3, 1),
    "latch_pcross": ("pfet_01v8", 1.0, 0.3, 1),
    "latch_reset": ("nfet_01v8", 0.42, 0.15, 1),
    "logic_n": ("nfet_01v8", 0.42, 0.15, 1),
    "logic_p": ("pfet_01v8", 0.84, 0.15, 1),
}
IBIAS_UA = 0.5  # the benches' bias source


# CANDIDATES

def check_grid(grid):
    """Every device is either searched or fixed, never both."""
    both = sorted(set(grid) & set(FIXED))
    neither = [name for name in DEVICES if name not in grid and name not in FIXED]
    if both or neither:
        raise ModelError(f"the grid and the fixed devices must cover the comparator once: "
                         f"{', '.join(both) or 'none'} in both, {', '.join(neither) or 'none'} in neither")
    return grid


def build_sizes(choice, grid, kit="sky130A"):
    """Sizes in the form sizing.sizes.load returns, from {device: (length, fingers)}."""
    devices = {}
    for name, (kind, w, l, fingers) in FIXED.items():
        devices[name] = Device(name, kind, w, l, fingers)
    for name, (l, fingers) in choice.items():
        kind, finger_w = grid[name][0], grid[name][1]
        devices[name] = Device(name, kind, round(finger_w * fingers, 6), l, fingers)
    return {"kit": kit, "ibias_ua": IBIAS_UA, "devices": devices}


def candidates(grid):
    names = sorted(grid)
    choices = [[(l, f) for l in grid[name][2] for f in grid[name][3]] for name in names]
    for combination in itertools.product(*choices):
        yield dict(zip(names, combination))


def choice_key(choice):
    return " ".join(f"{name}={l:g}/{fingers}" for name, (l, fingers) in sorted(choice.items()))


# COST

def budgets(specification=targets.SPECIFICATION):
    """The front end's area and supply rows, which the cost divides by."""
    return targets.limit("area", specification), targets.limit("supply_current", specification)


def cost(predictions, budget):
    """Area and current as fractions of the front end's budgets, current at its worst corner."""
    area_um2, supply_ua = budget
    area = max(p.area_um2 for p in predictions.values())
    return area / area_um2 + targets.worst(predictions, "supply_ua")[1] / supply_ua


# SEARCH

def evaluate(choice, grid, corners, wiring=WIRING_FF, data=tables.DATA):
    """(choice, predictions by corner or None, reason)."""
    sizes = build_sizes(choice, grid)
    try:
        predictions = {corner.name: predict(sizes, corner, wiring, data) for corner in corners}
    except (ModelError, tables.TableError) as error:
        return choice, None, f"no operating point: {error}"
    return choice, predictions, ""


def _evaluate_one(args):
    return evaluate(*args)


def evaluate_all(corners, grid, wiring=WIRING_FF, data=tables.DATA, jobs=None):
    """Every candidate of the grid, predicted at every corner."""
    check_grid(grid)
    comparator_model.load_tables(corners, data)
    work = [(choice, grid, corners, wiring, data) for choice in candidates(grid)]
    if jobs == 1:
        return [_evaluate_one(item) for item in work]
    with concurrent.futures.ProcessPoolExecutor(jobs or runner.workers()) as pool:
        return list(pool.map(_evaluate_one, work, chunksize=16))


def pick(evaluated, goals, budget):
    """The feasible candidate of least cost; equal costs go to the first key in sorted order, so
    the answer does not depend on the order of the candidates."""
    feasible = [(cost(predictions, budget), choice_key(choice), choice, predictions)
                for choice, predictions, _ in evaluated if predictions and not targets.misses(predictions, goals)]
    if not feasible:
        raise ModelError(f"none of {len(evaluated)} candidates meets the sizing targets; "
                         + ", ".join(f"{figure} is missed by {count}" for figure, count in missed_by(evaluated, goals)))
    return min(feasible, key=lambda item: item[:2])[2:]


def missed_by(evaluated, goals):
    """(figure, how many candidates with an operating point miss it), for every target."""
    counts = {figure: 0 for figure in goals}
    for _, predictions, _ in evaluated:
        if predictions:
            for figure in targets.misses(predictions, goals):
                counts[figure] += 1
    return list(counts.items())


def search(corners, goals, grid, wiring=WIRING_FF, data=tables.DATA, jobs=None):
    evaluated = evaluate_all(corners, grid, wiring, data, jobs)
    choice, predictions = pick(evaluated, goals, budgets())
    return choice, predictions, evaluated


# SIZES AND RECORD

def section_text(sizes):
    lines = ["[comparator]", f"ibias_ua = {sizes['ibias_ua']:g}"]
    for name in DEVICES:
        device = sizes["devices"][name]
        lines += ["", f"[comparator.{name}]", f'type = "{device.type}"', f"w = {device.w!r}", f"l = {device.l!r}",
                  f"fingers = {device.fingers}"]
    return "\n".join(lines) + "\n"


def sizes_text(sized):
    """A sizes file holding the comparator alone."""
    return sizes.file_text(sized["kit"], {"comparator": section_text(sized)})


def record_columns(goals):
    return ("candidate", "feasible", "cost", "reason") + tuple(f"worst_{figure}" for figure in goals)


def record_rows(evaluated, goals, budget):
    rows = []
    for choice, predictions, reason in sorted(evaluated, key=lambda item: choice_key(item[0])):
        if predictions is None:
            rows.append([choice_key(choice), "no", "", reason] + [""] * len(goals))
            continue
        missed = targets.misses(predictions, goals)
        why = "; ".join(f"{figure} {value:.3g} at {corner} over {limit:g}"
                        for figure, (corner, value, limit) in missed.items())
        rows.append([choice_key(choice), "no" if missed else "yes", f"{cost(predictions, budget):.6f}", why]
                    + [f"{targets.worst(predictions, figure)[1]:.6g}" for figure in goals])
    return rows


def write_record(evaluated, goals, budget, path=SEARCH_RECORD, command=SEARCH_COMMAND):
    records.write(path, command, {}, record_columns(goals), record_rows(evaluated, goals, budget))


def read_record(goals, path=SEARCH_RECORD):
    columns = record_columns(goals)
    _, _, rows = records.read(path, columns, error=ModelError)
    for row in rows:
        if row[1] not in ("yes", "no"):
            raise ModelError(f"{path}: cannot read {','.join(row)!r}")
    return [dict(zip(columns, row)) for row in rows]
