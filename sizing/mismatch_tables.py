"""Mismatch grid of the MOS devices: many pairs in one deck a point, and the Pelgrom fit."""
import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import decks, kit_header, tables
from sizing.characterisation import DEVICES, CharacteriseError, Job, chunks, deck, probe, run_all, terminals
from sizing.gmid_tables import VGS_STOP
from sizing.sizes import KITS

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


def mismatch_circuit(device, w, l, pairs):
    mos = decks.Mos(device, w, l)
    pair = decks.Module("pair", ["g", "d", "VSS"])
    for side in "ab":
        pair.add("m" + side, mos, "d", "g", "VSS", "VSS")
    tb = decks.Module("tb", ["VSS"])
    tb.add("vg", decks.Vdc("vgs"), *terminals(device, "g"))
    tb.add("vd", decks.Vdc("vds"), *terminals(device, "d"))
    for index in range(pairs):
        tb.add(f"p{index}", "pair", "g", "d", "VSS")
    return [pair, tb]


def pair_devices(pairs):
    return [f"xtb.xp{k}.xm{side}" for k in range(pairs) for side in "ab"]


def mismatch_outputs(pairs):
    return tuple(f"id_{index}.txt" for index in range(len(chunks(pair_devices(pairs)))))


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
    for index, chunk in enumerate(chunks(vectors)):
        control.append(f"wrdata id_{index}.txt {' '.join(chunk)}")
    title = (f"mismatch of {pairs} pairs of {KITS['sky130A'][device]}, W = {w:g} um, L = {l:g} um, "
             f"{density} inversion, at {corner.name}")
    params = {"vgs": 0, "vds": MISMATCH_VDS}
    return deck(title, corner, mismatch_circuit(device, w, l, pairs), params, control, writer, True, seed, kit)


def mismatch_job(device, corner, w, l, density, seed, writer, pairs=PAIRS, kit="sky130A"):
    name = f"mismatch_{device}_{corner.name}_w{w:g}_l{l:g}_{density}_p{pairs}_s{seed}"
    build = functools.partial(mismatch_deck, device, corner, w, l, density, seed, writer, pairs, kit)
    return Job(name, build, mismatch_outputs(pairs))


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
        for corner in kit_header.corners():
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
    results = run_all([mismatch_job(p.device, kit_header.corners()[p.corner], p.w, p.l, p.density, p.seed, writer)
                       for p in points])
    fits = []
    for device in DEVICES:
        rows = []
        for corner in kit_header.corners():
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
