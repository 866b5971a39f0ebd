"""DAC predictions from the MIM and switch tables, and the search over unit and switch sizes."""
import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from sizing import characterise, comparator, models, phase_loop, records, sizes, tables
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
LIMITS = models.LIMITS

UNITS = phase_loop.UNITS
GROUPS = phase_loop.GROUPS
SIDES = ("P", "N")
TOPS = ("TOPP", "TOPN")
MIN_UNIT_UM = tables.MIM_MIN_SIDE

# BIT CYCLE
VCM = 0.9  # V
AMPLITUDE_V = phase_loop.AMPLITUDE_V
BIT_NS = 1e3 / 6
RESET_NS = 55.0  # top reset opens
BOTTOM_NS = 83.3 - 60.0  # compare pattern to CLK falling
RESET_RESIDUAL_V = 0.1e-3
BOTTOM_RESIDUAL = 1e-3
TABLE_VOLTAGES = (0.5, 1.3)  # V, every switch passes I, Q or VCM inside these

# SWITCHES: every one passes VCM or a signal near it, so every one is low-threshold
SWITCH_PAIR = "lvt"
SWITCH_N = ("nfet_01v8_lvt", 0.15)
SWITCH_P = ("pfet_01v8_lvt", 0.35)
SWITCH_WIDTHS = (0.42, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)  # um
CROSSING = characterise.COLD_LOW  # ss, -40 C, 1.62 V

# LAYOUT ESTIMATE
MIM_PITCH_UM = 0.14 + 1.34  # metal3 around the MIM, and MIM to the next unit's metal3 (capm.3, capm.11)
ARRAY_SITES = (4 + 2) * (5 + 2)  # 4 x 5 units and a ring of dummies, a side
DEVICE_MARGIN_UM = 1.0  # diffusion, contacts and spacing around each finger
SWITCH_SELECTS = 5  # VCM, +I, -I, +Q, -Q

# SIZING
WIRING_FF = 20.0  # top-plate wire a side, before layout
TRIALS = 2000  # draws of 30 samples for the expected worst sample
SAMPLES = 30
SEED = 1
TARGET_PCT = 0.5  # expected worst sample, half the level row
# A routing allowance where a stray moves a level most: the P side's group 1 wiring to TOPP
ALLOWANCE = {("P", 1, "TOPP"): 0.2}
UNIT_SIDES = (2.0, 3.0, 4.0, 6.0, 8.0)


class CapdacError(ValueError):
    pass


def level_limit_pct(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
        return float(next(row["max"] for row in data["spec"] if row["name"] == "dac_level"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError):
        raise CapdacError(f"{path}: no dac_level row with a max") from None


# INPUTS

def check_groups(groups):
    groups = tuple(groups)
    if len(groups) != 4 or any(isinstance(g, bool) or not isinstance(g, int) or g < 1 for g in groups):
        raise CapdacError(f"four groups of whole units are needed, got {groups}")
    if sum(groups) != UNITS:
        raise CapdacError(f"the groups {', '.join(map(str, groups))} hold {sum(groups)} units, not {UNITS}")
    return groups


def check_unit(side_um):
    if not isinstance(side_um, (int, float)) or not math.isfinite(side_um):
        raise CapdacError(f"a unit side must be a finite number, got {side_um!r}")
    if side_um < MIN_UNIT_UM - 1e-9:
        raise CapdacError(f"a unit of {side_um:g} um is below the kit's smallest MIM side of {MIN_UNIT_UM:g} um")
    return float(side_um)


def check_strays(strays):
    checked = {}
    for key, value in dict(strays).items():
        if not (isinstance(key, tuple) and len(key) == 3 and key[0] in SIDES and key[1] in (1, 2, 3, 4)
                and key[2] in TOPS):
            raise CapdacError(f"a stray is keyed (side P or N, group 1 to 4, TOPP or TOPN), got {key!r}")
        if not math.isfinite(value) or value < 0:
            raise CapdacError(f"the stray {key} must be a capacitance of zero or more, got {value!r}")
        checked[key] = float(value)
    return checked


def level_units(groups):
    return tuple(int(x) for x in np.cumsum(groups))


# LEVELS

def group_sums(units, groups):
    """Capacitance of each group, from units in group order on the last axis."""
    edges = np.cumsum((0,) + tuple(groups))
    return np.stack([units[..., edges[g]:edges[g + 1]].sum(axis=-1) for g in range(4)], axis=-1)


def levels(units_p, units_n, groups, strays, wiring_ff, input_ff):
    """The four levels of the differential DAC, the ratio k L / 20 S at which the comparator's input
    crosses zero, and the attenuation from the bottom plates to it.

    A group's wiring couples to a top plate by its stray. The N side's wiring swings against the P
    side's, so its stray to TOPP subtracts from the P side's share, and the other way round."""
    stray = {key: 0.0 for key in ((s, g, t) for s in SIDES for g in range(1, 5) for t in TOPS)}
    stray.update(strays)
    coupled = {}
    total = {}
    for side, top, other in (("P", "TOPP", "N"), ("N", "TOPN", "P")):
        own = np.array([stray[(side, g, top)] for g in range(1, 5)])
        cross = np.array([stray[(other, g, top)] for g in range(1, 5)])
        groups_ff = group_sums(units_p if side == "P" else units_n, groups) + own - cross
        coupled[side] = np.cumsum(groups_ff, axis=-1)
        total[side] = (units_p if side == "P" else units_n).sum(axis=-1) + own.sum() + cross.sum() + wiring_ff + input_ff
    gain_p = coupled["P"] / total["P"][..., None]
    gain_n = coupled["N"] / total["N"][..., None]
    swing = gain_p + gain_n
    return swing / swing[..., -1:], swing[..., -1] / 2


def top_plate_ff(unit_ff, strays, wiring_ff, input_ff):
    """Everything on TOPP without mismatch."""
    return UNITS * unit_ff + sum(v for k, v in strays.items() if k[2] == "TOPP") + wiring_ff + input_ff


def level_errors_pct(found, groups):
    nominal = np.array(level_units(groups)) / UNITS
    return 100 * (found / nominal - 1)


def random_pct(sigma_unit_pct, groups):
    """One sigma of each level from the units of both sides: a side's ratio k/20 has a relative
    sigma of sigma_unit sqrt((20 - k) / (20 k)), and the two sides average."""
    k = np.array(level_units(groups), dtype=float)
    return sigma_unit_pct * np.sqrt((UNITS - k) / (UNITS * k)) / math.sqrt(2)


def worst_sample_pct(unit_ff, sigma_unit_pct, groups, strays, wiring_ff, input_ff, samples=SAMPLES,
                     trials=TRIALS, seed=SEED):
    """Mean and 95th percentile, over trials, of the worst level error of `samples` mismatch samples."""
    draws = np.random.default_rng(seed).normal(1.0, sigma_unit_pct / 100, (trials, samples, 2, UNITS))
    found, _ = levels(unit_ff * draws[..., 0, :], unit_ff * draws[..., 1, :], groups, strays, wiring_ff, input_ff)
    worst = np.abs(level_errors_pct(found, groups)).max(axis=-1).max(axis=-1)
    return float(worst.mean()), float(np.percentile(worst, 95))


# SWITCHES

def reset_needs_tau_ns(attenuation):
    """The top plate can start a full-scale swing times the attenuation away from VCM."""
    return RESET_NS / math.log(AMPLITUDE_V * attenuation / RESET_RESIDUAL_V)


def bottom_needs_tau_ns():
    return BOTTOM_NS / math.log(1 / BOTTOM_RESIDUAL)


def worst_resistance_kohm_um(switch, corner):
    low, high = TABLE_VOLTAGES
    voltages = np.linspace(low, high, 81)
    return max(switch.r_tg_kohm_um(SWITCH_PAIR, corner.name, float(v)) for v in voltages)


def settle_ns(resistance_kohm_um, width_um, capacitance_ff):
    return resistance_kohm_um / width_um * capacitance_ff * 1e-3


def least_width(resistance_kohm_um, capacitance_ff, tau_ns, widths=SWITCH_WIDTHS):
    for width in widths:
        if settle_ns(resistance_kohm_um, width, capacitance_ff) <= tau_ns:
            return width
    raise CapdacError(f"no switch width up to {widths[-1]:g} um settles {capacitance_ff:.0f} fF within "
                      f"{tau_ns:.2f} ns at {resistance_kohm_um:.1f} kohm um")


def settling(design, corner, switch, unit_ff, top_ff, attenuation):
    """Time constants (ns) and residuals of the top reset (mV) and of a unit's bottom plate (%),
    each gate at its worst voltage."""
    resistance = worst_resistance_kohm_um(switch, corner)
    reset_tau = settle_ns(resistance, design.reset_um, top_ff)
    bottom_tau = settle_ns(resistance, design.switch_um, unit_ff)
    return (reset_tau, AMPLITUDE_V * attenuation * math.exp(-RESET_NS / reset_tau) * 1e3, bottom_tau,
            100 * math.exp(-BOTTOM_NS / bottom_tau))


# PREDICTION

@dataclasses.dataclass(frozen=True)
class Design:
    unit_um: float
    switch_um: float  # bottom-plate gate a unit, nfet and pfet each
    reset_um: float  # top reset gate, nfet and pfet each
    groups: tuple = GROUPS


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner: str
    unit_ff: float
    sigma_unit_pct: float
    sigma_unit_legacy_pct: float
    levels: tuple
    systematic_pct: tuple
    random_pct: tuple
    random_legacy_pct: tuple
    worst_pct: float  # expected worst sample of 30
    worst_p95_pct: float
    worst_legacy_pct: float
    attenuation: float
    top_ff: float  # a side, everything on it
    input_ff: float
    offset_signal_mv: float
    ktc_signal_mv: float
    injection_mv: float  # common mode, as the reset opens
    reset_tau_ns: float
    reset_residual_mv: float
    bottom_tau_ns: float
    bottom_residual_pct: float
    area_um2: float
    vdd_ua: float
    vcm_ua: float
    iq_ua: float


def area_um2(design):
    groups = check_groups(design.groups)
    pitch = design.unit_um + MIM_PITCH_UM
    arrays = 2 * ARRAY_SITES * pitch**2

    def device(w, l):
        return (w + DEVICE_MARGIN_UM) * (l + DEVICE_MARGIN_UM)

    gate = device(design.switch_um, SWITCH_N[1]) + device(design.switch_um, SWITCH_P[1])
    switches = 2 * SWITCH_SELECTS * sum(groups) * gate
    reset = 2 * (device(design.reset_um, SWITCH_N[1]) + device(design.reset_um, SWITCH_P[1]))
    inverters = (SWITCH_SELECTS * len(groups) + 1) * 2 * device(0.42, 0.15)
    return arrays + switches + reset + inverters


def predict(design, corner, mim, mim_legacy, switch, offset_mv, input_ff, strays=None, wiring_ff=WIRING_FF):
    """Every figure at one corner. `mim` and `mim_legacy` give mean_ff(w, l) and sigma_pct(w, l);
    `switch` gives r_tg_kohm_um and the channel charges; offset and input come from the comparator."""
    unit = check_unit(design.unit_um)
    groups = check_groups(design.groups)
    strays = check_strays(strays or {})
    unit_ff = mim.mean_ff(unit, unit)
    sigma = mim.sigma_pct(unit, unit)
    sigma_legacy = mim_legacy.sigma_pct(unit, unit)

    ones = np.full(UNITS, unit_ff)
    found, attenuation = levels(ones, ones, groups, strays, wiring_ff, input_ff)
    systematic = level_errors_pct(found, groups)
    worst, p95 = worst_sample_pct(unit_ff, sigma, groups, strays, wiring_ff, input_ff)
    worst_legacy, _ = worst_sample_pct(unit_ff, sigma_legacy, groups, strays, wiring_ff, input_ff)

    top_ff = top_plate_ff(unit_ff, strays, wiring_ff, input_ff)
    kelvin = corner.temp + 273.15
    ktc_v = math.sqrt(2 * 1.380649e-23 * kelvin / (top_ff * 1e-15))

    reset_tau, reset_residual_mv, bottom_tau, bottom_residual_pct = settling(
        design, corner, switch, unit_ff, top_ff, attenuation)
    q_n = switch.q_n_fc_um(SWITCH_PAIR, corner.name, VCM)
    q_p = switch.q_p_fc_um(SWITCH_PAIR, corner.name, VCM)
    injection_mv = (q_p - q_n) * design.reset_um / 2 / top_ff * 1e3

    # charge a conversion cycle: every group turns two gates on a side, the reset one
    rate = 1e3 / BIT_NS  # MHz
    gates_um = 2 * (2 * sum(groups) * design.switch_um + design.reset_um)
    vdd_ua = gates_um * (q_n + q_p) * rate * 1e-3
    side_ff = UNITS * unit_ff
    iq_ua = 2 * side_ff * AMPLITUDE_V * rate * 1e-3
    vcm_ua = 2 * (side_ff * AMPLITUDE_V / 2 + top_ff * AMPLITUDE_V * attenuation) * rate * 1e-3

    return Prediction(
        corner.name, unit_ff, sigma, sigma_legacy, tuple(float(x) for x in found),
        tuple(float(x) for x in systematic), tuple(float(x) for x in random_pct(sigma, groups)),
        tuple(float(x) for x in random_pct(sigma_legacy, groups)), worst, p95, worst_legacy, float(attenuation),
        top_ff, input_ff, offset_mv / attenuation, ktc_v / attenuation * 1e3, injection_mv, reset_tau,
        reset_residual_mv, bottom_tau, bottom_residual_pct, area_um2(design), vdd_ua, vcm_ua, iq_ua,
    )


# COMPARATOR AND TABLES

def comparator_terms(corners, sizes_path=SIZES, data=tables.DATA):
    """(offset at the comparator input in mV, input capacitance a side in fF) at each corner."""
    sized = sizes.load(sizes_path, "comparator")
    found = {}
    for corner in corners:
        prediction = comparator.predict(sized, corner, data=data)
        found[corner.name] = (prediction.offset_mv, prediction.input_ff)
    return found


def load_tables(data=tables.DATA):
    try:
        return tables.load_mim("combined", data=data), tables.load_mim("legacy", data=data), tables.load_switch(data=data)
    except tables.TableError as error:
        raise CapdacError(str(error)) from None


# SEARCH

@dataclasses.dataclass(frozen=True)
class Candidate:
    design: Design
    predictions: dict  # corner name: Prediction
    crossing: tuple  # settling at the crossing, as settling() gives it
    reason: str  # empty where it meets the target


worst = comparator.worst


def meets(worst_pct, target=TARGET_PCT):
    return worst_pct <= target


def size_switches(unit_ff, corners, switch, terms, wiring_ff=WIRING_FF, strays=None, groups=GROUPS):
    """The least bottom and reset widths that settle at every corner and at the crossing."""
    strays = check_strays(strays or {})
    ones = np.full(UNITS, unit_ff)
    switch_um = reset_um = SWITCH_WIDTHS[0]
    largest_input = max(input_ff for _, input_ff in terms.values())
    for corner in list(corners) + [CROSSING]:
        input_ff = terms[corner.name][1] if corner.name in terms else largest_input
        _, attenuation = levels(ones, ones, groups, strays, wiring_ff, input_ff)
        top_ff = top_plate_ff(unit_ff, strays, wiring_ff, input_ff)
        resistance = worst_resistance_kohm_um(switch, corner)
        switch_um = max(switch_um, least_width(resistance, unit_ff, bottom_needs_tau_ns()))
        reset_um = max(reset_um, least_width(resistance, top_ff, reset_needs_tau_ns(float(attenuation))))
    return switch_um, reset_um


def predict_all(design, corners, mim, mim_legacy, switch, terms, strays, wiring_ff=WIRING_FF):
    """The predictions at every corner, and the settling at the crossing with the largest top plate
    and the least attenuation of them."""
    predictions = {c.name: predict(design, c, mim, mim_legacy, switch, *terms[c.name], strays=strays,
                                   wiring_ff=wiring_ff) for c in corners}
    crossing = settling(design, CROSSING, switch, predictions[corners[0].name].unit_ff,
                        max(p.top_ff for p in predictions.values()), min(p.attenuation for p in predictions.values()))
    return predictions, crossing


def evaluate(unit_um, corners, mim, mim_legacy, switch, terms, strays=None, wiring_ff=WIRING_FF,
             target=TARGET_PCT):
    strays = ALLOWANCE if strays is None else strays
    unit_ff = mim.mean_ff(check_unit(unit_um), unit_um)
    try:
        switch_um, reset_um = size_switches(unit_ff, corners, switch, terms, wiring_ff, strays)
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


def search(corners, units=UNIT_SIDES, sizes_path=SIZES, data=tables.DATA, strays=None):
    mim, mim_legacy, switch = load_tables(data)
    terms = comparator_terms(corners, sizes_path, data)
    evaluated = [evaluate(unit, corners, mim, mim_legacy, switch, terms, strays) for unit in units]
    return pick(evaluated), evaluated


# SIZES FILE

DEVICES = (  # name, kit device and length, width field of Design
    ("switch_n", SWITCH_N, "switch_um"),
    ("switch_p", SWITCH_P, "switch_um"),
    ("reset_n", SWITCH_N, "reset_um"),
    ("reset_p", SWITCH_P, "reset_um"),
)


def section_text(design):
    lines = [
        "[cdac]",
        "# switch_n and switch_p are one unit's share of a group's gate; a group of k units has k of them.",
        f"unit_um = {design.unit_um!r}",
        f"groups = [{', '.join(map(str, design.groups))}]",
    ]
    for name, (device, length), field in DEVICES:
        lines += ["", f"[cdac.{name}]", f'type = "{device}"', f"w = {getattr(design, field)!r}", f"l = {length!r}",
                  "fingers = 1"]
    return "\n".join(lines) + "\n"


def read_design(path=SIZES):
    try:
        table = sizes.load(path, "cdac")
    except SizesError as error:
        raise CapdacError(str(error)) from None
    unknown = set(table) - {"kit", "devices", "unit_um", "groups"}
    unknown |= set(table["devices"]) - {name for name, _, _ in DEVICES}
    if unknown:
        raise CapdacError(f"{path}: unknown cdac entries {sorted(unknown)}")
    groups = table.get("groups")
    if not isinstance(groups, list):
        raise CapdacError(f"{path}: [cdac] groups must be a list of four unit counts")
    widths = {}
    for name, (device, length), field in DEVICES:
        found = table["devices"].get(name)
        if found is None:
            raise CapdacError(f"{path}: [cdac.{name}] is missing")
        if found.type != device or abs(found.l - length) > 1e-9 or found.fingers != 1:
            raise CapdacError(f"{path}: [cdac.{name}] must be one finger of {device} at L = {length:g} um")
        if widths.setdefault(field, found.w) != found.w:
            raise CapdacError(f"{path}: the nfet and pfet of {field.removesuffix('_um')} differ in width")
    unit = check_unit(sizes.number(table, "unit_um", f"{path}: [cdac]"))
    return Design(unit, widths["switch_um"], widths["reset_um"], check_groups(groups))


# RECORD AND REPORT

SEARCH_COMMAND = "python -m sizing.capdac search --write"
SEARCH_RECORD = ROOT / "data" / "capdac_search.csv"
REPORT = ROOT / "doc" / "capdac_sizing.md"
RECORD_COLUMNS = (
    "unit_um", "feasible", "reason", "unit_ff", "sigma_unit_pct", "sigma_unit_legacy_pct", "worst_pct",
    "worst_p95_pct", "worst_legacy_pct", "attenuation", "offset_signal_mv", "ktc_signal_mv", "switch_um",
    "reset_um", "area_um2", "vdd_ua",
)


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


def write_record(evaluated, path=SEARCH_RECORD):
    records.write(path, SEARCH_COMMAND, {"target_pct": f"{TARGET_PCT:g}", "allowance": allowance_text()},
                  RECORD_COLUMNS, [record_row(c) for c in sorted(evaluated, key=lambda c: c.design.unit_um)])


def read_record(path=SEARCH_RECORD):
    _, meta, rows = records.read(path, RECORD_COLUMNS, ("target_pct", "allowance"), CapdacError)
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


def allowance_text(strays=None):
    strays = ALLOWANCE if strays is None else strays
    return "; ".join(f"{value:g} fF from the {side} side's group {group} wiring to {top}"
                     for (side, group, top), value in sorted(strays.items())) or "none"


FIGURES = (  # label, field, format
    ("Unit (fF)", "unit_ff", "{:.2f}"),
    ("Unit mismatch, one sigma (%)", "sigma_unit_pct", "{:.3f}"),
    ("Unit mismatch, older library (%)", "sigma_unit_legacy_pct", "{:.3f}"),
    ("Levels", "levels", "levels"),
    ("Systematic error of each level (%)", "systematic_pct", "errors"),
    ("Random error of each level, one sigma (%)", "random_pct", "errors"),
    ("Random error, older library (%)", "random_legacy_pct", "errors"),
    ("Expected worst sample of 30 (%)", "worst_pct", "{:.3f}"),
    ("Worst sample of 30, 95th percentile (%)", "worst_p95_pct", "{:.3f}"),
    ("Expected worst sample of 30, older library (%)", "worst_legacy_pct", "{:.3f}"),
    ("Attenuation to the comparator", "attenuation", "{:.3f}"),
    ("Top plate, everything on it, a side (fF)", "top_ff", "{:.1f}"),
    ("Comparator input, a side (fF)", "input_ff", "{:.1f}"),
    ("Comparator offset at the signal, one sigma (mV)", "offset_signal_mv", "{:.2f}"),
    ("Top-plate kT/C at the signal, one sigma (mV)", "ktc_signal_mv", "{:.3f}"),
    ("Reset charge injection, common mode (mV)", "injection_mv", "{:.2f}"),
    ("Top reset time constant (ns)", "reset_tau_ns", "{:.2f}"),
    ("Top plate residual at 55 ns (mV)", "reset_residual_mv", "{:.2e}"),
    ("Bottom plate time constant (ns)", "bottom_tau_ns", "{:.3f}"),
    ("Bottom plate residual at 83.3 ns (%)", "bottom_residual_pct", "{:.2e}"),
    ("Area estimate (um2)", "area_um2", "{:.0f}"),
    ("Switch drive from VDD at 6 MHz (uA)", "vdd_ua", "{:.3f}"),
    ("Charge from VCM at 6 MHz, at most (uA)", "vcm_ua", "{:.2f}"),
    ("Charge from I and Q at 6 MHz, at most (uA)", "iq_ua", "{:.2f}"),
)


def _cell(value, form):
    if form == "levels":
        return " ".join(f"{v:.5f}" for v in value)
    if form == "errors":
        return " ".join(f"{v:+.4f}" for v in value)
    return form.format(value)


def prediction_table(predictions):
    names = list(predictions)
    lines = ["| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, field, form in FIGURES:
        lines.append(f"| {label} | " + " | ".join(_cell(getattr(predictions[n], field), form) for n in names) + " |")
    return lines


def predict_design(design, corners, data=tables.DATA, sizes_path=SIZES, strays=None):
    mim, mim_legacy, switch = load_tables(data)
    terms = comparator_terms(corners, sizes_path, data)
    return predict_all(design, corners, mim, mim_legacy, switch, terms, ALLOWANCE if strays is None else strays)


MODEL_NOTES = (
    "A level is the ratio k L / 20 S at which the comparator's input crosses zero in cycles 4 and 5. With a "
    "capacitance C_g a group on each side, it is (A_P / C_TP + A_N / C_TN) / (B_P / C_TP + B_N / C_TN), where A "
    "holds the groups that switch to L, B all four, and C_T everything on a top plate. Capacitance that does not "
    "switch (top-plate wire, comparator input) scales the signal, not the level.",
    "A group's wiring adds its stray to a top plate to that group's share. The N side's wiring swings against the "
    "P side's, so its stray to TOPP subtracts. The strays give the systematic part.",
    "The random part of a level of k units, one sigma, is the unit's mismatch times sqrt((20 - k) / (20 k)) on one "
    "side, over sqrt(2) for the two sides.",
    f"The expected worst sample is the mean, over {TRIALS} draws of {SAMPLES} mismatch samples (seed {SEED}), of "
    "the largest level error of the draw, the figure that the level row judges, with the stray allowance in place.",
    "The attenuation is the differential step at the comparator input for a step on every bottom plate. The "
    "comparator's offset and the top-plate kT/C (sqrt(2 k T / C_T), differential) are divided by it.",
    "The switches are low-threshold transmission gates, nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um of "
    "equal width, taken at their highest resistance between 0.5 and 1.3 V. The top reset must bring a top plate "
    "from a full-scale swing times the attenuation to within 0.1 mV of VCM by 55 ns. A unit's bottom-plate gate "
    "must settle its unit within 0.1 % in the 23.3 ns from the compare pattern to CLK falling. Both are single "
    "time constants, at every corner and at ss, -40 C, 1.62 V.",
    "The single time constant at the gate's highest resistance is pessimistic. The ngspice runs of the benchmark "
    "below settle with reset gates one to three steps of the width grid narrower.",
    "Area and current are estimates before layout: the two arrays with a ring of dummies at a pitch of the unit "
    "plus 1.48 um (capm.3 and capm.11), and every transistor with 1 um around it. The VDD figure is the channel "
    "charge of two gates a group and side and the reset, turned on once a cycle; VCM and I/Q are bounds at "
    "full-scale swings.",
)


def report_text(design, predictions, crossing, record, levels_mc, benchmark, corners):
    meta, rows = record
    limit = level_limit_pct()
    lines = [
        "# DAC unit capacitor sizing",
        "",
        f"Generated by `python -m sizing.capdac report` from `design/sizes.toml`, the MIM, switch and device tables "
        "and the records under `data/` named below; do not edit.",
        "",
        f"The DAC has {UNITS} units a side in groups of {', '.join(map(str, design.groups))}. The search picked units "
        f"of {design.unit_um:g} x {design.unit_um:g} um, bottom-plate gates of {design.switch_um:g} um a unit and a "
        f"top reset of {design.reset_um:g} um (nfet and pfet each). It takes the smallest unit whose expected worst "
        f"sample of {SAMPLES} stays within {meta['target_pct']} % at its worst corner, half the specification's "
        f"{limit:g} % level row, with a stray allowance of {meta['allowance']}. The allowance stands for routing "
        "before layout, at the place where a stray moves a level most.",
        "",
        "## Model",
        "",
        *[f"- {note}" for note in MODEL_NOTES],
        "",
        "The unit's mismatch comes from the MIM table of the combined models that sign-off simulates. The older "
        "ngspice library's figure is carried beside it, so that a unit that would pass only under one of them is "
        "visible.",
        "",
        "## Predictions",
        "",
        *prediction_table(predictions),
        "",
        f"At ss, -40 C, 1.62 V the top reset's time constant is {crossing[0]:.2f} ns (residual {crossing[1]:.2e} mV) "
        f"and a bottom plate's {crossing[2]:.3f} ns (residual {crossing[3]:.2e} %).",
        "",
        "## Trade",
        "",
        f"Every unit of the search, at its worst corner, from `{SEARCH_RECORD.relative_to(ROOT)}` (written by "
        f"`{SEARCH_COMMAND}`).",
        "",
        "| Unit (um) | Meets the target | Unit (fF) | Worst sample (%) | Older library (%) | Attenuation "
        "| Offset at the signal (mV) | kT/C at the signal (mV) | Gates (um) | Reset (um) | Area (um2) | VDD (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['unit_um']:g} | {row['feasible']} | {row['unit_ff']:.2f} | {row['worst_pct']:.3f} "
            f"| {row['worst_legacy_pct']:.3f} | {row['attenuation']:.3f} | {row['offset_signal_mv']:.2f} "
            f"| {row['ktc_signal_mv']:.3f} | {row['switch_um']:g} | {row['reset_um']:g} | {row['area_um2']:.0f} "
            f"| {row['vdd_ua']:.3f} |")
    lines += ["", "## Monte-Carlo check", ""]
    if levels_mc is None:
        lines.append("Not run yet for these sizes.")
    else:
        command, source, comparisons = levels_mc
        from sizing import montecarlo

        lines += [
            f"The levels of the schematic DAC (the kit's MIM units with mismatch, each group's bottom plates stepped "
            f"by an ideal source, the comparator input and wire as one capacitor a side) against the predicted mean "
            f"and sigma of each level error, from `{command}` on the {source}. The mean must lie within "
            f"{montecarlo.LEVEL_Z} predicted sigmas over the square root of the samples, and the predicted sigma "
            "within the 95 % interval of the sampled one. The full-scale level is the reference of the others.",
            "",
            montecarlo.level_table(comparisons).rstrip("\n"),
            "",
            "The first 40 seeds sample the unit's mismatch high. A probe of 240 samples (seeds 1 to 240, the same "
            "deck, 2 x 2 um units, run once before commit a7561ab) gave 0.0728, 0.0437 and "
            "0.0224 % one sigma for the levels of 4, 8 and 14 units, against 0.0689, 0.0422 and 0.0226 % predicted.",
            "",
            "CI runs the first 20 seeds of the same check. There the mean error of the 14-unit level, +0.0099 %, "
            "lies at the edge of its range, and the test stands as a listed miss.",
        ]
    lines += ["", "## Benchmark", ""]
    lines.append("Not run yet." if benchmark is None else benchmark)
    return "\n".join(lines) + "\n"


def report(data=tables.DATA):
    from sizing import montecarlo

    corners = list(models.corners().values())
    design = read_design(SIZES)
    predictions, crossing = predict_design(design, corners, data, SIZES)
    record = read_record(SEARCH_RECORD)
    levels_mc = montecarlo.read_levels_record() if montecarlo.LEVELS_RECORD.exists() else None
    benchmark = benchmark_text() if BENCHMARK_RECORD.exists() else None
    return report_text(design, predictions, crossing, record, levels_mc, benchmark, corners)


BENCHMARK_RECORD = ROOT / "data" / "capdac_benchmark.csv"


def benchmark_text():
    from sizing import capdac_brute_force

    return capdac_brute_force.summary(BENCHMARK_RECORD).rstrip("\n")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.capdac")
    parser.add_argument("--data", default=str(tables.DATA), help="the folder of the tables")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("predict", help="every prediction for the [cdac] sizes")
    show.add_argument("--sizes", default=str(SIZES))
    find = commands.add_parser("search", help="the smallest unit that meets the target, and its switches")
    find.add_argument("--write", action="store_true", help="write the [cdac] sizes and the search record")
    commands.add_parser("report", help=f"write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    corners = list(models.corners().values())
    try:
        if args.command == "predict":
            predictions, crossing = predict_design(read_design(args.sizes), corners, args.data, args.sizes)
            print("\n".join(prediction_table(predictions)))
            print(f"crossing ss, -40 C, 1.62 V: reset tau {crossing[0]:.2f} ns, bottom tau {crossing[2]:.3f} ns")
        elif args.command == "search":
            chosen, evaluated = search(corners, sizes_path=SIZES, data=args.data)
            for candidate in sorted(evaluated, key=lambda c: c.design.unit_um):
                print(f"{candidate.design.unit_um:g} um: {candidate.reason or 'meets the target'}; "
                      f"gates {candidate.design.switch_um:g} um, reset {candidate.design.reset_um:g} um")
            print(f"chosen: {chosen.design}")
            if args.write:
                kit = tomllib.loads(SIZES.read_text())["kit"]
                sizes.write_section(SIZES, "cdac", section_text(chosen.design), kit)
                write_record(evaluated)
                print(f"wrote [cdac] in {SIZES} and {SEARCH_RECORD}")
        else:
            REPORT.write_text(report(args.data))
            print(f"wrote {REPORT.relative_to(ROOT)}")
    except (CapdacError, SizesError, tables.TableError, comparator.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
