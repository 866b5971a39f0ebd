"""Comparator predictions from the gm/ID tables and the mismatch grid."""
import functools
import math
from dataclasses import dataclass, field

from sizing import cells, schematic, tables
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
