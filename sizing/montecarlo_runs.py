"""Mismatch runs of the checks: jobs, the pool that runs them, and the records of their comparisons."""
import functools
from dataclasses import dataclass
from pathlib import Path

from sizing import decks, kit_header, records, runner

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "montecarlo"

MIN_SAMPLES = 20
MAX_SAMPLES = 60
TIMEOUT = 900  # s, one run
CONFIDENCE = 0.95


class MonteCarloError(runner.RunError):
    pass


def check_samples(samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or not MIN_SAMPLES <= samples <= MAX_SAMPLES:
        raise MonteCarloError(f"{samples!r} samples: the check takes {MIN_SAMPLES} to {MAX_SAMPLES}")
    return samples


def title(corner):
    return f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"


def comparator_deck(corner, seed, bench, mismatch=True):
    """A bench as sign-off writes it: title, model header, netlist, then the bench without its title and with
    its includes read in, since the deck is run from another folder."""
    body = decks.inlined(bench).splitlines()[1:]
    return "\n".join([title(corner), kit_header.header(corner, mismatch, seed).rstrip("\n"), ".include cells.spice",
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


def run(job, runs=RUNS, timeout=TIMEOUT):
    """One ngspice run in its own folder; its figures and the CPU it took."""
    folder = Path(runs) / job.name
    log, cpu = runner.run_deck(folder, {"run.sp": job.deck, "cells.spice": job.cells}, timeout, MonteCarloError)
    return Result(str(folder), runner.read_figures(log, job.figures, folder, MonteCarloError), cpu)


def run_all(jobs, runs=RUNS, jobs_at_once=None, timeout=TIMEOUT):
    """Every job, or an error naming the first run that failed, which voids the check."""
    return runner.map_runs(functools.partial(run, runs=runs, timeout=timeout), jobs, jobs_at_once, MonteCarloError)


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
