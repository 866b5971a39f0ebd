"""Transients of the follower candidates on the cdac's schematic, and the search for the least current."""
import dataclasses
import functools
import math
from pathlib import Path

from sizing import characterisation, decks, kit_header, records, runner, select_patterns
from sizing.trackhold_circuits import CROSSINGS, INPUT_HIGH_V, INPUT_LOW_V, VCM, Follower, bias_module, \
    follower_module, instance, sampler_module

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "trackhold"
CDAC = ROOT / "cells" / "cdac.spice"


# TILE TIMING
TBIT_NS = 166.667
TRESET_NS = 83.333  # top reset opens
STEP_DELAY_NS = 5.0  # bottom plates switch this long after the top reset opens
CLK_FALL_NS = 125.0
HOLD_OPEN_NS = 10.0  # the sampling switch opens this long before cycle 1
CYCLES = 5

SETTLE_LIMIT_MV = 0.35
MIN_GAIN = 0.8  # a follower out of its range settles fast to the wrong value
CIN_FF = 92.0  # comparator input a side, as the levels bench takes it
SHIFT_V = 0.15  # output above input at ff, 85 C, 1.62 V, the lowest outputs and largest steps
PHASES_DEG = tuple(5.625 + 11.25 * k for k in range(32))  # bin centres


class SearchError(runner.RunError):
    pass


# INPUTS

def check_range(low_v, high_v, vdd):
    for name, value in (("low", low_v), ("high", high_v)):
        if not math.isfinite(value):
            raise SearchError(f"the input range's {name} end must be finite, got {value!r}")
    if not 0 <= low_v < high_v:
        raise SearchError(f"the input range must run upwards from 0 V or more, got {low_v:g} to {high_v:g} V")
    if high_v >= vdd:
        raise SearchError(f"the input range's top {high_v:g} V is not below the supply {vdd:g} V, so the hold "
                          "switch could not stay off")
    return low_v, high_v


def tile_inputs(phase_deg, low_v=INPUT_LOW_V, high_v=INPUT_HIGH_V):
    """IP, IN, QP and QN at the tile's input for a phase at the range's full amplitude."""
    middle = (low_v + high_v) / 2
    half = (high_v - low_v) / 2
    i_v = half * math.cos(math.radians(phase_deg))
    q_v = half * math.sin(math.radians(phase_deg))
    return {"ip": middle + i_v, "in": middle - i_v, "qp": middle + q_v, "qn": middle - q_v}


def load_steps(phase_deg, shift_v, low_v=INPUT_LOW_V, high_v=INPUT_HIGH_V):
    """Every step that a follower's bottom plates take when they connect to it, in volts, for
    followers whose outputs sit `shift_v` above their inputs."""
    inputs = tile_inputs(phase_deg, low_v, high_v)
    differential = 2 * (high_v - low_v) / 2
    conversion = select_patterns.conversion(differential * math.cos(math.radians(phase_deg)),
                                            differential * math.sin(math.radians(phase_deg)))
    sides = {"VCM": (VCM, VCM), "IPOS": ("ip", "in"), "INEG": ("in", "ip"), "QPOS": ("qp", "qn"),
             "QNEG": ("qn", "qp")}

    def level(select, side):
        net = sides[select][side]
        return net if isinstance(net, float) else inputs[net] + shift_v

    steps = []
    parts = [select_patterns.ALL_VCM]
    for cycle in conversion.cycles:
        parts += [cycle.sample, cycle.compare]
    for before, after in zip(parts, parts[1:]):
        for old, new in zip(before, after):
            if new != "VCM" and new != old:
                steps += [abs(level(new, side) - level(old, side)) for side in (0, 1)]
    return steps


def worst_phase(shift_v, phases=PHASES_DEG, low_v=INPUT_LOW_V, high_v=INPUT_HIGH_V):
    """The phase whose conversion makes the largest load step, and on a tie the largest sum of steps."""
    if not phases:
        raise SearchError("no phases to choose from")
    scored = []
    for phase in phases:
        steps = load_steps(phase, shift_v, low_v, high_v)
        scored.append(((round(max(steps), 9), round(sum(steps), 9)), -phase, phase))
    return max(scored)[2]


# DECK

def spice_text(modules, top):
    return characterisation.QUOTED_NUMBER.sub(r"\1=\2", decks.render(modules, top, "plain"))


def select_lines(cycles):
    lines = []
    for group in range(len(select_patterns.GROUPS)):
        for select in select_patterns.SELECTS:
            net = f"sel_{group + 1}_{select.lower()}"
            lines += select_patterns.pwl_lines(f"V{net}", net, select_patterns.select_points(cycles, group, select))
    return lines


def deck(follower, switch, corner, phase_deg, ideal=None, low_v=INPUT_LOW_V, high_v=INPUT_HIGH_V,
         cdac=CDAC, probe=True, stand_in=None):
    """The four followers of the I and Q channels, sampled in a track cycle, on the cdac's schematic
    through cycles 1 to 5; with `ideal` ({net: volts}) the followers are DC sources instead. A
    `stand_in` is the text of a subcircuit `follower` (H OUT PB VDD VSS) that takes the follower's place."""
    check_range(low_v, high_v, corner.vdd)
    differential = high_v - low_v
    conversion = select_patterns.conversion(differential * math.cos(math.radians(phase_deg)),
                                            differential * math.sin(math.radians(phase_deg)))
    cycles = [select_patterns.Cycle(select_patterns.ALL_VCM, select_patterns.ALL_VCM), *conversion.cycles]
    inputs = tile_inputs(phase_deg, low_v, high_v)
    lines = [
        f"* track-and-hold followers on the cdac, {corner.name}, phase {phase_deg:g} degrees",
        kit_header.header(corner).rstrip("\n"),
        f".param tbit={TBIT_NS}n treset={TRESET_NS}n tstep={TRESET_NS + STEP_DELAY_NS}n",
        ".param select_edge=0.2n select_gap=0.5n",
        f".param vcm={VCM} thold={TBIT_NS - HOLD_OPEN_NS}n",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vdd_dac vdd_dac 0 {vdd}",
        "Vss vss 0 0",
        "Vcm vcm 0 {vcm}",
        "Vrst rst 0 pwl(0 {vdd} {treset} {vdd} {treset+0.1n} 0 {tbit-0.1n} 0 {tbit} {vdd}) r=0",
        "",
    ]
    if ideal is None:
        lines += [
            "* TRACK CYCLE",
            "Vs s 0 pwl(0 {vdd} {thold} {vdd} {thold+0.2n} 0)",
            "Vsb sb 0 pwl(0 0 {thold} 0 {thold+0.2n} {vdd})",
            *(f"Vin_{net} in_{net} 0 {value:.6f}" for net, value in inputs.items()),
            "",
            (stand_in or spice_text([follower_module(follower)], "follower")).rstrip("\n"),
            spice_text([bias_module(follower)], "follower_bias").rstrip("\n"),
            spice_text([sampler_module(switch)], "sampler").rstrip("\n"),
            "",
            "* CHANNELS",
        ]
        for channel in ("i", "q"):
            lines += [f"Iref_{channel} pb_{channel} 0 {follower.iref_ua}u",
                      f"Xbias_{channel} pb_{channel} vdd follower_bias"]
            for side in ("p", "n"):
                net = channel + side
                lines += [f"Xsample_{net} in_{net} h_{net} s sb vss sampler",
                          f"Xfollow_{net} h_{net} {net} pb_{channel} vdd vss follower"]
        if probe and stand_in is None:
            lines += ["", "* HEADROOM PROBE", f"Vprobe h_probe 0 {low_v}", "Iref_probe pb_probe 0 "
                      f"{follower.iref_ua}u", "Xbias_probe pb_probe vdd_probe follower_bias",
                      "Vdd_probe vdd_probe 0 {vdd}",
                      "Xprobe h_probe out_probe pb_probe vdd_probe vss follower"]
    else:
        lines += ["* IDEAL SOURCES AT THE SETTLED OUTPUTS"]
        lines += [f"V{net} {net} 0 {ideal[net]:.9f}" for net in ("ip", "in", "qp", "qn")]
    lines += [
        "",
        "* DAC AND COMPARATOR INPUT",
        f".include {cdac}",
        "Xdac ip in qp qn vcm " + " ".join(f"sel_{g}_{s.lower()}" for g in range(1, 5)
                                           for s in select_patterns.SELECTS) + " rst topp topn vdd_dac vss cdac",
        f"Cinp topp 0 {CIN_FF}f",
        f"Cinn topn 0 {CIN_FF}f",
        "",
        "* SELECTS",
        *select_lines(cycles),
        "",
        ".control",
        "set num_threads=1",
    ]
    if ideal is None and probe and stand_in is None:
        lines += headroom_control(follower, low_v, high_v)
    lines += [
        f"tran 0.1n {(CYCLES + 1) * TBIT_NS}n",
        "let dtop = v(topp) - v(topn)",
        "let ifollow = -i(vdd)",
    ]
    for cycle in range(1, CYCLES + 1):
        lines.append(f"meas tran dtop_{cycle} find dtop at={cycle * TBIT_NS + CLK_FALL_NS}n")
    if ideal is None:
        lines += [f"meas tran settled_{net} find v({net}) at={TBIT_NS - 1}n" for net in ("ip", "in", "qp", "qn")]
        lines += [f"meas tran final_{net}_{cycle} find v({net}) at={cycle * TBIT_NS + CLK_FALL_NS}n"
                  for net in ("ip", "in", "qp", "qn") for cycle in range(1, CYCLES + 1)]
        lines += [f"meas tran quiescent_avg avg ifollow from={TBIT_NS - 40}n to={TBIT_NS - 1}n",
                  f"meas tran mean_avg avg ifollow from={TBIT_NS}n to={(CYCLES + 1) * TBIT_NS}n",
                  "let quiescent_ua = quiescent_avg * 1e6", "let mean_ua = mean_avg * 1e6",
                  "print quiescent_ua mean_ua"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Devices whose drain-source margin sets the headroom; the diodes are always saturated
MARGIN_DEVICES = {"class_a": ("source", "pull_down"), "push_pull": ("source", "pull_up", "pull_down"),
                  "fvf": ("sink", "pull_down", "shunt")}


def headroom_control(follower, low_v, high_v):
    lines = []
    for end, value in (("low", low_v), ("high", high_v)):
        lines += [f"alter vprobe dc = {value}", "op"]
        for name in MARGIN_DEVICES[follower.kind]:
            mos = follower.devices[name]
            path = f"xprobe.x{instance(follower, name)}"
            vds = characterisation.probe(mos.type, path, "vds")
            vdsat = characterisation.probe(mos.type, path, "vdsat")
            lines += [f"let margin_{end}_{name} = (abs({vds}) - abs({vdsat})) * 1000",
                      f"print margin_{end}_{name}"]
    return lines


# RUNS

@dataclasses.dataclass(frozen=True)
class Run:
    settle_mv: float
    cycle_errors_mv: tuple
    quiescent_ua: float  # all four followers and both bias diodes
    mean_ua: float
    headroom_mv: float  # none for a stand-in
    settled: dict
    cpu_s: float
    gain: float  # of the largest settled output difference against its input difference
    final_mv: float  # largest distance of a follower's output from its settled value at CLK falling


def figures(log, names, where):
    return runner.read_figures(log, names, where, SearchError)


def margins(log, follower, where):
    names = [f"margin_{end}_{name}" for end in ("low", "high") for name in MARGIN_DEVICES[follower.kind]]
    return figures(log, names, where)


def simulate(follower, switch, corner, phase_deg, folder, low_v=INPUT_LOW_V, high_v=INPUT_HIGH_V, cdac=CDAC,
             timeout=900, stand_in=None):
    """The followers' run and the run with ideal sources at their settled outputs."""
    folder = Path(folder)
    log, cpu = runner.run_deck(folder / "followers", {"run.sp": deck(follower, switch, corner, phase_deg,
                                                                      low_v=low_v, high_v=high_v, cdac=cdac,
                                                                      stand_in=stand_in)},
                               timeout, SearchError)
    where = records.shown(folder / "followers")
    dtop = figures(log, [f"dtop_{c}" for c in range(1, CYCLES + 1)], where)
    settled = {net: value for net, value in
               zip(("ip", "in", "qp", "qn"), figures(log, [f"settled_{n}" for n in ("ip", "in", "qp", "qn")],
                                                     where).values())}
    currents = figures(log, ["quiescent_ua", "mean_ua"], where)
    finals = figures(log, [f"final_{net}_{c}" for net in settled for c in range(1, CYCLES + 1)], where)
    final_mv = max(1000 * abs(value - settled[name.split("_")[1]]) for name, value in finals.items())
    headroom = math.nan if stand_in else min(margins(log, follower, where).values())
    ideal_log, ideal_cpu = runner.run_deck(folder / "ideal", {"run.sp": deck(
        follower, switch, corner, phase_deg, ideal=settled, low_v=low_v, high_v=high_v, cdac=cdac)},
        timeout, SearchError)
    reference = figures(ideal_log, [f"dtop_{c}" for c in range(1, CYCLES + 1)], records.shown(folder / "ideal"))
    return settling(dtop, reference, settled, currents, headroom, cpu + ideal_cpu,
                    follower_gain(settled, tile_inputs(phase_deg, low_v, high_v)), final_mv)


def follower_gain(settled, inputs):
    channel = max(("i", "q"), key=lambda c: abs(inputs[c + "p"] - inputs[c + "n"]))
    difference = inputs[channel + "p"] - inputs[channel + "n"]
    if abs(difference) < 1e-3:
        raise SearchError("the inputs leave no difference to read the gain from")
    return (settled[channel + "p"] - settled[channel + "n"]) / difference


def settling(dtop, reference, settled, currents, headroom_mv, cpu_s, gain, final_mv):
    errors = tuple(1000 * (dtop[f"dtop_{c}"] - reference[f"dtop_{c}"]) for c in range(1, CYCLES + 1))
    return Run(max(abs(error) for error in errors), errors, currents["quiescent_ua"], currents["mean_ua"],
               headroom_mv, settled, cpu_s, gain, final_mv)


# SEARCH

@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    follower: Follower
    follower_ua: float  # the current it was seeded for, one follower


@dataclasses.dataclass(frozen=True)
class Result:
    candidate: Candidate
    corner: str
    run: Run


def job(item, switch, phase_deg, runs, cdac=CDAC):
    candidate, corner = item
    folder = Path(runs) / candidate.name / corner.name
    return Result(candidate, corner.name, simulate(candidate.follower, switch, corner, phase_deg, folder, cdac=cdac))


def run_all(candidates, corners, switch, phase_deg, runs=RUNS, jobs_at_once=None, cdac=CDAC):
    plan = [(candidate, corner) for candidate in candidates for corner in corners]
    return runner.map_runs(functools.partial(job, switch=switch, phase_deg=phase_deg, runs=runs, cdac=cdac), plan,
                           jobs_at_once, SearchError)


def worst(results):
    """The result of the largest settling error, and on a tie the one listed first by corner name."""
    if not results:
        raise SearchError("no results")
    return max(results, key=lambda result: (result.run.settle_mv, [-ord(c) for c in result.corner]))


def verdicts(results, corner_names, limit_mv=SETTLE_LIMIT_MV):
    """Per candidate: (largest mean current over the corners, worst result, reason or None)."""
    by_name = {}
    for result in results:
        by_name.setdefault(result.candidate.name, []).append(result)
    found = {}
    for name, items in by_name.items():
        corners = {result.corner for result in items}
        missing = [corner for corner in corner_names if corner not in corners]
        if missing:
            raise SearchError(f"{name} has no run at {', '.join(missing)}")
        current = max(result.run.mean_ua for result in items)
        bad = worst(items)
        reason = None
        short = [result for result in items if result.run.headroom_mv < 0]
        flat = [result for result in items if result.run.gain < MIN_GAIN]
        if flat:
            reason = f"does not follow at {flat[0].corner} (gain {flat[0].run.gain:.2f})"
        elif short:
            reason = f"no headroom at {short[0].corner} ({short[0].run.headroom_mv:.0f} mV)"
        elif bad.run.settle_mv > limit_mv:
            reason = f"settles to {bad.run.settle_mv:.3g} mV at {bad.corner}, above {limit_mv:g} mV"
        found[name] = (current, bad, reason)
    return found


def choose(results, corner_names, limit_mv=SETTLE_LIMIT_MV):
    """The candidate of least mean current that settles and keeps its headroom at every corner."""
    found = verdicts(results, corner_names, limit_mv)
    passing = [(current, name) for name, (current, _, reason) in found.items() if reason is None]
    if not passing:
        raise SearchError("no candidate settles within "
                          f"{limit_mv:g} mV with headroom at every corner")
    return min(passing)[1], found


def all_corners():
    return [*kit_header.corners().values(), *CROSSINGS]


