"""DAC levels predicted from the strays of the extracted netlist against the levels bench of a sign-off run, the
stray model fitted to those strays, and the predictions against the sign-off."""
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from sizing import capdac_model, records, signoff_run, spice, stats
from sizing.capdac_model import GROUPS, SIDES, TOPS, UNITS, CapdacError
from sizing.runner import read_run_log

ROOT = Path(__file__).resolve().parent.parent
NETLIST = signoff_run.SIGNOFF_RUN / "netlists" / "cdac.spice"
RUN_LOG = signoff_run.SIGNOFF_RUN / "spec" / "levels" / "tt" / "run.log"
STRAYS_RECORD = ROOT / "data" / "cdac_strays.csv"
STRAYS_COMMAND = "python -m sizing.capdac strays --write"
STRAYS_COLUMNS = ("level", "units", "predicted", "measured", "difference", "verdict")

# The layout's strays are nearly in proportion to its groups, so halving them moves the worst level by
# only 6.5e-5 of full scale and doubling them by 1.2e-4. The layout agrees to 1.3e-5, so the tolerance
# sits about halfway between, in ratio. Booking group 1's strays to group 3 moves a level by 7e-3.
TOLERANCE = 3e-5  # of full scale, on every level

BOTTOM = re.compile(r"bot_([pn])([1-4])")


class StraysError(CapdacError):
    pass


def spice_number(text):
    try:
        return spice.number(text)
    except spice.SpiceError as error:
        raise StraysError(str(error)) from None


# NETLIST

def spice_lines(path):
    try:
        return spice.netlist_cards(path)
    except spice.SpiceError as error:
        raise StraysError(str(error)) from None


def stray_key(first, second):
    """(side, group, top plate) of a capacitor between a top plate and a bottom plate, or None."""
    for top, bottom in ((first, second), (second, first)):
        found = BOTTOM.fullmatch(bottom.lower())
        if top.upper() in TOPS and found:
            return found.group(1).upper(), int(found.group(2)), top.upper()
    return None


def read_strays(path):
    """Every coupling of a top plate to a bottom plate in an extracted netlist, in fF, summed by
    (side, group, top plate). The MIM units are subcircuits and are not counted."""
    strays = {}
    touches_top = False
    for number, card in spice_lines(path):
        if card[0] not in "cC":
            continue
        fields = card.split()
        if len(fields) != 4:
            raise StraysError(f"{path}:{number}: cannot read the capacitor {card!r}")
        try:
            farads = spice_number(fields[3])
        except StraysError:
            raise StraysError(f"{path}:{number}: cannot read the value of {card!r}") from None
        if not math.isfinite(farads):
            raise StraysError(f"{path}:{number}: {card!r} is not finite")
        touches_top |= any(net.upper() in TOPS for net in fields[1:3])
        key = stray_key(fields[1], fields[2])
        if key:
            strays[key] = strays.get(key, 0.0) + farads * 1e15

    if not touches_top:
        raise StraysError(f"{path}: no capacitor touches {' or '.join(TOPS)}")
    own = [(side, group, top) for side, top in zip(SIDES, TOPS) for group in range(1, 5)]
    missing = [f"{top} to bot_{side.lower()}{group}" for side, group, top in own if (side, group, top) not in strays]
    if missing:
        raise StraysError(f"{path}: no stray from {', '.join(missing)}")
    return capdac_model.check_strays(strays)


# LEVELS

def predict_levels(strays, unit_ff, groups=GROUPS):
    if not (isinstance(unit_ff, (int, float)) and math.isfinite(unit_ff) and unit_ff > 0):
        raise StraysError(f"a unit of {unit_ff!r} fF cannot give levels")
    ones = np.full(UNITS, float(unit_ff))
    # wiring and the comparator load both top plates alike, so they drop out of a level
    found, _ = capdac_model.levels(ones, ones, capdac_model.check_groups(groups), capdac_model.check_strays(strays),
                                   0.0, 0.0)
    return tuple(float(x) for x in found)


# The bench names its levels after the nominal 4, 8, 14 and 20 units, whatever the design's groups.
BENCH_LEVELS = ("level_4", "level_8", "level_14", "level_20")


def read_levels(path):
    figures = read_run_log(path, BENCH_LEVELS, StraysError)
    return tuple(figures[name] for name in BENCH_LEVELS)


# COMPARISON

@dataclasses.dataclass(frozen=True)
class LevelCheck:
    units: tuple
    predicted: tuple
    measured: tuple
    tolerance: float = TOLERANCE

    @property
    def differences(self):
        return tuple(m - p for p, m in zip(self.predicted, self.measured))

    @property
    def worst(self):
        """Index of the level furthest from its prediction."""
        return max(range(len(self.units)), key=lambda index: abs(self.differences[index]))

    @property
    def verdict(self):
        return "miss" if abs(self.differences[self.worst]) > self.tolerance else "agrees"


def compare(predicted, measured, groups=GROUPS, tolerance=TOLERANCE):
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise StraysError(f"a tolerance of {tolerance!r} cannot judge a level")
    units = capdac_model.level_units(groups)
    if not len(predicted) == len(measured) == len(units):
        raise StraysError(f"{len(predicted)} predicted and {len(measured)} measured levels for {len(units)} levels")
    if not all(math.isfinite(value) for value in tuple(predicted) + tuple(measured)):
        raise StraysError("a level that is not a number cannot be compared")
    return LevelCheck(units, tuple(float(v) for v in predicted), tuple(float(v) for v in measured), tolerance)


@dataclasses.dataclass(frozen=True)
class StraysCheck:
    netlist: str
    run_log: str
    unit_ff: float
    groups: tuple
    strays: dict
    levels: LevelCheck


def check(netlist, run_log, unit_ff, groups=GROUPS, tolerance=TOLERANCE):
    strays = read_strays(netlist)
    measured = read_levels(run_log)
    predicted = predict_levels(strays, unit_ff, groups)
    return StraysCheck(str(netlist), str(run_log), float(unit_ff), tuple(groups), strays,
                       compare(predicted, measured, groups, tolerance))


# TABLE AND RECORD

STRAY_ROWS = (  # label, side, top plate
    ("P to TOPP", "P", "TOPP"),
    ("N to TOPN", "N", "TOPN"),
    ("N to TOPP", "N", "TOPP"),
    ("P to TOPN", "P", "TOPN"),
)


def stray_values(strays, side, top):
    return [strays.get((side, group, top), 0.0) for group in range(1, 5)]


def table(result):
    levels = result.levels
    lines = [f"unit {result.unit_ff:.4g} fF, groups {', '.join(map(str, result.groups))}", "",
             "Strays (fF)  " + "".join(f"{f'group {group}':>10}" for group in range(1, 5))]
    for label, side, top in STRAY_ROWS:
        lines.append(f"{label:<13}" + "".join(f"{value:>10.4f}" for value in stray_values(result.strays, side, top)))
    lines += ["", f"{'Level':<10}{'predicted':>11}{'measured':>11}{'difference':>12}"]
    for units, predicted, measured, difference in zip(levels.units, levels.predicted, levels.measured,
                                                      levels.differences):
        lines.append(f"{f'level_{units}':<10}{predicted:>11.6f}{measured:>11.6f}{difference:>+12.2e}")
    worst = levels.worst
    lines += ["", f"worst difference {levels.differences[worst]:+.2e} at level_{levels.units[worst]}, "
                  f"tolerance {levels.tolerance:g}: {levels.verdict}"]
    return lines


def run_folder(netlist, run_log):
    """The sign-off run that left both files, where they come from one."""
    netlist, run_log = Path(netlist).resolve(), Path(run_log).resolve()
    if netlist.parent.name != "netlists" or len(run_log.parents) < 4 or run_log.parents[2].name != "spec":
        return None
    return netlist.parents[1] if netlist.parents[1] == run_log.parents[3] else None


shown = records.shown


def write_record(result, command, path=STRAYS_RECORD):
    run = run_folder(result.netlist, result.run_log)
    if run is None:
        raise StraysError(f"{result.netlist} and {result.run_log} are not the netlist and levels log of one "
                          "sign-off run, so no record is written")
    levels = result.levels
    meta = {
        "source": signoff_run.describe_signoff_run(run, StraysError),
        "netlist": shown(result.netlist),
        "run_log": shown(result.run_log),
        "unit_ff": f"{result.unit_ff:.6g}",
        "groups": " ".join(map(str, result.groups)),
        "tolerance": f"{levels.tolerance:g}",
    }
    for label, side, top in STRAY_ROWS:
        name = f"strays_{side.lower()}_to_{top.lower()}_ff"
        meta[name] = " ".join(f"{value:.6g}" for value in stray_values(result.strays, side, top))
    meta["verdict"] = levels.verdict
    rows = [[f"level_{units}", str(units), f"{predicted:.6g}", f"{measured:.6g}", f"{difference:.3g}",
             "miss" if abs(difference) > levels.tolerance else "agrees"]
            for units, predicted, measured, difference in zip(levels.units, levels.predicted, levels.measured,
                                                              levels.differences)]
    records.write(path, command, meta, STRAYS_COLUMNS, rows)


# STRAY MODEL FIT

STRAY_MODEL_COMMAND = "python -m sizing.capdac fit-strays --write"
SCALING = ("each part of a unit scales with the metal3 area of the unit's bottom plate, the part of a group does "
           "not; fitted at this one unit size")


@dataclasses.dataclass(frozen=True)
class StrayFit:
    netlist: str
    groups: tuple
    extracted: dict  # (side, group, top plate): fF
    model: capdac_model.StrayModel

    @property
    def fitted(self):
        return capdac_model.strays_for(self.model.unit_um, self.groups, self.model)

    @property
    def residuals(self):
        fitted = self.fitted
        return {key: fitted[key] - self.extracted.get(key, 0.0) for key in fitted}


def own_keys():
    return [(side, group, top) for side, top in zip(SIDES, TOPS) for group in range(1, 5)]


def fit_strays(strays, unit_um, groups=GROUPS, netlist="", source=""):
    """Least squares of the own strays on (units, units on a ring row, one) and of the strays to the
    other plate on (units, one), over both sides' groups."""
    strays = capdac_model.check_strays(strays)
    groups = capdac_model.check_groups(groups)
    capdac_model.check_unit(unit_um)
    left_out = [f"{top} to bot_{side.lower()}{group}" for side, group, top in own_keys()
                if strays.get((side, group, top), 0.0) <= 0]
    if left_out:
        raise StraysError(f"no stray from {', '.join(left_out)}, and a fit without every group is refused")

    counts = capdac_model.group_units(groups)
    own_x, own_y, other_x, other_y = [], [], [], []
    for side, top, other in (("P", "TOPP", "TOPN"), ("N", "TOPN", "TOPP")):
        for group in range(1, 5):
            units, edge = counts[(side, group)]
            own_x.append([units, edge, 1.0])
            own_y.append(strays[(side, group, top)])
            other_x.append([units, 1.0])
            other_y.append(strays.get((side, group, other), 0.0))
    own_x, other_x = np.array(own_x, dtype=float), np.array(other_x, dtype=float)
    if np.linalg.matrix_rank(own_x) < 3:
        raise StraysError(f"the groups {', '.join(map(str, groups))} do not tell a unit, a unit on a ring row "
                          "and a group apart")
    if np.linalg.matrix_rank(other_x) < 2:
        raise StraysError(f"the groups {', '.join(map(str, groups))} do not tell a unit and a group apart")
    own, *_ = np.linalg.lstsq(own_x, np.array(own_y), rcond=None)
    other, *_ = np.linalg.lstsq(other_x, np.array(other_y), rcond=None)
    parts = dict(zip(capdac_model.STRAY_PARTS, (float(v) for v in (*own, *other))))
    model = capdac_model.StrayModel(float(unit_um), parts, source)
    return StrayFit(str(netlist), groups, strays, model)


def run_of_netlist(netlist):
    """The sign-off run whose netlists folder holds the netlist, or None."""
    netlist = Path(netlist).resolve()
    return netlist.parents[1] if netlist.parent.name == "netlists" else None


def fit_table(fit):
    parts = fit.model.parts
    lines = [f"fitted at {fit.model.unit_um:g} um units, groups {', '.join(map(str, fit.groups))}", "",
             f"{'Plate':<7}{'part':<15}{'fF':>10}"]
    lines += [f"{plate:<7}{part:<15}{parts[(plate, part)]:>10.5f}" for plate, part in capdac_model.STRAY_PARTS]
    fitted, residuals = fit.fitted, fit.residuals
    lines += ["", "Strays (fF)  " + "".join(f"{f'group {group}':>10}" for group in range(1, 5))]
    for label, side, top in STRAY_ROWS:
        lines.append(f"{label:<13}" + "".join(f"{fit.extracted.get((side, g, top), 0.0):>10.4f}" for g in range(1, 5)))
        lines.append(f"{'  fitted':<13}" + "".join(f"{fitted[(side, g, top)]:>10.4f}" for g in range(1, 5)))
    worst = max(residuals, key=lambda key: abs(residuals[key]))
    lines += ["", f"worst residual {residuals[worst]:+.4f} fF, {worst[0]} side's group {worst[1]} to {worst[2]}"]
    return lines


def write_stray_model(fit, command=STRAY_MODEL_COMMAND, path=None):
    path = capdac_model.STRAY_MODEL if path is None else Path(path)
    run = run_of_netlist(fit.netlist)
    if run is None:
        raise StraysError(f"{fit.netlist} is not the netlist of a sign-off run, so no stray model is written")
    residuals = fit.residuals
    worst = max(abs(value) for value in residuals.values())
    meta = {
        "cell": capdac_model.STRAY_CELL,
        "source": signoff_run.describe_signoff_run(run, StraysError),
        "netlist": shown(fit.netlist),
        "unit_um": f"{fit.model.unit_um:g}",
        "groups": " ".join(map(str, fit.groups)),
        "scaling": SCALING,
        "worst_residual_ff": f"{worst:.3g}",
    }
    rows = [[plate, part, f"{fit.model.parts[(plate, part)]:.6g}"] for plate, part in capdac_model.STRAY_PARTS]
    records.write(path, command, meta, capdac_model.STRAY_COLUMNS, rows)


# AGAINST THE SIGN-OFF

MEASURED_RECORD = ROOT / "data" / "capdac_measured.csv"
MEASURED_COMMAND = "python -m sizing.capdac measured --write"
MEASURED_COLUMNS = ("corner", "figure", "predicted", "extracted", "low", "high", "verdict")
LEVEL_TOLERANCE = 1e-4  # of full scale, the systematic part of every level
AREA_TOLERANCE = 0.10  # of the drawn cdac
CONFIDENCE = 0.95
# The bench prints each level to six digits, so a sample's worst error read back from them can
# differ from the one the row judged by up to 2.5e-4 % at the 4-unit level.
JUDGED_TOLERANCE = 1e-3  # %
LEVEL_ROW = "cdac_level"


def sample_folder(run, corner, sample):
    return Path(run) / "spec" / "levels" / f"{corner}_sample_{sample}" / "run.log"


def sample_errors(run, corner, groups=GROUPS, samples=capdac_model.SAMPLES):
    """Each sample's level errors (%) from its levels log, samples by levels."""
    nominal = np.array(capdac_model.level_units(groups)[:-1]) / capdac_model.UNITS
    found = [np.array(read_levels(sample_folder(run, corner, n))[:-1]) for n in range(1, samples + 1)]
    return 100 * (np.array(found) / nominal - 1)


def judged_worst(values_path, corner, samples=capdac_model.SAMPLES):
    """The level row's value of every sample at a corner, in sample order."""
    rows = signoff_run.read_values(values_path, StraysError)
    found = {}
    for row in rows:
        if row["row"] != LEVEL_ROW:
            continue
        match = re.fullmatch(rf"{corner} sample (\d+)", row["where"])
        if match:
            if int(match.group(1)) in found:
                raise StraysError(f"{values_path}: {LEVEL_ROW} at {row['where']} is given twice")
            found[int(match.group(1))] = row["value"]
    missing = [n for n in range(1, samples + 1) if n not in found]
    if missing or len(found) != samples:
        raise StraysError(f"{values_path}: {LEVEL_ROW} at {corner} holds {len(found)} samples, not "
                          f"samples 1 to {samples}")
    return np.array([found[n] for n in range(1, samples + 1)])


def correlated_draws(groups=GROUPS, samples=capdac_model.SAMPLES, trials=capdac_model.TRIALS,
                     seed=capdac_model.SEED):
    """Level errors of unit mismatch draws, each level scaled to a sigma of one: (trials, samples, levels)."""
    draws = np.random.default_rng(seed).normal(1.0, 1e-3, (trials, samples, 2, capdac_model.UNITS))
    found, _ = capdac_model.levels(draws[..., 0, :], draws[..., 1, :], groups, {}, 0.0, 0.0)
    errors = capdac_model.level_errors_pct(found, groups)[..., :-1]
    return errors / errors.reshape(-1, errors.shape[-1]).std(axis=0)


def expected_worst(means, sigmas, draws):
    """Mean over trials of the worst level error of a draw, for levels of the given means and sigmas."""
    errors = np.asarray(means) + np.asarray(sigmas) * draws
    return float(np.abs(errors).max(axis=-1).max(axis=-1).mean())


def worst_interval(errors, draws, confidence=CONFIDENCE):
    """(low, high) expected worst of a draw, with each level's sampled mean as its systematic part and
    its sigma at either end of the chi-square interval of the sampled sigma."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2 or not np.isfinite(errors).all():
        raise StraysError("the sampled level errors must be a finite table of samples by levels")
    means, sigmas = errors.mean(axis=0), errors.std(axis=0, ddof=1)
    ends = [stats.sigma_interval(float(sigma), errors.shape[0], confidence) for sigma in sigmas]
    low = expected_worst(means, [end[0] for end in ends], draws)
    high = expected_worst(means, [end[1] for end in ends], draws)
    return low, high


@dataclasses.dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: float
    extracted: float
    low: float
    high: float
    signs_agree: bool = True

    @property
    def verdict(self):
        inside = self.low <= self.predicted <= self.high
        return "agrees" if inside and self.signs_agree else "miss"


def level_rows(corner, predicted, extracted, groups=GROUPS, tolerance=LEVEL_TOLERANCE):
    """The systematic levels against the nominal levels bench, within a tolerance of full scale and
    each error of the same sign."""
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise StraysError(f"a tolerance of {tolerance!r} cannot judge a level")
    rows = []
    for units, guess, found in zip(capdac_model.level_units(groups)[:-1], predicted, extracted):
        nominal = units / capdac_model.UNITS
        same = (guess - nominal) * (found - nominal) > 0
        rows.append(Row(corner, f"level_{units}", float(guess), float(found), found - tolerance, found + tolerance,
                        same))
    return rows


def worst_row(corner, predicted, errors, judged, draws):
    """The expected worst of the samples against the interval from the sign-off's samples; the level
    row's figure must be what the logs give."""
    read_back = np.abs(errors).max(axis=1)
    off = np.abs(read_back - judged)
    if off.max() > JUDGED_TOLERANCE:
        sample = int(off.argmax()) + 1
        raise StraysError(f"sample {sample} at {corner}: its levels give {read_back[sample - 1]:.5f} %, the "
                          f"{LEVEL_ROW} row {judged[sample - 1]:.5f} %")
    low, high = worst_interval(errors, draws)
    return Row(corner, "worst_pct", float(predicted), float(judged.max()), low, high)


def area_row(predicted, drawn, tolerance=AREA_TOLERANCE):
    if not (math.isfinite(drawn) and drawn > 0):
        raise StraysError(f"a drawn area of {drawn!r} um2 cannot judge the area")
    return Row("layout", "area_um2", float(predicted), float(drawn), drawn * (1 - tolerance),
               drawn * (1 + tolerance))


def drawn_area(run):
    path = Path(run) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
        return float(figures["cdac.area_um2"])
    except OSError as failure:
        raise StraysError(f"{path}: cannot read ({failure.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise StraysError(f"{path}: no cdac.area_um2 among the figures") from None


def measured(run, predictions, unit_ff, area_um2, strays, groups=GROUPS, corners=None):
    """Every comparison row: the systematic levels and the expected worst sample at each corner, and the area."""
    corners = list(predictions) if corners is None else corners
    draws = correlated_draws(groups)
    values = Path(run) / "spec" / "values.csv"
    predicted_levels = predict_levels(strays, unit_ff, groups)[:-1]
    rows = []
    for corner in corners:
        nominal = read_levels(Path(run) / "spec" / "levels" / corner / "run.log")[:-1]
        rows += level_rows(corner, predicted_levels, nominal, groups)
    for corner in corners:
        rows.append(worst_row(corner, predictions[corner].worst_pct, sample_errors(run, corner, groups),
                              judged_worst(values, corner), draws))
    rows.append(area_row(area_um2, drawn_area(run)))
    return rows


def measured_table(rows):
    lines = [f"{'Corner':<8}{'figure':<11}{'predicted':>11}{'extracted':>11}{'low':>11}{'high':>11}  verdict"]
    for row in rows:
        lines.append(f"{row.corner:<8}{row.figure:<11}{row.predicted:>11.6g}{row.extracted:>11.6g}"
                     f"{row.low:>11.6g}{row.high:>11.6g}  {row.verdict}")
    misses = sum(row.verdict == "miss" for row in rows)
    lines += ["", f"{misses} of {len(rows)} figures miss" if misses else f"all {len(rows)} figures agree"]
    return lines


def write_measured(rows, run, model_source, command=MEASURED_COMMAND, path=MEASURED_RECORD):
    meta = {
        "source": signoff_run.describe_signoff_run(run, StraysError),
        "run": shown(run),
        "stray_model": model_source,
        "level_tolerance": f"{LEVEL_TOLERANCE:g} of full scale, and the error of the same sign",
        "interval": (f"each level's sampled mean and the ends of the chi-square {CONFIDENCE:.0%} interval of its "
                     f"sampled sigma, through {capdac_model.TRIALS} draws of {capdac_model.SAMPLES} samples "
                     f"(seed {capdac_model.SEED})"),
        "area_tolerance": f"{AREA_TOLERANCE:g} of the drawn cdac",
    }
    records.write(path, command, meta, MEASURED_COLUMNS,
                  [[row.corner, row.figure, f"{row.predicted:.6g}", f"{row.extracted:.6g}", f"{row.low:.6g}",
                    f"{row.high:.6g}", row.verdict] for row in rows])


def read_measured(path=MEASURED_RECORD):
    _, meta, rows = records.read(path, MEASURED_COLUMNS, ("source", "run", "stray_model"), StraysError)
    found = []
    for row in rows:
        if row[6] not in ("agrees", "miss"):
            raise StraysError(f"{path}: cannot read {','.join(row)!r}")
        try:
            numbers = [float(value) for value in row[2:6]]
        except ValueError:
            raise StraysError(f"{path}: cannot read {','.join(row)!r}") from None
        found.append({"corner": row[0], "figure": row[1], **dict(zip(MEASURED_COLUMNS[2:6], numbers)),
                      "verdict": row[6]})
    return meta, found
