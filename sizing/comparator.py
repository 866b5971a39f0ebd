"""Comparator predictions from the device tables, and the search over candidate sizes."""
import argparse
import concurrent.futures
import functools
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sizing import cells, characterise, models, records, schematic, sizes, tables
from sizing import sizes as sizes_module
from sizing.sizes import Device, SizesError

ROOT = Path(__file__).resolve().parent.parent
DEVICES = cells.CELLS["comparator"].devices

# BIT CYCLE
VCM = 0.9  # V
BIT_NS = 166.667
SETTLE_NS = 83.3 - 60.0  # DAC step to CLK falling
TOP_FF = 185.0  # DAC top plate, a side

# Wiring of the extracted layout, fF a net, from the sign-off run on the netlist and layout
# of commit e7c814e, whose sizes this search picked. The search run again with this wiring
# picked the same sizes. The schematic has none.
WIRING_FF = {
    "INP": 22.5, "INN": 22.5, "pap": 20.6, "pan": 20.6, "pre/tail": 15.1,
    "lat/tail": 7.7, "lat/xn": 11.7, "lat/xp": 11.7, "latp": 23.2, "latn": 23.1,
    "clkb": 24.6, "setb": 12.3, "resetb": 12.3, "set_": 10.3, "reset": 10.3, "OUTP": 24.4, "OUTN": 24.4,
}

# The latch input sits in deep subthreshold while CLK is high: the latch tail floats
# where the leakage of its devices balances, 1.16 V at tt in an operating point by hand.
LATCH_RESET_UA_UM = 1e-5
# constant-current threshold, per square
THRESHOLD_UA = {"nfet_01v8": 0.1, "pfet_01v8": 0.04}

# SIZING TARGETS
OFFSET_TARGET_MV = 4.1
TAU_TARGET_NS = 8.0
DECISION_TARGET_NS = 20.0  # half of the specification's 40 ns
SUPPLY_TARGET_UA = 5.0  # under the comparator's own 6 uA row
AREA_BUDGET_UM2 = 10000  # the front end's area row
SUPPLY_BUDGET_UA = 8  # the front end's supply row


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Prediction:
    corner: str
    tail_ua: float
    preamp_cm_v: float  # preamplifier output common mode, the latch's input
    pair_mv: float
    load_mv: float  # referred to the input
    preamp_offset_mv: float
    latch_offset_mv: float  # at the latch's own inputs
    gain: float
    tau_ns: float
    settled_gain: float
    offset_mv: float  # the whole comparator, at its inputs
    decision_ns: float
    supply_ua: float
    input_ff: float  # a side
    kickback_fc: float
    area_um2: float
    terms: dict = field(default_factory=dict, compare=False)  # intermediate figures, for the report


# TABLES

@functools.lru_cache(maxsize=None)
def _gmid(device, corner, data):
    return tables.load_gmid(device, corner, data=data)


@functools.lru_cache(maxsize=None)
def _mismatch(device, data):
    return tables.load_mismatch(device, data=data)


class Lookup:
    """One device type at one corner: small-signal values at a current, per um of width."""

    def __init__(self, device, corner, data):
        self.device = device
        self.corner = corner
        self.table = _gmid(device, corner, data)
        self.grid = _mismatch(device, data)
        self.vds_range = (float(self.table.axes[1][0]), float(self.table.axes[1][-1]))
        self.swing = {}

    def _vds(self, vds):
        low, high = self.vds_range
        if not low - 1e-9 <= vds <= high + 1e-9:
            raise ModelError(f"{self.device} at {self.corner}: vds {vds:.3f} V is outside the table's "
                             f"{low} to {high} V")
        return min(max(vds, low), high)

    def vgs(self, dev, current_ua, vds):
        return self.table.vgs_at(dev.l, self._vds(vds), current_ua / dev.w)

    def at(self, name, dev, current_ua, vds):
        return self.table.at_density(name, dev.l, self._vds(vds), current_ua / dev.w)

    def current(self, dev, vgs, vds):
        """Drain current (uA) at a gate voltage; below the table's least vds the device is in triode."""
        low = self.vds_range[0]
        scale = 1.0
        if vds < low:
            scale, vds = max(vds, 0.0) / low, low
        return scale * dev.w * self.table.value("id_w_ua_um", dev.l, self._vds(vds), vgs)

    def diode_vgs(self, dev, current_ua):
        vgs = 0.9
        for _ in range(50):
            new = self.vgs(dev, current_ua, min(max(vgs, self.vds_range[0]), self.vds_range[1]))
            if abs(new - vgs) < 1e-6:
                return new
            vgs = new
        raise ModelError(f"no diode voltage found for {dev.name} at {current_ua:.3g} uA")

    def threshold(self, dev, vds):
        return self.table.vgs_at(dev.l, self._vds(vds), THRESHOLD_UA[self.device] / dev.l)

    def sigma_mv(self, dev, current_ua):
        """sigma(dVGS) of a pair, interpolated in log current per square between the grid's two densities."""
        per_square = current_ua * 1e-6 * dev.l / dev.w
        densities = characterise.DENSITIES[self.device]
        weak, strong = densities["weak"], densities["strong"]
        weight = (math.log(per_square) - math.log(weak)) / (math.log(strong) - math.log(weak))
        weight = min(max(weight, 0.0), 1.0)
        low = self.grid.sigma_dvgs_mv(dev.finger_w, dev.l, self.corner, "weak")
        high = self.grid.sigma_dvgs_mv(dev.finger_w, dev.l, self.corner, "strong")
        # every finger is a device of its own mismatch
        return float((1 - weight) * low + weight * high) / math.sqrt(dev.fingers)

    def mean_over_swing(self, name, dev, vdd):
        """A capacitance per um averaged over a full gate swing, for nodes that switch."""
        key = (name, dev.l, vdd)
        if key not in self.swing:
            curve = self.table.curve(name, dev.l, self._vds(vdd / 2))
            self.swing[key] = float(curve[self.table.axes[2] <= vdd + 1e-9].mean())
        return self.swing[key]


@functools.lru_cache(maxsize=None)
def _lookup(device, corner, data):
    return Lookup(device, corner, data)


# NETLIST

@functools.lru_cache(maxsize=None)
def _flat():
    return schematic.flat_devices("comparator")


def gate_area(sizes):
    return sum(sizes["devices"][key].w * sizes["devices"][key].l for key, _ in _flat().values())


def node_capacitance(devices, sizes, lookups, net, vdd, wiring):
    """Gate and junction capacitance on a switching net (fF), averaged over the swing, with its wiring."""
    total = wiring.get(net, 0.0)
    for key, nets in devices.values():
        dev = sizes["devices"][key]
        look = lookups[dev.type]
        drain, gate, source, _ = nets
        if gate == net:
            total += dev.w * look.mean_over_swing("cgg_w_ff_um", dev, vdd)
        # the netlist gives the source the drain's area and perimeter
        junction = look.mean_over_swing("cdb_w_ff_um", dev, vdd)
        if drain == net and gate != net:
            total += dev.w * (junction + look.mean_over_swing("cgd_w_ff_um", dev, vdd))
        if source == net and gate != net:
            total += dev.w * (junction + look.mean_over_swing("cgs_w_ff_um", dev, vdd))
    return total


# MODEL

def _rss(*terms):
    return math.sqrt(sum(t * t for t in terms))


def offset_sigma(pair_mv, load_mv, latch_mv, settled_gain):
    """Input-referred sigma: the pair, the loads already referred to the input, and the latch
    divided by the gain that the preamplifier reaches by CLK falling."""
    if settled_gain <= 0:
        raise ModelError(f"the preamplifier gain must be positive, got {settled_gain:g}")
    return _rss(pair_mv, load_mv, latch_mv / settled_gain)


def _solve(function, low, high, steps=60):
    """Root of a function that rises from low to high."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise ModelError("no operating point between the bounds")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def predict(sizes, corner, wiring=WIRING_FF, data=tables.DATA):
    """Every figure at one corner (a models.Corner). Raises ModelError or TableError where the
    candidate has no operating point inside the tables."""
    dev = sizes["devices"]
    for name in DEVICES:
        if name not in dev:
            raise SizesError(f"the sizes hold no {name}")
    data = str(data)
    n = _lookup("nfet_01v8", corner.name, data)
    p = _lookup("pfet_01v8", corner.name, data)
    lookups = {"nfet_01v8": n, "pfet_01v8": p}
    vdd = corner.vdd
    ibias = sizes["ibias_ua"]
    pair, load, tail_dev = dev["input_pair"], dev["load"], dev["tail"]
    terms = {}

    # BIAS AND TAIL
    vgs_bias = n.diode_vgs(dev["bias_diode"], ibias)
    diode_density = n.current(dev["bias_diode"], vgs_bias, vgs_bias)
    tail = ibias * tail_dev.w / dev["bias_diode"].w
    for _ in range(40):
        half = tail / 2
        vsg_load = p.diode_vgs(load, half)
        out_cm = vdd - vsg_load
        vgs_pair = n.vgs(pair, half, max(out_cm - 0.3, n.vds_range[0]))
        source = VCM - vgs_pair
        vgs_pair = n.vgs(pair, half, out_cm - source)
        source = VCM - vgs_pair
        # the EN switch is in triode; its drop from the table's least vds
        switch = dev["en_switch"]
        drop = tail * n.vds_range[0] / n.current(switch, vdd, n.vds_range[0])
        new = ibias * n.current(tail_dev, vgs_bias, source - drop) / diode_density
        if abs(new - tail) < 1e-5 * tail:
            tail = new
            break
        tail = (tail + new) / 2
    else:
        raise ModelError("the tail current does not settle")
    half = tail / 2
    vds_pair = out_cm - source
    terms.update(vgs_bias_v=vgs_bias, tail_source_v=source, vds_pair_v=vds_pair, vsg_load_v=vsg_load)

    # PREAMPLIFIER
    gm_in = n.at("gm_id_per_v", pair, half, vds_pair) * half  # uS
    gm_load = p.at("gm_id_per_v", load, half, vsg_load) * half
    gds_in = gm_in / n.at("gm_gds", pair, half, vds_pair)
    gds_load = gm_load / p.at("gm_gds", load, half, vsg_load)
    gain = gm_in / (gm_load + gds_in + gds_load)
    latch_in = dev["latch_input"]
    reset_vds = p._vds(min(vdd - out_cm, p.vds_range[1]))
    c_latch_in = latch_in.w * p.table.at_density("cgg_w_ff_um", latch_in.l, reset_vds, LATCH_RESET_UA_UM)
    c_out = (
        load.w * sum(sign * p.at(f"{name}_w_ff_um", load, half, vsg_load)
                     for sign, name in ((1, "cgg"), (-1, "cgd"), (1, "cdg"), (1, "cdb")))
        + pair.w * (n.at("cgd_w_ff_um", pair, half, vds_pair) + n.at("cdb_w_ff_um", pair, half, vds_pair))
        + c_latch_in + wiring.get("pap", 0.0)
    )
    tau = c_out / (gm_load + gds_in + gds_load)  # fF / uS = ns
    settled = gain * (1 - math.exp(-SETTLE_NS / tau))
    terms.update(gm_in_us=gm_in, gm_load_us=gm_load, c_out_ff=c_out, c_latch_in_ff=c_latch_in)

    # OFFSET
    pair_mv = n.sigma_mv(pair, half)
    load_mv = p.sigma_mv(load, half) * gm_load / gm_in
    preamp_mv = _rss(pair_mv, load_mv)

    # LATCH
    # Evaluation starts with every inner node at VSS. The input pair charges the x nodes
    # until the p cross pair conducts, which then charges the outputs until the n cross
    # pair conducts. Each phase integrates the difference of the currents, so a cross
    # pair's threshold mismatch is divided by the gain of the phases before it.
    latch_tail = dev["latch_tail"]
    pcross, ncross = dev["latch_pcross"], dev["latch_ncross"]

    def excess(v_tail):
        supplied = p.current(latch_tail, vdd, vdd - v_tail)
        drawn = 2 * p.current(latch_in, v_tail - out_cm, min(v_tail, p.vds_range[1]))
        return drawn - supplied

    v_tail = _solve(excess, out_cm + 0.2, vdd - 1e-3)
    side = p.current(latch_in, v_tail - out_cm, min(v_tail, p.vds_range[1]))
    gmid_latch = p.table.value("gm_id_per_v", latch_in.l, p._vds(min(v_tail, p.vds_range[1])), v_tail - out_cm)
    vt_pcross = p.threshold(pcross, vdd / 2)
    vt_ncross = n.threshold(ncross, vdd / 2)
    # By regeneration the x nodes are close to the latch tail and the input pair is in triode
    regenerating = p.current(latch_in, v_tail - out_cm, p.vds_range[0])
    gmid_pcross = p.at("gm_id_per_v", pcross, side, vdd / 2)
    gmid_ncross = n.at("gm_id_per_v", ncross, side, vdd / 2)
    first = gmid_latch * vt_pcross
    second = gmid_pcross * vt_ncross
    latch_mv = _rss(
        p.sigma_mv(latch_in, side),
        p.sigma_mv(pcross, side) / first,
        n.sigma_mv(ncross, side) / (first * second),
    )
    offset_mv = offset_sigma(pair_mv, load_mv, latch_mv, settled)
    terms.update(latch_tail_v=v_tail, latch_side_ua=side, latch_regenerating_ua=regenerating,
                 latch_first_gain=first, latch_second_gain=second)

    # DECISION AT 1 mV
    devices = _flat()

    def node(net):
        return node_capacitance(devices, sizes, lookups, net, vdd, wiring)

    c_x, c_latch_out = node("lat/xn"), node("latn")
    t_first = c_x * vt_pcross / side  # fF V / uA = ns
    t_second = c_latch_out * vt_ncross / ((side + regenerating) / 2)
    gm_cross = (p.at("gm_id_per_v", pcross, regenerating, vdd / 2)
                + n.at("gm_id_per_v", ncross, regenerating, vdd / 2)) * regenerating
    tau_latch = c_latch_out / gm_cross
    start = first * second * settled * 1e-3
    t_regenerate = tau_latch * max(math.log(vdd / 2 / start), 0.0)
    logic_n, logic_p = dev["logic_n"], dev["logic_p"]
    on_n = n.current(logic_n, vdd, vdd / 2)
    on_p = p.current(logic_p, vdd, vdd / 2)
    stages = [  # (net, pull current): NAND falls, inverter rises, NOR falls, NOR rises
        ("setb", on_n / 2), ("set_", on_p), ("OUTN", on_n), ("OUTP", on_p / 2),
    ]
    t_logic = sum(node(net) * (vdd / 2) / current for net, current in stages)
    decision = t_first + t_second + t_regenerate + t_logic
    terms.update(t_first_ns=t_first, t_second_ns=t_second, tau_latch_ns=tau_latch, t_regenerate_ns=t_regenerate,
                 t_logic_ns=t_logic)

    # SUPPLY AT 6 MHz
    # Each cycle charges the latch's tail and inner nodes, one output of it, the clock
    # inverter and one side of the gates from VDD.
    switched = ["lat/tail", "lat/xn", "lat/xp", "latn", "clkb", "resetb", "set_", "OUTP"]
    charge = sum(node(net) for net in switched) * vdd  # fC a cycle
    supply = ibias + tail + charge / BIT_NS  # fC / ns = uA
    terms.update(switched_ff=charge / vdd)

    # INPUT AND KICKBACK
    cgg_pair = n.at("cgg_w_ff_um", pair, half, vds_pair)
    cgd_pair = n.at("cgd_w_ff_um", pair, half, vds_pair)
    input_ff = pair.w * (cgg_pair + gain * cgd_pair) + wiring.get("INP", 0.0)
    # When the latch decides, one x node rises to VDD ahead of the other. Its step reaches
    # the preamplifier output through the latch input's gate-drain capacitance, and the
    # input through the pair's.
    cgd_latch = latch_in.w * p.table.value("cgd_w_ff_um", latch_in.l, p._vds(min(v_tail, p.vds_range[1])),
                                           v_tail - out_cm)
    step_out = vdd * cgd_latch / c_out
    kickback = pair.w * cgd_pair * step_out  # fC

    area = gate_area(sizes)
    return Prediction(
        corner.name, tail, out_cm, pair_mv, load_mv, preamp_mv, latch_mv, gain, tau, settled, offset_mv,
        decision, supply, input_ff, kickback, area, terms,
    )


# SEARCH

# Every device the search does not size. The bias diode and the tail are drawn in fingers of
# the same width, so that the mirror ratio is their finger count.
FIXED = {
    "bias_diode": ("nfet_01v8", 1.0, 2.0, 1),
    "en_switch": ("nfet_01v8", 2.0, 0.15, 2),
    "latch_tail": ("pfet_01v8", 2.0, 0.15, 2),
    "latch_ncross": ("nfet_01v8", 1.0, 0.3, 1),
    "latch_pcross": ("pfet_01v8", 1.0, 0.3, 1),
    "latch_reset": ("nfet_01v8", 0.42, 0.15, 1),
    "logic_n": ("nfet_01v8", 0.42, 0.15, 1),
    "logic_p": ("pfet_01v8", 0.84, 0.15, 1),
}
IBIAS_UA = 0.5  # the benches' bias source

# (type, finger width, lengths, finger counts) of every searched device, at lengths of the tables
GRID = {
    "input_pair": ("nfet_01v8", 2.0, (0.5, 1.0, 2.0), (2, 4, 6, 8)),
    "load": ("pfet_01v8", 2.0, (1.0, 2.0, 4.0), (1, 2)),
    "latch_input": ("pfet_01v8", 1.0, (0.5, 1.0, 2.0), (2, 4)),
    "tail": ("nfet_01v8", 1.0, (2.0,), (4, 6, 8)),
}

TARGETS = {  # figure: (greatest value, what it stands for)
    "offset_mv": (OFFSET_TARGET_MV, "offset one sigma, so that 30 samples stay under 5 mV"),
    "tau_ns": (TAU_TARGET_NS, "preamplifier time constant"),
    "decision_ns": (DECISION_TARGET_NS, "decision time at 1 mV"),
    "supply_ua": (SUPPLY_TARGET_UA, "comparator supply at 6 MHz"),
}


def build_sizes(choice, kit="sky130A"):
    """Sizes in the form sizing.sizes.load returns, from {device: (length, fingers)}."""
    devices = {}
    for name, (kind, w, l, fingers) in FIXED.items():
        devices[name] = Device(name, kind, w, l, fingers)
    for name, (l, fingers) in choice.items():
        kind, finger_w = GRID[name][0], GRID[name][1]
        devices[name] = Device(name, kind, round(finger_w * fingers, 6), l, fingers)
    return {"kit": kit, "ibias_ua": IBIAS_UA, "devices": devices}


def candidates(grid=GRID):
    names = sorted(grid)
    choices = [[(l, f) for l in grid[name][2] for f in grid[name][3]] for name in names]
    for combination in itertools.product(*choices):
        yield dict(zip(names, combination))


def worst(predictions, figure):
    """(corner, value) of the greatest value of a figure over the corners."""
    if not predictions:
        raise ModelError("no corners to judge")

    def rank(name):
        value = getattr(predictions[name], figure)
        # a value that is not a number counts as the worst
        return (not math.isfinite(value), value if math.isfinite(value) else 0.0, name)

    corner = max(predictions, key=rank)
    return corner, getattr(predictions[corner], figure)


def misses(predictions, targets=TARGETS):
    """Targets that the worst corner misses, as {figure: (corner, value, limit)}; the target itself passes."""
    found = {}
    for figure, (limit, _) in targets.items():
        corner, value = worst(predictions, figure)
        if not value <= limit:
            found[figure] = (corner, value, limit)
    return found


def cost(predictions):
    """Area and current as fractions of the front end's budgets, current at its worst corner."""
    area = max(p.area_um2 for p in predictions.values())
    return area / AREA_BUDGET_UM2 + worst(predictions, "supply_ua")[1] / SUPPLY_BUDGET_UA


def choice_key(choice):
    return " ".join(f"{name}={l:g}/{fingers}" for name, (l, fingers) in sorted(choice.items()))


def evaluate(choice, corners, wiring=WIRING_FF, data=tables.DATA):
    """(choice, predictions by corner or None, reason)."""
    sizes = build_sizes(choice)
    try:
        predictions = {corner.name: predict(sizes, corner, wiring, data) for corner in corners}
    except (ModelError, tables.TableError) as error:
        return choice, None, f"no operating point: {error}"
    return choice, predictions, ""


def pick(evaluated, targets=TARGETS):
    """The feasible candidate of least cost; equal costs go to the first key in sorted order, so
    the answer does not depend on the order of the candidates."""
    feasible = [(cost(predictions), choice_key(choice), choice, predictions)
                for choice, predictions, _ in evaluated if predictions and not misses(predictions, targets)]
    if not feasible:
        raise ModelError(f"none of {len(evaluated)} candidates meets the sizing targets")
    return min(feasible, key=lambda item: item[:2])[2:]


def _evaluate_one(args):
    return evaluate(*args)


def load_tables(corners, data=tables.DATA):
    """Every table of the corners, so that one that cannot be read fails before the candidates,
    and not as a candidate without an operating point."""
    for corner in corners:
        for device in ("nfet_01v8", "pfet_01v8"):
            _lookup(device, corner.name, str(data))


def search(corners, grid=GRID, wiring=WIRING_FF, data=tables.DATA, jobs=None):
    load_tables(corners, data)
    work = [(choice, corners, wiring, data) for choice in candidates(grid)]
    if jobs == 1:
        evaluated = [_evaluate_one(item) for item in work]
    else:
        with concurrent.futures.ProcessPoolExecutor(jobs or characterise.workers()) as pool:
            evaluated = list(pool.map(_evaluate_one, work, chunksize=16))
    choice, predictions = pick(evaluated)
    return choice, predictions, evaluated


# OUTPUT

def section_text(sizes):
    lines = ["[comparator]", f"ibias_ua = {sizes['ibias_ua']:g}"]
    for name in DEVICES:
        device = sizes["devices"][name]
        lines += ["", f"[comparator.{name}]", f'type = "{device.type}"', f"w = {device.w!r}", f"l = {device.l!r}",
                  f"fingers = {device.fingers}"]
    return "\n".join(lines) + "\n"


def sizes_text(sizes):
    """A sizes file holding the comparator alone."""
    return sizes_module.file_text(sizes["kit"], {"comparator": section_text(sizes)})


SEARCH_RECORD = ROOT / "data" / "comparator_search.csv"
REPORT = ROOT / "doc" / "comparator_sizing.md"
SEARCH_COMMAND = "python -m sizing.comparator search --write"
RECORD_COLUMNS = ("candidate", "feasible", "cost", "reason") + tuple(f"worst_{figure}" for figure in TARGETS)


def record_rows(evaluated):
    rows = []
    for choice, predictions, reason in sorted(evaluated, key=lambda item: choice_key(item[0])):
        if predictions is None:
            rows.append([choice_key(choice), "no", "", reason] + [""] * len(TARGETS))
            continue
        missed = misses(predictions)
        why = "; ".join(f"{figure} {value:.3g} at {corner} over {limit:g}"
                        for figure, (corner, value, limit) in missed.items())
        rows.append([choice_key(choice), "no" if missed else "yes", f"{cost(predictions):.6f}", why]
                    + [f"{worst(predictions, figure)[1]:.6g}" for figure in TARGETS])
    return rows


def write_record(evaluated, path=SEARCH_RECORD):
    records.write(path, SEARCH_COMMAND, {}, RECORD_COLUMNS, record_rows(evaluated))


def read_record(path=SEARCH_RECORD):
    _, _, rows = records.read(path, RECORD_COLUMNS, error=ModelError)
    for row in rows:
        if row[1] not in ("yes", "no"):
            raise ModelError(f"{path}: cannot read {','.join(row)!r}")
    return [dict(zip(RECORD_COLUMNS, row)) for row in rows]


# COMMAND LINE

def _corners(names):
    known = models.corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ModelError(f"unknown corners {unknown}; the specification has {list(known)}")
    return [known[name] for name in names]


def _table(predictions, wiring_label):
    names = list(predictions)
    lines = [f"| Figure ({wiring_label}) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, figure, digits in FIGURES:
        values = " | ".join(f"{getattr(predictions[n], figure):.{digits}f}" for n in names)
        lines.append(f"| {label} | {values} |")
    return lines


FIGURES = (  # label, field, decimals
    ("Offset, one sigma (mV)", "offset_mv", 2),
    ("Input pair (mV)", "pair_mv", 2),
    ("Loads, referred to the input (mV)", "load_mv", 2),
    ("Preamplifier alone (mV)", "preamp_offset_mv", 2),
    ("Latch alone, at its inputs (mV)", "latch_offset_mv", 2),
    ("Preamplifier gain", "gain", 3),
    ("Gain settled by CLK falling", "settled_gain", 3),
    ("Preamplifier time constant (ns)", "tau_ns", 2),
    ("Decision time at 1 mV (ns)", "decision_ns", 2),
    ("Supply at 6 MHz, IBIAS included (uA)", "supply_ua", 2),
    ("Tail current (uA)", "tail_ua", 2),
    ("Preamplifier output common mode (V)", "preamp_cm_v", 3),
    ("Input capacitance, a side (fF)", "input_ff", 1),
    ("Kickback charge at the inputs (fC)", "kickback_fc", 3),
    ("Gate area (um2)", "area_um2", 1),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.comparator")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("predict", help="every prediction for a sizes file")
    show.add_argument("--sizes", default=str(ROOT / "design" / "sizes.toml"))
    show.add_argument("--corners", default="tt,ss,ff")
    find = commands.add_parser("search", help="the candidate of least area and current that meets the targets")
    find.add_argument("--write", action="store_true", help="write design/sizes.toml and the search record")
    find.add_argument("--jobs", type=int, default=None)
    bench = commands.add_parser("measured", help="the predictions against a finished sign-off run")
    bench.add_argument("--run", default=str(SIGNOFF_RUN))
    bench.add_argument("--write", action="store_true", help=f"keep them in {BENCH_RECORD.name}")
    commands.add_parser("report", help=f"write {REPORT.relative_to(ROOT)} from the sizes and the records")
    args = parser.parse_args(argv)
    try:
        corners = _corners(args.corners.split(",") if args.command == "predict" else ["tt", "ss", "ff"])
        if args.command == "report":
            REPORT.write_text(report())
            print(f"wrote {REPORT.relative_to(ROOT)}")
            return 0
        if args.command == "measured":
            from sizing import montecarlo
            sized = sizes.load(ROOT / "design" / "sizes.toml", "comparator")
            figures = measured(args.run, [c.name for c in corners])
            predictions = {c.name: predict(sized, c) for c in corners}
            for label, name, unit in COMPARED:
                print(f"{label}: " + ", ".join(f"{c} {getattr(predictions[c], name):.3g} against {figures[c][name]:.3g}"
                                               for c in figures))
            if args.write:
                write_bench_record(predictions, figures, montecarlo.describe_signoff_run(args.run))
            return 0
        if args.command == "predict":
            sized = sizes.load(args.sizes, "comparator")
            for wiring, label in ((WIRING_FF, "with the layout's wiring"), ({}, "schematic")):
                predictions = {c.name: predict(sized, c, wiring) for c in corners}
                print("\n".join(_table(predictions, label)) + "\n")
            return 0
        choice, predictions, evaluated = search(corners, jobs=args.jobs)
        feasible = sum(1 for _, p, _ in evaluated if p and not misses(p))
        print(f"{len(evaluated)} candidates, {feasible} meet the targets; chosen: {choice_key(choice)}")
        print("\n".join(_table(predictions, "with the layout's wiring")))
        if args.write:
            chosen = build_sizes(choice)
            sizes_module.write_section(ROOT / "design" / "sizes.toml", "comparator", section_text(chosen), chosen["kit"])
            write_record(evaluated)
            print(f"wrote design/sizes.toml and {SEARCH_RECORD.relative_to(ROOT)}")
    except (ModelError, SizesError, tables.TableError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0



# AGAINST THE SIGN-OFF BENCHES

SIGNOFF_RUN = ROOT / "build" / "signoff" / "phase_frontend"
BENCH_FIGURES = {  # bench: figures its run log prints
    "preamp": ("gain", "tau_ns"),
    "decision": ("decision_ns", "dac_gain"),
    "current": ("supply_ua",),
    "kickback": ("kickback_mv",),
}
SPEC_ROWS = {"tau_ns": "preamp_tau", "decision_ns": "decision_time", "supply_ua": "comparator_supply",
             "kickback_mv": "kickback"}
BENCH_RECORD = ROOT / "data" / "comparator_benches.csv"
BENCH_COLUMNS = ("figure", "corner", "predicted", "measured")
COMPARED = (  # label, prediction field, unit
    ("Preamplifier gain", "gain", ""),
    ("Preamplifier time constant", "tau_ns", "ns"),
    ("Decision time at 1 mV", "decision_ns", "ns"),
    ("Supply at 6 MHz", "supply_ua", "uA"),
    ("Input capacitance, a side", "input_ff", "fF"),
    ("Kickback charge at the inputs", "kickback_fc", "fC"),
)


def measured(run=SIGNOFF_RUN, corners=("tt", "ss", "ff")):
    """The bench figures of a sign-off run by corner, each log figure held to the values table's row."""
    from sizing import montecarlo
    run = Path(run)
    spec = {(row["row"], row["where"]): row["value"]
            for row in montecarlo.read_values(run / "spec" / "values.csv", ModelError)}
    found = {}
    for corner in corners:
        figures = {}
        for bench, names in BENCH_FIGURES.items():
            figures.update(montecarlo.read_run_log(run / "spec" / bench / corner / "run.log", names, ModelError))
        for figure, row in SPEC_ROWS.items():
            if (row, corner) not in spec:
                raise ModelError(f"{run}: no {row} at {corner} in the values table")
            if not math.isclose(spec[(row, corner)], figures[figure], rel_tol=1e-6):
                raise ModelError(f"{run}: {figure} at {corner} reads {figures[figure]} in its log and "
                                 f"{spec[(row, corner)]} in the values table")
        # the top plate's share of the far-plate step gives the input capacitance
        gain = figures["dac_gain"]
        if not 0 < gain < 1:
            raise ModelError(f"{run}: dac_gain {gain} at {corner} is not an attenuation")
        figures["input_ff"] = TOP_FF * (1 / gain - 1)
        figures["kickback_fc"] = 1e-3 * figures["kickback_mv"] * TOP_FF / gain
        found[corner] = figures
    return found


def write_bench_record(predictions, figures, source, path=BENCH_RECORD):
    rows = [[field_name, corner, f"{getattr(predictions[corner], field_name):.6g}",
             f"{figures[corner][field_name]:.6g}"]
            for _, field_name, _ in COMPARED for corner in figures]
    records.write(path, "python -m sizing.comparator measured --write", {"source": source}, BENCH_COLUMNS, rows)


def read_bench_record(path=BENCH_RECORD):
    _, meta, rows = records.read(path, BENCH_COLUMNS, ("source",), ModelError)
    found = []
    for row in rows:
        try:
            found.append((row[0], row[1], float(row[2]), float(row[3])))
        except ValueError:
            raise ModelError(f"{path}: cannot read {','.join(row)!r}") from None
        if row[0] not in {f for _, f, _ in COMPARED}:
            raise ModelError(f"{path}: cannot read {','.join(row)!r}")
    return meta["source"], found


# REPORT

BENCHMARK_RECORD = ROOT / "data" / "comparator_benchmark.csv"
# Beyond this ratio a bench figure is listed as a miss of the model
BENCH_TOLERANCE = 0.15

MODEL_NOTES = [
    "**Bias.** The bias diode's gate voltage at IBIAS, and the tail current from the tail's current at that voltage "
    "and at its own drain voltage, over the diode's. The tail node follows from the input pair's gate voltage at its "
    "current density, and the preamplifier output from the diode-connected load's.",
    "**Offset.** The root sum of the input pair's sigma(dVGS), the loads' referred through gm_load/gm_in, and the "
    "latch's divided by the preamplifier gain settled by CLK falling, A (1 - exp(-23.3 ns / tau)). Sigma(dVGS) comes "
    "from the mismatch grid at the finger's width and length, interpolated in the log of the current per square "
    "between the grid's two densities, and divided by the square root of the finger count.",
    "**Latch.** The input pair charges its x nodes from VSS until the p cross pair conducts, and then the outputs "
    "until the n cross pair conducts. Each phase integrates the difference of the currents, so a cross pair's "
    "threshold mismatch is divided by the gain of the phases before it, (gm/ID) times the threshold that ends the "
    "phase.",
    "**Gain and time constant.** A = gm_in / (gm_load + gds_in + gds_load). The output node holds the load's node "
    "capacitance (cgg - cgd + cdg + cdb of a diode-connected device), the pair's Cgd and Cdb, the latch input in "
    "reset and the layout's wiring.",
    "**Decision time.** The two charging phases, the regeneration from the settled input times the phase gains to "
    "VDD/2 with the cross pairs' gm at the current that the input pair passes in triode, and four gate delays (C VDD/2 "
    "over the on-current).",
    "**Supply.** IBIAS and the tail, and the charge from VDD of the nodes that switch once a cycle (latch tail, x "
    "nodes, one latch output, the clock inverter, one NAND, one inverter and one SR output) at 6 MHz.",
    "**Input and kickback.** Cgg of the pair with its Cgd times the gain, and the wiring. The kickback is the step of "
    "one x node to VDD, through the latch input's Cgd onto the preamplifier output, and through the pair's Cgd onto "
    "the input.",
]


KNOWN = [
    "The preamplifier alone and the latch alone agree with their samples, but the whole comparator samples below the "
    "root sum of its terms: at tt, 3.29 mV against 4.17 mV from the sampled terms and the predicted settled gain of "
    "2.08. A probe of the `offset` bench that printed the latch inputs at the last step of the search (seeds 1 to 20 "
    "at tt, on the schematic and offset bench of commit e7c814e, run by hand) read 5.31 mV one sigma, against "
    "6.26 mV for the latch alone, so the latch decides on less in place than alone. We have not found the mechanism. "
    "The model stays above the samples, which errs on the safe side of the offset row.",
    "",
    "The kickback charge leaves out the wiring, which after extraction couples the gates' outputs onto the inputs "
    "more than the latch does through the devices.",
    "",
    "In the benchmark the ngspice sweep rejects every candidate. With the wiring as capacitors to ground, the "
    "candidates with 2/2 um loads decide in 22.3 to 22.5 ns against the 20 ns target, where the tables read 17.6 to "
    "17.8 ns, and those with 2/4 um loads miss the time constant in both. The extracted comparator of the chosen sizes "
    "decides in 18.1 ns at worst (the sign-off benches above), so wiring to ground decides slower than the extracted "
    "layout. We have not traced why. Every one of these figures is under the specification's 40 ns.",
]


def _fmt(value, digits=3):
    return f"{value:.{digits}g}"


def report_text(sized, corners, record, benches, schematic_mc, extracted_mc, benchmark):
    lines = [
        "# Comparator sizing",
        "",
        "Generated by `python -m sizing.comparator report` from `design/sizes.toml`, the device tables and the "
        "records under `data/` named below; do not edit.",
        "",
        "The sizing tool sizes the comparator's input pair, loads, tail and latch input pair from the gm/ID tables "
        "and the mismatch grid of the Device tables note, and predicts every figure of the comparator at tt, ss and "
        "ff. Each prediction is checked against ngspice: the offset terms against Monte Carlo runs of the "
        "preamplifier alone, the latch alone and the whole comparator, and the other figures against the benches of "
        "sign-off.",
        "",
        "## Model",
        "",
        *[f"- {note}" for note in MODEL_NOTES],
        "",
        "The tables hold fingers of 2 um at VSB = 0, so the model leaves out the narrow-width threshold shift of the "
        "1 um fingers and the input pair's body effect. The wiring of every net comes from the extraction of the "
        "layout as a capacitance to ground, and the schematic figures leave it out.",
        "",
        "## Targets",
        "",
        "Every target holds at its worst corner. The offset target is the sigma under which 30 samples stay under the "
        "specification's 5 mV with 95 % confidence. The decision time and the current keep margin to the "
        "specification's 40 ns and to the comparator's own 6 uA row.",
        "",
        "| Figure | Target | Meaning |",
        "|---|---|---|",
    ]
    for figure, (limit, meaning) in TARGETS.items():
        lines.append(f"| `{figure}` | {limit:g} or less | {meaning} |")
    feasible = [row for row in record if row["feasible"] == "yes"]
    unreachable = [row for row in record if row["reason"].startswith("no operating point")]
    ranked = sorted(feasible, key=lambda row: (float(row["cost"]), row["candidate"]))
    lines += [
        "",
        "## Search",
        "",
        "The search predicts every candidate of the grid below at the three corners (`python -m sizing.comparator "
        f"search --write`, record in `data/comparator_search.csv`). Of {len(record)} candidates, {len(unreachable)} "
        f"have no operating point inside the tables and {len(feasible)} meet every target. The cost is the gate area "
        f"over the front end's {AREA_BUDGET_UM2} um2 plus the worst-corner supply over its {SUPPLY_BUDGET_UA} uA, and "
        "the least cost wins.",
        "",
        "| Device | Type | Finger width (um) | Lengths (um) | Fingers |",
        "|---|---|---|---|---|",
    ]
    for name, (kind, finger_w, lengths, fingers) in GRID.items():
        lines.append(f"| {name} | {kind} | {finger_w:g} | {', '.join(f'{l:g}' for l in lengths)} "
                     f"| {', '.join(map(str, fingers))} |")
    lines += ["", "The five candidates of least cost, the first of them chosen:", "",
              "| Candidate (length/fingers) | Cost | Offset (mV) | Tau (ns) | Decision (ns) | Supply (uA) |",
              "|---|---|---|---|---|---|"]
    for row in ranked[:5]:
        lines.append(f"| {row['candidate']} | {float(row['cost']):.4f} | {_fmt(float(row['worst_offset_mv']))} "
                     f"| {_fmt(float(row['worst_tau_ns']))} | {_fmt(float(row['worst_decision_ns']))} "
                     f"| {_fmt(float(row['worst_supply_ua']))} |")
    lines += ["", "## Sizes", "", "| Device | Type | W (um) | L (um) | Fingers |", "|---|---|---|---|---|"]
    for name in DEVICES:
        d = sized["devices"][name]
        lines.append(f"| {name} | {d.type} | {d.w:g} | {d.l:g} | {d.fingers} |")
    lines += ["", f"IBIAS is {sized['ibias_ua']:g} uA. The devices that the search does not size are fixed in "
              "`sizing/comparator.py`.", "", "## Predictions", ""]
    for wiring, label in ((WIRING_FF, "with the layout's wiring"), ({}, "schematic")):
        predictions = {c.name: predict(sized, c, wiring) for c in corners}
        lines += _table(predictions, label) + [""]
    source, rows = benches
    lines += ["## Against the sign-off benches", "",
              f"From {source} (`python -m sizing.comparator measured --write`, record in "
              "`data/comparator_benches.csv`). The input capacitance and the kickback charge follow from the decision "
              "bench's attenuation of the 185 fF top plate and from the kickback bench's voltage.", "",
              "| Figure | Corner | Predicted | Extracted | Ratio |", "|---|---|---|---|---|"]
    labels = {f: (label + (f" ({unit})" if unit else "")) for label, f, unit in COMPARED}
    bench_misses = []
    for figure, corner, predicted, found in rows:
        ratio = predicted / found
        lines.append(f"| {labels[figure]} | {corner} | {_fmt(predicted)} | {_fmt(found)} | {ratio:.2f} |")
        if abs(ratio - 1) > BENCH_TOLERANCE:
            bench_misses.append(f"{labels[figure]} at {corner}: {_fmt(predicted)} predicted, {_fmt(found)} extracted")
    mc_misses = []
    notes = {
        "schematic": "The preamplifier alone is read from a DC sweep, the latch alone (with its NAND loads, inputs at "
                     "the predicted preamplifier output) from a binary search of its input, and the comparator from "
                     "the `offset` bench, each sample a run of its own with sign-off's model header and seed.",
        "extracted": "The 30 samples a corner that the sign-off's `offset` row judged, read from its run logs and "
                     "held to its values table, with no new simulation.",
    }
    for title_text, (command, source, comparisons) in (("schematic", schematic_mc), ("extracted", extracted_mc)):
        lines += ["", f"## Monte Carlo, {title_text}", "", f"`{command}`, {source}. {notes[title_text]}", "",
                  montecarlo_table(comparisons).rstrip("\n")]
        mc_misses += [f"{c.circuit} at {c.corner} ({c.netlist}, {c.samples} samples): {c.predicted_mv:.3g} mV "
                      f"predicted, {c.sigma_mv:.3g} mV sampled" for c in comparisons if c.verdict != "agrees"]
    benchmark_lines, same, meta = benchmark
    lines += ["", "## Benchmark", ""] + benchmark_lines
    if not same:
        chosen = ("no candidate, since none met the targets in ngspice" if meta["spice_choice"] == "none"
                  else meta["spice_choice"])
        bench_misses.append(f"the brute-force sweep chose {chosen}, the tables {meta['table_choice']}")
    lines += ["", "## Misses", "",
              "A Monte Carlo miss is a prediction outside the 95 % interval of the sampled sigma. A bench miss is a "
              f"prediction more than {100 * BENCH_TOLERANCE:g} % from the extracted figure.", ""]
    lines += [f"- {text}" for text in mc_misses + bench_misses] or ["- none"]
    lines += ["", *KNOWN]
    return "\n".join(lines) + "\n"


def report():
    """The text of the sizing report, from design/sizes.toml and every record."""
    from sizing import montecarlo
    sized = sizes.load(ROOT / "design" / "sizes.toml", "comparator")
    corners = _corners(["tt", "ss", "ff"])
    benchmark = read_benchmark()
    return report_text(sized, corners, read_record(), read_bench_record(),
                       montecarlo.read_record(montecarlo.SCHEMATIC_RECORD),
                       montecarlo.read_record(montecarlo.EXTRACTED_RECORD), benchmark)


def read_benchmark(path=BENCHMARK_RECORD):
    """The benchmark's section of the report, from its record."""
    keys = ("source", "table_cpu_s", "spice_cpu_s", "spice_wall_s", "runs", "table_choice", "spice_choice")
    from sizing import brute_force
    _, meta, body = records.read(path, brute_force.COLUMNS, keys, ModelError)
    rows = [dict(zip(brute_force.COLUMNS, row)) for row in body]
    try:
        table_cpu, spice_cpu = float(meta["table_cpu_s"]), float(meta["spice_cpu_s"])
        for row in rows:
            for name in ("offset_mv", "tau_ns", "decision_ns", "supply_ua", "cost"):
                row[name] = float(row[name])
    except ValueError:
        raise ModelError(f"{path}: cannot read its figures") from None
    same = meta["table_choice"] == meta["spice_choice"]
    text = [
        f"`python -m sizing.brute_force --write` (record in `data/comparator_benchmark.csv`), {meta['source']}. "
        f"It sizes the {len(rows) // 2} candidates below twice, with the same targets and cost: once from the tables, "
        "and once from ngspice runs of each candidate's schematic with the layout's wiring as capacitors to ground "
        "(the `preamp`, `current` and `decision` benches and a 20-sample `offset` Monte Carlo at every corner).",
        "",
        "| Method | CPU (s) | Chosen |",
        "|---|---|---|",
        f"| tables | {table_cpu:.2f} | {meta['table_choice']} |",
        f"| ngspice, {meta['runs']} runs | {spice_cpu:.0f} | {meta['spice_choice']} |",
        "",
        f"The ratio of the CPU times is {spice_cpu / table_cpu:.0f}, from this one run. "
        + ("Both land on the same sizes." if same else "The two do not land on the same sizes, a miss of the tables."),
        "",
        "| Candidate | Method | Offset (mV) | Tau (ns) | Decision (ns) | Supply (uA) | Meets the targets |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        text.append(f"| {row['candidate']} | {row['method']} | {row['offset_mv']:.3g} | {row['tau_ns']:.3g} "
                    f"| {row['decision_ns']:.3g} | {row['supply_ua']:.3g} | {row['meets']} |")
    return text, same, meta


def montecarlo_table(comparisons):
    from sizing import montecarlo
    return montecarlo.table(comparisons)


if __name__ == "__main__":
    sys.exit(main())
