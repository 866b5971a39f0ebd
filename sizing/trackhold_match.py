"""Static transfer and gain match of the track-and-hold channels, against the mismatch tables."""
import argparse
import dataclasses
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

from sizing import characterisation, decks, kit_header, mismatch_tables, records, runner, stats, tables
from sizing.characterisation import chunks, probe
from sizing.sizes import KITS, SizesError
from sizing.trackhold_circuits import SIZES, CircuitError, bias_module, follower_module, read_sizes
from sizing.trackhold_search import INPUT_HIGH_V, INPUT_LOW_V

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"
FOLDER = ROOT / "build" / "trackhold_match"
COMMAND = "python -m sizing.trackhold_match"
RECORD = "trackhold_match.csv"
TRANSFER_RECORD = "trackhold_transfer.csv"
LVT_RECORD = "trackhold_lvt_mismatch.csv"
WRITER = "plain"

CHANNELS = 30
COMMON_MODE = (INPUT_LOW_V + INPUT_HIGH_V) / 2  # V, each side
PEAK = INPUT_HIGH_V - INPUT_LOW_V  # V, differential
STEP = 0.025  # V, differential
FIRST_SEED = 1901  # Monte Carlo decks, one a corner in the order of the limits file
LVT_FIRST_SEED = 1951  # pair decks of the lvt devices
SHIFT = 2e-3  # V, threshold step of the sensitivity runs, taken either way
CONFIDENCE = 0.95
GAIN_MATCH_ROW_PCT = 0.5  # th_gain_match
# Channels without mismatch differ by about 1e-11 of their gain from the solver alone, so a spread
# below this share of the gain counts as none.
SPREAD_FLOOR = 1e-8

MATCH_COLUMNS = (
    "corner", "process", "vdd_v", "temp_c", "seed", "channels", "gain_mean", "gain_sigma", "worst_low",
    "worst_high", "worst_difference_pct", "predicted_sigma", "predicted_difference_pct", "sigma_low",
    "sigma_high", "verdict", "drawn_residual", "offset_sigma_mv", "worst_nonlinearity_mv",
)
TRANSFER_COLUMNS = ("corner", "vd_v", "hp_v", "outp_v", "hn_v", "outn_v")
LVT_COLUMNS = ("corner", "device", "w_um", "l_um", "id_ua", "seed", "pairs", "vgs_v", "sigma_dvgs_mv",
               "mean_dvgs_mv")


class MatchError(runner.RunError):
    pass


def sweep():
    """Differential input points, -PEAK to +PEAK."""
    count = round(2 * PEAK / STEP)
    return np.round(np.linspace(-PEAK, PEAK, count + 1), 9)


# DEVICES OF A CHANNEL
# The bias diode is shared by both sides, so a shift of its threshold moves both followers.

def roles(follower):
    """(role, instance path inside a channel, Mos) of every transistor of one channel, each copy of a
    mirrored device on its own, since the kit draws its threshold on its own."""
    found = [("bias", "xbias.xbias", follower.devices["bias"])]
    for side in "pn":
        for name, mos in follower.devices.items():
            if name == "bias":
                continue
            count = follower.copies(name)
            unit = decks.Mos(mos.type, mos.w / count, mos.l)
            for index in range(1, count + 1):
                copy = name if count == 1 else f"{name}_{index}"
                found.append((f"{copy}_{side}", f"x{side}.x{copy}", unit))
    return found


def instance(channel, path, mos):
    """The kit's BSIM instance of a channel's transistor, as ngspice names it."""
    return f"@m.xtb.xc{channel}.{path}.m{KITS['sky130A'][mos.type]}"


# DECKS

def with_gate_sources(module):
    """The same module with a 0 V source in series with every transistor's gate, which the sensitivity
    deck moves to shift a device's gate-referred threshold as the pair tables measure it."""
    shifted = decks.Module(module.name, list(module.ports))
    for name, cell, nets in module.instances:
        if isinstance(cell, decks.Mos):
            drain, gate, source, body = nets
            shifted.add(f"shift_{name}", decks.Vdc("0"), f"gate_{name}", gate)
            nets = [drain, f"gate_{name}", source, body]
        shifted.add(name, cell, *nets)
    return shifted


def channel_modules(follower, channels, gate_sources=False):
    devices = [follower_module(follower), bias_module(follower)]
    if gate_sources:
        devices = [with_gate_sources(module) for module in devices]
    channel = decks.Module("channel", ["HP", "HN", "OUTP", "OUTN", "PB", "VDD", "VSS"])
    channel.add("bias", "follower_bias", "PB", "VDD")
    channel.add("p", "follower", "HP", "OUTP", "PB", "VDD", "VSS")
    channel.add("n", "follower", "HN", "OUTN", "PB", "VDD", "VSS")
    tb = decks.Module("tb", ["HP", "HN", "VSS"])
    tb.add("vdd", decks.Vdc("vdd"), "VDD", "VSS")
    for index in range(channels):
        tb.add(f"ib{index}", decks.Idc(f"{follower.iref_ua:g}u"), f"pb_{index}", "VSS")
        tb.add(f"c{index}", "channel", "HP", "HN", f"outp_{index}", f"outn_{index}", f"pb_{index}", "VDD", "VSS")
    return [*devices, channel, tb]


def output_vectors(channels):
    return [f"v(xtb.out{side}_{index})" for index in range(channels) for side in "pn"]


def output_files(channels):
    return tuple(f"out_{index}.txt" for index in range(len(chunks(["v(hp)", "v(hn)"] + output_vectors(channels)))))


def transfer_deck(follower, corner, channels, mismatch, seed, control, writer=WRITER, kit="sky130A",
                  gate_sources=False):
    """Channels side by side on one pair of inputs, HP and HN moved about the common mode by a
    differential bench source; `control` runs ahead of the sweep."""
    modules = channel_modules(follower, channels, gate_sources)
    netlist = characterisation.QUOTED_NUMBER.sub(r"\1=\2", decks.render(modules, "tb", writer))
    vectors = ["v(hp)", "v(hn)"] + output_vectors(channels)
    sweep_lines = [f"save {' '.join(vectors)}", f"dc vd {-PEAK:g} {PEAK:g} {STEP:g}"]
    sweep_lines += [f"wrdata {name} {' '.join(chunk)}" for name, chunk in zip(output_files(channels), chunks(vectors))]
    title = (f"track-and-hold transfer of {channels} {follower.kind} channels at {corner.name}, "
             + (f"mismatch seed {seed}" if mismatch else "mismatch off"))
    return characterisation.text_deck(title, kit_header.header(corner, mismatch, seed, kit), [
        netlist.rstrip("\n"),
        f"vcm cm 0 {COMMON_MODE:g}",
        "vd d 0 0",
        "ehp hp cm d 0 0.5",
        "ehn hn cm d 0 -0.5",
        "xtb hp hn 0 tb",
    ], [*control, *sweep_lines])


def drawn_lines(follower, channels):
    """Print every transistor's threshold shift as the kit drew it."""
    return [f"print {instance(index, path, mos)}[delvto]" for index in range(channels)
            for _, path, mos in roles(follower)]


def montecarlo_deck(follower, corner, seed, channels=CHANNELS, writer=WRITER, kit="sky130A"):
    return transfer_deck(follower, corner, channels, True, seed, drawn_lines(follower, channels), writer, kit)


def sensitivity_deck(follower, corner, shift="gate", writer=WRITER, kit="sky130A"):
    """Channel 0 as drawn, then every transistor in two channels of its own, moved by +SHIFT and -SHIFT:
    its gate-referred threshold (`gate`, as the pair tables measure it) or its model threshold, delvto
    (`model`). The operating point ahead of the shifts gives the currents of the pair decks."""
    devices = roles(follower)
    control = ["op"]
    control += [f"print {instance(0, path, mos)}[id]" for _, path, mos in devices]
    control += drawn_lines(follower, 1)
    for number, (_, path, mos) in enumerate(devices):
        folder, name = path.rsplit(".x", 1)
        for offset, sign in ((1, 1), (2, -1)):
            channel = 2 * number + offset
            if shift == "gate":
                control.append(f"alter @v.xtb.xc{channel}.{folder}.vshift_{name}[dc] = {sign * SHIFT:g}")
            elif shift == "model":
                device = instance(channel, path, mos)
                control += [f"let drawn = {device}[delvto]", f"alter {device}[delvto] = drawn + {sign * SHIFT:g}"]
            else:
                raise MatchError(f"unknown shift {shift!r}; gate or model")
    return transfer_deck(follower, corner, sensitivity_channels(follower), False, 1, control, writer, kit,
                         shift == "gate")


def sensitivity_channels(follower):
    return 1 + 2 * len(roles(follower))


# READING THE RUNS

PRINTED = re.compile(r"(?m)^(@m\.xtb\.xc(\d+)\.(\S+)\.m\w+)\[(\w+)\]\s*=\s*(\S+)\s*$")


def read_printed(log, follower, channels, param):
    """{(channel, role): value} of an instance parameter printed for every transistor of every channel."""
    paths = {path: role for role, path, _ in roles(follower)}
    found = {}
    for match in PRINTED.finditer(log):
        if match[4] != param:
            continue
        channel, role = int(match[2]), paths.get(match[3])
        try:
            value = float(match[5])
        except ValueError:
            raise MatchError(f"cannot read {match[0].strip()!r}") from None
        if role is None or channel >= channels or not math.isfinite(value):
            raise MatchError(f"unexpected line {match[0].strip()!r}")
        found[channel, role] = value
    missing = [(c, role) for c in range(channels) for role, _, _ in roles(follower) if (c, role) not in found]
    if missing:
        raise MatchError(f"the log prints no {param} of channel {missing[0][0]}'s {missing[0][1]} "
                         f"({len(missing)} missing)")
    return found


@dataclasses.dataclass(frozen=True)
class Transfer:
    vd: np.ndarray  # differential input, V
    hp: np.ndarray
    hn: np.ndarray
    outp: np.ndarray  # channel by point, V
    outn: np.ndarray


def read_transfer(columns, channels):
    """The sweep of every channel from the wrdata columns; a missing channel or a sweep other than
    sweep() fails."""
    try:
        vd, hp, hn = columns["v-sweep"], columns["v(hp)"], columns["v(hn)"]
        outp = np.array([columns[f"v(xtb.outp_{index})"] for index in range(channels)])
        outn = np.array([columns[f"v(xtb.outn_{index})"] for index in range(channels)])
    except KeyError as error:
        raise MatchError(f"the run wrote no column {error}") from None
    expected = sweep()
    if len(vd) != len(expected) or np.max(np.abs(vd - expected)) > 1e-9:
        raise MatchError(f"the sweep is not {-PEAK:g} to {PEAK:g} V in steps of {STEP:g} V")
    if np.max(np.abs(hp - hn - vd)) > 1e-9 or np.max(np.abs(hp + hn - 2 * COMMON_MODE)) > 1e-9:
        raise MatchError("the inputs do not follow the differential sweep about the common mode")
    return Transfer(vd, hp, hn, outp, outn)


def read_outputs(folder, channels):
    columns = {}
    for name in output_files(channels):
        columns.update(runner.read_wrdata(Path(folder) / name, MatchError))
    return read_transfer(columns, channels)


# FIGURES

@dataclasses.dataclass(frozen=True)
class Fit:
    gain: float
    offset_mv: float  # differential output of the line at zero input
    nonlinearity_mv: float  # largest deviation from the line


def fit_channel(vd, difference):
    slope, intercept = np.polyfit(vd, difference, 1)
    residual = difference - (slope * vd + intercept)
    return Fit(float(slope), 1e3 * float(intercept), 1e3 * float(np.max(np.abs(residual))))


def fit_all(transfer):
    return [fit_channel(transfer.vd, p - n) for p, n in zip(transfer.outp, transfer.outn)]


def worst_pair(gains):
    """(channel of the least gain, channel of the greatest, their difference in % of the mean)."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) < 2 or not np.all(np.isfinite(gains)):
        raise MatchError(f"the gain match needs two finite gains or more, got {gains.tolist()}")
    low, high = int(np.argmin(gains)), int(np.argmax(gains))
    return low, high, float(100 * (gains[high] - gains[low]) / np.mean(gains))


@functools.cache
def expected_range(samples):
    """Mean range of `samples` standard normal draws, the integral of 1 - P^n - (1 - P)^n."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MatchError(f"a range needs two samples or more, got {samples!r}")
    x = np.linspace(-10, 10, 40001)
    below = 0.5 * (1 + np.vectorize(math.erf)(x / math.sqrt(2)))
    return float(np.trapezoid(1 - below**samples - (1 - below) ** samples, x))


def sensitivities(fits, follower):
    """d(gain)/dV of each role by central difference, from the fits of one sensitivity deck."""
    if len(fits) != sensitivity_channels(follower):
        raise MatchError(f"{len(fits)} channels for the {sensitivity_channels(follower)} of the sensitivity deck")
    return {role: (fits[2 * number + 1].gain - fits[2 * number + 2].gain) / (2 * SHIFT)
            for number, (role, _, _) in enumerate(roles(follower))}


def device_sigma_mv(mos, current_a, corner, data=DATA, lvt=None):
    """Threshold sigma of one device, from the pair tables (a pair's sigma over sqrt 2). The standard
    devices take the tables' weak and strong points at their own density, interpolated in log current;
    the lvt devices take their own pair decks (`lvt`, sigma of a pair by (type, w, l))."""
    if mos.type in characterisation.DEVICES:
        grid = tables.load_mismatch(mos.type, data=data)
        density = current_a * mos.l / mos.w
        weak, strong = (mismatch_tables.DENSITIES[mos.type][name] for name in ("weak", "strong"))
        share = min(1.0, max(0.0, math.log(density / weak) / math.log(strong / weak)))
        pair = ((1 - share) * grid.sigma_dvgs_mv(mos.w, mos.l, corner, "weak")
                + share * grid.sigma_dvgs_mv(mos.w, mos.l, corner, "strong"))
    else:
        try:
            pair = lvt[mos.type, mos.w, mos.l]
        except (KeyError, TypeError):
            raise MatchError(f"no pair deck of {mos.type} {mos.w:g}/{mos.l:g} um at {corner}") from None
    return pair / math.sqrt(2)


def predicted_sigma(slopes, sigmas_mv):
    """Sigma of a channel's gain, the root sum of squares of each role's slope times its threshold sigma."""
    return math.sqrt(sum((slopes[role] * 1e-3 * sigmas_mv[role]) ** 2 for role in slopes))


@dataclasses.dataclass(frozen=True)
class Match:
    corner: kit_header.Corner
    seed: int
    fits: list
    nominal_gain: float
    predicted_sigma: float
    drawn_residual: float  # rms of the gains less their linear prediction from the drawn thresholds, over sigma
    confidence: float = CONFIDENCE

    @property
    def gains(self):
        return np.array([fit.gain for fit in self.fits])

    @property
    def gain_sigma(self):
        return float(np.std(self.gains, ddof=1))

    @property
    def worst(self):
        return worst_pair(self.gains)

    @property
    def predicted_difference_pct(self):
        return 100 * expected_range(len(self.fits)) * self.predicted_sigma / self.nominal_gain

    @property
    def interval(self):
        return stats.sigma_interval(self.gain_sigma, len(self.fits), self.confidence)

    @property
    def verdict(self):
        low, high = self.interval
        return "agrees" if low <= self.predicted_sigma <= high else "miss"


def compare(corner, seed, fits, nominal_gain, predicted, drawn_residual=float("nan")):
    gains = np.array([fit.gain for fit in fits])
    if not (math.isfinite(predicted) and predicted > 0 and math.isfinite(nominal_gain) and nominal_gain > 0):
        raise MatchError(f"a predicted sigma of {predicted!r} about a gain of {nominal_gain!r} cannot be compared")
    if len(gains) < 2 or np.ptp(gains) <= SPREAD_FLOOR * abs(np.mean(gains)):
        raise MatchError(f"the {len(gains)} gains at {corner.name} have a spread of exactly zero, so the match "
                         "could not fail; is mismatch off?")
    return Match(corner, seed, list(fits), float(nominal_gain), float(predicted), float(drawn_residual))


def drawn_prediction(fits, drawn, nominal_drawn, slopes, nominal_gain):
    """Each channel's gain from its drawn thresholds through the slopes, against its fit: the rms of the
    difference over the gains' sigma. Near zero where the sensitivities hold and the draws are linear."""
    channels = len(fits)
    predicted = np.array([nominal_gain + sum(slopes[role] * (drawn[c, role] - nominal_drawn[0, role])
                                             for role in slopes) for c in range(channels)])
    gains = np.array([fit.gain for fit in fits])
    return float(np.sqrt(np.mean((gains - predicted) ** 2)) / np.std(gains, ddof=1)), predicted


# PAIR DECKS OF THE LVT DEVICES
# The tables hold nfet_01v8 and pfet_01v8 only, so the lvt devices are measured as the tables are,
# 200 pairs in one deck, at their own size and current.

def pair_deck(mos, corner, current_a, seed, pairs=mismatch_tables.PAIRS, writer=WRITER, kit="sky130A"):
    device, w, l = mos.type, mos.w, mos.l
    vectors = [probe(device, path, "id") for path in mismatch_tables.pair_devices(pairs)]
    half = mismatch_tables.window(w, l)
    control = [
        "save v.xtb.vvd#branch " + " ".join(vectors),
        f"dc v.xtb.vvg 0 {mismatch_tables.VGS_STOP:g} {mismatch_tables.COARSE_STEP:g}",
        "let total = abs(v.xtb.vvd#branch)",
        f"meas dc crossing when total={2 * pairs * current_a:.6g}",
        f"let low = crossing - {half:.6g}",
        f"let high = crossing + {half:.6g}",
        f"dc v.xtb.vvg $&low $&high {half / mismatch_tables.FINE_STEPS:.6g}",
    ]
    control += [f"wrdata id_{index}.txt {' '.join(chunk)}" for index, chunk in enumerate(chunks(vectors))]
    title = f"mismatch of {pairs} pairs of {KITS['sky130A'][device]}, W = {w:g} um, L = {l:g} um, at {corner.name}"
    circuit = mismatch_tables.mismatch_circuit(device, w, l, pairs)
    return characterisation.deck(title, corner, circuit, {"vgs": 0, "vds": mismatch_tables.MISMATCH_VDS}, control,
                                 writer, True, seed, kit)


def pair_sigma(mos, current_a, columns, pairs=mismatch_tables.PAIRS):
    """(sigma, mean) of dVGS in mV at equal current, and the gate voltage at which the pairs carry it."""
    gate = columns["v-sweep"]
    try:
        currents = np.array([np.abs(columns[probe(mos.type, path, "id")])
                             for path in mismatch_tables.pair_devices(pairs)])
    except KeyError as error:
        raise MatchError(f"the pair run wrote no column {error}") from None
    log_id = np.log(np.maximum(currents, 1e-30))
    target = math.log(current_a)
    try:
        at_current = np.array([mismatch_tables._crossing(row, gate, target) for row in log_id])
        nominal = mismatch_tables._crossing(np.log(np.mean(currents, axis=0)), gate, target)
    except characterisation.CharacteriseError as error:
        raise MatchError(str(error)) from None
    dvgs = 1e3 * (at_current[0::2] - at_current[1::2])
    return float(np.std(dvgs, ddof=1)), float(np.mean(dvgs)), float(nominal)


# RUNS

@dataclasses.dataclass(frozen=True)
class Task:
    kind: str  # "sensitivity", "montecarlo" or "pairs"
    name: str
    text: str
    channels: int = 0
    mos: decks.Mos = None
    current_a: float = 0.0


def run_task(task, folder):
    where = Path(folder) / task.name
    log, cpu = runner.run_deck(where, {"run.sp": task.text}, None, MatchError)
    if task.kind == "pairs":
        columns = {}
        for index in range(len(chunks(mismatch_tables.pair_devices(mismatch_tables.PAIRS)))):
            columns.update(runner.read_wrdata(where / f"id_{index}.txt", MatchError))
        return pair_sigma(task.mos, task.current_a, columns), cpu
    return (log, read_outputs(where, task.channels)), cpu


def run_tasks(tasks, folder, jobs_at_once):
    return runner.map_runs(functools.partial(run_task, folder=folder), tasks, jobs_at_once, MatchError)


@dataclasses.dataclass
class CornerRun:
    corner: kit_header.Corner
    seed: int
    match: Match = None
    transfer: Transfer = None
    slopes: dict = None  # against the gate-referred thresholds
    model_slopes: dict = None  # against delvto
    sigmas_mv: dict = None
    currents: dict = None
    lvt_rows: list = None
    cpu: dict = None


def measure(follower, corners, folder=FOLDER, data=DATA, jobs_at_once=2, writer=WRITER, kit="sky130A",
            channels=CHANNELS, seeds=None):
    """Every corner's sensitivity deck, then its lvt pair decks and Monte Carlo deck."""
    seeds = seeds or {}
    all_corners = list(kit_header.corners())
    runs = []
    for corner in corners:
        own = FIRST_SEED + (all_corners.index(corner.name) if corner.name in all_corners else 0)
        runs.append(CornerRun(corner, seeds.get(corner.name, own), cpu={}))
    devices = roles(follower)

    # NOMINAL CHANNELS
    tasks = [Task("sensitivity", f"{shift}_{run.corner.name}",
                  sensitivity_deck(follower, run.corner, shift, writer, kit), sensitivity_channels(follower))
             for run in runs for shift in ("gate", "model")]
    results = iter(run_tasks(tasks, folder, jobs_at_once))
    nominal = {}
    for run in runs:
        (log, transfer), cpu = next(results)
        fits = fit_all(transfer)
        run.slopes = sensitivities(fits, follower)
        ids = read_printed(log, follower, 1, "id")
        run.currents = {role: abs(ids[0, role]) for role, _, _ in devices}
        nominal[run.corner.name] = (fits[0].gain, read_printed(log, follower, 1, "delvto"))
        (_, transfer), model_cpu = next(results)
        run.model_slopes = sensitivities(fit_all(transfer), follower)
        run.cpu["sensitivity"] = cpu + model_cpu

    # LVT PAIRS AND MONTE CARLO
    tasks = []
    for number, run in enumerate(runs):
        sizes = {}
        for role, _, mos in devices:
            if mos.type not in characterisation.DEVICES:
                sizes.setdefault(mos, run.currents[role])
        first = LVT_FIRST_SEED + 10 * (all_corners.index(run.corner.name) if run.corner.name in all_corners else 0)
        for index, (mos, current) in enumerate(sizes.items()):
            name = f"pairs_{run.corner.name}_{mos.type}_w{mos.w:g}_l{mos.l:g}"
            text = pair_deck(mos, run.corner, current, first + index, writer=writer, kit=kit)
            tasks.append((Task("pairs", name, text, mos=mos, current_a=current), number, first + index))
        text = montecarlo_deck(follower, run.corner, run.seed, channels, writer, kit)
        tasks.append((Task("montecarlo", f"montecarlo_{run.corner.name}_s{run.seed}", text, channels), number,
                       run.seed))
    results = run_tasks([task for task, _, _ in tasks], folder, jobs_at_once)
    lvt = {number: {} for number in range(len(runs))}
    for (task, number, seed), (result, cpu) in zip(tasks, results):
        run = runs[number]
        if task.kind == "pairs":
            sigma, mean, vgs = result
            lvt[number][task.mos.type, task.mos.w, task.mos.l] = sigma
            run.lvt_rows = (run.lvt_rows or []) + [[run.corner.name, task.mos.type, task.mos.w, task.mos.l,
                                                    1e6 * task.current_a, seed, mismatch_tables.PAIRS, vgs,
                                                    sigma, mean]]
            run.cpu.setdefault("pairs", 0.0)
            run.cpu["pairs"] += cpu
            continue
        log, transfer = result
        run.transfer = transfer
        run.cpu["montecarlo"] = cpu
        fits = fit_all(transfer)
        gain, nominal_drawn = nominal[run.corner.name]
        run.sigmas_mv = {role: device_sigma_mv(mos, run.currents[role], run.corner.name, data, lvt[number])
                         for role, _, mos in devices}
        match = compare(run.corner, run.seed, fits, gain, predicted_sigma(run.slopes, run.sigmas_mv))
        drawn = read_printed(log, follower, channels, "delvto")
        residual, _ = drawn_prediction(fits, drawn, nominal_drawn, run.model_slopes, gain)
        run.match = dataclasses.replace(match, drawn_residual=residual)
    return runs


# RECORDS

def match_row(match):
    low, high, worst = match.worst
    interval = match.interval
    return [match.corner.name, match.corner.process, f"{match.corner.vdd:g}", f"{match.corner.temp:g}",
            str(match.seed), str(len(match.fits)), f"{np.mean(match.gains):.6f}", f"{match.gain_sigma:.4g}",
            f"c{low}", f"c{high}", f"{worst:.4g}", f"{match.predicted_sigma:.4g}",
            f"{match.predicted_difference_pct:.4g}", f"{interval[0]:.4g}", f"{interval[1]:.4g}", match.verdict,
            f"{match.drawn_residual:.3g}", f"{np.std([f.offset_mv for f in match.fits], ddof=1):.4g}",
            f"{max(f.nonlinearity_mv for f in match.fits):.4g}"]


def transfer_rows(run):
    transfer = run.transfer
    outp, outn = transfer.outp.mean(axis=0), transfer.outn.mean(axis=0)
    return [[run.corner.name, f"{vd:.4f}", f"{hp:.4f}", f"{p:.6f}", f"{hn:.4f}", f"{n:.6f}"]
            for vd, hp, p, hn, n in zip(transfer.vd, transfer.hp, outp, transfer.hn, outn)]


def describe(follower):
    parts = [f"{name} {mos.type} {mos.w:g}/{mos.l:g}" for name, mos in follower.devices.items()]
    extra = f", bypass {follower.bypass_um:g} um" if follower.bypass_um else ""
    return f"{follower.kind}, iref {follower.iref_ua:g} uA, " + ", ".join(parts) + extra


def write_records(runs, follower, command, data=DATA):
    version = runner.ngspice_version()
    common = {"source": records.describe_tree(MatchError), "follower": describe(follower), "ngspice": version}
    records.write(Path(data) / RECORD, command, {
        **common,
        "inputs": f"each side {COMMON_MODE - PEAK / 2:g} to {COMMON_MODE + PEAK / 2:g} V, differential "
                  f"{-PEAK:g} to {PEAK:g} V in {STEP:g} V steps",
        "gain": "slope of OUTP - OUTN against HP - HN, least squares over the sweep; sigmas are of the gain",
        "prediction": f"threshold slopes by +-{1e3 * SHIFT:g} mV runs, thresholds from the pair tables; the worst "
                      f"of {CHANNELS} is {expected_range(CHANNELS):.3f} sigma over the nominal gain",
        "interval": f"{100 * CONFIDENCE:g} % of the sampled sigma",
    }, MATCH_COLUMNS, [match_row(run.match) for run in runs])
    records.write(Path(data) / TRANSFER_RECORD, command, {
        **common, "transfer": f"each side's output against its input, the mean of {CHANNELS} channels with mismatch",
    }, TRANSFER_COLUMNS, [row for run in runs for row in transfer_rows(run)])
    records.write(Path(data) / LVT_RECORD, command, {
        **common, "note": f"{mismatch_tables.PAIRS} pairs a deck at vds = {mismatch_tables.MISMATCH_VDS:g} V, dVGS at "
                          "the device's current in the follower; magnitudes for the pfet",
    }, LVT_COLUMNS, [[f"{v:.6g}" if isinstance(v, float) else str(v) for v in row]
                     for run in runs for row in run.lvt_rows or []])


# REPORT

def table(runs):
    lines = []
    for run in runs:
        match = run.match
        low, high, worst = match.worst
        interval = match.interval
        lines += [
            f"{run.corner.name} ({run.corner.process}, {run.corner.vdd:g} V, {run.corner.temp:g} C), "
            f"{len(match.fits)} channels, seed {run.seed}",
            f"  gain mean {np.mean(match.gains):.6f}, sigma {match.gain_sigma:.3g}, nominal {match.nominal_gain:.6f}",
            f"  worst pair c{low} and c{high}: {worst:.4f} % (th_gain_match {GAIN_MATCH_ROW_PCT:g} %)",
            f"  predicted sigma {match.predicted_sigma:.3g}, "
            f"worst of {len(match.fits)} {match.predicted_difference_pct:.4f} %",
            f"  sampled sigma's {100 * match.confidence:g} % interval {interval[0]:.3g} to {interval[1]:.3g}: "
            f"{match.verdict}",
            f"  gains against their drawn thresholds: rms residual {match.drawn_residual:.3f} sigma",
            f"  offset sigma {np.std([f.offset_mv for f in match.fits], ddof=1):.3g} mV, worst nonlinearity "
            f"{max(f.nonlinearity_mv for f in match.fits):.3g} mV",
            "  role          slope (1/V)  sigma VT (mV)  share of variance",
        ]
        total = match.predicted_sigma ** 2
        for role, slope in run.slopes.items():
            part = (slope * 1e-3 * run.sigmas_mv[role]) ** 2
            lines.append(f"  {role:<13} {slope:>+11.4g}  {run.sigmas_mv[role]:>13.3g}  {100 * part / total:>16.1f} %")
        lines.append("  cpu " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in run.cpu.items()))
    return lines


# COMMAND LINE

def pick_corners(text):
    known = kit_header.corners()
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise MatchError(f"unknown corners {unknown}; known: {', '.join(known)}")
    return [known[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the track-and-hold followers' static transfer "
                                     "and the gain match of the channels, against the mismatch tables")
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--sizes", default=str(SIZES), help="the [track_hold] follower")
    parser.add_argument("--seed", type=int, help="the Monte Carlo seed of every corner, in place of its own")
    parser.add_argument("--folder", default=str(FOLDER), help="where ngspice runs")
    parser.add_argument("--data", default=str(DATA), help="the tables, and the records with --write")
    parser.add_argument("--write", action="store_true", help=f"keep the records under {records.shown(DATA)}")
    args = parser.parse_args(argv)
    try:
        corners = pick_corners(args.corner)
        seeds = {corner.name: args.seed for corner in corners} if args.seed is not None else None
        kit_header.kit_root(args.kit)
        follower = read_sizes(args.sizes)[0]
        runs = measure(follower, corners, args.folder, args.data, kit=args.kit, seeds=seeds)
        print("\n".join(table(runs)))
        if args.write:
            command = COMMAND + " --write" + "".join(
                f" {option} {given}" for option, given, default in (("--corner", args.corner, "tt,ss,ff"),
                                                                    ("--seed", args.seed, None)) if given != default)
            write_records(runs, follower, command, args.data)
            written = (Path(args.data) / name for name in (RECORD, TRANSFER_RECORD, LVT_RECORD))
            print("wrote " + ", ".join(records.shown(path) for path in written))
    except (MatchError, CircuitError, SizesError, tables.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if any(run.match.verdict == "miss" for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
