"""Decks and runs shared by the device characterisation."""
import functools
import re
from dataclasses import dataclass
from pathlib import Path

from sizing import decks, kit_header, runner
from sizing.sizes import KITS

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "tables"

DEVICES = ("nfet_01v8", "pfet_01v8")
WRDATA_CHUNK = 50


class CharacteriseError(runner.RunError):
    pass


def flipped(device):
    return device.startswith("pfet")


def terminals(device, node):
    """A source from node to VSS, or the reverse for a pfet, so that every deck sweeps magnitudes."""
    return ("VSS", node) if flipped(device) else (node, "VSS")


def probe(device, path, param):
    return f"@m.{path}.m{KITS['sky130A'][device]}[{param}]"


@dataclass(frozen=True)
class Job:
    name: str
    deck: object  # a callable that writes the deck's text, in the worker that runs it
    outputs: tuple


# ngspice expands every quoted value as an expression, which made 800 instances take
# 19 s to read against 5 s with the plain numbers written bare.
QUOTED_NUMBER = re.compile(r"(\w+)='(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)'")


def text_deck(title, header, netlist, control):
    return "\n".join([
        f"* {title}",
        header.rstrip("\n"),
        *netlist,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def deck(title, corner, modules, params, control, writer, mismatch=False, seed=1, kit="sky130A"):
    netlist = QUOTED_NUMBER.sub(r"\1=\2", decks.render(modules, "tb", writer))
    return text_deck(title, kit_header.header(corner, mismatch, seed, kit), [
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        netlist.rstrip("\n"),
        "xtb 0 tb",
    ], control)


# RUNS

def run(job, runs=RUNS, timeout=1800):
    """One deck in its own folder; the wrdata columns of every output, by file."""
    folder = Path(runs) / job.name
    runner.run_deck(folder, {"run.sp": job.deck()}, timeout, CharacteriseError)
    return {name: runner.read_wrdata(folder / name, CharacteriseError) for name in job.outputs}


def run_all(jobs, jobs_at_once=None, runs=RUNS):
    return runner.map_runs(functools.partial(run, runs=runs), jobs, jobs_at_once, CharacteriseError)


def chunks(items):
    return [items[start:start + WRDATA_CHUNK] for start in range(0, len(items), WRDATA_CHUNK)]
