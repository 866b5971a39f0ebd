"""Crossings of the operating range: each block's shortest benches at each crossing, run once outside CI."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

from sizing import records, runner
from sizing.signoff_run import read_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings.toml"  # from the project's root, as signoff reads it
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "data" / "crossings.csv"
STUDY = ROOT / "doc" / "crossings.md"
COMMAND = "python -m sizing.crossings --write"
TARGET = "make crossings"
COLUMNS = ("crossing", "process", "temp_c", "vdd_v", "cap", "bench", "row", "figure", "worst", "unit", "where",
           "bound", "kind", "verdict")
META_KEYS = ("source", "config", "jobs", "workers", "wall_s", "cpu_s")

# CROSSINGS AND BENCHES
PVT_CROSSINGS = ("ss_cold", "ss_cold_low", "ss_hot_low", "ff_hot_low", "ff_cold_high", "tt_low", "tt_high")
MIM_CROSSINGS = ("ss_cap_high", "ss_cap_low", "ff_cap_high", "ff_cap_low")
PVT_BENCHES = ("decision", "wakeup", "preamp", "current", "offset", "levels", "codes", "supply", "conversion")
MIM_BENCHES = ("levels", "codes", "conversion")
SAMPLES = {"offset": 30, "levels": 30, "conversion": 30}  # the others run without mismatch
# CPU of one run at tt and the runs of a job, from the CI budget note; it only orders the jobs
RUN_CPU_S = {"decision": 6.7, "wakeup": 9.9, "preamp": 0.3, "current": 1.5, "offset": 4.7, "levels": 3.2,
             "codes": 30.1, "supply": 12.9, "conversion": 20.9}
# A hang guard only. The longest job, 31 conversion runs, needs about 11 minutes of CPU at tt.
TIMEOUT_S = 4 * 3600

CAPS = ("typical", "high", "low")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KINDS = ("spec", "own", "stretch")
VERDICTS = ("met", "miss", "failed")
NAME = re.compile(r"[a-z][a-z0-9_]*")


class CrossingsError(RuntimeError):
    pass


# CONFIGURATION

@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    cap: str  # typical, high or low


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    kind: str
    samples: int
    statistic: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def bound(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"min {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"max {self.maximum:g}")
        return " ".join(parts)


@dataclasses.dataclass(frozen=True)
class Config:
    crossings: dict  # name: Crossing
    benches: dict  # name: cell
    rows: tuple

    def rows_of(self, bench):
        return [row for row in self.rows if row.bench == bench]


def read_toml(path, seen=()):
    """The tables of a configuration and of every file it includes, each spec with the file it came from."""
    path = Path(path)
    if path.resolve() in seen:
        raise CrossingsError(f"{path}: includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as failure:
        raise CrossingsError(f"{path}: cannot read ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise CrossingsError(f"{path}: not TOML ({failure})") from None
    corners = list(data.get("corner", []))
    benches = list(data.get("bench", []))
    specs = [(spec, path) for spec in data.get("spec", [])]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = read_toml(ROOT / name, seen + (path.resolve(),))
        corners += more[0]
        benches += more[1]
        specs += more[2]
    return corners, benches, specs


def number(table, key, where):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingsError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def load_config(path=ROOT / CONFIG):
    corners, benches, specs = read_toml(path)
    crossings = {}
    for corner in corners:
        where = f"{path}: corner {corner.get('name')!r}"
        if corner.get("process") not in PROCESSES:
            raise CrossingsError(f"{where}: process {corner.get('process')!r}")
        cap = corner.get("cap", "typical")
        if cap not in CAPS or corner.get("res", "typical" if cap == "typical" else None) != cap:
            raise CrossingsError(f"{where}: res and cap must be both high or both low, or neither set")
        temp, vdd = number(corner, "temp", where), number(corner, "vdd", where)
        if temp is None or vdd is None:
            raise CrossingsError(f"{where}: no temp or vdd")
        crossings[corner["name"]] = Crossing(corner["name"], corner["process"], temp, vdd, cap)

    rows = []
    for spec, source in specs:
        where = f"{source}: spec {spec.get('name')!r}"
        figure = spec.get("figure", "")
        minimum, maximum = number(spec, "min", where), number(spec, "max", where)
        if minimum is None and maximum is None:
            raise CrossingsError(f"{where}: neither min nor max")
        if spec.get("stretch"):
            kind = "stretch"
        else:
            kind = "spec" if source.name.endswith(".limits.toml") else "own"
        rows.append(Row(spec["name"], figure, spec.get("unit", ""), minimum, maximum, kind,
                        int(spec.get("samples", 0)), spec.get("statistic", "")))
    return Config(crossings, {bench["name"]: bench.get("cell", "") for bench in benches}, tuple(rows))


# JOBS

@dataclasses.dataclass(frozen=True)
class Job:
    crossing: str
    bench: str
    samples: int

    @property
    def folder(self):
        return f"{self.crossing}/{self.bench}"


def job_list(config, only=None, benches=None):
    """Every (crossing, bench) of the study, the longest first so that the pool ends together."""
    for name in (*PVT_CROSSINGS, *MIM_CROSSINGS):
        if name not in config.crossings:
            raise CrossingsError(f"{CONFIG} names no corner {name}")
    for bench in PVT_BENCHES:
        if bench not in config.benches:
            raise CrossingsError(f"{CONFIG} names no bench {bench}")
        if not config.rows_of(bench):
            raise CrossingsError(f"{CONFIG} has no row on the bench {bench}")
    study = (*PVT_CROSSINGS, *MIM_CROSSINGS)
    unknown = sorted(set(only or ()) - set(study))
    if unknown:
        raise CrossingsError(f"no crossing {', '.join(unknown)}; the crossings are {', '.join(study)}")
    unknown = sorted(set(benches or ()) - set(PVT_BENCHES))
    if unknown:
        raise CrossingsError(f"no bench {', '.join(unknown)} in the study; its benches are {', '.join(PVT_BENCHES)}")
    jobs = []
    for crossing in study:
        if only and crossing not in only:
            continue
        for bench in PVT_BENCHES if crossing in PVT_CROSSINGS else MIM_BENCHES:
            if not benches or bench in benches:
                jobs.append(Job(crossing, bench, SAMPLES.get(bench, 0)))
    if not jobs:
        raise CrossingsError("no job: the chosen benches do not run at the chosen crossings")
    return sorted(jobs, key=lambda job: -RUN_CPU_S[job.bench] * runs(job, config))


def runs(job, config):
    """Simulations of a job: its samples, and the run without mismatch where a row needs one."""
    return job.samples + any(not row.samples for row in config.rows_of(job.bench))


def signoff_command(job, out):
    return ["signoff", "sim", CONFIG, job.bench, "--corner", job.crossing, "--out", str(out), "-j", "1",
            "--samples", str(job.samples)]


@dataclasses.dataclass(frozen=True)
class Outcome:
    returncode: int | None  # None when it never started or was stopped
    timed_out: bool = False
    wall_s: float = 0.0
    cpu_s: float = 0.0
    reason: str = ""  # why it did not start


def run_signoff(command, log, timeout):
    """One signoff sim in a process group of its own; its CPU is that of the group's waited-for processes."""
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as failure:
            return Outcome(None, reason=f"cannot start {command[0]} ({failure.strerror})")
        stopped = threading.Event()

        def stop():
            stopped.set()
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    if stopped.is_set():
        return Outcome(None, True, wall, cpu)
    return Outcome(process.returncode, False, wall, cpu)


# JUDGEMENT

@dataclasses.dataclass(frozen=True)
class Line:
    crossing: Crossing
    bench: str
    row: Row
    worst: float | None
    where: str  # the sample or corner of the worst value, or why the row failed
    verdict: str

    def cells(self):
        crossing = self.crossing
        worst = "" if self.worst is None else repr(self.worst)
        return [crossing.name, crossing.process, f"{crossing.temp_c:g}", f"{crossing.vdd_v:g}", crossing.cap,
                self.bench, self.row.name, self.row.figure, worst, self.row.unit, self.where, self.row.bound,
                self.row.kind, self.verdict]


def margin(value, row):
    """How far inside its bound a value lies; negative past it."""
    inside = math.inf
    if row.minimum is not None:
        inside = min(inside, value - row.minimum)
    if row.maximum is not None:
        inside = min(inside, row.maximum - value)
    return inside


def expected_wheres(row, crossing, samples):
    if row.samples and row.statistic:
        return [f"{crossing}, {row.statistic} of {samples} samples"]
    if row.samples:
        return [f"{crossing} sample {index}" for index in range(1, samples + 1)]
    return [crossing]


def judge_row(row, crossing, samples, values):
    """(worst, where, verdict) of one row from the values table's entries, or a failure naming what is wrong."""
    entries = [entry for entry in values if entry["row"] == row.name]
    wanted = expected_wheres(row, crossing.name, samples)
    found = [entry["where"] for entry in entries]
    missing = [where for where in wanted if where not in found]
    if not entries:
        return None, f"no value of {row.name} in values.csv", "failed"
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        return None, f"no value of {row.name} at {shown}", "failed"
    if sorted(found) != sorted(wanted):
        return None, f"values of {row.name} at {', '.join(sorted(set(found) - set(wanted)) or ['twice one place'])}", \
            "failed"
    if any(entry["netlist"] != "layout" for entry in entries):
        return None, f"{row.name} was not simulated on the extracted netlist", "failed"
    worst = min(entries, key=lambda entry: margin(entry["value"], row))  # the first of equal values
    verdict = "met" if margin(worst["value"], row) >= 0 else "miss"
    return worst["value"], worst["where"], verdict


def last_words(log):
    """The last line that the run printed, to name a failure."""
    try:
        lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return "no log"
    return lines[-1] if lines else "an empty log"


def judge(job, config, outcome, out, log):
    """One line a row that the job's bench feeds. A run that fails, stops, or leaves a row without
    every value that it owes fails that row; it never counts as met."""
    crossing = config.crossings[job.crossing]
    rows = config.rows_of(job.bench)

    def failed(reason):
        return [Line(crossing, job.bench, row, None, reason, "failed") for row in rows]

    if outcome.reason:
        return failed(outcome.reason)
    if outcome.timed_out:
        return failed(f"stopped after {outcome.wall_s:.0f} s, past the hang guard")
    if outcome.returncode not in (0, 1):
        return failed(f"signoff sim exited {outcome.returncode} ({last_words(log)})")
    try:
        values = read_values(Path(out) / "spec" / "values.csv", CrossingsError)
    except CrossingsError as failure:
        return failed(f"signoff sim exited {outcome.returncode}, {failure}")

    lines = [Line(crossing, job.bench, row, *judge_row(row, crossing, job.samples, values)) for row in rows]
    # signoff sim exits 1 on a missed row, so an exit of 1 that no miss explains is a failure
    if outcome.returncode == 1 and not any(line.verdict in ("miss", "failed") and line.row.kind != "stretch"
                                           for line in lines):
        return failed(f"signoff sim exited 1 with every row met ({last_words(log)})")
    return lines


# RUNS

def run_job(job, config, out_root=OUT, run=run_signoff, timeout=TIMEOUT_S):
    """(lines, outcome) of one job, in a folder that is emptied first so that no earlier table is read."""
    out = Path(out_root) / job.folder
    log = Path(out_root) / f"{job.folder}.log"
    shutil.rmtree(out, ignore_errors=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    try:
        shown = out.relative_to(ROOT)
    except ValueError:
        shown = out
    outcome = run(signoff_command(job, shown), log, timeout)
    return judge(job, config, outcome, out, log), outcome


def run_all(jobs, config, workers, out_root=OUT, run=run_signoff, timeout=TIMEOUT_S, report=print):
    """Every job, `workers` at once; (lines in the study's order, wall seconds, CPU seconds summed)."""
    start = time.monotonic()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run_job, job, config, out_root, run, timeout): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            lines, outcome = future.result()
            results[job] = (lines, outcome)
            verdicts = ", ".join(f"{line.row.name} {line.verdict}" for line in lines)
            report(f"{job.crossing} {job.bench}: {verdicts} ({outcome.wall_s:.0f} s, {outcome.cpu_s:.0f} s CPU)")
    wall = time.monotonic() - start
    order = {name: index for index, name in enumerate((*PVT_CROSSINGS, *MIM_CROSSINGS))}
    ordered = sorted(results, key=lambda job: (order.get(job.crossing, len(order)), PVT_BENCHES.index(job.bench)))
    lines = [line for job in ordered for line in results[job][0]]
    return lines, wall, sum(outcome.cpu_s for _, outcome in results.values())


# RECORD

def describe_source():
    """The commit, and whether the tree differs from it outside build/, untracked files included."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise CrossingsError("cannot read the commit of the working tree") from None
    changed = [line for line in status.splitlines() if line[3:] and not line[3:].startswith("build/")]
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def write_record(path, lines, meta):
    records.write(path, COMMAND, meta, COLUMNS, [line.cells() for line in lines])


def parse_bound(text):
    """(min, max) of a bound such as 'min 4.6', 'max 40' or 'min -1 max 1', either None."""
    words = (text or "").split(" ")
    shapes = {("min",): (1, None), ("max",): (None, 1), ("min", "max"): (1, 3)}
    places = shapes.get(tuple(words[0::2])) if len(words) % 2 == 0 else None
    if not places:
        raise ValueError(f"bound {text!r} is not 'min X', 'max Y' or 'min X max Y'")
    minimum, maximum = (None if place is None else float(words[place]) for place in places)
    if not all(value is None or math.isfinite(value) for value in (minimum, maximum)):
        raise ValueError(f"bound {text!r} is not finite")
    return minimum, maximum


def read_record(path=RECORD):
    """(meta, lines) of the crossings record, each line a dict of COLUMNS with temp_c, vdd_v and worst
    as numbers (worst None where the row failed). A record that is garbled anywhere is refused."""
    _, meta, rows = records.read(path, COLUMNS, META_KEYS, CrossingsError)
    if not rows:
        raise CrossingsError(f"{path}: no lines")
    lines = []
    seen = set()
    for index, cells in enumerate(rows, 1):
        line = dict(zip(COLUMNS, cells))
        where = f"{path}: line {index} ({line['crossing']}, {line['row']})"
        try:
            for key in ("crossing", "bench", "row"):
                if not NAME.fullmatch(line[key]):
                    raise ValueError(f"{key} {line[key]!r}")
            if line["process"] not in PROCESSES:
                raise ValueError(f"process {line['process']!r}")
            if line["cap"] not in CAPS:
                raise ValueError(f"cap {line['cap']!r}, not {', '.join(CAPS)}")
            if line["kind"] not in KINDS:
                raise ValueError(f"kind {line['kind']!r}, not {', '.join(KINDS)}")
            if line["verdict"] not in VERDICTS:
                raise ValueError(f"verdict {line['verdict']!r}, not {', '.join(VERDICTS)}")
            if line["figure"].split(".", 1)[0] != line["bench"] or "." not in line["figure"]:
                raise ValueError(f"figure {line['figure']!r} of the bench {line['bench']}")
            for key in ("temp_c", "vdd_v"):
                line[key] = float(line[key])
                if not math.isfinite(line[key]):
                    raise ValueError(f"{key} {line[key]}")
            minimum, maximum = parse_bound(line["bound"])
            if line["verdict"] == "failed":
                if line["worst"] or not line["where"]:
                    raise ValueError("a failed row has a value, or no reason in where")
                line["worst"] = None
            else:
                line["worst"] = float(line["worst"])
                if not math.isfinite(line["worst"]) or not line["where"]:
                    raise ValueError(f"worst {line['worst']} at {line['where']!r}")
                inside = (minimum is None or line["worst"] >= minimum) and (maximum is None or line["worst"] <= maximum)
                if inside != (line["verdict"] == "met"):
                    raise ValueError(f"{line['worst']:g} against {line['bound']} is not {line['verdict']}")
        except ValueError as failure:
            raise CrossingsError(f"{where}: {failure}") from None
        if (line["crossing"], line["row"]) in seen:
            raise CrossingsError(f"{where}: a second line of that crossing and row")
        seen.add((line["crossing"], line["row"]))
        lines.append(line)
    return meta, lines


# STUDY

BLOCKS = (("comparator", "Comparator"), ("cdac", "cdac"), ("phase_frontend", "Front end"))
LIMIT_WORDS = {"spec": "specification", "own": "own row", "stretch": "stretch"}


def bound_words(bound):
    minimum, maximum = parse_bound(bound)
    words = []
    if minimum is not None:
        words.append(f"at least {minimum:g}")
    if maximum is not None:
        words.append(f"at most {maximum:g}")
    return " and ".join(words)


def cell_text(line):
    if line["verdict"] == "failed":
        return "failed"
    value = f"{line['worst']:.4g}"
    sample = re.search(r" sample (\d+)$", line["where"])
    if sample:
        value += f" (s{sample.group(1)})"
    return f"**{value} miss**" if line["verdict"] == "miss" else value


def block_table(lines, crossings):
    """Crossings down, rows across, with each row's bound and kind above the figures."""
    rows = list(dict.fromkeys(line["row"] for line in lines))
    first = {row: next(line for line in lines if line["row"] == row) for row in rows}
    rows.sort(key=lambda row: KINDS.index(first[row]["kind"]))
    header = ["Crossing"] + [f"`{row}` ({first[row]['unit']})" if first[row]["unit"] else f"`{row}`" for row in rows]
    limits = ["Limit"] + [f"{bound_words(first[row]['bound'])} ({LIMIT_WORDS[first[row]['kind']]})" for row in rows]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header), "| " + " | ".join(limits) + " |"]
    for crossing in crossings:
        by_row = {line["row"]: line for line in lines if line["crossing"] == crossing}
        if by_row:
            text.append("| " + " | ".join([crossing] + [cell_text(by_row[row]) if row in by_row else ""
                                                       for row in rows]) + " |")
    return text


def study_text(meta, lines, cells):
    """The study note from the record; `cells` maps each bench to its block."""
    crossings = list(dict.fromkeys(line["crossing"] for line in lines))
    unknown = sorted({line["bench"] for line in lines} - set(cells))
    if unknown:
        raise CrossingsError(f"no block for the bench {', '.join(unknown)}")
    first = {name: next(line for line in lines if line["crossing"] == name) for name in crossings}
    benches = {name: list(dict.fromkeys(line["bench"] for line in lines if line["crossing"] == name))
               for name in crossings}
    samples = ", ".join(f"`{bench}`" for bench in SAMPLES)
    out = [
        "# Corner crossings",
        "",
        f"Generated by `{TARGET}` (`{COMMAND}`) with its record `data/crossings.csv`; do not edit.",
        "",
        "The specification's rows bind at 1.8 V, at tt (27 C), ss (85 C) and ff (-40 C), but the front end must "
        "work from 1.62 to 1.98 V and from -40 to 85 C. The binding corners pair slow transistors with heat and "
        "fast ones with cold, so they never see the points where a switch or a bias is weakest. Finding 10 of "
        "the design review findings showed why that matters: a transmission gate of standard devices passing VCM has "
        "about 4 Mohm at ss, -40 C and 1.62 V, and a top plate that it resets keeps most of the previous "
        "cycle. The DAC's switches are low-threshold devices for that reason, and this study checks them and "
        "the rest of the front end where the binding corners do not reach.",
        "",
        "We run each block's shortest benches once at every crossing below, on the extracted netlists and "
        "outside CI. The MIM capacitors and the resistors are moved against the ss and ff transistors for "
        "the benches that hold the DAC. The kit moves resistors and capacitors together, so each MIM "
        "crossing sets both high or both low.",
        "",
        "| Crossing | Process | Temperature (C) | VDD (V) | MIM and resistors | Benches |",
        "|---|---|---|---|---|---|",
    ]
    for name in crossings:
        line = first[name]
        out.append(f"| {name} | {line['process']} | {line['temp_c']:g} | {line['vdd_v']:g} | {line['cap']} | "
                   + ", ".join(f"`{bench}`" for bench in benches[name]) + " |")
    out += [
        "",
        "## Method",
        "",
        f"`{TARGET}` runs `{COMMAND}`, which starts one `signoff sim {CONFIG} BENCH --corner CROSSING "
        "--out build/crossings/CROSSING/BENCH -j 1 --samples N` for each crossing and bench, "
        f"with N = 30 for {samples} and 0 for the others. Each run uses sign-off's default seeds and one ngspice "
        f"thread, and {meta['workers']} runs go at once, the longest first. The {meta['jobs']} runs took "
        f"{float(meta['wall_s']):.0f} s of wall time and {float(meta['cpu_s']):.0f} s of CPU summed over the "
        f"runs, on the tree of {meta['source']}.",
        "",
        "The crossings are named corners of the crossings configuration, which includes the sign-off "
        "configuration and adds the other crossings as corners (ss_cold_low is the sign-off configuration's "
        "own, since a row of it stays there). `signoff sim --at` can set the supply and the "
        "temperature, but not the MIM's corner, so named corners serve every crossing alike. At commit "
        "ed99370, `signoff sim signoff/phase_frontend.toml decision --corner ss --at vdd=1.62 --at temp=-40` "
        "and the crossing ss_cold_low gave the same decision time, 31.4044 ns.",
        "",
        "Each row is judged at each crossing by its worst value against its bound: the greatest sample of a "
        "row with a maximum, the least of a row with a minimum, and for a row with both the value nearest to "
        "or furthest past either bound. The offset row is the sigma of its 30 samples, as in sign-off. The "
        "project's own rows name tt, ss and ff in the configuration (`dac_level_cold_low` names ss_cold_low), and "
        "are judged here at every crossing against the same bounds. `signoff sim` exits 1 when a row is missed, so an exit of 1 "
        "counts as a miss only where the values table shows one. Any other exit, a run stopped by its "
        "hang guard, or a row without every value it owes is a failure of that row.",
        "",
        "In the tables, (sN) names the worst mismatch sample and a bold value is a miss.",
        "",
        "A first pass of the study, at commit b7db3eb, read `dac_level` at 3.07 % at ss_cold_low in sample 29. "
        "The conversion bench's SR latch had started from a balanced operating point and tipped about 60 ns "
        "into the level run, inside the first level cycle's read, and its outputs' swing reached the floating "
        "top plates. The bench now starts the latch set, and the row `dac_level_cold_low` keeps that crossing "
        "in every sign-off. The tables below are of the second pass.",
    ]
    for block, title in BLOCKS:
        block_lines = [line for line in lines if cells[line["bench"]] == block]
        if block_lines:
            out += ["", f"## {title}", ""] + block_table(block_lines, crossings)
    misses = [line for line in lines if line["verdict"] == "miss"]
    failures = [line for line in lines if line["verdict"] == "failed"]
    out += ["", "## Misses and failures", ""]
    if not misses and not failures:
        out.append("Every row was met at every crossing, and every run finished.")
    for line in misses:
        unit = f" {line['unit']}" if line["unit"] else ""
        sample = f" ({line['where'].removeprefix(line['crossing']).strip()})" if line["where"] != line["crossing"] else ""
        out.append(f"- `{line['row']}` ({LIMIT_WORDS[line['kind']]}) is missed at {line['crossing']}{sample}: "
                   f"{line['worst']:.4g}{unit} against {bound_words(line['bound'])}{unit}.")
    for line in failures:
        out.append(f"- `{line['row']}` ({LIMIT_WORDS[line['kind']]}) failed at {line['crossing']}, "
                   f"where the `{line['bench']}` run gave no verdict: {line['where']}.")
    out += [
        "",
        "## Not run",
        "",
        "- The schematic netlists. Only the extracted ones ran.",
        "- More than 30 mismatch samples, or mismatch on the rows that sign-off runs without it.",
        "- ss at 1.98 V, ff at -40 C and 1.62 V or at 85 C and 1.98 V, tt at -40 or 85 C, ss and ff at "
        "27 C, and the skewed sf and fs corners.",
        "- The MIM corners at any supply or temperature other than the binding ss and ff corners, and with "
        "the comparator's benches or the front end's `supply` bench.",
        "- The `kickback` bench (a stretch row) and the planted faults.",
    ]
    return "\n".join(out) + "\n"


def write_study(path, meta, lines, config):
    Path(path).write_text(study_text(meta, lines, config.benches))


# COMMAND LINE

def names(text):
    return [name for name in text.split(",") if name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.crossings", description=__doc__)
    parser.add_argument("--jobs", type=int, default=None, help="runs at once (default: the cores)")
    parser.add_argument("--only", type=names, default=None, help="crossings, comma-separated")
    parser.add_argument("--benches", type=names, default=None, help="benches, comma-separated")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="hang guard of one run, seconds")
    parser.add_argument("--write", action="store_true", help=f"write {RECORD.relative_to(ROOT)} and "
                                                             f"{STUDY.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        if args.write and (args.only or args.benches):
            raise CrossingsError("--write takes the whole study, without --only or --benches")
        if args.jobs is not None and args.jobs < 1:
            raise CrossingsError(f"--jobs {args.jobs}: at least one")
        config = load_config()
        jobs = job_list(config, args.only, args.benches)
        workers = min(args.jobs or runner.workers(), len(jobs))
        source = describe_source()
    except CrossingsError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2

    print(f"{len(jobs)} runs of signoff sim, {sum(runs(job, config) for job in jobs)} simulations, {workers} at once")
    lines, wall, cpu = run_all(jobs, config, workers, timeout=args.timeout)
    meta = {"source": source, "config": CONFIG, "jobs": len(jobs), "workers": workers, "wall_s": f"{wall:.0f}",
            "cpu_s": f"{cpu:.0f}"}
    if args.write:
        write_record(RECORD, lines, meta)
        _, written = read_record(RECORD)
        write_study(STUDY, meta, written, config)
        print(f"wrote {RECORD.relative_to(ROOT)} and {STUDY.relative_to(ROOT)}")

    for line in lines:
        cells = dict(zip(COLUMNS, line.cells()))
        print(f"{cells['crossing']:<13}{cells['row']:<18}{cells['worst']:>12} {cells['unit']:<4}"
              f"{cells['bound']:<16}{cells['verdict']:<7}{cells['where']}")
    missed = sum(line.verdict == "miss" for line in lines)
    failed = sum(line.verdict == "failed" for line in lines)
    print(f"{len(lines)} rows: {missed} missed, {failed} failed; {wall:.0f} s wall, {cpu:.0f} s CPU")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
