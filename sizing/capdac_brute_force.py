"""Brute-force ngspice sizing of the DAC's unit and switches, the benchmark of the table search."""
import argparse
import dataclasses
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from sizing import (
    capdac_model, capdac_search, comparator_model, decks, kit_header, level_montecarlo, records, sizes, tables, targets,
)
from sizing.characterisation import QUOTED_NUMBER
from sizing.montecarlo_runs import TIMEOUT, Job, MonteCarloError, run_all
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "capdac_brute_force"
RECORD = ROOT / "data" / "capdac_benchmark.csv"
COMMAND = "python -m sizing.capdac_brute_force --write"

GROUPS = capdac_model.GROUPS
SEEDS = range(1, capdac_model.SAMPLES + 1)
MIM = level_montecarlo.MIM
LEVEL_CORNER = "tt"  # the kit's MIM has no process corner
VCM = capdac_model.VCM

# SETTLING
STEPS = ((0.5, 1.3), (1.3, 0.5), (0.5, 0.9), (0.9, 0.5), (1.3, 0.9), (0.9, 1.3))  # V, bottom plate
STEP_NS = 1.0
EDGE_NS = 0.01
BOTTOM_STEP_NS = 0.05  # largest time step
RESET_STEP_NS = 0.1
# Tighten reltol, because the reset's 0.1 mV is a ten-thousandth of the node voltage and the
# default of 1e-3 does not promise it.
OPTIONS = "reltol=1e-6"

COLUMNS = ("unit_um", "method", "worst_pct", "switch_um", "reset_um", "meets")
METHODS = ("tables", "ngspice")
META = ("source", "samples", "level_corner", "corners", "runs", "tables_cpu_s", "ngspice_cpu_s", "ngspice_parts",
        "ngspice_wall_s", "ratio", "tables_unit_um", "ngspice_unit_um")
PARTS = ("unit", "levels", "bottom", "reset")  # job name prefixes
PART = re.compile(r"(\w+) ([0-9.]+) s")


class BruteForceError(RuntimeError):
    pass


# LEVEL DECKS

def stray_lines(strays):
    lines = []
    for (side, group, top), value in sorted(capdac_model.check_strays(strays).items()):
        lines.append(f"Cstray_{side.lower()}{group}_{top.lower()} b{side.lower()}{group} {top.lower()} {value:g}f")
    return lines


def level_deck(unit_um, seed, load_ff, strays=None):
    """The Monte Carlo's levels deck at tt, with the strays as capacitors from a group's bottom
    plates to a top plate, by default those of the stray model."""
    strays = capdac_model.strays_for(unit_um, GROUPS) if strays is None else strays
    corner = kit_header.corners()[LEVEL_CORNER]
    try:
        text = level_montecarlo.levels_deck(unit_um, GROUPS, corner, seed, load_ff)
    except MonteCarloError as error:
        raise BruteForceError(str(error)) from None
    head, control, tail = text.partition(".control\n")
    if not control:
        raise BruteForceError("the levels deck has no control section to place the strays ahead of")
    return head + "".join(line + "\n" for line in stray_lines(strays)) + control + tail


def level_names():
    return level_montecarlo.level_names(GROUPS)


def unit_deck(unit_um):
    """One MIM unit on a 1 V/ns ramp; its current gives the capacitance."""
    capdac_model.check_unit(unit_um)
    corner = kit_header.corners()[LEVEL_CORNER]
    return "\n".join([
        f"* capacitance of one {unit_um:g} um MIM unit at {corner.name}",
        kit_header.header(corner).rstrip("\n"),
        "Vramp a 0 pwl(0 0 1n 1)",
        f"Xunit a 0 {MIM} w={unit_um:g} l={unit_um:g}",
        ".control",
        "tran 0.01n 1n",
        "meas tran current find i(vramp) at=0.5n",
        "let unit_ff = -current * 1e6",
        "print unit_ff",
        ".endc",
        ".end",
    ]) + "\n"


# SETTLING DECKS

def gate_cells(widths):
    """One transmission gate subcircuit a width (ports a b vdd vss), gates fully on."""
    cells = []
    for index, width in enumerate(widths):
        gate = decks.Module(f"tg{index}", ["a", "b", "vdd", "vss"])
        gate.add("n", decks.Mos(capdac_model.SWITCH_N[0], width, capdac_model.SWITCH_N[1]), "a", "vdd", "b", "vss")
        gate.add("p", decks.Mos(capdac_model.SWITCH_P[0], width, capdac_model.SWITCH_P[1]), "a", "vss", "b", "vdd")
        cells.append(decks.plain([gate], gate.name))
    return QUOTED_NUMBER.sub(r"\1=\2", "".join(cells)).rstrip("\n")


def check_widths(widths):
    widths = tuple(widths)
    if not widths or any(not isinstance(w, (int, float)) or not math.isfinite(w) or w < sizes.MIN_W for w in widths):
        raise BruteForceError(f"gate widths {widths} must be kit widths of {sizes.MIN_W:g} um or more")
    return widths


def residual_names(count, widths):
    return tuple(f"residual_{step}_{index}" for step in range(count) for index in range(len(widths)))


def _settle(node, final, at_ns, name, scale):
    # meas keeps seven digits, so it reads the difference from the final value rather than the node
    return [f"let error_{name} = v({node}) - {final:g}", f"meas tran settled_{name} find error_{name} at={at_ns:g}n",
            f"let residual_{name} = abs(settled_{name}) / {scale:g}", f"print residual_{name}"]


def bottom_deck(unit_um, corner, widths=capdac_search.SWITCH_WIDTHS):
    """Every gate width drives one MIM unit's bottom plate from an ideal source through every
    step of STEPS; each residual at BOTTOM_NS after the step is a fraction of that step."""
    widths = check_widths(widths)
    capdac_model.check_unit(unit_um)
    lines = [
        f"* bottom-plate settling of a {unit_um:g} um unit at {corner.name}, {len(widths)} gate widths",
        kit_header.header(corner).rstrip("\n"),
        gate_cells(widths),
        "Vdd vdd 0 {vdd}",
        f"Vcm cm 0 {VCM:g}",
    ]
    control = [".control", f"option {OPTIONS}",
               f"tran {BOTTOM_STEP_NS:g}n {STEP_NS + capdac_model.BOTTOM_NS + 1:g}n 0 {BOTTOM_STEP_NS:g}n"]
    for step, (start, end) in enumerate(STEPS):
        lines.append(f"Vs{step} s{step} 0 pwl(0 {start:g} {STEP_NS:g}n {start:g} {STEP_NS + EDGE_NS:g}n {end:g})")
        for index in range(len(widths)):
            node = f"b{step}_{index}"
            lines += [f"Xg{step}_{index} s{step} {node} vdd 0 tg{index}",
                      f"Xc{step}_{index} cm {node} {MIM} w={unit_um:g} l={unit_um:g}"]
            control += _settle(node, end, STEP_NS + capdac_model.BOTTOM_NS, f"{step}_{index}", abs(end - start))
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def reset_deck(top_ff, swing_v, corner, widths=capdac_search.SWITCH_WIDTHS):
    """Every gate width resets an ideal top plate of top_ff from VCM +- swing_v to VCM; each
    residual (V) is read RESET_NS after the step.

    The source steps from the starting voltage to VCM with the gate held on. That is the reset
    without the edge of its gate, whose charge the search counts apart."""
    widths = check_widths(widths)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in (top_ff, swing_v)):
        raise BruteForceError(f"a top plate of {top_ff!r} fF and a swing of {swing_v!r} V cannot make a deck")
    lines = [
        f"* top reset of {top_ff:.4g} fF from {VCM:g} V +-{swing_v:.4g} V at {corner.name}, {len(widths)} gate widths",
        kit_header.header(corner).rstrip("\n"),
        gate_cells(widths),
        "Vdd vdd 0 {vdd}",
    ]
    control = [".control", f"option {OPTIONS}",
               f"tran {RESET_STEP_NS:g}n {STEP_NS + capdac_model.RESET_NS + 1:g}n 0 {RESET_STEP_NS:g}n"]
    for direction, sign in enumerate((1, -1)):
        start = VCM + sign * swing_v
        lines.append(f"Vs{direction} s{direction} 0 pwl(0 {start:.6g} {STEP_NS:g}n {start:.6g} "
                     f"{STEP_NS + EDGE_NS:g}n {VCM:g})")
        for index in range(len(widths)):
            node = f"t{direction}_{index}"
            lines += [f"Xg{direction}_{index} s{direction} {node} vdd 0 tg{index}",
                      f"Ct{direction}_{index} {node} 0 {top_ff:.6g}f"]
            control += _settle(node, VCM, STEP_NS + capdac_model.RESET_NS, f"{direction}_{index}", 1)
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# JUDGING

def sample_error_pct(figures):
    """max_k |L_k / (k/20) - 1| of one sample, in %."""
    names = level_names()
    found = np.array([figures[name] for name in names])
    if not np.all(np.isfinite(found)) or abs(found[-1] - 1) > 1e-9:
        raise BruteForceError(f"levels {found.tolist()} are not finite or the full-scale level is not 1")
    return float(np.abs(capdac_model.level_errors_pct(found, GROUPS)).max())


def worst_level_pct(samples):
    if len(samples) != len(SEEDS):
        raise BruteForceError(f"{len(samples)} level samples, not {len(SEEDS)}")
    return max(sample_error_pct(figures) for figures in samples)


def bottom_residuals(figures, widths=capdac_search.SWITCH_WIDTHS):
    """The worst step's residual of each width."""
    return {w: max(figures[f"residual_{step}_{index}"] for step in range(len(STEPS)))
            for index, w in enumerate(widths)}


def reset_residuals(figures, widths=capdac_search.SWITCH_WIDTHS):
    return {w: max(figures[f"residual_{direction}_{index}"] for direction in range(2))
            for index, w in enumerate(widths)}


def least_width(residuals, limit):
    """The least width whose residual is within the limit, in any order of the widths; None if none is."""
    passing = [w for w, residual in residuals.items() if residual <= limit]
    return min(passing) if passing else None


def judge(worst_pct, switch_um, reset_um, target):
    """(meets, reason) of one unit by the search's target."""
    reasons = []
    if not capdac_search.meets(worst_pct, target):
        reasons.append(f"worst sample {worst_pct:.3f} % over {target:g} %")
    if switch_um is None:
        reasons.append("no gate width settles the bottom plate at every corner")
    if reset_um is None:
        reasons.append("no gate width settles the top reset at every corner")
    return not reasons, "; ".join(reasons)


@dataclasses.dataclass(frozen=True)
class Unit:
    unit_um: float
    unit_ff: float
    worst_pct: float
    bottom: dict  # corner: {width: residual, a fraction of the step}
    reset: dict  # corner: {width: residual in V}
    switch_um: float  # None where no width settles
    reset_um: float
    meets: bool
    reason: str

    def corner_widths(self, goals):
        bottom, reset = residual_limits(goals)
        return {name: (least_width(self.bottom[name], bottom), least_width(self.reset[name], reset))
                for name in self.bottom}


def residual_limits(goals):
    """The search's settling targets as the decks measure them: a fraction of the step, and volts."""
    return goals["bottom_residual_pct"].value / 100, goals["reset_residual_mv"].value / 1e3


def worst_over(by_corner):
    widths = next(iter(by_corner.values()))
    return {w: max(residuals[w] for residuals in by_corner.values()) for w in widths}


def pick(units):
    meeting = [u for u in units if u.meets]
    return min(meeting, key=lambda u: u.unit_um) if meeting else None


# BRUTE FORCE

def settling_corners(corners):
    return list(corners) + [capdac_model.CROSSING]


def top_plate(unit_um, unit_ff, input_ff, strays=None):
    """(top plate load a side in fF, attenuation), as the search reckons them."""
    strays = capdac_model.strays_for(unit_um, GROUPS) if strays is None else strays
    ones = np.full(capdac_model.UNITS, unit_ff)
    _, attenuation = capdac_model.levels(ones, ones, GROUPS, strays, capdac_model.WIRING_FF, input_ff)
    top_ff = capdac_model.top_plate_ff(unit_ff, strays, capdac_model.WIRING_FF, input_ff)
    return top_ff, float(attenuation)


def simulate(corners, terms, goals, units=capdac_search.UNIT_SIDES, runs=RUNS, jobs_at_once=None, timeout=TIMEOUT):
    """Every unit side by ngspice alone: its capacitance, 30 level samples and the settling of
    every gate width at every corner and at the crossing."""
    largest_input = max(input_ff for _, input_ff in terms.values())
    load_ff = capdac_model.WIRING_FF + largest_input
    settling = settling_corners(corners)
    start = time.monotonic()

    unit_jobs = [Job(f"unit_{u:g}", unit_deck(u), "", ("unit_ff",)) for u in units]
    first = run_all(unit_jobs, runs, jobs_at_once, timeout)
    unit_ff = {}
    for u, result in zip(units, first):
        if not result.figures["unit_ff"] > 0:
            raise BruteForceError(f"{result.folder}: a unit of {result.figures['unit_ff']} fF")
        unit_ff[u] = result.figures["unit_ff"]

    jobs = []
    for u in units:
        jobs += [Job(f"levels_{u:g}_seed{seed}", level_deck(u, seed, load_ff), "", level_names())
                 for seed in SEEDS]
        for corner in settling:
            jobs.append(Job(f"bottom_{u:g}_{corner.name}", bottom_deck(u, corner), "",
                            residual_names(len(STEPS), capdac_search.SWITCH_WIDTHS)))
            input_ff = terms[corner.name][1] if corner.name in terms else largest_input
            top_ff, attenuation = top_plate(u, unit_ff[u], input_ff)
            jobs.append(Job(f"reset_{u:g}_{corner.name}",
                            reset_deck(top_ff, capdac_model.AMPLITUDE_V * attenuation, corner), "",
                            residual_names(2, capdac_search.SWITCH_WIDTHS)))
    second = run_all(jobs, runs, jobs_at_once, timeout)
    wall = time.monotonic() - start

    found = []
    per_unit = len(SEEDS) + 2 * len(settling)
    for number, u in enumerate(units):
        mine = second[number * per_unit:(number + 1) * per_unit]
        worst = worst_level_pct([r.figures for r in mine[:len(SEEDS)]])
        bottom, reset = {}, {}
        for index, corner in enumerate(settling):
            bottom[corner.name] = bottom_residuals(mine[len(SEEDS) + 2 * index].figures)
            reset[corner.name] = reset_residuals(mine[len(SEEDS) + 2 * index + 1].figures)
        bottom_limit, reset_limit = residual_limits(goals)
        switch_um = least_width(worst_over(bottom), bottom_limit)
        reset_um = least_width(worst_over(reset), reset_limit)
        meets, reason = judge(worst, switch_um, reset_um, goals["worst_pct"].value)
        found.append(Unit(u, unit_ff[u], worst, bottom, reset, switch_um, reset_um, meets, reason))
    results = first + second
    cpu = {part: sum(r.cpu_s for r in results if Path(r.folder).name.startswith(part + "_")) for part in PARTS}
    return found, cpu, wall, len(results)


def table_search(corners, goals, units=capdac_search.UNIT_SIDES):
    """The table search and the CPU that this process spent on it."""
    before = os.times()
    chosen, evaluated = capdac_search.search(corners, goals, units)
    after = os.times()
    return chosen, evaluated, after.user + after.system - before.user - before.system


def benchmark(jobs_at_once=None, runs=RUNS, units=capdac_search.UNIT_SIDES, goals=None):
    goals = goals or targets.load().capdac
    corners = list(kit_header.corners().values())
    source = records.describe_tree(BruteForceError)
    chosen, evaluated, tables_cpu = table_search(corners, goals, units)
    terms = capdac_model.comparator_terms(corners)
    found, parts, wall, count = simulate(corners, terms, goals, units, runs, jobs_at_once)
    picked = pick(found)
    return {
        "source": source, "corners": corners, "units": found, "evaluated": evaluated, "tables_cpu_s": tables_cpu,
        "ngspice_cpu_s": sum(parts.values()), "ngspice_parts": parts, "ngspice_wall_s": wall, "runs": count,
        "tables_unit_um": chosen.design.unit_um, "ngspice_unit_um": picked.unit_um if picked else None, "goals": goals,
    }


# RECORD

def _width(value):
    return "none" if value is None else f"{value:g}"


def record_rows(units, evaluated):
    rows = []
    for candidate in sorted(evaluated, key=lambda c: c.design.unit_um):
        worst = targets.worst(candidate.predictions, "worst_pct")[1]
        rows.append([f"{candidate.design.unit_um:g}", "tables", f"{worst:.6g}", f"{candidate.design.switch_um:g}",
                     f"{candidate.design.reset_um:g}", "no" if candidate.reason else "yes"])
    for unit in sorted(units, key=lambda u: u.unit_um):
        rows.append([f"{unit.unit_um:g}", "ngspice", f"{unit.worst_pct:.6g}", _width(unit.switch_um),
                     _width(unit.reset_um), "yes" if unit.meets else "no"])
    return rows


def write_record(result, path=RECORD):
    tables_cpu, ngspice_cpu = result["tables_cpu_s"], result["ngspice_cpu_s"]
    meta = {
        "source": result["source"],
        "samples": f"seeds {SEEDS[0]} to {SEEDS[-1]}",
        "level_corner": LEVEL_CORNER,
        "corners": ", ".join(c.name for c in settling_corners(result["corners"])),
        "runs": str(result["runs"]),
        "tables_cpu_s": f"{tables_cpu:.3f}",
        "ngspice_cpu_s": f"{ngspice_cpu:.1f}",
        "ngspice_parts": ", ".join(f"{part} {cpu:.1f} s" for part, cpu in result["ngspice_parts"].items()),
        "ngspice_wall_s": f"{result['ngspice_wall_s']:.1f}",
        "ratio": f"{ngspice_cpu / tables_cpu:.1f}",
        "tables_unit_um": _width(result["tables_unit_um"]),
        "ngspice_unit_um": _width(result["ngspice_unit_um"]),
    }
    records.write(path, COMMAND, meta, COLUMNS, record_rows(result["units"], result["evaluated"]))


def _number(text, where, allow_none=False):
    if allow_none and text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise BruteForceError(f"{where}: cannot read {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise BruteForceError(f"{where}: {text!r} is not a finite figure of zero or more")
    return value


def read_record(path=RECORD):
    """(meta with its figures as numbers, rows as dicts); a record that does not hold together fails."""
    _, meta, body = records.read(path, COLUMNS, META, BruteForceError)
    rows = []
    for number, row in enumerate(body, 1):
        where = f"{path}: row {number}"
        found = dict(zip(COLUMNS, row))
        if found["method"] not in METHODS or found["meets"] not in ("yes", "no"):
            raise BruteForceError(f"{where}: cannot read {','.join(row)!r}")
        found["unit_um"] = _number(found["unit_um"], where)
        found["worst_pct"] = _number(found["worst_pct"], where)
        found["switch_um"] = _number(found["switch_um"], where, allow_none=True)
        found["reset_um"] = _number(found["reset_um"], where, allow_none=True)
        if found["meets"] == "yes" and None in (found["switch_um"], found["reset_um"]):
            raise BruteForceError(f"{where}: a unit without settled gates cannot meet the target")
        rows.append(found)
    units = {method: sorted(r["unit_um"] for r in rows if r["method"] == method) for method in METHODS}
    if not units["tables"] or units["tables"] != units["ngspice"] or len(set(units["tables"])) != len(units["tables"]):
        raise BruteForceError(f"{path}: each unit needs exactly one row of each method")

    figures = dict(meta)
    for key in ("tables_cpu_s", "ngspice_cpu_s", "ngspice_wall_s", "ratio", "runs"):
        figures[key] = _number(meta[key], f"{path}: {key}")
    parts = PART.findall(meta["ngspice_parts"])
    if [name for name, _ in parts] != list(PARTS) or ", ".join(f"{n} {c} s" for n, c in parts) != meta["ngspice_parts"]:
        raise BruteForceError(f"{path}: cannot read the ngspice parts {meta['ngspice_parts']!r}")
    figures["ngspice_parts"] = {name: _number(cpu, f"{path}: ngspice_parts") for name, cpu in parts}
    if abs(sum(figures["ngspice_parts"].values()) - figures["ngspice_cpu_s"]) > 0.05 * len(PARTS) + 0.05:
        raise BruteForceError(f"{path}: the ngspice parts do not add up to {meta['ngspice_cpu_s']} s")
    if not (figures["tables_cpu_s"] > 0 and figures["ngspice_cpu_s"] > 0):
        raise BruteForceError(f"{path}: a method that took no CPU did not run")
    if abs(figures["ratio"] * figures["tables_cpu_s"] / figures["ngspice_cpu_s"] - 1) > 0.01:
        raise BruteForceError(f"{path}: the ratio {meta['ratio']} does not follow from the CPU times")
    for method in METHODS:
        key = f"{method}_unit_um"
        figures[key] = _number(meta[key], f"{path}: {key}", allow_none=True)
        meeting = [r["unit_um"] for r in rows if r["method"] == method and r["meets"] == "yes"]
        if figures[key] != (min(meeting) if meeting else None):
            raise BruteForceError(f"{path}: the {method} unit {meta[key]} is not the smallest that meets the target")
    return figures, rows


def summary(path=RECORD):
    meta, rows = read_record(path)
    same = meta["tables_unit_um"] == meta["ngspice_unit_um"]
    units = ", ".join(f"{u:g}" for u in sorted({r["unit_um"] for r in rows}))
    crossing = capdac_model.CROSSING

    def unit(value):
        return "none" if value is None else f"{value:g} um"

    lines = [
        f"We sized the DAC a second time without the tables, by ngspice runs of every unit side of the search "
        f"({units} um) and every gate width of its grid (`{COMMAND}`, record in `data/capdac_benchmark.csv`, "
        f"{meta['source']}). A unit's level error is the worst of 30 mismatch samples ({meta['samples']}) of the "
        "levels deck with the stray model's strays of each group as capacitors, at tt because the kit's MIM has no "
        "process corner. "
        "The tables give the expected worst sample of 30 instead, so the two methods' level errors differ by the "
        "spread of one draw. The gate widths are the least of the grid that settle a unit's bottom plate within "
        f"0.1 % by 23.3 ns and the top reset within 0.1 mV by 55 ns at {meta['corners']} ({crossing.name} is "
        f"{crossing.process} at {crossing.temp:g} C and {crossing.vdd:g} V), every width of a unit, corner and switch "
        "in one deck.",
        "",
        "| Method | CPU (s) | Chosen unit |",
        "|---|---|---|",
        f"| tables | {meta['tables_cpu_s']:.2f} | {unit(meta['tables_unit_um'])} |",
        f"| ngspice, {meta['runs']:.0f} runs | {meta['ngspice_cpu_s']:.0f} | {unit(meta['ngspice_unit_um'])} |",
        "",
        "The ngspice CPU splits into {unit:.0f} s for the unit capacitances, {levels:.0f} s for the level samples, "
        "{bottom:.0f} s for the bottom-plate decks and {reset:.0f} s for the reset decks. The tables' CPU is that of "
        "the search in one process, the comparator's predictions included.".format(**meta["ngspice_parts"]),
        "",
        f"The ratio of the CPU times is {meta['ratio']:.0f}, from this one run. "
        + ("Both land on the same unit." if same else "The two do not land on the same unit, a miss of the tables."),
        "",
        "| Unit (um) | Method | Worst level error (%) | Gate (um) | Reset (um) | Meets the target |",
        "|---|---|---|---|---|---|",
    ]
    for row in sorted(rows, key=lambda r: (r["unit_um"], METHODS.index(r["method"]))):
        lines.append(f"| {row['unit_um']:g} | {row['method']} | {row['worst_pct']:.3f} | {_width(row['switch_um'])} "
                     f"| {_width(row['reset_um'])} | {row['meets']} |")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.capdac_brute_force")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, the cores by default")
    parser.add_argument("--write", action="store_true", help=f"keep the result in {RECORD.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        if args.jobs is not None and args.jobs < 1:
            raise BruteForceError(f"--jobs {args.jobs}: one run at once or more")
        result = benchmark(args.jobs)
    except (BruteForceError, MonteCarloError, capdac_model.CapdacError, comparator_model.ModelError, tables.TableError,
            SizesError, targets.TargetsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for unit in result["units"]:
        widths = ", ".join(f"{name} {_width(b)}/{_width(r)}"
                           for name, (b, r) in unit.corner_widths(result["goals"]).items())
        print(f"{unit.unit_um:g} um ({unit.unit_ff:.3f} fF): worst {unit.worst_pct:.3f} %, gate/reset {widths}; "
              f"{unit.reason or 'meets the target'}")
    print(f"tables: {result['tables_cpu_s']:.2f} s CPU, chose {_width(result['tables_unit_um'])} um")
    print(f"ngspice: {result['runs']} runs, {result['ngspice_cpu_s']:.0f} s CPU, {result['ngspice_wall_s']:.0f} s "
          f"wall, chose {_width(result['ngspice_unit_um'])} um")
    print("ngspice CPU: " + ", ".join(f"{part} {cpu:.1f} s" for part, cpu in result["ngspice_parts"].items()))
    print(f"ratio = {result['ngspice_cpu_s'] / result['tables_cpu_s']:.0f}")
    if args.write:
        write_record(result)
        print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
