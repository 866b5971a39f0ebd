"""Level check of the DAC: mismatch runs of the schematic levels against the predicted mean and sigma."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import capdac_model, capdac_search, kit_header, records, stats
from sizing.capdac_model import VCM
from sizing.montecarlo_runs import (
    CONFIDENCE, RUNS, TIMEOUT, Job, MonteCarloError, check_samples, read_comparisons, run_all,
)

ROOT = Path(__file__).resolve().parent.parent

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
    lines = [f"* DAC levels at {corner.name}, seed {seed}", kit_header.header(corner, True, seed).rstrip("\n"),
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


def dac_prediction(corner, sizes_path=ROOT / "design" / "sizes.toml"):
    """The [cdac] sizes and the prediction for the levels bench, which has no strays."""
    design = capdac_model.read_design(sizes_path)
    predictions, _ = capdac_search.predict_design(design, [corner], sizes_path=sizes_path, strays={})
    return design, predictions[corner.name]


def levels_predicted(prediction):
    return [(prediction.systematic_pct[index], prediction.random_pct[index])
            for index in range(len(prediction.levels) - 1)]
