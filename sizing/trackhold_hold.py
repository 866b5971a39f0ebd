"""Hold capacitor and sampling switch of the track-and-hold, predicted by hand and simulated."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sizing import decks, kit_header, records, runner
from sizing.kit_header import Corner
from sizing.sizes import KITS, SizesError
from sizing.trackhold_search import INPUT_HIGH_V, INPUT_LOW_V
from sizing.trackhold_circuits import (FF_HOT_LOW, SIZES, SS_COLD_LOW, read_sizes, CircuitError, Follower, Switch, bias_module,
                                       follower_module, sampler_module)

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "trackhold_hold"
RECORD = ROOT / "data" / "trackhold_hold.csv"
COMMAND = "python -m sizing.trackhold_hold"

RANGE_V = (INPUT_LOW_V, INPUT_HIGH_V)  # each input side, at the sampling switch
CYCLE_NS = 166.667  # one bit cycle of the tile
EDGE_NS = 0.2  # gate edges of the switch and of its dummy
HOLD_NS = 5 * CYCLE_NS  # comparison cycles 1 to 5
OPEN_NS = 20.0  # the switch opens here in the pedestal runs
PEDESTAL_READ_NS = 20.0  # after the edge, when H is read again
NOISE_TEMP_C = 85.0  # the hottest corner
NOISE_LIMIT_MV = 0.1  # rms on one hold node
PEDESTAL_LIMIT = 0.001  # change of the pedestal across the range, over the range
DROOP_LIMIT_MV = 0.25  # over the hold, half of the th_droop row
GATE_LIMIT = 0.02  # follower gate over the hold MIM
SETTLE_LIMIT_MV = 0.1  # H against IN at the end of the track cycle
SIDES_UM = tuple(range(4, 61))  # candidate sides of the square hold MIM
SLOPE_FACTOR = 1.35  # n of the follower's PMOS, which runs in weak inversion
JOBS_AT_ONCE = 2
# The default reltol leaves Newton errors of half a millivolt on H, larger than the pedestal
# and the droop that we read, so every run is tightened well past it.
OPTIONS = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15 chgtol=1e-18"

BOLTZMANN = 1.380649e-23  # J/K
EPSILON_OX = 3.9 * 8.8541878128e-3  # fF/um, SiO2

SS_HOT_LOW = Corner("ss_hot_low", "ss", 1.62, 85.0)
LEAKAGE_CORNERS = (SS_HOT_LOW, FF_HOT_LOW)
SETTLE_CORNER = SS_COLD_LOW

# devices whose gates sit on H
GATE_DEVICES = {"class_a": ("pull_down",), "push_pull": ("pull_down", "replica_p"), "fvf": ("pull_down",)}


class HoldError(RuntimeError):
    pass


# KIT

NUMBER = r"([0-9.]+(?:[eE][-+]?[0-9]+)?)"

def _kit_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HoldError(f"{path}: cannot read the kit's model ({error.strerror})") from None


@dataclass(frozen=True)
class Kit:
    name: str
    mim_area_ff_um2: float  # sw_cap_mim_ca
    mim_grow_um: float  # sw_cap_mim_dw, added to each side
    oxide_nm: dict  # device type: toxe

    def mim_ff(self, side):
        return self.mim_area_ff_um2 * (side + self.mim_grow_um) ** 2

    def cox_ff_um2(self, device):
        return EPSILON_OX / (self.oxide_nm[device] * 1e-3)


def read_kit(kit="sky130A"):
    """The MIM's area term and side growth, and each device's oxide, from the kit's own model files."""
    try:
        root = kit_header.kit_root(kit) / "continuous"
    except SizesError as error:
        raise HoldError(str(error)) from None
    cap = _kit_text(root / "parameters_cap_nom.spice")
    terms = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*{NUMBER}", cap)
        if not found:
            raise HoldError(f"{root / 'parameters_cap_nom.spice'}: no {name}")
        terms[name] = float(found.group(1))
    fets = _kit_text(root / "models_fet.spice")
    oxide = {}
    for device, model in KITS[kit].items():
        start = re.search(rf"(?m)^\.subckt\s+{model}\s", fets)
        found = re.search(rf"toxe\s*=\s*{NUMBER}", fets[start.end():]) if start else None
        if not found:
            raise HoldError(f"{root / 'models_fet.spice'}: no toxe for {model}")
        oxide[device] = float(found.group(1)) * 1e9
    return Kit(kit, terms["sw_cap_mim_ca"] * 1e15, terms["sw_cap_mim_dw"] * 1e6, oxide)


# HAND FORMULAS

def ktc_noise_mv(capacitance_ff, temp_c=NOISE_TEMP_C):
    if not capacitance_ff > 0:
        raise HoldError(f"a hold capacitance of {capacitance_ff!r} fF has no kT/C noise")
    return 1e3 * math.sqrt(BOLTZMANN * (temp_c + 273.15) / (capacitance_ff * 1e-15))


def channel_charge_fc(device, cox, vgs):
    """W L Cox (VGS - VT) of one device at its operating point, effective sizes."""
    return device["weff_um"] * device["leff_um"] * cox * max(vgs - device["vth_v"], 0.0)


def pedestal_mv(switch_point, dummy_point, vin, vdd, cox, node_ff, dummy=True):
    """Step of H when the switch opens. The switch leaves half its channel charge on H, and its
    overlap couples the rest of its gate's fall once it is off. The dummy's gate rises in antiphase,
    so after that instant its overlaps couple the same swing back and its channel forms from H."""
    turn_off = vin + switch_point["vth_v"]
    charge = -channel_charge_fc(switch_point, cox, vdd - vin) / 2 - switch_point["overlap_ff"] * turn_off
    if dummy:
        # the part of the dummy's channel that formed before the switch opened came from IN
        formed = max(vdd - turn_off - vin, 0.0)
        charge += (2 * dummy_point["overlap_ff"] * turn_off + channel_charge_fc(dummy_point, cox, vdd - vin)
                   - channel_charge_fc(dummy_point, cox, min(formed, vdd - vin)))
    return 1e3 * charge / node_ff


def droop_mv(leakage_pa, node_ff, hold_ns=HOLD_NS):
    """Change of H over the hold from a current into it."""
    return leakage_pa * 1e-12 * hold_ns * 1e-9 / (node_ff * 1e-15) * 1e3


def track_error_mv(step_v, node_ff, conductance_us, time_ns=CYCLE_NS - EDGE_NS):
    tau_ns = node_ff / conductance_us
    return 1e3 * abs(step_v) * math.exp(-time_ns / tau_ns)


def gate_hand_ff(follower, kit, slope=SLOPE_FACTOR):
    """W L Cox (n - 1) / n of the gates on H, the depletion charge's share of a device in weak inversion."""
    return sum(follower.devices[name].w * follower.devices[name].l * kit.cox_ff_um2(follower.devices[name].type)
               for name in GATE_DEVICES[follower.kind]) * (slope - 1) / slope


# DECKS

def channel_modules(follower, switch):
    bare = decks.Module("sampler_bare", ["IN", "H", "S", "SB", "VSS"])
    bare.add("switch", decks.Mos("nfet_01v8", switch.w, switch.l), "IN", "S", "H", "VSS")
    bare.add("hold", decks.Mim(switch.hold_um, switch.hold_um), "H", "VSS")
    modules = [sampler_module(switch), bare, follower_module(follower), bias_module(follower)]
    for name, sampler in (("channel", "sampler"), ("channel_bare", "sampler_bare")):
        module = decks.Module(name, ["IN", "H", "OUT", "S", "SB", "VDD", "VSS"])
        module.add("sampler", sampler, "IN", "H", "S", "SB", "VSS")
        module.add("follower", "follower", "H", "OUT", "PB", "VDD", "VSS")
        module.add("bias", "follower_bias", "PB", "VDD")
        module.add("reference", decks.Idc(f"{follower.iref_ua:g}u"), "PB", "VSS")
        modules.append(module)
    return modules


def subcircuits(follower, switch):
    return "".join(decks.plain([module], module.name) for module in channel_modules(follower, switch))


def model(device):
    return KITS["sky130A"][device]


def mos_line(name, nets, device, w, l):
    return f"x{name} {nets} {model(device)} w={w:g} l={l:g} " + decks.MOS_PARAMS


# One switch and one dummy a range end, on and settled, to read the hand formulas' operating point
PROBE_VALUES = {"vth": "vth_v", "weff": "weff_um", "leff": "leff_um", "cgso": "overlap_ff", "gds": "gds_us"}
PROBE_SCALE = {"vth": 1.0, "weff": 1e6, "leff": 1e6, "cgso": 1e15, "gds": 1e6}


def probe_lines(switch):
    netlist, control = [], []
    for end, vin in enumerate(RANGE_V):
        netlist.append(f"vprobe{end} probe{end} 0 {vin:g}")
        for part, width in (("switch", switch.w), ("dummy", switch.w / 2)):
            netlist.append(mos_line(f"{part}{end}", f"probe{end} vdd probe{end} 0", "nfet_01v8", width, switch.l))
            for value, key in PROBE_VALUES.items():
                name = f"{part}{end}_{key}"
                control += [f"let {name} = {PROBE_SCALE[value]:g} * @m.x{part}{end}.m{model('nfet_01v8')}[{value}]",
                            f"echo {name} = $&{name}"]
    return netlist, control


def gate_lines(follower, channel):
    terms = []
    for name in GATE_DEVICES[follower.kind]:
        device = model(follower.devices[name].type)
        count = follower.copies(name)
        for copy in ([name] if count == 1 else [f"{name}_{index + 1}" for index in range(count)]):
            terms.append(f"@m.xc{channel}.xfollower.x{copy}.m{device}[cgg]")
    return [f"let gate{channel}_ff = 1e15 * ({' + '.join(terms)})", f"echo gate{channel}_ff = $&gate{channel}_ff"]


def deck_text(title, corner, follower, switch, netlist, control, kit="sky130A"):
    return "\n".join([
        f"* {title}",
        kit_header.header(corner, False, 1, kit).rstrip("\n"),
        OPTIONS,
        subcircuits(follower, switch).rstrip("\n"),
        "vdd vdd 0 {vdd}",
        *netlist,
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


PEDESTAL_CASES = tuple((vin, dummy) for dummy in (True, False) for vin in RANGE_V)


def pedestal_deck(corner, follower, switch, kit="sky130A"):
    """The switch opens at OPEN_NS with the dummy's edge in antiphase, each range end with and without the dummy."""
    start, stop = OPEN_NS * 1e-9, (OPEN_NS + EDGE_NS) * 1e-9
    netlist = [f"vs s 0 pwl(0 {{vdd}} {start:g} {{vdd}} {stop:g} 0)",
               f"vsb sb 0 pwl(0 0 {start:g} 0 {stop:g} {{vdd}})"]
    control = ["op"]
    for channel, (vin, dummy) in enumerate(PEDESTAL_CASES):
        netlist += [f"vin{channel} in{channel} 0 {vin:g}",
                    f"xc{channel} in{channel} h{channel} out{channel} s sb vdd 0 {'channel' if dummy else 'channel_bare'}"]
        control += gate_lines(follower, channel)
    probes, probe_control = probe_lines(switch)
    netlist += probes
    control += probe_control
    before, after = OPEN_NS - 1, OPEN_NS + EDGE_NS + PEDESTAL_READ_NS
    control.append(f"tran 0.02n {after + 1:g}n 0 0.1n")
    for channel, (vin, _) in enumerate(PEDESTAL_CASES):
        control += [f"meas tran before{channel} find v(h{channel}) at={before:g}n",
                    f"meas tran after{channel} find v(h{channel}) at={after:g}n",
                    f"let tracked{channel}_mv = 1e3 * (before{channel} - {vin:g})",
                    f"let step{channel}_mv = 1e3 * (after{channel} - before{channel})",
                    f"echo tracked{channel}_mv = $&tracked{channel}_mv",
                    f"echo step{channel}_mv = $&step{channel}_mv"]
    return deck_text(f"pedestal of the hold switch at {corner.name}", corner, follower, switch, netlist, control, kit)


# The input at one end, H starting at the other end and at the same end
LEAKAGE_CASES = tuple((vin, start) for vin in RANGE_V for start in (RANGE_V[1] + RANGE_V[0] - vin, vin))


def leakage_deck(corner, follower, switch, kit="sky130A"):
    """Free channels droop from .ic over the hold. Forced copies give the current into H at the op point."""
    netlist = ["vs s 0 0", "vsb sb 0 {vdd}"]
    control = ["op"]
    count = len(LEAKAGE_CASES)
    for case, (vin, start) in enumerate(LEAKAGE_CASES):
        free, forced = case, case + count
        netlist += [f"vin{case} in{case} 0 {vin:g}",
                    f"xc{free} in{case} h{free} out{free} s sb vdd 0 channel",
                    f".ic v(h{free})={start:g}",
                    f"xc{forced} in{case} h{forced} out{forced} s sb vdd 0 channel",
                    f"vhold{forced} h{forced} 0 {start:g}"]
        # a source's current runs from its + node through it, so this is the current that flows into H
        control += [f"let into{case}_pa = 1e12 * i(vhold{forced})", f"echo into{case}_pa = $&into{case}_pa"]
    control.append(f"tran 1n {HOLD_NS + 1:g}n 0 5n")
    for case, (_, start) in enumerate(LEAKAGE_CASES):
        control += [f"meas tran start{case} find v(h{case}) at=0",
                    f"meas tran end{case} find v(h{case}) at={HOLD_NS:g}n",
                    f"let change{case}_mv = 1e3 * (end{case} - start{case})",
                    f"let held{case}_mv = 1e3 * (start{case} - {start:g})",
                    f"echo change{case}_mv = $&change{case}_mv",
                    f"echo held{case}_mv = $&held{case}_mv"]
    return deck_text(f"leakage of the off hold switch at {corner.name}", corner, follower, switch, netlist, control,
                     kit)


# H starts at the far end of the range and tracks through the switch for the track cycle
SETTLE_CASES = ((RANGE_V[1], RANGE_V[0]), (RANGE_V[0], RANGE_V[1]))


def settle_deck(corner, follower, switch, kit="sky130A"):
    netlist = ["vs s 0 {vdd}", "vsb sb 0 0"]
    control = ["op"]
    for case, (vin, start) in enumerate(SETTLE_CASES):
        netlist += [f"vin{case} in{case} 0 {vin:g}",
                    f"xc{case} in{case} h{case} out{case} s sb vdd 0 channel",
                    f".ic v(h{case})={start:g}"]
    probes, probe_control = probe_lines(switch)
    netlist += probes
    control += probe_control
    end = CYCLE_NS - EDGE_NS
    control.append(f"tran 0.05n {end + 1:g}n 0 0.5n")
    for case, (vin, start) in enumerate(SETTLE_CASES):
        control += [f"meas tran first{case} find v(h{case}) at=0",
                    f"meas tran last{case} find v(h{case}) at={end:g}n",
                    f"let started{case}_mv = 1e3 * (first{case} - {start:g})",
                    f"let error{case}_mv = 1e3 * (last{case} - {vin:g})",
                    f"echo started{case}_mv = $&started{case}_mv",
                    f"echo error{case}_mv = $&error{case}_mv"]
    return deck_text(f"track settling of the hold node at {corner.name}", corner, follower, switch, netlist,
                     control, kit)


# RUNS

def probe_names():
    return tuple(f"{part}{end}_{key}" for end in range(len(RANGE_V)) for part in ("switch", "dummy")
                 for key in PROBE_VALUES.values())


def figure_names(kind):
    if kind == "pedestal":
        return (tuple(f"gate{channel}_ff" for channel in range(len(PEDESTAL_CASES))) + probe_names()
                + tuple(f"{name}{channel}_mv" for channel in range(len(PEDESTAL_CASES))
                        for name in ("tracked", "step")))
    if kind == "leakage":
        return tuple(f"{name}{case}_{unit}" for case in range(len(LEAKAGE_CASES))
                     for name, unit in (("into", "pa"), ("change", "mv"), ("held", "mv")))
    if kind == "settle":
        return probe_names() + tuple(f"{name}{case}_mv" for case in range(len(SETTLE_CASES))
                                     for name in ("started", "error"))
    raise HoldError(f"unknown run {kind!r}")


DECKS = {"pedestal": pedestal_deck, "leakage": leakage_deck, "settle": settle_deck}


@dataclass(frozen=True)
class Run:
    kind: str
    corner: Corner
    follower: Follower
    switch: Switch
    folder: Path
    kit: str = "sky130A"

    @property
    def name(self):
        return f"{self.kind}_{self.corner.name}_s{self.switch.hold_um:g}"


def read_log(log, kind, where):
    return runner.read_figures(log, figure_names(kind), where, HoldError)


def simulate(run):
    """(figures, CPU seconds) of one run in its own folder."""
    text = DECKS[run.kind](run.corner, run.follower, run.switch, run.kit)
    folder = Path(run.folder) / run.name
    log, cpu = runner.run_deck(folder, {"run.sp": text}, error=HoldError)
    return read_log(log, run.kind, folder / "run.log"), cpu


def plan(follower, switch, folder=FOLDER, kit="sky130A"):
    pedestal = [Run("pedestal", corner, follower, switch, folder, kit) for corner in kit_header.corners().values()]
    leakage = [Run("leakage", corner, follower, switch, folder, kit) for corner in LEAKAGE_CORNERS]
    return pedestal + leakage + [Run("settle", SETTLE_CORNER, follower, switch, folder, kit)]


def simulate_all(runs, jobs_at_once=JOBS_AT_ONCE):
    results = runner.map_runs(simulate, runs, jobs_at_once, HoldError)
    return {(run.kind, run.corner.name): figures for run, (figures, _) in zip(runs, results)}, \
        sum(cpu for _, cpu in results)


# FIGURES

def point(figures, part, end):
    return {key: figures[f"{part}{end}_{key}"] for key in PROBE_VALUES.values()}


@dataclass(frozen=True)
class Figure:
    name: str
    corner: str
    case: str
    unit: str
    predicted: float
    simulated: float = math.nan
    limit: float = math.nan

    @property
    def judged(self):
        """The simulated figure where there is one, else the prediction."""
        return abs(self.predicted if math.isnan(self.simulated) else self.simulated)

    @property
    def verdict(self):
        if math.isnan(self.limit):
            return ""
        return "meets" if self.judged <= self.limit else "miss"


def gate_ff(simulated):
    """The largest simulated gate load of the follower over the pedestal runs."""
    values = [figures[f"gate{channel}_ff"] for (kind, _), figures in simulated.items() if kind == "pedestal"
              for channel in range(len(PEDESTAL_CASES))]
    if not values:
        raise HoldError("no pedestal run, so the follower's gate load is unknown")
    return max(values)


@dataclass(frozen=True)
class Simulated:
    """Figures that do not depend on the hold MIM's side, taken from runs at one side."""
    side_um: float
    gate_ff: float
    charge_fc: dict  # (corner, vin, dummy): step times the node capacitance
    leakage_pa: dict  # (corner, vin, start): current into H at the op point
    change_mv: dict  # (corner, vin, start): change of H over the hold, at side_um
    tracked_mv: dict
    settle_mv: dict  # (vin, start): H against IN at the end of the track cycle, at side_um
    points: dict  # (corner, part, end): operating point of a probe device


def collect(simulated, side_um, kit):
    gate = gate_ff(simulated)
    node = kit.mim_ff(side_um) + gate
    charge, leakage, change, tracked, settle, points = {}, {}, {}, {}, {}, {}
    for (kind, corner), figures in simulated.items():
        if kind == "pedestal":
            for channel, (vin, dummy) in enumerate(PEDESTAL_CASES):
                charge[corner, vin, dummy] = figures[f"step{channel}_mv"] * node / 1e3
                tracked[corner, vin, dummy] = figures[f"tracked{channel}_mv"]
        if kind == "leakage":
            for case, (vin, start) in enumerate(LEAKAGE_CASES):
                leakage[corner, vin, start] = figures[f"into{case}_pa"]
                change[corner, vin, start] = figures[f"change{case}_mv"]
        if kind == "settle":
            for case, (vin, start) in enumerate(SETTLE_CASES):
                settle[vin, start] = figures[f"error{case}_mv"]
        if kind in ("pedestal", "settle"):
            for end in range(len(RANGE_V)):
                for part in ("switch", "dummy"):
                    points[corner, part, end] = point(figures, part, end)
    return Simulated(side_um, gate, charge, leakage, change, tracked, settle, points)


def figures_at(side, follower, switch, simulated, kit, confirmed=False):
    """Every figure at one side. Side-free quantities of the runs are scaled to it. With `confirmed`
    the runs were made at this side, and their own figures are shown."""
    mim = kit.mim_ff(side)
    node = mim + simulated.gate_ff
    cox = kit.cox_ff_um2("nfet_01v8")
    span_mv = 1e3 * (RANGE_V[1] - RANGE_V[0])
    found = [Figure("ktc_noise", f"{NOISE_TEMP_C:g} C", "hold MIM", "mV rms", ktc_noise_mv(mim),
                    limit=NOISE_LIMIT_MV)]

    # PEDESTAL
    for corner in kit_header.corners().values():
        steps = {}
        for dummy in (True, False):
            for end, vin in enumerate(RANGE_V):
                predicted = pedestal_mv(simulated.points[corner.name, "switch", end],
                                        simulated.points[corner.name, "dummy", end], vin, corner.vdd, cox, node, dummy)
                measured = 1e3 * simulated.charge_fc[corner.name, vin, dummy] / node
                steps[dummy, vin] = (predicted, measured)
                found.append(Figure("pedestal" if dummy else "pedestal_without_dummy", corner.name,
                                    f"in {vin:g} V", "mV", predicted, measured))
        low, high = steps[True, RANGE_V[0]], steps[True, RANGE_V[1]]
        found.append(Figure("pedestal_change", corner.name, f"in {RANGE_V[0]:g} to {RANGE_V[1]:g} V", "mV",
                            high[0] - low[0], high[1] - low[1], PEDESTAL_LIMIT * span_mv))

    # DROOP
    for (corner, vin, start), current in simulated.leakage_pa.items():
        case = f"in {vin:g} V, H from {start:g} V"
        found.append(Figure("leakage", corner, case, "pA", current))
        measured = simulated.change_mv[corner, vin, start] if confirmed else math.nan
        found.append(Figure("droop", corner, case, "mV", droop_mv(current, node), measured, DROOP_LIMIT_MV))

    # GATE LOAD
    found.append(Figure("gate_fraction", "tt, ss, ff", "follower gate over hold MIM", "",
                        gate_hand_ff(follower, kit) / mim, simulated.gate_ff / mim, GATE_LIMIT))

    # TRACK SETTLING
    for (vin, start), error in simulated.settle_mv.items():
        end = RANGE_V.index(vin)
        conductance = simulated.points[SETTLE_CORNER.name, "switch", end]["gds_us"]
        measured = error if confirmed else math.nan
        found.append(Figure("track_settling", SETTLE_CORNER.name, f"in {vin:g} V, H from {start:g} V", "mV",
                            track_error_mv(vin - start, node, conductance), measured, SETTLE_LIMIT_MV))
    return found


def limited(figures):
    return [figure for figure in figures if not math.isnan(figure.limit)]


def choose(candidates):
    """The smallest side whose every limited figure meets its limit; candidates is {side: figures}."""
    for side in sorted(candidates):
        if all(figure.verdict == "meets" for figure in limited(candidates[side])):
            return side
    raise HoldError(f"no side from {min(candidates):g} to {max(candidates):g} um meets every limit")


def check_runs(simulated, tolerance_mv=0.05):
    """The runs must have started where they were put: H at IN before the edge, at .ic in the others."""
    for key, value in simulated.tracked_mv.items():
        if abs(value) > tolerance_mv:
            raise HoldError(f"H sits {value:.3g} mV from IN before the switch opens at {key}")


# RECORD

COLUMNS = ("figure", "corner", "case", "side_um", "unit", "predicted", "simulated", "limit", "verdict")


def rows(figures, side):
    def shown_value(value):
        return "" if math.isnan(value) else f"{value:.4g}"
    return [[figure.name, figure.corner, figure.case, f"{side:g}", figure.unit, shown_value(figure.predicted),
             shown_value(figure.simulated), shown_value(figure.limit), figure.verdict] for figure in figures]


def table(figures, side, title):
    lines = [title, f"{'figure':<24}{'corner':<14}{'case':<26}{'unit':<8}{'predicted':>11}{'simulated':>11}"
                    f"{'limit':>9}  verdict"]
    for row in rows(figures, side):
        name, corner, case, _, unit, predicted, measured, limit, verdict = row
        lines.append(f"{name:<24}{corner:<14}{case:<26}{unit:<8}{predicted:>11}{measured:>11}{limit:>9}  {verdict}")
    return lines


def write_record(path, command, meta, table_rows):
    records.write(path, command, meta, COLUMNS, table_rows)


# COMMAND LINE

def run(follower, switch, folder=FOLDER, kit="sky130A",
        sides=SIDES_UM, jobs_at_once=JOBS_AT_ONCE):
    """(chosen side, its figures from runs at that side, every side's figures, the kit's terms, CPU seconds)."""
    hold_kit = read_kit(kit)
    first, cpu = simulate_all(plan(follower, switch, folder, kit), jobs_at_once)
    simulated = collect(first, switch.hold_um, hold_kit)
    check_runs(simulated)
    candidates = {side: figures_at(side, follower, switch, simulated, hold_kit) for side in sides}
    side = choose(candidates)
    chosen = Switch(switch.w, switch.l, float(side))
    if side == switch.hold_um:
        again = simulated
    else:
        second, more = simulate_all(plan(follower, chosen, folder, kit), jobs_at_once)
        cpu += more
        again = collect(second, side, hold_kit)
        check_runs(again)
    confirmed = figures_at(side, follower, chosen, again, hold_kit, confirmed=True)
    return side, confirmed, candidates, hold_kit, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size the track-and-hold's hold MIM against kT/C, "
                                     "pedestal, droop, gate load and track settling")
    parser.add_argument("--folder", default=str(FOLDER), help="where ngspice runs")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--sizes", default=str(SIZES), help="the [track_hold] follower and switch")
    parser.add_argument("--write", action="store_true", help=f"keep the figures in {records.shown(RECORD)}")
    args = parser.parse_args(argv)
    try:
        follower, switch, _ = read_sizes(args.sizes)
        side, confirmed, candidates, hold_kit, cpu = run(follower, switch, folder=Path(args.folder), kit=args.kit)
        print("\n".join(table(confirmed, side, f"hold MIM {side:g} x {side:g} um "
                                                f"({hold_kit.mim_ff(side):.1f} fF), runs at this side")))
        below = [side_um for side_um in candidates if side_um < side]
        refused = []
        if below:
            refused = [figure for figure in limited(candidates[max(below)]) if figure.verdict == "miss"]
            print("\n".join(table(refused, max(below), f"refused at {max(below):g} um, scaled from the first runs")))
        misses = [figure for figure in limited(confirmed) if figure.verdict != "meets"]
        print(f"info: ngspice took {cpu:.1f} s of CPU")
        if args.write:
            meta = {
                "source": records.describe_tree(HoldError),
                "kit": hold_kit.name,
                "models": "libs.tech/combined, MC_MM_SWITCH=0",
                "follower": f"{follower.kind}, [track_hold] of {records.shown(args.sizes)}",
                "switch_um": f"{switch.w:g}/{switch.l:g}, dummy {switch.w / 2:g}",
                "mim": f"{hold_kit.mim_area_ff_um2:g} fF/um2 on (side + {hold_kit.mim_grow_um:g} um) squared",
                "chosen_side_um": f"{side:g}",
                "first_runs_side_um": f"{switch.hold_um:g}",
                "ngspice": runner.ngspice_version(),
                "cpu_s": f"{cpu:.1f}",
                "note": ("predicted by hand formulas at each probe device's operating point and simulated in runs at "
                         "the chosen side; a limit is judged on the simulated figure where there is one, else on the "
                         "prediction; the last rows are the figures that refuse the next smaller side, scaled from "
                         "the first runs"),
            }
            extra = rows(refused, max(below)) if below else []
            write_record(RECORD, COMMAND + " --write", meta, rows(confirmed, side) + extra)
            print(f"wrote {records.shown(RECORD)}")
        if misses:
            print(f"error: {len(misses)} figures miss their limits at {side:g} um", file=sys.stderr)
            return 1
    except (HoldError, CircuitError, SizesError, records.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
