"""Monte-Carlo check of the comparator's offset predictions."""
import argparse
import csv
import functools
import hashlib
import json
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import comparator, decks, models, records, schematic, stats
from sizing import sizes as sizes_module
from sizing.characterise import ERROR, map_runs, run_deck
from sizing.netlist import render
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "montecarlo"
OFFSET_BENCH = ROOT / "benches" / "offset.sp"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "phase_frontend"

MIN_SAMPLES = 20
MAX_SAMPLES = 60
CIRCUITS = ("preamp", "latch", "comparator")
PREDICTED = {"preamp": "preamp_offset_mv", "latch": "latch_offset_mv", "comparator": "offset_mv"}
TIMEOUT = 900  # s, one run
CONFIDENCE = 0.95

VCM = 0.9  # V, preamplifier inputs

# Preamplifier: a coarse sweep of the differential input, then a fine one about its crossing
PREAMP_END = 0.2  # V
PREAMP_COARSE_STEP = 4e-3  # V
PREAMP_FINE_HALF = 4e-3  # V
PREAMP_FINE_STEP = 1e-4  # V

# Latch: 12 halvings of +-128 mV leave a bracket of 62.5 uV
LATCH_END = 0.128  # V
LATCH_HALVINGS = 12
LATCH_CLK_FALL = 5e-9  # s
LATCH_STOP = 30e-9  # s, decision read here
LATCH_STEP = 0.1e-9  # s
# Tight tolerances, because at the defaults seed 1 at tt read 0.5 mV apart at time steps of
# 0.02 and 0.05 ns. With these it read the same at 0.1 ns as at 0.005 ns.
LATCH_OPTIONS = "reltol=1e-5 abstol=1e-15 vntol=1e-9"

SIGMA_RELATIVE = 1e-9  # recomputed against the run's own sigma


class MonteCarloError(RuntimeError):
    pass


def check_samples(samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or not MIN_SAMPLES <= samples <= MAX_SAMPLES:
        raise MonteCarloError(f"{samples!r} samples: the check takes {MIN_SAMPLES} to {MAX_SAMPLES}")
    return samples


# DECKS

def title(corner):
    return f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"


def _inputs(common):
    return [
        f"Vcm cm 0 {common}",
        "Vd vd 0 dc 0",
        "Ep inp cm vd 0 0.5",
        "En inn cm vd 0 -0.5",
    ]


def _wrapper(sizes, name, ports, instances):
    """A subcircuit around cells of the comparator netlist, its devices split into fingers as
    the schematic writer splits them."""
    return decks.plain(schematic.modules(sizes, [(name, ports, instances)]), name).rstrip("\n")


def _head(title_text, corner, seed, wrapper):
    return [f"* {title_text}", models.header(corner, True, seed).rstrip("\n"), ".include cells.spice", wrapper,
            "Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def preamp_deck(sizes, corner, seed):
    wrapper = _wrapper(sizes, "preamp_alone", "inp inn outp outn ibias en vdd vss", [
        ("mb", "bias_diode", "ibias ibias vss vss"),
        ("pre", "preamp", "inp inn outp outn ibias en vdd vss"),
    ])
    return "\n".join([
        *_head(f"preamplifier offset at {corner.name}, seed {seed}", corner, seed, wrapper),
        "Ven en 0 {vdd}",
        f"Ibias vdd ibias {sizes['ibias_ua']:g}u",
        *_inputs(f"{VCM:g}"),
        "Xdut inp inn outp outn ibias en vdd vss preamp_alone",
        ".control",
        f"dc vd {-PREAMP_END:g} {PREAMP_END:g} {PREAMP_COARSE_STEP:g}",
        "let diff = v(outp) - v(outn)",
        "meas dc coarse when diff=0",
        f"let low = coarse - {PREAMP_FINE_HALF:g}",
        f"let high = coarse + {PREAMP_FINE_HALF:g}",
        f"dc vd $&low $&high {PREAMP_FINE_STEP:g}",
        "let diff = v(outp) - v(outn)",
        "meas dc balance when diff=0",
        "meas dc common find v(outp) when diff=0",
        "let offset = 1000 * balance",
        "echo offset_mv = $&offset",
        "echo cm_v = $&common",
        ".endc",
        ".end",
    ]) + "\n"


def latch_deck(sizes, corner, seed, vcm_latch):
    if not isinstance(vcm_latch, (int, float)) or not math.isfinite(vcm_latch) or not 0 < vcm_latch < corner.vdd:
        raise MonteCarloError(f"latch common mode {vcm_latch!r} V is not a voltage between the rails")
    wrapper = _wrapper(sizes, "latch_alone", "inp inn clk outp outn vdd vss", [
        ("clk_inv", "inv", "clk clkb vdd vss"),
        ("lat", "latch", "inp inn clk outp outn vdd vss"),
        ("setb_nand", "nand2", "outp clkb setb vdd vss"),
        ("resetb_nand", "nand2", "outn clkb resetb vdd vss"),
    ])
    high, low = 2 * corner.vdd / 3, corner.vdd / 3
    return "\n".join([
        *_head(f"latch offset at {corner.name}, seed {seed}, inputs at {vcm_latch:g} V", corner, seed, wrapper),
        f"Vclk clk 0 pulse({{vdd}} 0 {LATCH_CLK_FALL:g} 0.1n 0.1n 1u 2u)",
        *_inputs(f"{vcm_latch:.6g}"),
        "Xdut inp inn clk outp outn vdd vss latch_alone",
        ".control",
        f"option {LATCH_OPTIONS}",
        f"let lo = {-LATCH_END:g}",
        f"let hi = {LATCH_END:g}",
        "let seen_lo = 0",
        "let seen_hi = 0",
        f"repeat {LATCH_HALVINGS}",
        "  let mid = (lo + hi) / 2",
        "  alter vd dc = $&mid",
        f"  tran {LATCH_STEP:g} {LATCH_STOP:g}",
        f"  meas tran high find v(outp) at={LATCH_STOP:g}",
        f"  meas tran low find v(outn) at={LATCH_STOP:g}",
        f"  if high > {high:.4g} and low < {low:.4g}",
        "    let hi = mid",
        "    let seen_hi = 1",
        "  else",
        f"    if low > {high:.4g} and high < {low:.4g}",
        "      let lo = mid",
        "      let seen_lo = 1",
        "    else",
        "      echo error: no decision at $&mid",
        "      quit 1",
        "    end",
        "  end",
        "end",
        "if seen_lo = 0 or seen_hi = 0",
        "  echo error: the search is pinned at one end of the range",
        "  quit 1",
        "end",
        "let offset = 1000 * (lo + hi) / 2",
        "echo offset_mv = $&offset",
        ".endc",
        ".end",
    ]) + "\n"


def comparator_deck(corner, seed, bench=OFFSET_BENCH, mismatch=True):
    """A bench as sign-off writes it: title, model header, netlist, then the bench without its title and with
    its includes read in, since the deck is run from another folder."""
    body = decks.inlined(bench).splitlines()[1:]
    return "\n".join([title(corner), models.header(corner, mismatch, seed).rstrip("\n"), ".include cells.spice",
                      *body]) + "\n"


# RUNS

@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    cells: str  # written as cells.spice beside the deck
    figures: tuple


@dataclass(frozen=True)
class Result:
    folder: str
    figures: dict
    cpu_s: float


def read_figures(log, names, where, error=None):
    """Each named figure printed exactly once as `name = number`, finite."""
    error = error or MonteCarloError
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", log)
        if len(lines) != 1:
            raise error(f"{where}: {len(lines)} {name} lines")
        try:
            value = float(lines[0])
        except ValueError:
            raise error(f"{where}: cannot read {name} ={lines[0]!r}") from None
        if not math.isfinite(value):
            raise error(f"{where}: {name} is {value}")
        found[name] = value
    return found


def read_run_log(path, names, error=None):
    """The figures of a finished run's log; a log with an error line fails."""
    error = error or MonteCarloError
    try:
        log = Path(path).read_text()
    except OSError:
        raise error(f"{path}: no such run log") from None
    first = ERROR.search(log)
    if first:
        raise error(f"{path}: the run failed: {first.group(0)}")
    return read_figures(log, names, path, error)


def run(job, runs=RUNS, timeout=TIMEOUT):
    """One ngspice run in its own folder; its figures and the CPU it took."""
    folder = Path(runs) / job.name
    log, cpu = run_deck(folder, {"run.sp": job.deck, "cells.spice": job.cells}, timeout, MonteCarloError)
    return Result(str(folder), read_figures(log, job.figures, folder), cpu)


def run_all(jobs, runs=RUNS, jobs_at_once=None, timeout=TIMEOUT):
    """Every job, or an error naming the first run that failed, which voids the check."""
    return map_runs(functools.partial(run, runs=runs, timeout=timeout), jobs, jobs_at_once, MonteCarloError)


def jobs(circuit, sizes, corner, samples, vcm_latch=None, cells=None, bench=OFFSET_BENCH):
    """The runs of one circuit, seeds 1 to samples. `cells` replaces the netlist written from the sizes."""
    check_samples(samples)
    cells = render(sizes, "plain", "comparator") if cells is None else cells
    made = []
    for seed in range(1, samples + 1):
        if circuit == "preamp":
            deck, figures = preamp_deck(sizes, corner, seed), ("offset_mv", "cm_v")
        elif circuit == "latch":
            deck, figures = latch_deck(sizes, corner, seed, vcm_latch), ("offset_mv",)
        elif circuit == "comparator":
            deck, figures = comparator_deck(corner, seed, bench), ("offset_mv",)
        else:
            raise MonteCarloError(f"unknown circuit {circuit!r}; the check knows {', '.join(CIRCUITS)}")
        made.append(Job(f"{circuit}_{corner.name}_seed{seed}", deck, cells, figures))
    return made


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    circuit: str
    netlist: str
    corner: str
    samples: int
    predicted_mv: float
    mean_mv: float
    sigma_mv: float
    low_mv: float
    high_mv: float

    @property
    def verdict(self):
        # a prediction of NaN lies in no interval and counts as a miss
        return "agrees" if self.low_mv <= self.predicted_mv <= self.high_mv else "miss"


def compare(circuit, netlist, corner, predicted_mv, offsets_mv, confidence=CONFIDENCE):
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MonteCarloError(f"{circuit} at {corner}: {offsets.size} offsets, or some not finite")
    sigma = float(np.std(offsets, ddof=1))
    low, high = stats.sigma_interval(sigma, int(offsets.size), confidence)
    return Comparison(circuit, netlist, corner, int(offsets.size), float(predicted_mv), float(np.mean(offsets)),
                      sigma, low, high)


def table(comparisons):
    lines = [
        "| Circuit | Netlist | Corner | Samples | Predicted sigma (mV) | Mean (mV) | Sigma (mV) "
        "| 95 % interval of sigma (mV) | Prediction |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in comparisons:
        lines.append(f"| {c.circuit} | {c.netlist} | {c.corner} | {c.samples} | {c.predicted_mv:.3g} "
                     f"| {c.mean_mv:.3g} | {c.sigma_mv:.3g} | {c.low_mv:.3g} to {c.high_mv:.3g} | {c.verdict} |")
    return "\n".join(lines) + "\n"


# SCHEMATIC CHECK

@dataclass(frozen=True)
class Check:
    corner: str
    offsets_mv: dict  # circuit: offsets of seeds 1 to N
    comparisons: tuple
    cpu_s: dict  # circuit: CPU of each run
    wall_s: float
    folders: dict  # circuit: run folders


def check_circuits(circuits):
    circuits = tuple(circuits)
    if not circuits or len(set(circuits)) != len(circuits) or any(c not in CIRCUITS for c in circuits):
        raise MonteCarloError(f"circuits {', '.join(circuits) or 'none'}: choose one or more of {', '.join(CIRCUITS)}")
    return circuits


def schematic_check(sizes, corner, prediction, samples=MIN_SAMPLES, circuits=CIRCUITS, runs=RUNS,
                    jobs_at_once=None, cells=None, bench=OFFSET_BENCH, timeout=TIMEOUT):
    """New mismatch runs of every circuit, seeds 1 to samples, and their comparison with `prediction`."""
    check_samples(samples)
    circuits = check_circuits(circuits)
    planned = {c: jobs(c, sizes, corner, samples, prediction.preamp_cm_v, cells, bench) for c in circuits}
    start = time.monotonic()
    results = run_all([job for c in circuits for job in planned[c]], runs, jobs_at_once, timeout)
    wall = time.monotonic() - start
    offsets, cpu, folders, comparisons = {}, {}, {}, []
    for index, circuit in enumerate(circuits):
        mine = results[index * samples:(index + 1) * samples]
        offsets[circuit] = tuple(r.figures["offset_mv"] for r in mine)
        cpu[circuit] = tuple(r.cpu_s for r in mine)
        folders[circuit] = tuple(r.folder for r in mine)
        comparisons.append(compare(circuit, "schematic", corner.name, getattr(prediction, PREDICTED[circuit]),
                                   offsets[circuit]))
    return Check(corner.name, offsets, tuple(comparisons), cpu, wall, folders)


# EXTRACTED SAMPLES OF A SIGN-OFF RUN

@dataclass(frozen=True)
class SignoffOffset:
    corner: str
    offsets_mv: tuple  # samples 1 to N
    sigma_mv: float  # the run's own
    netlist: str


SIGMA_WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")


def read_values(path, error=None):
    """The rows of a sign-off values table, each value a finite number."""
    error = error or MonteCarloError
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise error(f"{path}: not a values table with row, where, value and netlist columns")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise error(f"{path}: {row['row']} at {row['where']} is {row['value']!r}") from None
        if not math.isfinite(row["value"]):
            raise error(f"{path}: {row['row']} at {row['where']} is {row['value']}")
    return rows


def _sigma_rows(path):
    found = {}
    for row in read_values(path):
        if row["row"] != "offset_sigma":
            continue
        where = SIGMA_WHERE.match(row["where"] or "")
        if not where:
            raise MonteCarloError(f"{path}: cannot read the offset_sigma row at {row['where']!r}")
        if where.group(1) in found:
            raise MonteCarloError(f"{path}: offset_sigma at {where.group(1)} is given twice")
        found[where.group(1)] = (row["value"], int(where.group(2)), row["netlist"])
    if not found:
        raise MonteCarloError(f"{path}: no offset_sigma row")
    return found


def _report_sigma(path):
    try:
        report = json.loads(Path(path).read_text())
        value = report["checks"]["spec"]["figures"]["spec.offset_sigma"]["value"]
    except OSError as error:
        raise MonteCarloError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise MonteCarloError(f"{path}: no spec.offset_sigma figure in the spec check") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MonteCarloError(f"{path}: spec.offset_sigma is {value!r}")
    return float(value)


def read_signoff(run=SIGNOFF_RUN, corners=None):
    """Every sample's offset_mv of the offset bench, and the run's own sigma, by corner."""
    run = Path(run)
    if not run.is_dir():
        raise MonteCarloError(f"{run}: no such sign-off run folder")
    rows = _sigma_rows(run / "spec" / "values.csv")
    worst = _report_sigma(run / "report.json")
    if not math.isclose(worst, max(value for value, _, _ in rows.values()), rel_tol=SIGMA_RELATIVE):
        raise MonteCarloError(f"{run}: report.json gives {worst} for spec.offset_sigma, not the greatest of "
                              "the values table's offset_sigma rows")
    folder = run / "spec" / "offset"
    found = {}
    for corner in corners or list(rows):
        if corner not in rows:
            raise MonteCarloError(f"{run / 'spec' / 'values.csv'}: no offset_sigma row at {corner}")
        sigma, count, netlist = rows[corner]
        if count < 2:
            raise MonteCarloError(f"{run}: offset_sigma at {corner} is from {count} samples")
        offsets = tuple(read_run_log(folder / f"{corner}_sample_{n}" / "run.log", ("offset_mv",))["offset_mv"]
                        for n in range(1, count + 1))
        extra = folder / f"{corner}_sample_{count + 1}"
        if extra.exists():
            raise MonteCarloError(f"{extra}: a sample beyond the {count} of the values table")
        recomputed = float(np.std(offsets, ddof=1))
        if not math.isclose(recomputed, sigma, rel_tol=SIGMA_RELATIVE):
            raise MonteCarloError(f"{run}: the {count} samples at {corner} give a sigma of {recomputed:.10g} mV, "
                                  f"the values table {sigma:.10g} mV")
        found[corner] = SignoffOffset(corner, offsets, sigma, netlist)
    return found


def compare_signoff(samples, predictions):
    """Comparisons of sign-off's samples, by corner, with a Prediction by corner name."""
    comparisons = []
    for corner, sample in samples.items():
        if corner not in predictions:
            raise MonteCarloError(f"no prediction at {corner}")
        comparisons.append(compare("comparator", sample.netlist, corner, predictions[corner].offset_mv,
                                   sample.offsets_mv))
    return tuple(comparisons)


def extracted_check(predictions, run=SIGNOFF_RUN, corners=None):
    samples = read_signoff(run, corners)
    return samples, compare_signoff(samples, predictions)


# RECORDS

RECORD_COLUMNS = ("circuit", "netlist", "corner", "samples", "predicted_mv", "mean_mv", "sigma_mv", "low_mv",
                  "high_mv", "verdict")
SCHEMATIC_RECORD = ROOT / "data" / "montecarlo_schematic.csv"
EXTRACTED_RECORD = ROOT / "data" / "montecarlo_extracted.csv"


def write_record(path, command, source, comparisons):
    rows = [[c.circuit, c.netlist, c.corner, str(c.samples)]
            + [f"{value:.6g}" for value in (c.predicted_mv, c.mean_mv, c.sigma_mv, c.low_mv, c.high_mv)] + [c.verdict]
            for c in comparisons]
    records.write(path, command, {"source": source}, RECORD_COLUMNS, rows)


def read_comparisons(path, columns, build):
    """(command, source, comparisons) of a record whose last column is the verdict."""
    command, meta, rows = records.read(path, columns, ("source",), MonteCarloError)
    comparisons = []
    for row in rows:
        try:
            found = build(row)
        except ValueError:
            raise MonteCarloError(f"{path}: cannot read {','.join(row)!r}") from None
        if found.verdict != row[-1]:
            raise MonteCarloError(f"{path}: the verdict {row[-1]!r} does not follow from the figures")
        comparisons.append(found)
    return command, meta["source"], tuple(comparisons)


def read_record(path):
    return read_comparisons(path, RECORD_COLUMNS, lambda row: Comparison(
        row[0], row[1], row[2], int(row[3]), *[float(f) for f in row[4:9]]))


def describe_tree():
    """The commit of the working tree, and whether it holds changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MonteCarloError("cannot read the commit of the working tree") from None
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def describe_signoff_run(run=SIGNOFF_RUN):
    """Which commit a finished sign-off run ran on, from the hashes of its inputs in report.json."""
    path = Path(run) / "report.json"
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except OSError as error:
        raise MonteCarloError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise MonteCarloError(f"{path}: no inputs in the report") from None
    if not isinstance(inputs, dict) or not inputs:
        raise MonteCarloError(f"{path}: no inputs in the report")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MonteCarloError("cannot read the commit of the working tree") from None
    differ = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/"):
            continue
        try:
            committed = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=ROOT, capture_output=True,
                                       check=True).stdout
        except (OSError, subprocess.CalledProcessError):
            differ.append(name)
            continue
        if hashlib.sha256(committed).hexdigest() != digest:
            differ.append(name)
    if differ:
        return f"a sign-off run whose {', '.join(differ)} differ from commit {commit}"
    return f"a sign-off run on the benches, netlists and fault patches of commit {commit}"


# DAC LEVELS

LEVEL_STEP_V = 0.1  # differential, on each group's bottom plates in turn
LEVEL_STEP_NS = 10.0  # group g steps at g times this, and is read 5 ns later
LEVEL_Z = 1.96  # two-sided 95 % of a mean whose sigma is the predicted one
MIM = "sky130_fd_pr__cap_mim_m3_1"
LEVELS_RECORD = ROOT / "data" / "capdac_montecarlo.csv"
LEVEL_COLUMNS = ("units", "samples", "predicted_mean_pct", "predicted_sigma_pct", "mean_pct", "sigma_pct",
                 "mean_low_pct", "mean_high_pct", "sigma_low_pct", "sigma_high_pct", "verdict")


def level_names(groups):
    return tuple(f"level_{units}" for units in np.cumsum(groups))


def levels_deck(unit_um, groups, corner, seed, load_ff):
    """Both sides of the DAC, the kit's MIM units with mismatch, each group's bottom plates stepped by an
    ideal source in turn; each level is the differential top-plate step over that of all 20 units."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in (unit_um, load_ff)):
        raise MonteCarloError(f"a unit of {unit_um!r} um and a load of {load_ff!r} fF cannot make a deck")
    lines = [f"* DAC levels at {corner.name}, seed {seed}", models.header(corner, True, seed).rstrip("\n"),
             f"Vcm cm 0 {VCM:g}"]
    for side, sign in (("p", 1), ("n", -1)):
        for group, units in enumerate(groups, 1):
            at = group * LEVEL_STEP_NS
            lines.append(f"V{side}{group} b{side}{group} 0 pwl(0 {VCM:g} {at:g}n {VCM:g} {at + 0.1:g}n "
                         f"{VCM + sign * LEVEL_STEP_V / 2:g})")
            lines += [f"X{side}{group}_{unit} top{side} b{side}{group} {MIM} w={unit_um:g} l={unit_um:g}"
                      for unit in range(units)]
        lines += [f"C{side} top{side} 0 {load_ff:g}f", f"R{side} top{side} cm 1e15"]
    lines += [".control", f"tran 0.05n {(len(groups) + 0.5) * LEVEL_STEP_NS:g}n", "let d = v(topp) - v(topn)",
              f"meas tran d0 find d at={LEVEL_STEP_NS / 2:g}n"]
    lines += [f"meas tran d{g} find d at={(g + 0.5) * LEVEL_STEP_NS:g}n" for g in range(1, len(groups) + 1)]
    for group, name in enumerate(level_names(groups), 1):
        lines += [f"let {name} = (d{group} - d0) / (d{len(groups)} - d0)", f"print {name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def levels_jobs(unit_um, groups, corner, samples, load_ff):
    check_samples(samples)
    return [Job(f"levels_{corner.name}_seed{seed}", levels_deck(unit_um, groups, corner, seed, load_ff), "",
                level_names(groups)) for seed in range(1, samples + 1)]


@dataclass(frozen=True)
class LevelComparison:
    units: int
    samples: int
    predicted_mean_pct: float
    predicted_sigma_pct: float
    mean_pct: float
    sigma_pct: float
    mean_low_pct: float  # where the sampled mean may fall, from the predicted mean and sigma
    mean_high_pct: float
    sigma_low_pct: float  # 95 % interval of the sampled sigma
    sigma_high_pct: float

    @property
    def verdict(self):
        mean = self.mean_low_pct <= self.mean_pct <= self.mean_high_pct
        sigma = self.sigma_low_pct <= self.predicted_sigma_pct <= self.sigma_high_pct
        return "agrees" if mean and sigma else "miss"


def compare_level(units, predicted_mean_pct, predicted_sigma_pct, values, confidence=CONFIDENCE):
    """Errors of one level in % of units/20, against the predicted mean and sigma."""
    found = np.asarray(values, dtype=float)
    if found.size < 2 or not np.all(np.isfinite(found)):
        raise MonteCarloError(f"level {units}: {found.size} values, or some not finite")
    errors = 100 * (found / (units / 20) - 1)
    sigma = float(np.std(errors, ddof=1))
    low, high = stats.sigma_interval(sigma, int(found.size), confidence)
    half = LEVEL_Z * predicted_sigma_pct / math.sqrt(found.size)
    return LevelComparison(units, int(found.size), predicted_mean_pct, predicted_sigma_pct, float(errors.mean()),
                           sigma, predicted_mean_pct - half, predicted_mean_pct + half, low, high)


def levels_check(unit_um, groups, corner, samples, load_ff, predicted, runs=RUNS, jobs_at_once=None,
                 timeout=TIMEOUT):
    """New mismatch runs of the DAC's levels; `predicted` holds (mean %, sigma %) of every level but the
    last, which is the reference of the others."""
    results = run_all(levels_jobs(unit_um, groups, corner, samples, load_ff), runs, jobs_at_once, timeout)
    names = level_names(groups)
    comparisons = []
    for index, units in enumerate(np.cumsum(groups)[:-1]):
        mean, sigma = predicted[index]
        comparisons.append(compare_level(int(units), mean, sigma, [r.figures[names[index]] for r in results]))
    for result in results:
        if abs(result.figures[names[-1]] - 1) > 1e-9:
            raise MonteCarloError(f"{result.folder}: the full-scale level reads {result.figures[names[-1]]}, not 1")
    return tuple(comparisons), tuple(r.cpu_s for r in results)


def level_table(comparisons):
    lines = ["| Level (units of 20) | Samples | Predicted mean (%) | Predicted sigma (%) | Mean (%) | Sigma (%) "
             "| Range of the mean (%) | 95 % interval of sigma (%) | Prediction |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c in comparisons:
        lines.append(f"| {c.units} | {c.samples} | {c.predicted_mean_pct:.4f} | {c.predicted_sigma_pct:.4f} "
                     f"| {c.mean_pct:.4f} | {c.sigma_pct:.4f} | {c.mean_low_pct:.4f} to {c.mean_high_pct:.4f} "
                     f"| {c.sigma_low_pct:.4f} to {c.sigma_high_pct:.4f} | {c.verdict} |")
    return "\n".join(lines) + "\n"


def write_levels_record(path, command, source, comparisons):
    rows = [[str(c.units), str(c.samples)] + [f"{getattr(c, name):.6g}" for name in LEVEL_COLUMNS[2:-1]]
            + [c.verdict] for c in comparisons]
    records.write(path, command, {"source": source}, LEVEL_COLUMNS, rows)


def read_levels_record(path=LEVELS_RECORD):
    return read_comparisons(path, LEVEL_COLUMNS, lambda row: LevelComparison(
        int(row[0]), int(row[1]), *[float(f) for f in row[2:10]]))


# COMMAND LINE

def dac_prediction(corner, sizes_path=ROOT / "design" / "sizes.toml"):
    """The [cdac] sizes and the prediction for the levels bench, which has no strays."""
    from sizing import capdac

    design = capdac.read_design(sizes_path)
    predictions, _ = capdac.predict_design(design, [corner], sizes_path=sizes_path, strays={})
    return design, predictions[corner.name]


def levels_predicted(prediction):
    return [(prediction.systematic_pct[index], prediction.random_pct[index])
            for index in range(len(prediction.levels) - 1)]


def levels_main(args):
    from sizing import capdac

    try:
        check_samples(args.samples)
        corner = models.corners()["tt"]
        design, prediction = dac_prediction(corner)
        load_ff = prediction.top_ff - capdac.UNITS * prediction.unit_ff
        start = time.monotonic()
        comparisons, cpu = levels_check(design.unit_um, design.groups, corner, args.samples, load_ff,
                                        levels_predicted(prediction), args.runs, args.jobs)
        print(level_table(comparisons), end="")
        print(f"{len(cpu)} runs, {sum(cpu):.1f} s CPU, {time.monotonic() - start:.1f} s wall")
        if args.write:
            command = f"python -m sizing.montecarlo levels --samples {args.samples} --write"
            write_levels_record(LEVELS_RECORD, command, f"schematic DAC of design/sizes.toml at {describe_tree()}",
                                comparisons)
    except (MonteCarloError, SizesError, capdac.CapdacError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0



def _predict(sizes, corner, wiring):
    try:
        return comparator.predict(sizes, corner, wiring)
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
    args = parser.parse_args(argv)
    if args.command == "levels":
        return levels_main(args)
    try:
        corners = models.corners()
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
            source = describe_tree()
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
                predictions[name] = _predict(sizes, corners[name], comparator.WIRING_FF)
            comparisons = compare_signoff(samples, predictions)
            print(table(comparisons), end="")
            if args.write:
                source = f"the offset samples of {describe_signoff_run(args.run)}"
                write_record(EXTRACTED_RECORD, "python -m sizing.montecarlo extracted --write", source, comparisons)
    except (MonteCarloError, SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
