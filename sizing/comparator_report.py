"""The comparator sizing report, written from the sizes, the targets and every record."""
from pathlib import Path

from sizing import brute_force, kit_header, offset_montecarlo, records, sizes, targets
from sizing.comparator_benches import BARS, COMPARED, read_bench_record
from sizing.comparator_model import DEVICES, WIRING_FF, ModelError, predict
from sizing.comparator_search import budgets, choice_key, read_record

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
    ("Gain in place, on the latch's offset", "terms:in_place_gain", 3),
    ("Preamplifier time constant (ns)", "tau_ns", 2),
    ("Decision time at 1 mV (ns)", "decision_ns", 2),
    ("Supply at 6 MHz, IBIAS included (uA)", "supply_ua", 2),
    ("Tail current (uA)", "tail_ua", 2),
    ("Preamplifier output common mode (V)", "preamp_cm_v", 3),
    ("Input capacitance, a side (fF)", "input_ff", 1),
    ("Kickback charge at the inputs (fC)", "kickback_fc", 3),
    ("Gate area (um2)", "area_um2", 1),
)


def figure_value(prediction, figure):
    if figure.startswith("terms:"):
        return prediction.terms[figure.removeprefix("terms:")]
    return getattr(prediction, figure)


def prediction_table(predictions, wiring_label):
    names = list(predictions)
    lines = [f"| Figure ({wiring_label}) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, figure, digits in FIGURES:
        values = " | ".join(f"{figure_value(predictions[n], figure):.{digits}f}" for n in names)
        lines.append(f"| {label} | {values} |")
    return lines


MODEL_NOTES = [
    "**Bias.** The bias diode's gate voltage at IBIAS, and the tail current from the tail's current at that voltage "
    "and at its own drain voltage, over the diode's. The tail node follows from the input pair's gate voltage at its "
    "current density, and the preamplifier output from the diode-connected load's.",
    "**Offset.** The root sum of the input pair's sigma(dVGS), the loads' referred through gm_load/gm_in and scaled "
    "by the settled gain over the gain in place, and the latch's divided by the gain in place. The settled gain is "
    "A (1 - exp(-23.3 ns / tau)). Sigma(dVGS) comes "
    "from the mismatch grid at the finger's width and length, interpolated in the log of the current per square "
    "between the grid's two densities, and divided by the square root of the finger count.",
    "**Latch.** The input pair charges its x nodes from VSS until the p cross pair conducts, and then the outputs "
    "until the n cross pair conducts. Each phase integrates the difference of the currents, so a cross pair's "
    "threshold mismatch is divided by the gain of the phases before it, (gm/ID) times the threshold that ends the "
    "phase.",
    "**Latch in place.** While CLK is high the latch input pair bleeds the latch tail into the reset x nodes. In "
    "weak inversion that current falls as 1/t, so the tail is left where the pair passes C_tail n Ut over the 83.3 ns "
    "of reset. When CLK falls the tail rises, and the latch input's gate takes its Cgs charge over that rise from the "
    "preamplifier outputs. This lifts them, and their difference and the latch's own threshold offset at the same "
    "gates are shared onto the larger gate capacitance. The lift cuts the diode loads' current, and while they "
    "recover the input pair's current difference builds the outputs' difference past the settled gain, which the "
    "loads' and the latch's offsets do not share. The latch integrates its input over its two charging phases, so "
    "the gain in place is the mean gain over them divided by the mean share.",
    "**Gain and time constant.** A = gm_in / (gm_load + gds_in + gds_load). The output node holds the load's node "
    "capacitance (cgg - cgd + cdg + cdb of a diode-connected device), the pair's Cgd and Cdb, the latch input in "
    "reset and the layout's wiring.",
    "**Decision time.** The two charging phases, the regeneration from the settled input times the phase gains to "
    "VDD/2 with the cross pairs' gm at the current that the input pair passes in triode, and four gate delays (C VDD/2 "
    "over the on-current).",
    "**Supply.** IBIAS and the tail, and the charge from VDD of the nodes that switch once a cycle (latch tail, x "
    "nodes, one latch output, the clock inverter, one NAND, one inverter and one SR output) at 6 MHz.",
    "**Input and kickback.** Cgg of the pair with its Cgd times the gain, and the wiring. The kickback is taken at "
    "the decision instant, where the bench sees its peak: the losing x node has reached the latch tail and its output "
    "is back at VSS, the winning x node and output sit at the NAND threshold, the gates' outputs are halfway and the "
    "clock nets have swung. Each net's step times its coupling to INP less its coupling to INN is added, from the "
    "extracted comparator's couplings (`python -m sizing.comparator coupling --write`, record in "
    "`data/comparator_coupling.csv`). The preamplifier outputs split by the latch input's gate charge between triode "
    "and saturation, and the split reaches the inputs through the pair's Cgd and the wiring. The larger of the two "
    "decision senses is kept. The schematic has no couplings, so only the devices' part remains there.",
]


KNOWN = [
    "The latch decides on less in place than alone because the preamplifier's gain grows after CLK falls (the "
    "attempts on the `latch_in_place` bench above). The load that the latch input puts on the preamplifier outputs "
    "is the root: with the latch inputs behind buffers and a fixed capacitor in their place, the gain on the latch's "
    "offset falls back to the gain at CLK falling. A copy of the latch input pair that draws only the gate's charge "
    "gives most of the rise, and placing the copy's drains on the x nodes, so that the latch's own kickback reaches "
    "the outputs, changes nothing to three digits. The model's gain in place stays under the attempts as drawn, so "
    "its offset stays above the samples, on the safe side of the offset row.",
    "",
    "The decision time misses its 5 % bar at tt and ff. Probing the extracted decision deck at 1 mV about the trip "
    "point (the decks of the sign-off run at commit eaf141a, run by hand in a copy that wrote every net) splits the "
    "time into the model's phases (tt, ss, ff, simulated against the model): the x nodes reach the p "
    "cross pair's threshold in 3.8, 3.65 and 3.98 ns against 5.58, 5.03 and 6.21 ns, the outputs reach the n cross "
    "pair's in 5.99, 6.24 and 5.92 ns against 9.88, 9.86 and 9.98 ns, regeneration to VDD/2 takes 4.47, 4.86 and "
    "4.13 ns against 1.21, 1.75 and 0.74 ns, and the gates 2.28, 3.27 and 1.49 ns against 0.81, 0.91 and 0.75 ns. "
    "The model counts the couplings between the two sides of the latch (latp to latn 5.9 fF, xn to xp 2.1 fF, each "
    "output to the other side's x node 3.2 fF) as capacitance to ground, although they carry almost no charge while "
    "both sides rise together, so its first two phases are long. After the losing output collapses, the winning "
    "output stalls near 1 V and climbs only on the latch input's current, which the model's regeneration and gate "
    "delays leave out and which carries the corner trend. The errors cancel at tt, and the model is kept as it is.",
    "",
    "In the benchmark the ngspice sweep rejects every candidate. With the wiring as capacitors to ground, the "
    "candidates with 2/2 um loads decide in 22.3 to 22.5 ns against the 20 ns target, where the tables read 17.6 to "
    "17.8 ns, and those with 2/4 um loads miss the time constant in both. The extracted comparator of the chosen sizes "
    "decides in 18.1 ns at worst (the sign-off benches above), so wiring to ground decides slower than the extracted "
    "layout. We have not traced why. Every one of these figures is under the specification's 40 ns. The benchmark "
    "ran before the model had the latch in place and the layout's couplings.",
]


def _fmt(value, digits=3):
    return f"{value:.{digits}g}"


def report_text(sized, corners, goals, budget, grid, record, benches, schematic_mc, extracted_mc, benchmark,
                in_place=None, attempts=None):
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
    drawn = choice_key({name: (sized["devices"][name].l, sized["devices"][name].fingers) for name in grid})
    if ranked and ranked[0]["candidate"] != drawn:
        lines += ["", f"The search with the model as it now stands picks {ranked[0]['candidate']}. The drawn sizes "
                  f"below, {drawn}, were picked before the model had the latch in place, whose gain lowers every "
                  "candidate's offset, and they are kept until the comparator is redrawn. The candidates now ahead "
                  "of them are compared with the ngspice sweep of the benchmark below."]
    lines += ["", "The five candidates of least cost:" if ranked and ranked[0]["candidate"] != drawn
              else "The five candidates of least cost, the first of them chosen:", "",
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
        if abs(ratio - 1) > BARS.get(figure, BENCH_TOLERANCE) * (1 + 1e-9):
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
    if in_place is not None:
        command, source, comparisons = in_place
        lines += ["", "## Latch in place", "",
                  f"`{command}`, {source}. The `latch_in_place` bench runs the offset bench's search at a finer step "
                  "and prints, at the trip point, the latch inputs' difference just before CLK falls (`latch_mv`) "
                  "beside the offset. Its prediction is the latch's own sigma scaled by the settled gain over the gain "
                  "in place, with what the loads leave of theirs.", "",
                  offset_montecarlo.table(comparisons).rstrip("\n")]
        mc_misses += [f"{c.circuit} at {c.corner} ({c.netlist}, {c.samples} samples): {c.predicted_mv:.3g} mV "
                      f"predicted, {c.sigma_mv:.3g} mV sampled" for c in comparisons if c.verdict != "agrees"]
    if attempts is not None:
        command, source, found = attempts
        lines += ["", f"The attempts on the mechanism (`{command}`, {source}) run without mismatch and put 5 mV in "
                  "series with one latch input gate or one load gate. Each reads the gain at CLK falling, the gain "
                  "that divides the latch's own offset (5 mV over the shift of the trip point) and the share of the "
                  "loads' offset that is left. `as_drawn` is the comparator, `fixed_gate` puts the latch inputs "
                  "behind buffers with a fixed capacitor equal to their gate at reset on each output, `lift_copy` "
                  "adds a copy of the latch input pair on the outputs that draws only the gate's charge, "
                  "`kickback_copy` puts that copy's drains on the x nodes, and `model` is the prediction.", "",
                  offset_montecarlo.attempt_table_text(found).rstrip("\n")]
    benchmark_lines, same, meta = benchmark
    lines += ["", "## Benchmark", ""] + benchmark_lines
    if not same:
        chosen = ("no candidate, since none met the targets in ngspice" if meta["spice_choice"] == "none"
                  else meta["spice_choice"])
        bench_misses.append(f"the brute-force sweep chose {chosen}, the tables {meta['table_choice']}")
    lines += ["", "## Misses", "",
              "A Monte Carlo miss is a prediction outside the 95 % interval of the sampled sigma. A bench miss is a "
              f"prediction more than {100 * BENCH_TOLERANCE:g} % from the extracted figure, or more than "
              + " and ".join(f"{100 * bar:g} % for the {labels[figure][0].lower()}{labels[figure][1:].split(' (')[0]}"
                             for figure, bar in BARS.items()) + ".", ""]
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
                       offset_montecarlo.read_record(offset_montecarlo.EXTRACTED_RECORD), read_benchmark(),
                       offset_montecarlo.read_record(offset_montecarlo.IN_PLACE_RECORD),
                       offset_montecarlo.read_attempts(offset_montecarlo.ATTEMPTS_RECORD))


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
