"""Device tables of the kit's nfet_01v8 and pfet_01v8, from ngspice runs."""
import argparse
import concurrent.futures
import functools
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import decks, models, tables
from sizing.netlist import pick_writer
from sizing.sizes import KITS, SizesError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "tables"

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)  # um
DRAINS = (0.1, 0.45, 0.9, 1.35)  # V
VGS_STOP = 1.8  # V
VGS_STEP = 0.01  # V
WIDTH = 2.0  # um, one finger

MISMATCH_WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0)  # um
MISMATCH_LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)  # um
# drain current per square (A) in weak and in strong inversion
DENSITIES = {
    "nfet_01v8": {"weak": 5e-9, "strong": 5e-6},
    "pfet_01v8": {"weak": 2e-9, "strong": 2e-6},
}
PAIRS = 200
MISMATCH_VDS = 0.9  # V
COARSE_STEP = 0.02  # V
WINDOW_A_MV_UM = 15  # above the kit's largest sigma(VT) of one device times sqrt(WL)
WINDOW_MIN = 0.1  # V
FINE_STEPS = 50  # a side
FIRST_SEED = 101

# CI rerun: one corner and length of both devices, and the minimum nfet pair
CHECK_CORNER = "ss"
CHECK_LENGTH = 2.0
CHECK_POINT = ("nfet_01v8", "tt", 0.42, 0.15, "strong")
CHECK_RELATIVE = 1e-3  # the tables keep six significant digits

OP_PARAMS = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd", "cdg")
WRDATA_CHUNK = 50


class CharacteriseError(RuntimeError):
    pass


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except OSError:
        raise CharacteriseError("ngspice is not on the PATH") from None
    found = re.search(r"ngspice-(\S+)", text)
    if not found:
        raise CharacteriseError(f"cannot read the ngspice version from {text!r}")
    return found.group(1)


# DECKS

def _flipped(device):
    return device.startswith("pfet")


def _terminals(device, node):
    """A source from node to VSS, or the reverse for a pfet, so that every deck sweeps magnitudes."""
    return ("VSS", node) if _flipped(device) else (node, "VSS")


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


def deck(title, corner, modules, params, control, writer, mismatch=False, seed=1, kit="sky130A"):
    netlist = QUOTED_NUMBER.sub(r"\1=\2", decks.render(modules, "tb", writer))
    return "\n".join([
        f"* {title}",
        models.header(corner, mismatch, seed, kit).rstrip("\n"),
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        netlist.rstrip("\n"),
        "xtb 0 tb",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def gmid_circuit(device, l, w=WIDTH):
    tb = decks.Module("tb", ["VSS"])
    tb.add("vg", decks.Vdc("vgs"), *_terminals(device, "g"))
    tb.add("vd", decks.Vdc("vds"), *_terminals(device, "d"))
    tb.add("dut", decks.Mos(device, w, l), "d", "g", "VSS", "VSS")
    return [tb]


def gmid_deck(device, corner, l, writer, kit="sky130A"):
    vectors = " ".join(probe(device, "xtb.xdut", param) for param in OP_PARAMS)
    control = [f"save {vectors}"]
    for index, vds in enumerate(DRAINS):
        control += [
            f"alter v.xtb.vvd dc = {vds:g}",
            f"dc v.xtb.vvg 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata vds_{index}.txt {vectors}",
        ]
    title = f"gm/ID sweep of {KITS['sky130A'][device]}, W = {WIDTH:g} um, L = {l:g} um, at {corner.name}"
    return deck(title, corner, gmid_circuit(device, l), {"vgs": 0, "vds": DRAINS[0]}, control, writer, kit=kit)


def gmid_job(device, corner, l, writer, kit="sky130A"):
    outputs = tuple(f"vds_{index}.txt" for index in range(len(DRAINS)))
    return Job(f"gmid_{device}_{corner.name}_l{l:g}", functools.partial(gmid_deck, device, corner, l, writer, kit),
               outputs)


def mismatch_circuit(device, w, l, pairs):
    mos = decks.Mos(device, w, l)
    pair = decks.Module("pair", ["g", "d", "VSS"])
    for side in "ab":
        pair.add("m" + side, mos, "d", "g", "VSS", "VSS")
    tb = decks.Module("tb", ["VSS"])
    tb.add("vg", decks.Vdc("vgs"), *_terminals(device, "g"))
    tb.add("vd", decks.Vdc("vds"), *_terminals(device, "d"))
    for index in range(pairs):
        tb.add(f"p{index}", "pair", "g", "d", "VSS")
    return [pair, tb]


def _chunks(items):
    return [items[start:start + WRDATA_CHUNK] for start in range(0, len(items), WRDATA_CHUNK)]


def pair_devices(pairs):
    return [f"xtb.xp{k}.xm{side}" for k in range(pairs) for side in "ab"]


def mismatch_outputs(pairs):
    return tuple(f"id_{index}.txt" for index in range(len(_chunks(pair_devices(pairs)))))


def window(w, l):
    """Half-width (V) of the fine gate sweep, eight device sigmas of the kit's worst case."""
    return max(WINDOW_MIN, 8e-3 * WINDOW_A_MV_UM / (w * l) ** 0.5)


def mismatch_deck(device, corner, w, l, density, seed, writer, pairs=PAIRS, kit="sky130A"):
    """A coarse gate sweep finds where the pairs carry the current on average, and a fine
    sweep about that point gives every device's current against its gate voltage."""
    current = DENSITIES[device][density] * w / l
    devices = pair_devices(pairs)
    vectors = [probe(device, path, "id") for path in devices]
    half = window(w, l)
    control = [
        "save v.xtb.vvd#branch " + " ".join(vectors),
        f"dc v.xtb.vvg 0 {VGS_STOP:g} {COARSE_STEP:g}",
        "let total = abs(v.xtb.vvd#branch)",
        f"meas dc crossing when total={2 * pairs * current:.6g}",
        f"let low = crossing - {half:.6g}",
        f"let high = crossing + {half:.6g}",
        f"dc v.xtb.vvg $&low $&high {half / FINE_STEPS:.6g}",
    ]
    for index, chunk in enumerate(_chunks(vectors)):
        control.append(f"wrdata id_{index}.txt {' '.join(chunk)}")
    title = (f"mismatch of {pairs} pairs of {KITS['sky130A'][device]}, W = {w:g} um, L = {l:g} um, "
             f"{density} inversion, at {corner.name}")
    params = {"vgs": 0, "vds": MISMATCH_VDS}
    return deck(title, corner, mismatch_circuit(device, w, l, pairs), params, control, writer, True, seed, kit)


def mismatch_job(device, corner, w, l, density, seed, writer, pairs=PAIRS, kit="sky130A"):
    name = f"mismatch_{device}_{corner.name}_w{w:g}_l{l:g}_{density}_p{pairs}_s{seed}"
    build = functools.partial(mismatch_deck, device, corner, w, l, density, seed, writer, pairs, kit)
    return Job(name, build, mismatch_outputs(pairs))


# RUNS

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CharacteriseError(f"{path}: the run wrote no such file") from None
    if len(lines) < 2:
        raise CharacteriseError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharacteriseError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


ERROR = re.compile(r"(?mi)^.*\b(error|aborted|singular matrix|timestep too small)\b.*$")


def run_deck(folder, files, timeout=1800, error=CharacteriseError):
    """Run `run.sp` of `files` (name: text) in a fresh folder, one ngspice thread; (log, CPU seconds).
    An error line in the log, a non-zero exit or a time-out fails."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(models.SPICEINIT)
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"{folder}: ngspice did not finish in {timeout:g} s") from None
    except OSError:
        raise error("ngspice is not on the PATH") from None
    after = os.times()
    (folder / "run.log").write_text(done.stdout)
    first = ERROR.search(done.stdout)
    if done.returncode != 0 or first:
        raise error(f"{folder}: ngspice failed (exit {done.returncode}): {first.group(0) if first else ''}")
    return done.stdout, after.children_user + after.children_system - before.children_user - before.children_system


def run(job, runs=RUNS, timeout=1800):
    """One deck in its own folder; the wrdata columns of every output, by file."""
    folder = Path(runs) / job.name
    run_deck(folder, {"run.sp": job.deck()}, timeout)
    return {name: read_wrdata(folder / name) for name in job.outputs}


def map_runs(function, jobs, jobs_at_once=None, error=CharacteriseError):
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


def run_all(jobs, jobs_at_once=None, runs=RUNS):
    return map_runs(functools.partial(run, runs=runs), jobs, jobs_at_once)


# GM/ID TABLE

def gmid_rows(device, l, outputs):
    rows = []
    expected = np.round(np.arange(0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)
    for index, vds in enumerate(DRAINS):
        columns = outputs[f"vds_{index}.txt"]
        sweep = columns.get("v-sweep")
        if sweep is None or len(sweep) != len(expected) or np.max(np.abs(sweep - expected)) > 1e-9:
            raise CharacteriseError(f"{device} L = {l:g}: the sweep at vds = {vds:g} V is not 0 to {VGS_STOP:g} V")
        value = {param: columns[probe(device, "xtb.xdut", param)] for param in OP_PARAMS}
        current = np.abs(value["id"])
        gm = np.abs(value["gm"])
        gds = np.abs(value["gds"])
        # the reported cgg, cgs and cgd leave out the overlap capacitances
        cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        cgs = value["cgso"] - value["cgs"]
        cgd = value["cgdo"] - value["cgd"]
        ft = gm / (2 * np.pi * cgg)
        for k, vgs in enumerate(expected):
            rows.append((
                l, vds, vgs, 1e6 * current[k] / WIDTH, gm[k] / current[k], gm[k] / gds[k], 1e-9 * ft[k],
                1e15 * cgg[k] / WIDTH, 1e15 * cgs[k] / WIDTH, 1e15 * cgd[k] / WIDTH,
                1e15 * value["capbd"][k] / WIDTH, 1e15 * value["cdg"][k] / WIDTH,
            ))
    return rows


def gmid_meta(device, corner, version, kit="sky130A"):
    return {
        "kit": kit,
        "models": f"libs.tech/combined, {corner.process}, MC_MM_SWITCH=0",
        "device": KITS[kit][device],
        "corner": corner.name,
        "process": corner.process,
        "temp_c": f"{corner.temp:g}",
        "width_um": f"{WIDTH:g}",
        "ngspice": version,
        "note": "magnitudes of vgs, vds and id for the pfet; vsb = 0; caps include overlap; cdb at vdb = vds; cdg intrinsic dQd/dVg",
    }


def make_gmid(corner_names, writer, data, version, lengths=LENGTHS, devices=DEVICES):
    all_corners = models.corners()
    plan = [(device, all_corners[name], l) for device in devices for name in corner_names for l in lengths]
    results = run_all([gmid_job(device, corner, l, writer) for device, corner, l in plan])
    written = {}
    for device in devices:
        for name in corner_names:
            rows = []
            for (d, corner, l), outputs in zip(plan, results):
                if d == device and corner.name == name:
                    rows += gmid_rows(device, l, outputs)
            path = tables.gmid_path(device, name, data)
            tables.write(path, gmid_meta(device, all_corners[name], version), tables.GMID_COLUMNS, rows)
            written[(device, name)] = path
    return written


# MISMATCH GRID

@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    w: float
    l: float
    density: str
    seed: int


def mismatch_points():
    points = []
    for device in DEVICES:
        for corner in models.corners():
            for w in MISMATCH_WIDTHS:
                for l in MISMATCH_LENGTHS:
                    for density in DENSITIES[device]:
                        points.append(Point(device, corner, w, l, density, FIRST_SEED + len(points)))
    return points


def _crossing(log_id, gate, target):
    """Gate voltage at which one current curve passes the target once, upwards."""
    above = log_id >= target
    first = int(np.argmax(above))
    if not above[first] or first == 0 or not above[first:].all():
        raise CharacteriseError("a device current does not cross the target once inside the fine gate sweep")
    low, high = log_id[first - 1], log_id[first]
    return float(gate[first - 1] + (target - low) * (gate[first] - gate[first - 1]) / (high - low))


def pair_statistics(device, w, l, density, outputs, pairs):
    """Per-pair dVGS (mV) at equal current and dID/ID (%) at equal VGS, at the gate voltage where
    the pairs carry the current on average; that voltage and the mean gm/ID there."""
    current = DENSITIES[device][density] * w / l
    columns = {}
    for name in mismatch_outputs(pairs):
        columns.update(outputs[name])
    gate = columns["v-sweep"]
    try:
        currents = np.array([np.abs(columns[probe(device, path, "id")]) for path in pair_devices(pairs)])
    except KeyError as error:
        raise CharacteriseError(f"the run wrote no column {error}") from None
    if np.any(np.diff(gate) <= 0):
        raise CharacteriseError("the fine gate sweep does not rise")
    log_id = np.log(np.maximum(currents, 1e-30))
    target = np.log(current)
    at_current = np.array([_crossing(row, gate, target) for row in log_id])
    nominal = _crossing(np.log(np.mean(np.exp(log_id), axis=0)), gate, target)
    at_nominal = np.array([np.interp(nominal, gate, row) for row in log_id])
    slope = np.array([np.interp(nominal, gate, np.gradient(row, gate)) for row in log_id])
    dvgs = 1e3 * (at_current[0::2] - at_current[1::2])
    # (Ia - Ib) / ((Ia + Ib) / 2) from the logarithms
    did = 200 * np.tanh((at_nominal[0::2] - at_nominal[1::2]) / 2)
    return dvgs, did, nominal, float(np.mean(slope))


def mismatch_row(point, outputs, pairs=PAIRS):
    dvgs, did, vgs, gm_id = pair_statistics(point.device, point.w, point.l, point.density, outputs, pairs)
    current = DENSITIES[point.device][point.density] * point.w / point.l
    return [
        point.corner, point.w, point.l, point.density, 1e6 * current, point.seed, pairs, vgs, gm_id,
        float(np.std(dvgs, ddof=1)), float(np.mean(dvgs)), float(np.std(did, ddof=1)), float(np.mean(did)),
    ]


def fit_rows(rows):
    """The Pelgrom fit of one device and corner, and its sigma(dVGS) beside each point."""
    column = {name: np.array([row[i] for row in rows]) for i, name in enumerate(tables.MISMATCH_COLUMNS[:-1])}
    fit = tables.pelgrom(column["w_um"], column["l_um"], column["sigma_dvgs_mv"], column["sigma_did_pct"],
                         column["gm_id_per_v"])
    return fit, [row + [fit.sigma_dvgs_mv(row[1], row[2])] for row in rows]


def make_mismatch(writer, data, version, points=None):
    points = points or mismatch_points()
    results = run_all([mismatch_job(p.device, models.corners()[p.corner], p.w, p.l, p.density, p.seed, writer)
                       for p in points])
    fits = []
    for device in DEVICES:
        rows = []
        for corner in models.corners():
            chosen = [(p, o) for p, o in zip(points, results) if p.device == device and p.corner == corner]
            fit, fitted = fit_rows([mismatch_row(p, o) for p, o in chosen])
            rows += fitted
            fits.append([KITS["sky130A"][device], corner, fit.a_vt_mv_um, fit.a_beta_pct_um, fit.a_beta2_pct2_um2,
                         fit.points, fit.misfit_low, fit.misfit_high])
        meta = {
            "kit": "sky130A",
            "models": "libs.tech/combined, MC_MM_SWITCH=1",
            "device": KITS["sky130A"][device],
            "ngspice": version,
            "note": (f"{PAIRS} pairs a point in one deck, at vds = {MISMATCH_VDS:g} V; dVGS at id_ua, dID/ID at vgs, "
                     "where the pairs carry id_ua on average; magnitudes for the pfet"),
        }
        tables.write(tables.mismatch_path(device, data), meta, tables.MISMATCH_COLUMNS, rows)
    meta = {"kit": "sky130A", "models": "libs.tech/combined, MC_MM_SWITCH=1", "ngspice": version,
            "note": "A_VT from sigma(dVGS) of both densities; A_beta^2 from sigma(dID/ID) less the threshold term"}
    tables.write(Path(data) / "pelgrom.csv", meta, tables.PELGROM_COLUMNS, fits)


# CI RERUN

def compare(name, fresh, committed, relative=CHECK_RELATIVE):
    """Differences beyond the tolerance, as text; an empty list when the two agree."""
    fresh, committed = np.asarray(fresh, dtype=float), np.asarray(committed, dtype=float)
    if fresh.shape != committed.shape:
        return [f"{name}: {fresh.size} values against {committed.size} committed"]
    scale = np.maximum(np.abs(committed), 1e-30)
    worst = int(np.argmax(np.abs(fresh - committed) / scale))
    error = abs(fresh[worst] - committed[worst]) / scale[worst]
    if error > relative:
        return [f"{name}: {fresh[worst]:.6g} against {committed[worst]:.6g} committed ({100 * error:.3g} %)"]
    return []


def check(writer, data=tables.DATA):
    """Rerun one corner and length of both devices and one mismatch point; the differences."""
    corner = models.corners()[CHECK_CORNER]
    device, point_corner, w, l, density = CHECK_POINT
    committed = {d: tables.load_gmid(d, CHECK_CORNER, data=data) for d in DEVICES}
    grid = tables.load_mismatch(device, data=data)
    point = next(p for p in mismatch_points() if (p.device, p.corner, p.w, p.l, p.density) == CHECK_POINT)
    jobs = [gmid_job(d, corner, CHECK_LENGTH, writer) for d in DEVICES]
    jobs.append(mismatch_job(device, models.corners()[point_corner], w, l, density, point.seed, writer))
    results = run_all(jobs)
    problems = []
    for d, outputs in zip(DEVICES, results):
        table = committed[d]
        fresh = np.array(gmid_rows(d, CHECK_LENGTH, outputs))
        li = int(np.flatnonzero(np.isclose(table.axes[0], CHECK_LENGTH))[0])
        for column, name in enumerate(tables.GMID_COLUMNS[3:], 3):
            problems += compare(f"{d} {CHECK_CORNER} L = {CHECK_LENGTH:g} {name}", fresh[:, column],
                                table.data[name][li].ravel())
    picked = ((grid.columns["corner"] == point_corner) & (grid.columns["density"] == density)
              & np.isclose(grid.columns["w_um"], w) & np.isclose(grid.columns["l_um"], l))
    row = mismatch_row(point, results[-1])
    for name in ("vgs_v", "gm_id_per_v", "sigma_dvgs_mv", "sigma_did_pct"):
        fresh = row[tables.MISMATCH_COLUMNS.index(name)]
        problems += compare(f"{device} {w:g}/{l:g} {density} {name}", [fresh], grid.columns[name][picked])
    return problems


# BENCHMARK

def benchmark(writer, pairs=PAIRS):
    """CPU seconds of one mismatch point in one deck against as many one-pair decks, one at a time."""
    device, corner_name, w, l, density = CHECK_POINT
    corner = models.corners()[corner_name]
    times = {}
    for label, jobs in (
        ("one deck", [mismatch_job(device, corner, w, l, density, FIRST_SEED, writer, pairs)]),
        ("separate runs", [mismatch_job(device, corner, w, l, density, seed, writer, 1)
                           for seed in range(1, pairs + 1)]),
    ):
        before = os.times()
        start = time.monotonic()
        run_all(jobs, jobs_at_once=1, runs=RUNS / "benchmark")
        after = os.times()
        times[label] = (after.children_user + after.children_system - before.children_user - before.children_system,
                        time.monotonic() - start)
    return times


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.characterise")
    parser.add_argument("command", choices=("tables", "gmid", "mismatch", "check", "benchmark"))
    parser.add_argument("--writer", choices=("auto", "hdl21", "plain"), default="auto")
    parser.add_argument("--data", default=str(tables.DATA))
    args = parser.parse_args(argv)
    writer = pick_writer(args.writer)
    try:
        version = ngspice_version()
        if args.command in ("tables", "gmid"):
            make_gmid(list(models.corners()), writer, args.data, version)
        if args.command in ("tables", "mismatch"):
            make_mismatch(writer, args.data, version)
        if args.command == "check":
            problems = check(writer, args.data)
            for problem in problems:
                print(f"differs: {problem}")
            if problems:
                return 1
            print(f"check: the rerun agrees with the committed tables within {100 * CHECK_RELATIVE:g} %")
        if args.command == "benchmark":
            times = benchmark(writer)
            for label, (cpu, wall) in times.items():
                print(f"{label}: {cpu:.1f} s CPU, {wall:.1f} s wall")
            print(f"ratio = {times['separate runs'][0] / times['one deck'][0]:.1f}")
    except (CharacteriseError, SizesError, tables.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.command}: done ({writer} writer)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
