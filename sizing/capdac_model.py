"""DAC predictions from the MIM and switch tables: levels, mismatch, settling, area and current."""
import dataclasses
import math
from pathlib import Path

import numpy as np

from sizing import comparator_model, kit_header, phase_loop, sizes, tables
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"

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
TABLE_VOLTAGES = (0.5, 1.3)  # V, every switch passes I, Q or VCM inside these

# SWITCHES: every one passes VCM or a signal near it, so every one is low-threshold
SWITCH_PAIR = "lvt"
SWITCH_N = ("nfet_01v8_lvt", 0.15)
SWITCH_P = ("pfet_01v8_lvt", 0.35)
CROSSING = kit_header.COLD_LOW

# LAYOUT ESTIMATE
MIM_PITCH_UM = 0.14 + 1.34  # metal3 around the MIM, and MIM to the next unit's metal3 (capm.3, capm.11)
ARRAY_SITES = (4 + 2) * (5 + 2)  # 4 x 5 units and a ring of dummies, a side
DEVICE_MARGIN_UM = 1.0  # diffusion, contacts and spacing around each finger
SWITCH_SELECTS = 5  # VCM, +I, -I, +Q, -Q

# EXPECTED WORST SAMPLE
WIRING_FF = 20.0  # top-plate wire a side, before layout
TRIALS = 2000  # draws of 30 samples for the expected worst sample
SAMPLES = 30
SEED = 1


class CapdacError(ValueError):
    pass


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

def reset_needs_tau_ns(attenuation, residual_mv):
    """The top plate can start a full-scale swing times the attenuation away from VCM."""
    return RESET_NS / math.log(AMPLITUDE_V * attenuation / (residual_mv / 1e3))


def bottom_needs_tau_ns(residual_pct):
    return BOTTOM_NS / math.log(1 / (residual_pct / 100))


def worst_resistance_kohm_um(switch, corner):
    low, high = TABLE_VOLTAGES
    voltages = np.linspace(low, high, 81)
    return max(switch.r_tg_kohm_um(SWITCH_PAIR, corner.name, float(v)) for v in voltages)


def settle_ns(resistance_kohm_um, width_um, capacitance_ff):
    return resistance_kohm_um / width_um * capacitance_ff * 1e-3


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
        prediction = comparator_model.predict(sized, corner, data=data)
        found[corner.name] = (prediction.offset_mv, prediction.input_ff)
    return found


def load_tables(data=tables.DATA):
    try:
        return tables.load_mim("combined", data=data), tables.load_mim("legacy", data=data), tables.load_switch(data=data)
    except tables.TableError as error:
        raise CapdacError(str(error)) from None



# SIZES FILE

DEVICES = (  # name, kit device and length, width field of Design
    ("switch_n", SWITCH_N, "switch_um"),
    ("switch_p", SWITCH_P, "switch_um"),
    ("reset_n", SWITCH_N, "reset_um"),
    ("reset_p", SWITCH_P, "reset_um"),
)


# Minimum inverters make the complement of each select and of RST.
INVERTER = (  # name, kit device, width and length
    ("logic_n", "nfet_01v8", 0.42, 0.15),
    ("logic_p", "pfet_01v8", 0.84, 0.15),
)


def read_design(path=SIZES):
    try:
        table = sizes.load(path, "cdac")
    except SizesError as error:
        raise CapdacError(str(error)) from None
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
