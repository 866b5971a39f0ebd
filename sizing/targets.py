"""Targets of the comparator and DAC searches, read from a file and held under the specification's limits."""
import dataclasses
import math
import tomllib
from pathlib import Path

from sizing import cells, comparator_model
from sizing.gmid_tables import LENGTHS

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "design" / "targets.toml"
SPECIFICATION = ROOT / "signoff" / "phase_frontend.limits.toml"
OWN_ROWS = ROOT / "signoff" / "phase_frontend.toml"

UNITS = {"mv": "mV", "v": "V", "ns": "ns", "ua": "uA", "ff": "fF", "fc": "fC", "um2": "um2", "pct": "%"}
TARGET_KEYS = {"value", "unit", "row", "reason"}
GRID_KEYS = {"type", "finger_w", "lengths", "fingers"}
GRID_TYPES = ("nfet_01v8", "pfet_01v8")
# the DAC search sizes its unit by the first and its switches by the other two
CAPDAC_FIGURES = ("worst_pct", "reset_residual_mv", "bottom_residual_pct")


class TargetsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Target:
    figure: str
    value: float  # greatest at the worst corner
    unit: str
    reason: str
    row: str = ""  # the specification's or the project's row it stands under
    limit: float = math.inf  # that row's max


@dataclasses.dataclass(frozen=True)
class Targets:
    path: str
    comparator: dict  # figure: Target, in the file's order
    grid: dict  # device: (type, finger width, lengths, finger counts)
    capdac: dict


# LIMITS

def _read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as failure:
        raise TargetsError(f"{path}: cannot read {what} ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise TargetsError(f"{path}: cannot read {what} ({failure})") from None


def rows(specification=SPECIFICATION, own=OWN_ROWS):
    """Every [[spec]] row by name, the specification's ahead of the project's own: (max or None, unit, file)."""
    found = {}
    for path in (specification, own):
        for row in _read_toml(path, "the rows").get("spec", []):
            name = row.get("name")
            if not isinstance(name, str):
                raise TargetsError(f"{path}: a [[spec]] row without a name")
            limit = row.get("max")
            if limit is not None and (isinstance(limit, bool) or not isinstance(limit, (int, float))):
                raise TargetsError(f"{path}: the max of {name} is {limit!r}")
            found.setdefault(name, (limit, row.get("unit", ""), str(path)))
    if not found:
        raise TargetsError(f"{specification}: no [[spec]] rows")
    return found


def limit(name, specification=SPECIFICATION, own=OWN_ROWS):
    """The max of a row, as the file gives it."""
    found = rows(specification, own)
    if name not in found or found[name][0] is None:
        raise TargetsError(f"{specification}: no {name} row with a max")
    return found[name][0]


# FILE

def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetsError(f"{where} must be a number, got {value!r}")
    if positive and value <= 0:
        raise TargetsError(f"{where} must be above zero, got {value!r}")
    return value


def _unknown(table, known, where):
    extra = sorted(set(table) - set(known))
    if extra:
        raise TargetsError(f"{where}: unknown keys {', '.join(extra)}; known: {', '.join(sorted(known))}")


def figure_unit(figure):
    return UNITS.get(figure.rpartition("_")[2], "")


def _target(figure, table, path, section, known, limits):
    where = f"{path}: [{section}.{figure}]"
    if figure not in known:
        raise TargetsError(f"{where}: {figure} is not a figure that the {section} model predicts; "
                           f"it predicts {', '.join(known)}")
    if not isinstance(table, dict):
        raise TargetsError(f"{where} must be a table")
    _unknown(table, TARGET_KEYS, where)
    missing = sorted({"value", "unit", "reason"} - set(table))
    if missing:
        raise TargetsError(f"{where}: no {', '.join(missing)}")
    value = _number(table["value"], f"{where} value")
    unit, reason, row = table["unit"], table["reason"], table.get("row", "")
    if not all(isinstance(text, str) for text in (unit, reason, row)) or not reason.strip():
        raise TargetsError(f"{where}: unit, reason and row must be text, and the reason not empty")
    if unit != figure_unit(figure):
        raise TargetsError(f"{where}: the unit of {figure} is {figure_unit(figure)}, not {unit}")
    if not row:
        return Target(figure, value, unit, reason)
    if row not in limits:
        raise TargetsError(f"{where}: no row {row} in the specification or the project's own rows")
    bound, row_unit, source = limits[row]
    if bound is None:
        raise TargetsError(f"{where}: the row {row} of {source} has no max")
    if row_unit != unit:
        raise TargetsError(f"{where}: the row {row} of {source} is in {row_unit}, the target in {unit}")
    if not value <= bound:
        raise TargetsError(f"{where}: {value:g} {unit} is looser than the {row} row's {bound:g} {unit} "
                           f"({source})")
    return Target(figure, value, unit, reason, row, bound)


def _grid(table, path):
    if not isinstance(table, dict) or not table:
        raise TargetsError(f"{path}: [comparator.grid] must hold one table a searched device")
    devices = cells.CELLS["comparator"].devices
    grid = {}
    for name, entry in table.items():
        at = f"{path}: [comparator.grid.{name}]"
        if name not in devices:
            raise TargetsError(f"{at}: the comparator has no device {name}")
        if not isinstance(entry, dict):
            raise TargetsError(f"{at} must be a table")
        _unknown(entry, GRID_KEYS, at)
        missing = sorted(GRID_KEYS - set(entry))
        if missing:
            raise TargetsError(f"{at}: no {', '.join(missing)}")
        if entry["type"] not in GRID_TYPES:
            raise TargetsError(f"{at}: type must be one of {', '.join(GRID_TYPES)}, got {entry['type']!r}")
        finger_w = _number(entry["finger_w"], f"{at} finger_w")
        lengths, fingers = entry["lengths"], entry["fingers"]
        if not isinstance(lengths, list) or not lengths or not isinstance(fingers, list) or not fingers:
            raise TargetsError(f"{at}: lengths and fingers must be lists that are not empty")
        if len(set(lengths)) != len(lengths) or len(set(fingers)) != len(fingers):
            raise TargetsError(f"{at}: a length or finger count is given twice")
        for length in lengths:
            _number(length, f"{at} a length")
            if not any(math.isclose(length, table_length) for table_length in LENGTHS):
                raise TargetsError(f"{at}: a length of {length:g} um is not one of the tables' "
                                   f"{', '.join(f'{l:g}' for l in LENGTHS)} um")
        for count in fingers:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise TargetsError(f"{at}: a finger count must be a whole number of one or more, got {count!r}")
        grid[name] = (entry["type"], finger_w, tuple(lengths), tuple(fingers))
    return grid


def _figures(prediction):
    return tuple(f.name for f in dataclasses.fields(prediction)
                 if f.type is float and figure_unit(f.name))


def load(path=DEFAULT, specification=SPECIFICATION, own=OWN_ROWS):
    """The targets and the comparator's grid of a file, each target held under the row it names."""
    data = _read_toml(path, "the targets")
    _unknown(data, {"comparator", "capdac"}, str(path))
    limits = rows(specification, own)
    sections = {}
    for section, known in (("comparator", _figures(comparator_model.Prediction)), ("capdac", CAPDAC_FIGURES)):
        table = data.get(section)
        if not isinstance(table, dict):
            raise TargetsError(f"{path}: no [{section}] table")
        entries = {figure: entry for figure, entry in table.items() if figure != "grid" or section != "comparator"}
        if not entries:
            raise TargetsError(f"{path}: [{section}] holds no targets")
        sections[section] = {figure: _target(figure, entry, path, section, known, limits)
                             for figure, entry in entries.items()}
    missing = [figure for figure in CAPDAC_FIGURES if figure not in sections["capdac"]]
    if missing:
        raise TargetsError(f"{path}: [capdac] has no target for {', '.join(missing)}")
    if "grid" not in data["comparator"]:
        raise TargetsError(f"{path}: no [comparator.grid]")
    return Targets(str(path), sections["comparator"], _grid(data["comparator"]["grid"], path), sections["capdac"])


def record_command(command, path):
    """A search record's command, naming the targets file where it is not the committed one."""
    if Path(path).resolve() == DEFAULT.resolve():
        return command
    return f"{command} --targets {path}"


# JUDGING

def worst(predictions, figure):
    """(corner, value) of the greatest value of a figure over the corners."""
    if not predictions:
        raise TargetsError("no corners to judge")

    def rank(name):
        value = getattr(predictions[name], figure)
        # a value that is not a number counts as the worst
        return (not math.isfinite(value), value if math.isfinite(value) else 0.0, name)

    corner = max(predictions, key=rank)
    return corner, getattr(predictions[corner], figure)


def misses(predictions, targets):
    """Targets that the worst corner misses, as {figure: (corner, value, target)}; the target itself passes."""
    found = {}
    for figure, target in targets.items():
        corner, value = worst(predictions, figure)
        if not value <= target.value:
            found[figure] = (corner, value, target.value)
    return found
