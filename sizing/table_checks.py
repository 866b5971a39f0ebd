"""CI rerun of the device tables against the committed ones, and the one-deck mismatch benchmark."""
import os
import time

import numpy as np

from sizing import kit_header, tables
from sizing.characterisation import DEVICES, RUNS, run_all
from sizing.gmid_tables import gmid_job, gmid_rows
from sizing.mismatch_tables import FIRST_SEED, PAIRS, mismatch_job, mismatch_points, mismatch_row

# one corner and length of both devices, and the minimum nfet pair
CHECK_CORNER = "ss"
CHECK_LENGTH = 2.0
CHECK_POINT = ("nfet_01v8", "tt", 0.42, 0.15, "strong")
CHECK_RELATIVE = 1e-3  # the tables keep six significant digits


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
    corner = kit_header.corners()[CHECK_CORNER]
    device, point_corner, w, l, density = CHECK_POINT
    committed = {d: tables.load_gmid(d, CHECK_CORNER, data=data) for d in DEVICES}
    grid = tables.load_mismatch(device, data=data)
    point = next(p for p in mismatch_points() if (p.device, p.corner, p.w, p.l, p.density) == CHECK_POINT)
    jobs = [gmid_job(d, corner, CHECK_LENGTH, writer) for d in DEVICES]
    jobs.append(mismatch_job(device, kit_header.corners()[point_corner], w, l, density, point.seed, writer))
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


def benchmark(writer, pairs=PAIRS):
    """CPU seconds of one mismatch point in one deck against as many one-pair decks, one at a time."""
    device, corner_name, w, l, density = CHECK_POINT
    corner = kit_header.corners()[corner_name]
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
