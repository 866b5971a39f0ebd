"""MIM unit tables: a thousand units of a size in one AC deck, with both sets of the kit's models."""
import functools
import math

import numpy as np

from sizing import kit_header, tables
from sizing.characterisation import CharacteriseError, Job, chunks, run_all, text_deck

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
    corner = kit_header.corners()[MIM_CORNER]
    if models_name == "combined":
        return kit_header.header(corner, True, seed, kit)
    if models_name == "legacy":
        return kit_header.legacy_header(corner, seed, kit)
    raise CharacteriseError(f"unknown MIM models {models_name!r}; known: {', '.join(MIM_MODELS)}")


def mim_vectors(units):
    return [f"{part}(vu{index}#branch)" for index in range(units) for part in ("real", "imag")]


def mim_outputs(units):
    return tuple(f"unit_{index}.txt" for index in range(len(chunks(mim_vectors(units)))))


def mim_deck(models_name, w, l, units, seed, kit="sky130A"):
    """Every unit from one driven plate to ground through its own 0 V source."""
    netlist = ["vin in 0 dc 0 ac 1"]
    for index in range(units):
        netlist += [f"xc{index} in u{index} {MIM} w={w:g} l={l:g}", f"vu{index} u{index} 0 dc 0"]
    control = [f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    for index, chunk in enumerate(chunks(mim_vectors(units))):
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
        "temp_c": f"{kit_header.corners()[MIM_CORNER].temp:g}",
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
