"""Search for the smallest DAC unit that meets the level target, and the least switches that settle."""
import dataclasses
from pathlib import Path

import numpy as np

from sizing import records, tables
from sizing.capdac_model import (
    CROSSING, DEVICES, GROUPS, INVERTER, SIZES, UNITS, WIRING_FF, CapdacError, Design, bottom_needs_tau_ns,
    check_strays, check_unit, comparator_terms, levels, load_tables, predict, read_stray_model, reset_needs_tau_ns,
    settle_ns, settling, strays_for, top_plate_ff, worst_resistance_kohm_um,
)
from sizing.targets import worst

ROOT = Path(__file__).resolve().parent.parent
SEARCH_COMMAND = "python -m sizing.capdac search --write"
SEARCH_RECORD = ROOT / "data" / "capdac_search.csv"

UNIT_SIDES = (2.0, 3.0, 4.0, 6.0, 8.0)
SWITCH_WIDTHS = (0.42, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)  # um


# SWITCHES

def least_width(resistance_kohm_um, capacitance_ff, tau_ns, widths=SWITCH_WIDTHS):
    for width in widths:
        if settle_ns(resistance_kohm_um, width, capacitance_ff) <= tau_ns:
            return width
    raise CapdacError(f"no switch width up to {widths[-1]:g} um settles {capacitance_ff:.0f} fF within "
                      f"{tau_ns:.2f} ns at {resistance_kohm_um:.1f} kohm um")


@dataclasses.dataclass(frozen=True)
class Candidate:
    design: Design
    predictions: dict  # corner name: Prediction
    crossing: tuple  # settling at the crossing, as settling() gives it
    reason: str  # empty where it meets the target


def meets(worst_pct, target):
    return worst_pct <= target


def size_switches(unit_ff, corners, switch, terms, goals, wiring_ff=WIRING_FF, strays=None, groups=GROUPS):
    """The least bottom and reset widths that settle at every corner and at the crossing."""
    strays = check_strays(strays or {})
    reset_mv, bottom_pct = goals["reset_residual_mv"].value, goals["bottom_residual_pct"].value
    ones = np.full(UNITS, unit_ff)
    switch_um = reset_um = SWITCH_WIDTHS[0]
    largest_input = max(input_ff for _, input_ff in terms.values())
    for corner in list(corners) + [CROSSING]:
        input_ff = terms[corner.name][1] if corner.name in terms else largest_input
        _, attenuation = levels(ones, ones, groups, strays, wiring_ff, input_ff)
        top_ff = top_plate_ff(unit_ff, strays, wiring_ff, input_ff)
        resistance = worst_resistance_kohm_um(switch, corner)
        switch_um = max(switch_um, least_width(resistance, unit_ff, bottom_needs_tau_ns(bottom_pct)))
        reset_um = max(reset_um, least_width(resistance, top_ff, reset_needs_tau_ns(float(attenuation), reset_mv)))
    return switch_um, reset_um


def predict_all(design, corners, mim, mim_legacy, switch, terms, strays, wiring_ff=WIRING_FF):
    """The predictions at every corner, and the settling at the crossing with the largest top plate
    and the least attenuation of them."""
    predictions = {c.name: predict(design, c, mim, mim_legacy, switch, *terms[c.name], strays=strays,
                                   wiring_ff=wiring_ff) for c in corners}
    crossing = settling(design, CROSSING, switch, predictions[corners[0].name].unit_ff,
                        max(p.top_ff for p in predictions.values()), min(p.attenuation for p in predictions.values()))
    return predictions, crossing


def evaluate(unit_um, corners, mim, mim_legacy, switch, terms, goals, strays=None, wiring_ff=WIRING_FF,
             stray_model=None):
    """One unit side; its strays come from the stray model unless given."""
    strays = strays_for(check_unit(unit_um), GROUPS, stray_model) if strays is None else strays
    target = goals["worst_pct"].value
    unit_ff = mim.mean_ff(check_unit(unit_um), unit_um)
    try:
        switch_um, reset_um = size_switches(unit_ff, corners, switch, terms, goals, wiring_ff, strays)
        unsettled = ""
    except CapdacError as error:
        switch_um = reset_um = SWITCH_WIDTHS[-1]
        unsettled = str(error)
    design = Design(unit_um, switch_um, reset_um)
    predictions, crossing = predict_all(design, corners, mim, mim_legacy, switch, terms, strays, wiring_ff)
    corner, value = worst(predictions, "worst_pct")
    reason = "" if meets(value, target) else f"worst sample {value:.3f} % at {corner} over {target:g} %"
    return Candidate(design, predictions, crossing, "; ".join(r for r in (reason, unsettled) if r))


def pick(candidates):
    """The smallest unit that meets the target; the order of the candidates does not matter."""
    feasible = [c for c in candidates if not c.reason]
    if not feasible:
        raise CapdacError("no unit meets the sizing target: " + "; ".join(
            f"{c.design.unit_um:g} um: {c.reason}" for c in candidates))
    return min(feasible, key=lambda c: (c.design.unit_um, c.design.switch_um, c.design.reset_um))


def search(corners, goals, units=UNIT_SIDES, sizes_path=SIZES, data=tables.DATA, strays=None, stray_path=None):
    model = read_stray_model(stray_path) if strays is None else None
    mim, mim_legacy, switch = load_tables(data)
    terms = comparator_terms(corners, sizes_path, data)
    evaluated = [evaluate(unit, corners, mim, mim_legacy, switch, terms, goals, strays, stray_model=model)
                 for unit in units]
    return pick(evaluated), evaluated


def predict_design(design, corners, data=tables.DATA, sizes_path=SIZES, strays=None, stray_path=None):
    if strays is None:
        strays = strays_for(design.unit_um, design.groups, read_stray_model(stray_path))
    mim, mim_legacy, switch = load_tables(data)
    terms = comparator_terms(corners, sizes_path, data)
    return predict_all(design, corners, mim, mim_legacy, switch, terms, strays)


# SIZES AND RECORD

RECORD_COLUMNS = (
    "unit_um", "feasible", "reason", "unit_ff", "sigma_unit_pct", "sigma_unit_legacy_pct", "worst_pct",
    "worst_p95_pct", "worst_legacy_pct", "attenuation", "offset_signal_mv", "ktc_signal_mv", "switch_um",
    "reset_um", "area_um2", "vdd_ua",
)


def section_text(design):
    lines = [
        "[cdac]",
        "# switch_n and switch_p are one unit's share of a group's gate; a group of k units has one gate k times as wide.",
        f"unit_um = {design.unit_um!r}",
        f"groups = [{', '.join(map(str, design.groups))}]",
    ]
    for name, (device, length), field in DEVICES:
        lines += ["", f"[cdac.{name}]", f'type = "{device}"', f"w = {getattr(design, field)!r}", f"l = {length!r}",
                  "fingers = 1"]
    for name, device, width, length in INVERTER:
        lines += ["", f"[cdac.{name}]", f'type = "{device}"', f"w = {width!r}", f"l = {length!r}", "fingers = 1"]
    return "\n".join(lines) + "\n"


def record_row(candidate):
    predictions = candidate.predictions
    least = min(predictions.values(), key=lambda p: p.attenuation)
    values = {
        "unit_ff": least.unit_ff, "sigma_unit_pct": least.sigma_unit_pct,
        "sigma_unit_legacy_pct": least.sigma_unit_legacy_pct,
        "worst_pct": worst(predictions, "worst_pct")[1], "worst_p95_pct": worst(predictions, "worst_p95_pct")[1],
        "worst_legacy_pct": worst(predictions, "worst_legacy_pct")[1], "attenuation": least.attenuation,
        "offset_signal_mv": worst(predictions, "offset_signal_mv")[1],
        "ktc_signal_mv": worst(predictions, "ktc_signal_mv")[1], "switch_um": candidate.design.switch_um,
        "reset_um": candidate.design.reset_um, "area_um2": least.area_um2,
        "vdd_ua": worst(predictions, "vdd_ua")[1],
    }
    return ([f"{candidate.design.unit_um:g}", "no" if candidate.reason else "yes", candidate.reason]
            + [f"{values[name]:.6g}" for name in RECORD_COLUMNS[3:]])


def write_record(evaluated, goals, path=SEARCH_RECORD, command=SEARCH_COMMAND, model=None):
    model = read_stray_model() if model is None else model
    meta = {"target_pct": f"{goals['worst_pct'].value:g}", "strays": strays_text(model)}
    records.write(path, command, meta, RECORD_COLUMNS,
                  [record_row(c) for c in sorted(evaluated, key=lambda c: c.design.unit_um)])


def read_record(path=SEARCH_RECORD):
    _, meta, rows = records.read(path, RECORD_COLUMNS, ("target_pct", "strays"), CapdacError)
    found = []
    for row in rows:
        if row[1] not in ("yes", "no"):
            raise CapdacError(f"{path}: cannot read {','.join(row)!r}")
        try:
            values = {name: float(value) for name, value in zip(RECORD_COLUMNS, row) if name not in ("feasible", "reason")}
        except ValueError:
            raise CapdacError(f"{path}: cannot read {','.join(row)!r}") from None
        found.append({**values, "feasible": row[1], "reason": row[2]})
    return meta, found


def strays_text(model):
    return (f"the stray model fitted at {model.unit_um:g} um units on {model.source}, its unit parts scaled with "
            "the bottom plate's metal3 area")
