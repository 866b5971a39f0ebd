"""Comparator predictions from the gm/ID tables and the mismatch grid."""
import functools
import math
from dataclasses import dataclass, field

import numpy as np

from sizing import cells, comparator_coupling, schematic, tables
from sizing.mismatch_tables import DENSITIES
from sizing.sizes import SizesError

DEVICES = cells.CELLS["comparator"].devices

# BIT CYCLE
VCM = 0.9  # V
BIT_NS = 166.667
SETTLE_NS = 83.3 - 60.0  # DAC step to CLK falling
TOP_FF = 185.0  # DAC top plate, a side

# Wiring of the extracted layout, fF a net, from the sign-off run on the netlist and layout
# of commit e7c814e, whose sizes the search picked. The search run again with this wiring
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

# KICKBACK AT THE DECISION
# Steps from the start of the kickback bench's window to the decision, in VDD, of the
# extracted nets when OUTP wins; the mirror image holds when OUTN wins. The losing x
# node has reached the latch tail and its output is back at VSS, the winning x node
# and output sit at the gates' threshold, and the gates' outputs are halfway.
GATE = "gate"  # the NAND's input threshold
DECISION_STEPS = {
    "high": {"CLK": -1.0, "clkb": 1.0, "xlat_xn": 1.0, "xlat_xp": GATE, "latp": GATE, "latn": 0.0,
             "setb": -0.5, "set": 0.5},
    "low": {"CLK": -1.0, "clkb": 1.0, "xlat_xp": 1.0, "xlat_xn": GATE, "latn": GATE, "latp": 0.0,
            "resetb": -0.5, "reset": 0.5},
}
PREAMP_SIDES = {"high": ("pap", "pan"), "low": ("pan", "pap")}  # (output pushed up, output pulled down)


class ModelError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def layout_coupling(path=comparator_coupling.COUPLING_RECORD):
    return comparator_coupling.read_record(path)[1]


def coupled_charge(couplings, net, steps, reference):
    """Charge (fC) that nets stepping by steps (V) put on net, less what they put on reference."""
    return sum((comparator_coupling.coupling(couplings, net, other)
                - comparator_coupling.coupling(couplings, reference, other)) * step
               for other, step in steps.items() if other not in (net, reference))


def decision_steps(sense, vdd, v_gate):
    return {net: (v_gate if share == GATE else share * vdd) for net, share in DECISION_STEPS[sense].items()}


def kickback_charge(couplings, sense, vdd, v_gate, preamp_step, cgd_pair):
    """Differential charge (fC) at the inputs at the decision of one sense. preamp_step (V) is
    the split of the preamplifier outputs, which reaches each input through its half of the
    pair's gate-drain capacitance cgd_pair (fF) and the wiring."""
    up, down = PREAMP_SIDES[sense]
    steps = decision_steps(sense, vdd, v_gate)
    steps.update({up: preamp_step / 2, down: -preamp_step / 2})
    # INP's half of the pair drains to pan, INN's to pap
    device = cgd_pair * (steps["pan"] - steps["pap"])
    return coupled_charge(couplings, "INP", steps, "INN") + device


def worst_kickback(charges):
    """(sense, charge) of the larger magnitude."""
    if not charges:
        raise ModelError("no kickback charges to compare")
    return max(charges.items(), key=lambda item: abs(item[1]))


def gate_threshold(n, p, logic_n, logic_p, vdd):
    """Input voltage at which the NAND's two series NMOS match its PMOS with the output at VDD/2."""
    return _solve(lambda v: n.current(logic_n, v, vdd / 2) / 2 - p.current(logic_p, vdd - v, vdd / 2),
                  0.05 * vdd, 0.95 * vdd)


def triode_gate_charge(look, dev, vsg, vds_saturated):
    """Gate charge (fC) that a device gives up when its drain leaves the source for saturation, from cgg
    at vds = 0 (straight on from the table's two least vds) less cgg at vds_saturated, over the gate swing."""
    first, second = (float(v) for v in look.table.axes[1][:2])
    low = look.table.curve("cgg_w_ff_um", dev.l, first)
    next_up = look.table.curve("cgg_w_ff_um", dev.l, second)
    high = look.table.curve("cgg_w_ff_um", dev.l, look._vds(vds_saturated))
    gates = look.table.axes[2]
    excess = [float(a + (a - b) * first / (second - first) - c) for a, b, c in zip(low, next_up, high)]
    charge = 0.0
    for index in range(1, len(gates)):
        top = min(float(gates[index]), vsg)
        bottom = float(gates[index - 1])
        if top <= bottom:
            break
        weight = (top - bottom) / (float(gates[index]) - bottom)
        end = excess[index - 1] + weight * (excess[index] - excess[index - 1])
        charge += (top - bottom) * (excess[index - 1] + end) / 2
    return dev.w * charge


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
        densities = DENSITIES[self.device]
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


def load_tables(corners, data=tables.DATA):
    """Every table of the corners, so that one that cannot be read fails before the candidates,
    and not as a candidate without an operating point."""
    for corner in corners:
        for device in ("nfet_01v8", "pfet_01v8"):
            _lookup(device, corner.name, str(data))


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


def offset_sigma(pair_mv, load_mv, latch_mv, settled_gain, in_place_gain=None):
    """Input-referred sigma: the pair, the loads already referred to the input, and the latch
    divided by the gain that the preamplifier reaches by CLK falling. With the gain that the
    latch sees in place, the latch and the loads' share at CLK falling are divided by it."""
    in_place_gain = settled_gain if in_place_gain is None else in_place_gain
    if settled_gain <= 0 or in_place_gain <= 0:
        raise ModelError(f"the preamplifier gain must be positive, got {settled_gain:g} settled and "
                         f"{in_place_gain:g} in place")
    return _rss(pair_mv, load_mv * settled_gain / in_place_gain, latch_mv / in_place_gain)


def latch_in_place_sigma(load_mv, latch_mv, settled_gain, in_place_gain):
    """Sigma of the latch inputs' difference at CLK falling at the trip point: the latch's own
    offset scaled by the gains' ratio, and what the loads leave of theirs."""
    ratio = settled_gain / in_place_gain
    return _rss(latch_mv * ratio, load_mv * settled_gain * (1 - ratio))


# LATCH IN PLACE
# When CLK falls the latch tail rises from where the reset left it, and the latch input's
# gate takes charge from the preamplifier outputs. They are lifted, and their difference,
# with the latch's own threshold offset at the same gates, is shared onto the larger gate
# capacitance. The lift cuts the diode loads' current, and while they recover the input
# pair's current difference builds the outputs' difference faster than the settled gain.
# The latch integrates its input over its two charging phases, so it decides on the mean.

IN_PLACE_STEPS = 100  # over the charging phases
LIFT_POINTS = 9  # load current and gm over the lift


def reset_tail_vsg(look, dev, c_tail, reset_ns, vds):
    """Source-gate voltage of the latch input when CLK falls. While CLK is high the pair bleeds
    the tail's charge into the reset x nodes, and in weak inversion the current falls as 1/t,
    so the tail stops where the pair passes C_tail n Ut / t_reset."""
    density = LATCH_RESET_UA_UM
    for _ in range(50):
        vsg = look.table.vgs_at(dev.l, vds, density)
        slope = 1 / look.table.value("gm_id_per_v", dev.l, vds, vsg)  # n Ut
        new = c_tail * slope / reset_ns / (2 * dev.w)  # fF V / ns = uA
        if abs(new - density) <= 1e-6 * density:
            return look.table.vgs_at(dev.l, vds, new)
        density = new
    raise ModelError(f"no reset level of the latch tail found for {dev.name}")


def source_charge(look, dev, vds, low, high):
    """Charge (fC) that a gate takes from its node while its source rises from low to high
    source-gate voltage, the drain held."""
    gates = look.table.axes[2]
    curve = look.table.curve("cgs_w_ff_um", dev.l, vds)
    points = np.linspace(low, high, 41)
    return dev.w * float(np.trapezoid(np.interp(points, gates, curve), points))


def in_place_gain(settled, gm_in, gds, share, lift_v, window_ns, c_eval, load, steps=IN_PLACE_STEPS):
    """(mean gain from the input to the latch inputs, mean share of a difference held at CLK falling)
    over the window. `load(lift)` gives a diode load's current less its settled current (uA) and its
    gm (uS) with its output lifted by lift (V); gds (uS) is the pair's and the load's together."""
    if not (window_ns > 0 and c_eval > 0 and 0 < share <= 1 and lift_v >= 0):
        raise ModelError(f"no in-place gain over {window_ns:g} ns with {c_eval:g} fF, a share of {share:g} "
                         f"and a lift of {lift_v:g} V")
    step = window_ns / steps
    lift, gain, seen = lift_v, settled * share, share
    gain_sum = seen_sum = 0.0
    for _ in range(steps):
        current, gm = load(lift)
        conductance = gm + gds
        if conductance <= 0:
            raise ModelError(f"the preamplifier output has no conductance at a lift of {lift:g} V")
        decay = math.exp(-conductance * step / c_eval)
        held = c_eval / conductance * (1 - decay)  # ns, the step's integral of the decay
        target = gm_in / conductance
        gain_sum += target * step + (gain - target) * held
        seen_sum += step + (seen - 1) * held
        gain, seen = target + (gain - target) * decay, 1 + (seen - 1) * decay
        lift = max(lift + current * step / c_eval, 0.0)
    return gain_sum / window_ns, seen_sum / window_ns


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
    """Every figure at one corner (a kit_header.Corner). Raises ModelError or TableError where the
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

    # LATCH IN PLACE
    # The x nodes sit at VSS while the tail rises, so the latch input is read in saturation
    saturated = p.vds_range[1]
    vsg_reset = reset_tail_vsg(p, latch_in, node("lat/tail"), BIT_NS / 2, saturated)
    vsg_eval = v_tail - out_cm
    gate_reset = latch_in.w * p.table.value("cgg_w_ff_um", latch_in.l, saturated, vsg_reset)
    gate_eval = latch_in.w * p.table.value("cgg_w_ff_um", latch_in.l, saturated, vsg_eval)
    c_reset = c_out - c_latch_in + gate_reset
    c_eval = c_out - c_latch_in + gate_eval
    lift = source_charge(p, latch_in, saturated, vsg_reset, vsg_eval) / c_eval
    lifts = np.linspace(0.0, lift, LIFT_POINTS)
    load_current = [p.current(load, vsg_load - v, vsg_load - v) for v in lifts]
    load_gm = [p.table.value("gm_id_per_v", load.l, p._vds(vsg_load - v), vsg_load - v) * current
               for v, current in zip(lifts, load_current)]

    def lifted_load(v):
        return float(np.interp(v, lifts, load_current)) - load_current[0], float(np.interp(v, lifts, load_gm))

    mean_gain, mean_share = in_place_gain(settled, gm_in, gds_in + gds_load, c_reset / c_eval, lift,
                                          t_first + t_second, c_eval, lifted_load)
    gain_in_place = mean_gain / mean_share
    offset_mv = offset_sigma(pair_mv, load_mv, latch_mv, settled, gain_in_place)
    terms.update(latch_reset_tail_v=out_cm + vsg_reset, latch_gate_reset_ff=gate_reset, preamp_lift_mv=1e3 * lift,
                 latch_share=c_reset / c_eval, in_place_gain=gain_in_place,
                 latch_in_place_mv=latch_in_place_sigma(load_mv, latch_mv, settled, gain_in_place))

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
    # At the decision the losing latch input ends in triode with its drain at the tail and
    # the winning one in saturation. The difference of their gate charges and the latch's
    # nets through the wiring split the preamplifier outputs, which reach the inputs through
    # the pair's gate-drain capacitance and the wiring. The latch's and gates' nets also
    # couple onto the inputs directly. The schematic has no couplings.
    couplings = layout_coupling() if wiring else {}
    v_gate = gate_threshold(n, p, dev["logic_n"], dev["logic_p"], vdd)
    latch_charge = triode_gate_charge(p, latch_in, v_tail - out_cm, v_tail - v_gate)
    bridge = comparator_coupling.coupling(couplings, "pap", "pan")
    charges, splits = {}, {}
    for sense, (up, down) in PREAMP_SIDES.items():
        wired = coupled_charge(couplings, up, decision_steps(sense, vdd, v_gate), down)
        splits[sense] = (latch_charge + wired) / (c_out + bridge)
        charges[sense] = kickback_charge(couplings, sense, vdd, v_gate, splits[sense], pair.w * cgd_pair)
    worst_sense, worst_charge = worst_kickback(charges)
    kickback = abs(worst_charge)  # fC
    terms.update(gate_threshold_v=v_gate, latch_gate_charge_fc=latch_charge, preamp_split_mv=1e3 * splits[worst_sense],
                 kickback_direct_fc=coupled_charge(couplings, "INP", decision_steps(worst_sense, vdd, v_gate), "INN"))

    area = gate_area(sizes)
    return Prediction(
        corner.name, tail, out_cm, pair_mv, load_mv, preamp_mv, latch_mv, gain, tau, settled, offset_mv,
        decision, supply, input_ff, kickback, area, terms,
    )
