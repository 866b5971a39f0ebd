"""ngspice runs in folders of their own, and the figures that their logs print."""
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from sizing import kit_header


class RunError(RuntimeError):
    pass


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except OSError:
        raise RunError("ngspice is not on the PATH") from None
    found = re.search(r"ngspice-(\S+)", text)
    if not found:
        raise RunError(f"cannot read the ngspice version from {text!r}")
    return found.group(1)


# RUNS

ERROR = re.compile(r"(?mi)^.*\b(error|aborted|singular matrix|timestep too small)\b.*$")
# ngspice only warns when a control line names a vector or file that is not there, and goes on
CONTROL_WARNING = re.compile(r"(?mi)^.*\b(no such vector|is not available|no such file)\b.*$")


def run_deck(folder, files, timeout=1800, error=RunError, deck="run.sp", fresh=True):
    """Run `deck` of `files` (name: text) in `folder`, one ngspice thread, and keep its log beside it as
    NAME.log; (log, CPU seconds). The folder is made afresh unless `fresh` is false, which keeps what is
    there. An error line or a control line that ngspice could not run, a non-zero exit or a time-out
    (none when `timeout` is None) fails."""
    folder = Path(folder)
    if fresh:
        shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(kit_header.SPICEINIT)
    log_path = folder / Path(deck).with_suffix(".log").name
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"{folder}: ngspice did not finish in {timeout:g} s") from None
    except OSError:
        raise error("ngspice is not on the PATH") from None
    after = os.times()
    log_path.write_text(done.stdout)
    first = ERROR.search(done.stdout) or CONTROL_WARNING.search(done.stdout)
    if done.returncode != 0 or first:
        line = first.group(0).strip() if first else ""
        raise error(f"{folder}: ngspice failed (exit {done.returncode}): {line}; see {log_path}")
    return done.stdout, after.children_user + after.children_system - before.children_user - before.children_system


def map_runs(function, jobs, jobs_at_once=None, error=RunError):
    """function(job) for every job in a pool sized to the cores, or an error naming the first failure."""
    with concurrent.futures.ProcessPoolExecutor(jobs_at_once or workers()) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        failures = []
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except error as failure:
                failures.append(str(failure))
    if failures:
        raise error(f"{len(failures)} of {len(jobs)} runs failed; first: {failures[0]}")
    return results

# LOGS AND OUTPUTS

def read_wrdata(path, error=RunError):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise error(f"{path}: the run wrote no such file") from None
    if len(lines) < 2:
        raise error(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: cannot read {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_figures(log, names, where, error=RunError):
    """Each named figure printed exactly once as `name = number`, finite."""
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


def read_run_log(path, names, error=RunError):
    """The figures of a finished run's log; a log with an error line fails."""
    try:
        log = Path(path).read_text()
    except OSError:
        raise error(f"{path}: no such run log") from None
    first = ERROR.search(log)
    if first:
        raise error(f"{path}: the run failed: {first.group(0)}")
    return read_figures(log, names, path, error)
