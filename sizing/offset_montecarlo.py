"""Offset check of the comparator: new mismatch runs of the schematic, and the samples of a sign-off run."""
import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import decks, kit_header, records, schematic, signoff_run, stats
from sizing.montecarlo_runs import (
    CONFIDENCE, MIN_SAMPLES, RUNS, TIMEOUT, Job, MonteCarloError, check_samples, comparator_deck, read_comparisons,
    run_all,
)
from sizing.netlist import render
from sizing.runner import read_run_log
from sizing.signoff_run import SIGNOFF_RUN

ROOT = Path(__file__).resolve().parent.parent
OFFSET_BENCH = ROOT / "benches" / "offset.sp"

CIRCUITS = ("preamp", "latch", "comparator")
PREDICTED = {"preamp": "preamp_offset_mv", "latch": "latch_offset_mv", "comparator": "offset_mv"}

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


# DECKS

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


def _head(title_text, corner, seed, wrapper, mismatch=True):
    return [f"* {title_text}", kit_header.header(corner, mismatch, seed).rstrip("\n"), ".include cells.spice",
            wrapper, "Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def preamp_deck(sizes, corner, seed, mismatch=True):
    wrapper = _wrapper(sizes, "preamp_alone", "inp inn outp outn ibias en vdd vss", [
        ("mb", "bias_diode", "ibias ibias vss vss"),
        ("pre", "preamp", "inp inn outp outn ibias en vdd vss"),
    ])
    return "\n".join([
        *_head(f"preamplifier offset at {corner.name}, seed {seed}", corner, seed, wrapper, mismatch),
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


# RUNS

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


def _sigma_rows(path):
    found = {}
    for row in signoff_run.read_values(path, MonteCarloError):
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
        logs = (folder / f"{corner}_sample_{n}" / "run.log" for n in range(1, count + 1))
        offsets = tuple(read_run_log(log, ("offset_mv",), MonteCarloError)["offset_mv"] for log in logs)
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


def read_record(path):
    return read_comparisons(path, RECORD_COLUMNS, lambda row: Comparison(
        row[0], row[1], row[2], int(row[3]), *[float(f) for f in row[4:9]]))


# LATCH IN PLACE

LATCH_IN_PLACE_BENCH = ROOT / "benches" / "latch_in_place.sp"
IN_PLACE_FIGURES = ("offset_mv", "latch_mv")
IN_PLACE_RECORD = ROOT / "data" / "latch_in_place.csv"


def in_place_jobs(corner, samples, cells, bench=LATCH_IN_PLACE_BENCH):
    check_samples(samples)
    return [Job(f"latch_in_place_{corner.name}_seed{seed}", comparator_deck(corner, seed, bench), cells,
                IN_PLACE_FIGURES) for seed in range(1, samples + 1)]


def read_in_place(runs, corner, samples):
    """{figure: values of seeds 1 to samples} from the logs of the bench's runs at one corner."""
    check_samples(samples)
    read = [read_run_log(Path(runs) / f"latch_in_place_{corner}_seed{seed}" / "run.log", IN_PLACE_FIGURES,
                         MonteCarloError) for seed in range(1, samples + 1)]
    return {name: tuple(figures[name] for figures in read) for name in IN_PLACE_FIGURES}


def in_place_comparisons(corner, values, prediction):
    """The comparator's offset and the latch inputs' difference at its trip point, each against the model."""
    # a prediction without the term is NaN, a miss
    latch_mv = prediction.terms.get("latch_in_place_mv", math.nan)
    return (compare("comparator", "schematic", corner, prediction.offset_mv, values["offset_mv"]),
            compare("latch_in_place", "schematic", corner, latch_mv, values["latch_mv"]))


# Attempts on the mechanism, without mismatch: a source in series with one gate, and the
# latch input's connection to the preamplifier outputs changed. The latch's inputs are
# driven through unity buffers in every attempt but the first, so that only what the
# attempt puts on the outputs reaches them.
PLANT_MV = 5.0
PLANTS = {"none": None, "latch": ("latch", "mi1"), "load": ("preamp", "ml1")}  # (subcircuit, instance)
ATTEMPTS = ("as_drawn", "fixed_gate", "lift_copy", "kickback_copy")
BUFFERED_LATCH = "pap_latch pan_latch CLK latp latn VDD VSS tail_latch xn_latch xp_latch"
ATTEMPT_COLUMNS = ("corner", "attempt", "fall_gain", "latch_gain", "load_share")
ATTEMPTS_RECORD = ROOT / "data" / "latch_in_place_attempts.csv"


def planted_table(table, plant):
    """(table, lines by subcircuit) with a source of PLANT_MV in series with the gate of one device."""
    if plant not in PLANTS:
        raise MonteCarloError(f"unknown plant {plant!r}; there are {', '.join(PLANTS)}")
    if PLANTS[plant] is None:
        return table, {}
    module, device = PLANTS[plant]
    rows, line = [], None
    for name, ports, instances in table:
        if name == module:
            changed = []
            for instance, cell, nets in instances:
                if instance == device:
                    drain, gate, source, bulk = nets.split()
                    nets = f"{drain} {gate}_planted {source} {bulk}"
                    line = f"Vplant {gate}_planted {gate} {PLANT_MV:g}m"
                changed.append((instance, cell, nets))
            instances = changed
        rows.append((name, ports, instances))
    if line is None:
        raise MonteCarloError(f"the table has no {module}/{device} to plant a source on")
    return rows, {module: [line]}


def attempt_table(table, attempt, gate_ff):
    """(table, lines by subcircuit) of one attempt. fixed_gate loads each preamplifier output with a
    capacitor of the latch input's gate at reset (gate_ff); lift_copy puts a copy of the latch input pair
    on them, its source on a copy of the latch tail and its drains on the x nodes' mean; kickback_copy
    puts the copy's drains on copies of each x node."""
    if attempt not in ATTEMPTS:
        raise MonteCarloError(f"unknown attempt {attempt!r}; there are {', '.join(ATTEMPTS)}")
    if attempt == "as_drawn":
        return table, {}
    rows = []
    for name, ports, instances in table:
        if name == "latch":
            ports = f"{ports} tail xn xp"
        if name == "comparator":
            instances = [(i, c, BUFFERED_LATCH if i == "lat" else n) for i, c, n in instances]
            if attempt != "fixed_gate":
                drains = ("x_mean", "x_mean") if attempt == "lift_copy" else ("xn_copy", "xp_copy")
                instances += [("mc1", "latch_input", f"{drains[0]} pap tail_copy VDD"),
                              ("mc2", "latch_input", f"{drains[1]} pan tail_copy VDD")]
        rows.append((name, ports, instances))
    lines = ["Epap pap_latch VSS pap VSS 1", "Epan pan_latch VSS pan VSS 1"]
    if attempt == "fixed_gate":
        if not math.isfinite(gate_ff) or gate_ff <= 0:
            raise MonteCarloError(f"a fixed gate of {gate_ff!r} fF")
        lines += [f"Cpap pap VSS {gate_ff:.6g}f", f"Cpan pan VSS {gate_ff:.6g}f"]
    else:
        lines.append("Etail tail_copy VSS tail_latch VSS 1")
        if attempt == "lift_copy":
            lines.append("Bx x_mean VSS v = (v(xn_latch) + v(xp_latch)) / 2")
        else:
            lines += ["Exn xn_copy VSS xn_latch VSS 1", "Exp xp_copy VSS xp_latch VSS 1"]
    return rows, {"comparator": lines}


def with_lines(netlist, lines):
    """The plain writer's netlist with lines added at the end of named subcircuits."""
    for module, added in lines.items():
        start = netlist.find(f".SUBCKT {module}\n")
        end = netlist.find(".ENDS", start)
        if start < 0 or end < 0:
            raise MonteCarloError(f"the netlist has no subcircuit {module}")
        netlist = netlist[:end] + "\n".join(added) + "\n" + netlist[end:]
    return netlist


def attempt_cells(sizes, attempt, plant, gate_ff=math.nan):
    table, lines = attempt_table(schematic.COMPARATOR, attempt, gate_ff)
    table, planted = planted_table(table, plant)
    for module, added in planted.items():
        lines = {**lines, module: lines.get(module, []) + added}
    return with_lines(decks.plain(schematic.modules(sizes, table), "comparator"), lines)


def attempt_jobs(sizes, corner, gate_ff, bench=LATCH_IN_PLACE_BENCH):
    """Every attempt with each plant, then the preamplifier alone with and without the load's plant."""
    made = [Job(f"attempt_{corner.name}_{attempt}_{plant}", comparator_deck(corner, 1, bench, mismatch=False),
                attempt_cells(sizes, attempt, plant, gate_ff), IN_PLACE_FIGURES)
            for attempt in ATTEMPTS for plant in PLANTS]
    made += [Job(f"attempt_{corner.name}_preamp_{plant}", preamp_deck(sizes, corner, 1, mismatch=False),
                 attempt_cells(sizes, "as_drawn", plant), ("offset_mv", "cm_v")) for plant in ("none", "load")]
    return made


@dataclass(frozen=True)
class Attempt:
    corner: str
    attempt: str
    fall_gain: float  # latch inputs over the input at CLK falling
    latch_gain: float  # divides the latch's own offset
    load_share: float  # of the loads' offset referred to the input


def attempt_figures(corner, figures):
    """Attempts of one corner from {job name: figures} of attempt_jobs."""
    def read(name, figure):
        key = f"attempt_{corner}_{name}"
        if key not in figures or figure not in figures[key]:
            raise MonteCarloError(f"no {figure} of the run {key}")
        return figures[key][figure]

    alone = read("preamp_load", "offset_mv") - read("preamp_none", "offset_mv")
    if alone == 0:
        raise MonteCarloError(f"the preamplifier alone at {corner}: a plant that does not move its offset")
    found = []
    for attempt in ATTEMPTS:
        base, latch, load = (read(f"{attempt}_{plant}", "offset_mv") for plant in PLANTS)
        shift = latch - base
        if shift == 0:
            raise MonteCarloError(f"{attempt} at {corner}: a plant that does not move the trip point")
        fall = (read(f"{attempt}_latch", "latch_mv") - read(f"{attempt}_none", "latch_mv")) / shift
        found.append(Attempt(corner, attempt, fall, -PLANT_MV / shift, (load - base) / alone))
    return found


def model_attempt(prediction):
    gain = prediction.terms["in_place_gain"]
    return Attempt(prediction.corner, "model", prediction.settled_gain, gain, prediction.settled_gain / gain)


def write_attempts(path, command, source, attempts):
    rows = [[a.corner, a.attempt] + [f"{value:.6g}" for value in (a.fall_gain, a.latch_gain, a.load_share)]
            for a in attempts]
    records.write(path, command, {"source": source}, ATTEMPT_COLUMNS, rows)


def read_attempts(path):
    command, meta, rows = records.read(path, ATTEMPT_COLUMNS, ("source",), MonteCarloError)
    found = []
    for row in rows:
        try:
            values = [float(value) for value in row[2:]]
        except ValueError:
            raise MonteCarloError(f"{path}: cannot read {','.join(row)!r}") from None
        if row[1] not in (*ATTEMPTS, "model") or not all(math.isfinite(value) for value in values):
            raise MonteCarloError(f"{path}: cannot read {','.join(row)!r}")
        found.append(Attempt(row[0], row[1], *values))
    return command, meta["source"], tuple(found)


def attempt_table_text(attempts):
    lines = ["| Corner | Attempt | Gain at CLK falling | Gain on the latch's offset | Share of the loads' offset |",
             "|---|---|---|---|---|"]
    lines += [f"| {a.corner} | {a.attempt} | {a.fall_gain:.3g} | {a.latch_gain:.3g} | {a.load_share:.3g} |"
              for a in attempts]
    return "\n".join(lines) + "\n"


def in_place_check(sizes, corner, prediction, samples=MIN_SAMPLES, runs=RUNS, jobs_at_once=None,
                   timeout=TIMEOUT):
    """(comparisons, attempts with the model's, CPU of each run) at one corner."""
    cells = render(sizes, "plain", "comparator")
    sampled = in_place_jobs(corner, samples, cells)
    tried = attempt_jobs(sizes, corner, prediction.terms["latch_gate_reset_ff"])
    results = run_all(sampled + tried, runs, jobs_at_once, timeout)
    values = read_in_place(runs, corner.name, samples)
    figures = {job.name: result.figures for job, result in zip(tried, results[len(sampled):])}
    attempts = attempt_figures(corner.name, figures) + [model_attempt(prediction)]
    return in_place_comparisons(corner.name, values, prediction), tuple(attempts), [r.cpu_s for r in results]
