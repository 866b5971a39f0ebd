"""DAC levels predicted from the strays of the extracted netlist, against the levels bench of a sign-off run."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from sizing import capdac_model, records, signoff_run, spice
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

# SPICE NUMBERS
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)
BOTTOM = re.compile(r"bot_([pn])([1-4])")


class StraysError(CapdacError):
    pass


def spice_number(text):
    """A SPICE value such as 2.58807e-15, 2.5f or 2.5fF, in SI units."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise StraysError(f"{text!r} is not a SPICE number")
    number, scale, _ = found.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


# NETLIST

def spice_lines(path):
    """(line number, text) of every card, with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise StraysError(f"{path}: cannot read the extracted netlist ({failure.strerror})") from None
    text = "\n".join(re.split(r"\s\$|;", line, maxsplit=1)[0] for line in text.splitlines())
    try:
        return spice.logical_lines(text)
    except spice.SpiceError as error:
        raise StraysError(f"{path}: {error}") from None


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


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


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
