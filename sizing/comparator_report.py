"""The comparator sizing report, written from the sizes, the targets and every record."""
from pathlib import Path

from sizing import brute_force, kit_header, offset_montecarlo, records, sizes, targets
from sizing.comparator_benches import COMPARED, read_bench_record
from sizing.comparator_model import DEVICES, WIRING_FF, ModelError, predict
from sizing.comparator_search import budgets, read_record

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "comparator_sizing.md"
BENCHMARK_RECORD = ROOT / "data" / "comparator_benchmark.csv"
# Beyond this ratio a bench figure is listed as a miss of the model
BENCH_TOLERANCE = 0.15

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


def prediction_table(predictions, wiring_label):
    names = list(predictions)
    lines = [f"| Figure ({wiring_label}) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, figure, digits in FIGURES:
        values = " | ".join(f"{getattr(predictions[n], figure):.{digits}f}" for n in names)
        lines.append(f"| {label} | {values} |")
    return lines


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


def report_text(sized, corners, goals, budget, grid, record, benches, schematic_mc, extracted_mc, benchmark):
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
        "Every target, as `design/targets.toml` gives it, holds at its worst corner. The offset target is the sigma "
        "under which 30 samples stay under the "
        "specification's 5 mV with 95 % confidence. The decision time and the current keep margin to the "
        "specification's 40 ns and to the comparator's own 6 uA row.",
        "",
        "| Figure | Target | Meaning |",
        "|---|---|---|",
    ]
    for figure, target in goals.items():
        lines.append(f"| `{figure}` | {target.value:g} or less | {target.reason} |")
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
        f"over the front end's {budget[0]:g} um2 plus the worst-corner supply over its {budget[1]:g} uA, and "
        "the least cost wins.",
        "",
        "| Device | Type | Finger width (um) | Lengths (um) | Fingers |",
        "|---|---|---|---|---|",
    ]
    for name, (kind, finger_w, lengths, fingers) in grid.items():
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
              "`sizing/comparator_search.py`.", "", "## Predictions", ""]
    for wiring, label in ((WIRING_FF, "with the layout's wiring"), ({}, "schematic")):
        predictions = {c.name: predict(sized, c, wiring) for c in corners}
        lines += prediction_table(predictions, label) + [""]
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
                  offset_montecarlo.table(comparisons).rstrip("\n")]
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
    sized = sizes.load(ROOT / "design" / "sizes.toml", "comparator")
    corners = [kit_header.corners()[name] for name in ("tt", "ss", "ff")]
    committed = targets.load()
    return report_text(sized, corners, committed.comparator, budgets(), committed.grid,
                       read_record(committed.comparator), read_bench_record(), offset_montecarlo.read_record(offset_montecarlo.SCHEMATIC_RECORD),
                       offset_montecarlo.read_record(offset_montecarlo.EXTRACTED_RECORD), read_benchmark())


def read_benchmark(path=BENCHMARK_RECORD):
    """The benchmark's section of the report, from its record."""
    keys = ("source", "table_cpu_s", "spice_cpu_s", "spice_wall_s", "runs", "table_choice", "spice_choice")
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
