"""Figures of a finished sign-off run: its values table and the commit it ran on."""
import csv
import hashlib
import json
import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_RUN = ROOT / "build" / "signoff" / "phase_frontend"


class SignoffRunError(RuntimeError):
    pass


def read_values(path, error=SignoffRunError):
    """The rows of a sign-off values table, each value a finite number."""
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


def describe_signoff_run(run=SIGNOFF_RUN, error=SignoffRunError):
    """Which commit a finished sign-off run ran on, from the hashes of its inputs in report.json."""
    path = Path(run) / "report.json"
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise error(f"{path}: no inputs in the report") from None
    if not isinstance(inputs, dict) or not inputs:
        raise error(f"{path}: no inputs in the report")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise error("cannot read the commit of the working tree") from None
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


def command_inputs(environ, error=SignoffRunError):
    """(header, netlist, run folder, where) of a command bench that sign-off started; where names its
    corner and seed for the deck's title."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set; the bench runs under signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise error(f"{name} names no file: {environ[name]}")
    folder = Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise error(f"SIGNOFF_DIR names no folder: {folder}")
    where = ", ".join(f"{name.lower()} {environ[f'SIGNOFF_{name}']}" for name in ("CORNER", "SEED")
                      if environ.get(f"SIGNOFF_{name}"))
    return environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], folder, where
