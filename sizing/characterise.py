"""Device tables of the kit's transistors, MIM units and switches, from ngspice runs."""
import argparse
import concurrent.futures
import functools
import math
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
    return text_deck(title, models.header(corner, mismatch, seed, kit), [
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        netlist.rstrip("\n"),
        "xtb 0 tb",
    ], control)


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


# MIM UNITS

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_MODELS = ("combined", "legacy")
MIM_SIDES = (2.0, 3.0, 4.0, 6.0, 8.0)  # um, square units
MIM_UNITS = 1000
MIM_CORNER = "tt"
MIM_FREQUENCY = 1e6  # Hz
MIM_SEEDS = {"combined": 401, "legacy": 501}  # the first size's, counting up
# The older library puts the plate and via resistance in series with each unit, so a unit's
# current must be in quadrature for |I| / (2 pi f) to be its capacitance.
MIM_PHASE = 1e-4  # in-phase over quadrature current


def mim_header(models_name, seed, kit="sky130A"):
    corner = models.corners()[MIM_CORNER]
    if models_name == "combined":
        return models.header(corner, True, seed, kit)
    if models_name == "legacy":
        return models.legacy_header(corner, seed, kit)
    raise CharacteriseError(f"unknown MIM models {models_name!r}; known: {', '.join(MIM_MODELS)}")


def mim_vectors(units):
    return [f"{part}(vu{index}#branch)" for index in range(units) for part in ("real", "imag")]


def mim_outputs(units):
    return tuple(f"unit_{index}.txt" for index in range(len(_chunks(mim_vectors(units)))))


def mim_deck(models_name, w, l, units, seed, kit="sky130A"):
    """Every unit from one driven plate to ground through its own 0 V source."""
    netlist = ["vin in 0 dc 0 ac 1"]
    for index in range(units):
        netlist += [f"xc{index} in u{index} {MIM} w={w:g} l={l:g}", f"vu{index} u{index} 0 dc 0"]
    control = [f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    for index, chunk in enumerate(_chunks(mim_vectors(units))):
        control.append(f"wrdata unit_{index}.txt {' '.join(chunk)}")
    title = f"{units} units of {MIM}, {w:g} x {l:g} um, {models_name} models, at {MIM_CORNER}"
    return text_deck(title, mim_header(models_name, seed, kit), netlist, control)


def mim_job(models_name, w, l, seed, units=MIM_UNITS, kit="sky130A"):
    if models_name not in MIM_MODELS:
        raise CharacteriseError(f"unknown MIM models {models_name!r}; known: {', '.join(MIM_MODELS)}")
    name = f"mim_{models_name}_w{w:g}_l{l:g}_u{units}_s{seed}"
    return Job(name, functools.partial(mim_deck, models_name, w, l, units, seed, kit), mim_outputs(units))


def mim_capacitances(outputs, units):
    """Every unit's capacitance (fF), in the order of the deck."""
    columns = {}
    for name in mim_outputs(units):
        columns.update(outputs[name])
    frequency = columns.get("frequency")
    if frequency is None or len(frequency) != 1 or not math.isclose(frequency[0], MIM_FREQUENCY, rel_tol=1e-9):
        raise CharacteriseError(f"the run is not one AC point at {MIM_FREQUENCY:g} Hz")
    try:
        real = np.array([columns[f"real(vu{index}#branch)"][0] for index in range(units)])
        imag = np.array([columns[f"imag(vu{index}#branch)"][0] for index in range(units)])
    except KeyError as error:
        raise CharacteriseError(f"the run wrote no column {error}") from None
    if np.any(imag <= 0) or np.any(np.abs(real) > MIM_PHASE * imag):
        worst = int(np.argmax(np.abs(real) / np.maximum(imag, 1e-30)))
        raise CharacteriseError(f"unit {worst} does not draw the current of a capacitor "
                                f"({real[worst]:.3g} + j {imag[worst]:.3g} A at 1 V)")
    return 1e15 * np.hypot(real, imag) / (2 * math.pi * MIM_FREQUENCY)


def mim_statistics(capacitances):
    """Mean (fF) and one unit's sigma (% of the mean)."""
    mean = float(np.mean(capacitances))
    return mean, float(100 * np.std(capacitances, ddof=1) / mean)


def mim_fit(w, l, mean_ff):
    """(ca fF/um2, cp fF/um) of C = ca W L + cp 2 (W + L), with the least relative error."""
    w, l, mean_ff = (np.asarray(v, dtype=float) for v in (w, l, mean_ff))
    if len(w) < 2:
        raise CharacteriseError("the MIM fit needs two sizes or more")
    terms = np.column_stack([w * l / mean_ff, 2 * (w + l) / mean_ff])
    (ca, cp), *_ = np.linalg.lstsq(terms, np.ones(len(w)), rcond=None)
    return float(ca), float(cp)


def mim_meta(models_name, kit, version, ca, cp):
    sources = {"combined": "libs.tech/combined, tt, MC_MM_SWITCH=1",
               "legacy": "libs.tech/ngspice/sky130.lib.spice, section tt_mm"}
    return {
        "kit": kit,
        "models": sources[models_name],
        "device": MIM,
        "temp_c": f"{models.corners()[MIM_CORNER].temp:g}",
        "frequency_hz": f"{MIM_FREQUENCY:g}",
        "ngspice": version,
        "ca_ff_um2": f"{ca:.6g}",
        "cp_ff_um": f"{cp:.6g}",
        "note": ("the units of a size in one deck, each from a 1 V AC source to ground through its own 0 V source, "
                 "C = |I| / (2 pi f); sigma of one unit in % of the mean; fit_ff from ca W L + cp 2 (W + L), "
                 "fitted with the least relative error"),
    }


def make_mim(data, version, sides=MIM_SIDES, units=MIM_UNITS, kit="sky130A"):
    # the older library takes 30 s to read, so its runs go first
    plan = [(name, side, MIM_SEEDS[name] + index) for name in ("legacy", "combined")
            for index, side in enumerate(sides)]
    results = run_all([mim_job(name, side, side, seed, units, kit) for name, side, seed in plan])
    written = {}
    for models_name in MIM_MODELS:
        rows = []
        for (name, side, seed), outputs in zip(plan, results):
            if name == models_name:
                mean, sigma = mim_statistics(mim_capacitances(outputs, units))
                rows.append([side, side, units, seed, mean, sigma, sigma * math.sqrt(side * side)])
        w, l, mean = ([row[column] for row in rows] for column in (0, 1, 4))
        ca, cp = mim_fit(w, l, mean)
        rows = [row + [ca * row[0] * row[1] + cp * 2 * (row[0] + row[1])] for row in rows]
        path = tables.mim_path(models_name, data)
        tables.write(path, mim_meta(models_name, kit, version, ca, cp), tables.MIM_COLUMNS, rows,
                     tables.MIM_STAMPS[models_name])
        written[models_name] = path
    return written


# SWITCHES

# nfet and pfet of a transmission gate, with their lengths (um)
SWITCH_PAIRS = {
    "std": (("sky130_fd_pr__nfet_01v8", 0.15), ("sky130_fd_pr__pfet_01v8", 0.15)),
    "lvt": (("sky130_fd_pr__nfet_01v8_lvt", 0.15), ("sky130_fd_pr__pfet_01v8_lvt", 0.35)),
}
SWITCH_WIDTH = 1.0  # um, one finger
SWITCH_LOW = 0.5  # V
SWITCH_HIGH = 1.3  # V
# Below threshold the conductance changes threefold in 50 mV, so the table is finer than the
# 0.2 V that the DAC's voltages would need.
SWITCH_STEP = 0.05  # V
SWITCH_DV = 1e-3  # V, drain over source
COLD_LOW = models.Corner("ss_cold_low", "ss", 1.62, -40.0)


def switch_corners():
    return [*models.corners().values(), COLD_LOW]


def mos_line(name, model, d, g, s, b, w, l):
    return QUOTED_NUMBER.sub(r"\1=\2", f"x{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} " + decks.MOS_PARAMS)


def switch_probe(side, model, param):
    return f"@m.x{side}.m{model}[{param}]"


def switch_vectors(pair):
    (nfet, _), (pfet, _) = SWITCH_PAIRS[pair]
    charges = [switch_probe(side, model, q) for side, model in (("n", nfet), ("p", pfet)) for q in ("qd", "qs")]
    return ["vnd#branch", "vns#branch", "vpd#branch", "vps#branch"] + charges


def switch_netlist(pair):
    """Both devices fully on, each between its own pair of sources about the channel node."""
    (nfet, l_n), (pfet, l_p) = SWITCH_PAIRS[pair]
    half = SWITCH_DV / 2
    return [
        "von on 0 dc 'vdd'",
        f"vnd nd c dc {half:g}",
        f"vns ns c dc {-half:g}",
        f"vpd pd c dc {half:g}",
        f"vps ps c dc {-half:g}",
        mos_line("n", nfet, "nd", "on", "ns", "0", SWITCH_WIDTH, l_n),
        mos_line("p", pfet, "pd", "0", "ps", "on", SWITCH_WIDTH, l_p),
    ]


def switch_deck(pair, corner, kit="sky130A"):
    vectors = " ".join(switch_vectors(pair))
    control = [f"save {vectors}", f"dc vch {SWITCH_LOW:g} {SWITCH_HIGH:g} {SWITCH_STEP:g}",
               f"wrdata switch.txt {vectors}"]
    title = (f"on-conductance and channel charge of the {pair} transmission gate, W = {SWITCH_WIDTH:g} um, "
             f"at {corner.name}")
    return text_deck(title, models.header(corner, kit=kit), ["vch c 0 dc 0", *switch_netlist(pair)], control)


def switch_job(pair, corner, kit="sky130A"):
    return Job(f"switch_{pair}_{corner.name}", functools.partial(switch_deck, pair, corner, kit), ("switch.txt",))


def switch_voltages():
    return np.round(np.arange(SWITCH_LOW, SWITCH_HIGH + SWITCH_STEP / 2, SWITCH_STEP), 6)


def switch_rows(pair, corner, outputs):
    columns = outputs["switch.txt"]
    expected = switch_voltages()
    sweep = columns.get("v-sweep")
    if sweep is None or len(sweep) != len(expected) or np.max(np.abs(sweep - expected)) > 1e-9:
        raise CharacteriseError(f"{pair} at {corner.name}: the sweep is not {SWITCH_LOW:g} to {SWITCH_HIGH:g} V")
    (nfet, l_n), (pfet, l_p) = SWITCH_PAIRS[pair]
    try:
        # The drain and source junctions leak alike, so half the difference of the two branch
        # currents is the channel's alone. An off pfet at ff passes less than its drain leaks.
        g_n = (columns["vns#branch"] - columns["vnd#branch"]) / (2 * SWITCH_DV)
        g_p = (columns["vps#branch"] - columns["vpd#branch"]) / (2 * SWITCH_DV)
        q_n = columns[switch_probe("n", nfet, "qd")] + columns[switch_probe("n", nfet, "qs")]
        q_p = columns[switch_probe("p", pfet, "qd")] + columns[switch_probe("p", pfet, "qs")]
    except KeyError as error:
        raise CharacteriseError(f"the run wrote no column {error}") from None
    if np.any(g_n <= 0) or np.any(g_p <= 0):
        raise CharacteriseError(f"{pair} at {corner.name}: a conductance that is not positive")
    rows = []
    for k, v in enumerate(expected):
        g_n_us, g_p_us = 1e6 * g_n[k] / SWITCH_WIDTH, 1e6 * g_p[k] / SWITCH_WIDTH
        rows.append([corner.name, corner.temp, corner.vdd, pair, l_n, l_p, v, g_n_us, g_p_us, 1e3 / (g_n_us + g_p_us),
                     1e15 * abs(q_n[k]) / SWITCH_WIDTH, 1e15 * abs(q_p[k]) / SWITCH_WIDTH])
    return rows


def switch_meta(kit, version):
    devices = ", ".join(f"{pair} {nfet} and {pfet}" for pair, ((nfet, _), (pfet, _)) in SWITCH_PAIRS.items())
    return {
        "kit": kit,
        "models": "libs.tech/combined, MC_MM_SWITCH=0",
        "devices": devices,
        "width_um": f"{SWITCH_WIDTH:g}",
        "dv_mv": f"{1e3 * SWITCH_DV:g}",
        "ngspice": version,
        "note": ("nfet gate at vdd and bulk at 0, pfet gate at 0 and bulk at vdd, source and drain at v_v -/+ dv/2; "
                 "g per um of width; r_tg of a gate of 1 um of each; q is |qd + qs| of the model per um, "
                 "the intrinsic channel charge without the overlap"),
    }


def make_switch(data, version, kit="sky130A"):
    plan = [(pair, corner) for corner in switch_corners() for pair in SWITCH_PAIRS]
    results = run_all([switch_job(pair, corner, kit) for pair, corner in plan])
    rows = []
    for (pair, corner), outputs in zip(plan, results):
        rows += switch_rows(pair, corner, outputs)
    path = tables.switch_path(data)
    tables.write(path, switch_meta(kit, version), tables.SWITCH_COLUMNS, rows, tables.SWITCH_STAMP)
    return path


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
    parser.add_argument("command", choices=("tables", "gmid", "mismatch", "mim", "switch", "check", "benchmark"))
    parser.add_argument("--writer", choices=("auto", "hdl21", "plain"), default="auto")
    parser.add_argument("--data", default=str(tables.DATA))
    args = parser.parse_args(argv)
    writer = pick_writer(args.writer)
    try:
        version = ngspice_version()
        steps = {
            "gmid": lambda: make_gmid(list(models.corners()), writer, args.data, version),
            "mismatch": lambda: make_mismatch(writer, args.data, version),
            "mim": lambda: make_mim(args.data, version),
            "switch": lambda: make_switch(args.data, version),
        }
        for name, step in steps.items():
            if args.command in ("tables", name):
                before = os.times()
                step()
                after = os.times()
                cpu = after.children_user + after.children_system - before.children_user - before.children_system
                print(f"{name}: {cpu:.1f} s CPU")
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
