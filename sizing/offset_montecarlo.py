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


def _head(title_text, corner, seed, wrapper):
    return [f"* {title_text}", kit_header.header(corner, True, seed).rstrip("\n"), ".include cells.spice", wrapper,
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
