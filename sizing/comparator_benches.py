"""Comparator predictions against the figures of a finished sign-off run's benches."""
import math
from pathlib import Path

from sizing import records
from sizing.comparator_model import TOP_FF, ModelError
from sizing.runner import read_run_log
from sizing.signoff_run import SIGNOFF_RUN, read_values

ROOT = Path(__file__).resolve().parent.parent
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

BARS = {"kickback_fc": 0.20, "decision_ns": 0.05}  # largest agreed difference, a fraction of the bench figure


def verdict(field_name, predicted, found):
    """'agrees' when the prediction lies within the figure's bar of the bench, else 'miss'."""
    if field_name not in BARS:
        raise ModelError(f"{field_name} has no agreement bar")
    if not (math.isfinite(predicted) and math.isfinite(found) and found > 0):
        raise ModelError(f"{field_name}: {predicted!r} predicted against {found!r} measured cannot be judged")
    return "miss" if abs(predicted - found) > BARS[field_name] * found * (1 + 1e-9) else "agrees"


def judged(predictions, figures):
    """(figure, corner, predicted, measured, verdict) of every figure that has a bar, at every corner."""
    return [(field_name, corner, getattr(predictions[corner], field_name), figures[corner][field_name],
             verdict(field_name, getattr(predictions[corner], field_name), figures[corner][field_name]))
            for field_name in BARS for corner in figures]


def measured(run=SIGNOFF_RUN, corners=("tt", "ss", "ff")):
    """The bench figures of a sign-off run by corner, each log figure held to the values table's row."""
    run = Path(run)
    spec = {(row["row"], row["where"]): row["value"] for row in read_values(run / "spec" / "values.csv", ModelError)}
    found = {}
    for corner in corners:
        figures = {}
        for bench, names in BENCH_FIGURES.items():
            figures.update(read_run_log(run / "spec" / bench / corner / "run.log", names, ModelError))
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
