"""DAC predictions from the MIM and switch tables, the stray model and the layout rules: levels, mismatch,
settling, area and current."""
import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np

from sizing import comparator_model, kit_header, phase_loop, placement, records, sizes, tables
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

# LAYOUT
LAYOUT = ROOT / "layout"
RULE_FILES = ("rules.tcl", "cdac_cell.tcl")
STRAY_MODEL = ROOT / "data" / "cdac_stray_model.csv"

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


# STRAY MODEL

STRAY_COLUMNS = ("plate", "part", "value_ff")
STRAY_PARTS = (  # plate, part
    ("own", "unit"),
    ("own", "ring_row_unit"),
    ("own", "group"),
    ("other", "unit"),
    ("other", "group"),
)
STRAY_META = ("cell", "source", "netlist", "unit_um", "scaling")
STRAY_CELL = "cdac"


@dataclasses.dataclass(frozen=True)
class StrayModel:
    unit_um: float  # the unit it was fitted at
    parts: dict  # (plate, part): fF
    source: str = ""

    def __post_init__(self):
        if set(self.parts) != set(STRAY_PARTS):
            raise CapdacError(f"a stray model holds the parts {', '.join(map('/'.join, STRAY_PARTS))}")


def read_stray_model(path=None):
    path = STRAY_MODEL if path is None else Path(path)
    _, meta, rows = records.read(path, STRAY_COLUMNS, STRAY_META, CapdacError)
    if meta["cell"] != STRAY_CELL:
        raise CapdacError(f"{path}: a stray model of the cell {meta['cell']}, not of {STRAY_CELL}")
    try:
        unit_um = float(meta["unit_um"])
    except ValueError:
        raise CapdacError(f"{path}: cannot read the unit {meta['unit_um']!r}") from None
    check_unit(unit_um)
    parts = {}
    for row in rows:
        key = (row[0], row[1])
        if key not in STRAY_PARTS:
            raise CapdacError(f"{path}: {'/'.join(key)} is not a part of the stray model")
        if key in parts:
            raise CapdacError(f"{path}: {'/'.join(key)} is given twice")
        try:
            value = float(row[2])
        except ValueError:
            raise CapdacError(f"{path}: cannot read {','.join(row)!r}") from None
        if not math.isfinite(value):
            raise CapdacError(f"{path}: {'/'.join(key)} is {value}")
        parts[key] = value
    missing = [key for key in STRAY_PARTS if key not in parts]
    if missing:
        raise CapdacError(f"{path}: no {', '.join('/'.join(key) for key in missing)} in the stray model")
    return StrayModel(unit_um, parts, meta["source"])


@functools.lru_cache(maxsize=None)
def group_units(groups):
    """(units, units on the first or last active row) of each side and group of the placement map.
    The rows next to the dummy ring have no top-plate strip beyond them."""
    try:
        sites = placement.placement(list(groups))
    except placement.PlacementError as error:
        raise CapdacError(str(error)) from None
    active = [site.row for site in sites if site.group]
    edge_rows = (min(active), max(active))
    found = {}
    for side in SIDES:
        for group in range(1, len(groups) + 1):
            members = [site for site in sites if site.side == side and site.group == group]
            found[(side, group)] = (len(members), sum(site.row in edge_rows for site in members))
    return found


def strays_for(unit_um, groups=GROUPS, model=None):
    """Every group's stray to both top plates, as (side, group, top plate): fF.

    The parts of a unit scale with its bottom plate's metal3 area, the part of a group does not."""
    model = read_stray_model() if model is None else model
    groups = check_groups(groups)
    scale = plate_area_um2(unit_um) / plate_area_um2(model.unit_um)
    parts = model.parts
    strays = {}
    for (side, group), (units, edge) in group_units(groups).items():
        top, other = ("TOPP", "TOPN") if side == "P" else ("TOPN", "TOPP")
        strays[(side, group, top)] = (scale * (parts[("own", "unit")] * units + parts[("own", "ring_row_unit")] * edge)
                                      + parts[("own", "group")])
        # The fitted part to the other plate falls just below zero for the smallest groups, where the
        # extraction finds no coupling, so it is held at zero.
        strays[(side, group, other)] = max(0.0, scale * parts[("other", "unit")] * units + parts[("other", "group")])
    return check_strays(strays)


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


# AREA

RULE_NUMBERS = (
    "units_per_um", "sd_offset", "diff_overhang", "block_margin", "metal1_pad_height", "metal3_width",
    "metal3_pad_length", "metal3_space", "pgate_pad", "row_space", "nwell_overhang", "npitch", "ppitch",
    "track_pitch", "track0", "rail_height", "tap_gap", "edge", "lvt_gap", "drop_gap", "wire_pitch", "plate_rim",
    "plate_tab", "plate_drop", "capm_clear", "center_gap", "side_space", "topp_rise", "columns", "rows",
)
RULE_LISTS = ("bay_wires", "selects", "bus_nets")
TCL_NUMBER = re.compile(r"\s*set (\w+) (-?\d+)\s*(?:;#.*)?")
TCL_LIST = re.compile(r"\s*set (\w+) \{([\w ]*)\}\s*(?:;#.*)?")

# Offsets that draw_cdac writes as numbers inside its expressions, in Magic units
BUS_GAP = 100  # upper switch cell to the lowest bus track
ARRAY_MARGIN = 40  # bus to the first row's capm, and the last row's capm to the array top
RESET_RISE = 400  # top-plate jogs to the reset cell
# Magic draws the select implant of the ground tap 0.125 um below the cell's origin.
TAP_IMPLANT = 25
# Tracks a switch cell packs: a row of bottom plates a side, one of selects and one of their
# complements, and each of the five inputs, which reach the bay. The reset cell packs four.
SWITCH_TRACKS = 2 + 2 + 5
RESET_TRACKS = 4
SWITCH_CELLS = ((1, 2), (3, 4))  # groups of the upper and the lower cell


@functools.lru_cache(maxsize=None)
def layout_rules(folder=LAYOUT):
    """The numbers and lists of the cdac's layout scripts that the area needs."""
    found = {}
    for name in RULE_FILES:
        path = Path(folder) / name
        try:
            text = path.read_text()
        except OSError as failure:
            raise CapdacError(f"{path}: cannot read the layout rules ({failure.strerror})") from None
        for line in text.splitlines():
            number, listed = TCL_NUMBER.fullmatch(line), TCL_LIST.fullmatch(line)
            if number and number.group(1) in RULE_NUMBERS:
                key, value = number.group(1), int(number.group(2))
            elif listed and listed.group(1) in RULE_LISTS:
                key, value = listed.group(1), tuple(listed.group(2).split())
            else:
                continue
            if found.setdefault(key, value) != value:
                raise CapdacError(f"{path}: {key} is set to {value} and to {found[key]}")
    missing = [key for key in RULE_NUMBERS + RULE_LISTS if key not in found]
    if missing:
        raise CapdacError(f"{folder}: the layout scripts do not set {', '.join(missing)}")
    found["track_half_width"] = found["metal3_width"] // 2
    found["metal1_pad_half_height"] = found["metal1_pad_height"] // 2
    return found


def to_units(value_um, rules):
    return int(round(value_um * rules["units_per_um"]))


def finger_width(length_um, pitch, left_signal, right_signal, rules):
    """Width of a one-finger device in a plain row, as the placer reserves it (plan_finger)."""
    half_length = to_units(length_um, rules) // 2
    left, right = -(half_length + rules["sd_offset"]), half_length + rules["sd_offset"]
    columns = []
    if left_signal:
        columns.append(left)
    if right_signal:
        if left_signal and right - left < pitch:
            right = left + pitch
        columns.append(right)
    candidates = [0] + ([left] if not left_signal else []) + ([right] if not right_signal else [])
    gate = next((c for c in candidates if all(abs(x - c) >= pitch for x in columns)), None)
    if gate is None:
        gate = min(columns) - pitch
    every = columns + [gate]
    diffusion = half_length + rules["diff_overhang"]
    extent_left = min(-diffusion - rules["block_margin"], min(every) - pitch // 2)
    extent_right = max(diffusion + rules["block_margin"], max(every) + pitch // 2)
    return extent_right - extent_left


def slice_width(rules):
    """One group and select: the P and N sides' gates and the select's inverter, in either row."""
    nfet = 2 * finger_width(SWITCH_N[1], rules["npitch"], True, True, rules) + finger_width(
        INVERTER[0][3], rules["npitch"], False, True, rules)
    pfet = 2 * finger_width(SWITCH_P[1], rules["ppitch"], True, True, rules) + finger_width(
        INVERTER[1][3], rules["ppitch"], False, True, rules)
    return max(nfet, pfet) + rules["lvt_gap"] + rules["drop_gap"]


def row_cell_height(nfet_um, pfet_um, tracks, rules):
    """Two device rows with their tracks between, as draw_two_rows stacks them."""
    wn, wp = to_units(nfet_um, rules), to_units(pfet_um, rules)
    gate_reach = rules["pgate_pad"] + rules["metal1_pad_half_height"] + rules["metal3_pad_length"] // 2
    top_track = rules["track0"] + (tracks - 1) * rules["track_pitch"]
    pfet_top = max(top_track + rules["track_half_width"] + rules["metal3_space"] + gate_reach + wp,
                   rules["rail_height"] + rules["tap_gap"] + wn + wp + rules["row_space"])
    return pfet_top + rules["tap_gap"] + rules["rail_height"]


@dataclasses.dataclass(frozen=True)
class Area:
    width_um: float
    height_um: float
    slice_um: float  # one group and select of a switch cell
    switch_width_um: float  # bay, slices and edges
    array_width_um: float  # both arrays, the gap and the bay, for the cell to hold them
    switch_heights_um: tuple  # upper and lower switch cells
    bus_um: float  # upper switch cell to the first row's capm
    array_um: float  # first row's capm to the array top, dummy rows included
    reset_um: float  # array top to the cell's top, the reset cell included

    @property
    def area_um2(self):
        return self.width_um * self.height_um

    @property
    def arrays_fit(self):
        """The cdac script refuses a unit whose arrays reach the bay, rather than widen the cell."""
        return self.array_width_um <= self.switch_width_um


def cdac_area(design, folder=LAYOUT):
    """The drawn cdac's bounding box from its parts, in the order draw_cdac places them."""
    rules = layout_rules(folder)
    groups = check_groups(design.groups)
    side = to_units(check_unit(design.unit_um), rules)
    half = side // 2
    um = 1 / rules["units_per_um"]

    # WIDTH
    bay = len(rules["bay_wires"]) * rules["wire_pitch"]
    slices = max(len(cell) for cell in SWITCH_CELLS) * len(rules["selects"])
    switch_width = 2 * rules["edge"] + bay + slices * slice_width(rules)
    pitch_x = side + 2 * rules["plate_tab"] + rules["capm_clear"]
    array_width = 2 * (rules["edge"] + bay + rules["side_space"] + rules["columns"] * pitch_x) + rules["center_gap"]
    width = max(switch_width, array_width)

    # HEIGHT
    heights = []
    for cell in SWITCH_CELLS:
        gate_um = max(groups[g - 1] for g in cell) * design.switch_um
        heights.append(row_cell_height(max(gate_um, INVERTER[0][2]), max(gate_um, INVERTER[1][2]), SWITCH_TRACKS,
                                       rules))
    upper_top = heights[1] - rules["rail_height"] + heights[0]
    bus_top = (upper_top + BUS_GAP + (len(rules["bus_nets"]) - 1) * rules["track_pitch"]
               + rules["track_half_width"])
    row0 = bus_top + rules["capm_clear"] + half + ARRAY_MARGIN
    pitch_y = side + rules["plate_drop"] + rules["capm_clear"]
    array_top = row0 + (rules["rows"] - 1) * pitch_y + half + ARRAY_MARGIN
    reset = row_cell_height(max(design.reset_um, INVERTER[0][2]), max(design.reset_um, INVERTER[1][2]),
                            RESET_TRACKS, rules)
    top = array_top + rules["topp_rise"] + RESET_RISE + reset + rules["nwell_overhang"]
    return Area(width * um, (top + TAP_IMPLANT) * um, slice_width(rules) * um, switch_width * um, array_width * um,
                tuple(h * um for h in heights), (row0 - half - upper_top) * um, (array_top - row0 + half) * um,
                (top - array_top) * um)


def area_um2(design):
    return cdac_area(design).area_um2


def plate_area_um2(side_um, folder=LAYOUT):
    """Metal3 of one unit's bottom plate: the capm with its rim, and the tab below where its drop lands."""
    rules = layout_rules(folder)
    side = to_units(check_unit(side_um), rules)
    rim, tab, drop = rules["plate_rim"], rules["plate_tab"], rules["plate_drop"]
    square = (side + 2 * rim) ** 2
    below = (side + 2 * tab) * drop - (side + 2 * min(rim, tab)) * min(rim, drop)
    return (square + below) / rules["units_per_um"] ** 2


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
