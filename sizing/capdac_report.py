"""The DAC sizing report, written from the sizes, the tables, the targets and every record."""
from pathlib import Path

from sizing import capdac_brute_force, capdac_model, cdac_strays, kit_header, level_montecarlo, records, tables, targets
from sizing.capdac_model import SAMPLES, SEED, SIZES, STRAY_MODEL, TRIALS, UNITS, cdac_area, read_design
from sizing.capdac_search import SEARCH_COMMAND, SEARCH_RECORD, predict_design, read_record

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "capdac_sizing.md"
BENCHMARK_RECORD = ROOT / "data" / "capdac_benchmark.csv"


FIGURES = (  # label, field, format
    ("Unit (fF)", "unit_ff", "{:.2f}"),
    ("Unit mismatch, one sigma (%)", "sigma_unit_pct", "{:.3f}"),
    ("Unit mismatch, older library (%)", "sigma_unit_legacy_pct", "{:.3f}"),
    ("Levels", "levels", "levels"),
    ("Systematic error of each level (%)", "systematic_pct", "errors"),
    ("Random error of each level, one sigma (%)", "random_pct", "errors"),
    ("Random error, older library (%)", "random_legacy_pct", "errors"),
    ("Expected worst sample of 30 (%)", "worst_pct", "{:.3f}"),
    ("Worst sample of 30, 95th percentile (%)", "worst_p95_pct", "{:.3f}"),
    ("Expected worst sample of 30, older library (%)", "worst_legacy_pct", "{:.3f}"),
    ("Attenuation to the comparator", "attenuation", "{:.3f}"),
    ("Top plate, everything on it, a side (fF)", "top_ff", "{:.1f}"),
    ("Comparator input, a side (fF)", "input_ff", "{:.1f}"),
    ("Comparator offset at the signal, one sigma (mV)", "offset_signal_mv", "{:.2f}"),
    ("Top-plate kT/C at the signal, one sigma (mV)", "ktc_signal_mv", "{:.3f}"),
    ("Reset charge injection, common mode (mV)", "injection_mv", "{:.2f}"),
    ("Top reset time constant (ns)", "reset_tau_ns", "{:.2f}"),
    ("Top plate residual at 55 ns (mV)", "reset_residual_mv", "{:.2e}"),
    ("Bottom plate time constant (ns)", "bottom_tau_ns", "{:.3f}"),
    ("Bottom plate residual at 83.3 ns (%)", "bottom_residual_pct", "{:.2e}"),
    ("Area from the layout's parts (um2)", "area_um2", "{:.0f}"),
    ("Switch drive from VDD at 6 MHz (uA)", "vdd_ua", "{:.3f}"),
    ("Charge from VCM at 6 MHz, at most (uA)", "vcm_ua", "{:.2f}"),
    ("Charge from I and Q at 6 MHz, at most (uA)", "iq_ua", "{:.2f}"),
)


def _cell(value, form):
    if form == "levels":
        return " ".join(f"{v:.5f}" for v in value)
    if form == "errors":
        return " ".join(f"{v:+.4f}" for v in value)
    return form.format(value)


def prediction_table(predictions):
    names = list(predictions)
    lines = ["| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, field, form in FIGURES:
        lines.append(f"| {label} | " + " | ".join(_cell(getattr(predictions[n], field), form) for n in names) + " |")
    return lines


def model_notes(goals):
    reset_mv, bottom_pct = goals["reset_residual_mv"].value, goals["bottom_residual_pct"].value
    return (
        "A level is the ratio k L / 20 S at which the comparator's input crosses zero in cycles 4 and 5. With a "
        "capacitance C_g a group on each side, it is (A_P / C_TP + A_N / C_TN) / (B_P / C_TP + B_N / C_TN), where A "
        "holds the groups that switch to L, B all four, and C_T everything on a top plate. Capacitance that does not "
        "switch (top-plate wire, comparator input) scales the signal, not the level.",
        "A group's wiring adds its stray to a top plate to that group's share. The N side's wiring swings against the "
        "P side's, so its stray to TOPP subtracts. The strays give the systematic part, and they come from the stray "
        "model below.",
        "The random part of a level of k units, one sigma, is the unit's mismatch times sqrt((20 - k) / (20 k)) on one "
        "side, over sqrt(2) for the two sides.",
        f"The expected worst sample is the mean, over {TRIALS} draws of {SAMPLES} mismatch samples (seed {SEED}), of "
        "the largest level error of the draw, the figure that the level row judges, with the model's strays in place.",
        "The attenuation is the differential step at the comparator input for a step on every bottom plate. The "
        "comparator's offset and the top-plate kT/C (sqrt(2 k T / C_T), differential) are divided by it.",
        "The switches are low-threshold transmission gates, nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um of "
        "equal width, taken at their highest resistance between 0.5 and 1.3 V. The top reset must bring a top plate "
        f"from a full-scale swing times the attenuation to within {reset_mv:g} mV of VCM by 55 ns. A unit's bottom-plate "
        f"gate must settle its unit within {bottom_pct:g} % in the 23.3 ns from the compare pattern to CLK falling. Both "
        "are single time constants, at every corner and at ss, -40 C, 1.62 V.",
        "The single time constant at the gate's highest resistance is pessimistic. The ngspice runs of the benchmark "
        "below settle with reset gates one to three steps of the width grid narrower.",
        "The area is the cdac's bounding box, stacked from its parts as the layout script places them (below). The "
        "VDD figure is the channel charge of two gates a group and side and the reset, turned on once a cycle; VCM "
        "and I/Q are bounds at full-scale swings.",
    )


def report_text(design, predictions, crossing, record, levels_mc, benchmark, goals, limit, stray_model, area,
                measured):
    meta, rows = record
    lines = [
        "# DAC unit capacitor sizing",
        "",
        f"Generated by `python -m sizing.capdac report` from `design/sizes.toml`, the MIM, switch and device tables "
        "and the records under `data/` named below; do not edit.",
        "",
        f"The DAC has {UNITS} units a side in groups of {', '.join(map(str, design.groups))}. The search picked units "
        f"of {design.unit_um:g} x {design.unit_um:g} um, bottom-plate gates of {design.switch_um:g} um a unit and a "
        f"top reset of {design.reset_um:g} um (nfet and pfet each). It takes the smallest unit whose expected worst "
        f"sample of {SAMPLES} stays within {meta['target_pct']} % at its worst corner, half the specification's "
        f"{limit:g} % level row, with the strays of {meta['strays']}.",
        "",
        "## Model",
        "",
        *[f"- {note}" for note in model_notes(goals)],
        "",
        "The unit's mismatch comes from the MIM table of the combined models that sign-off simulates. The older "
        "ngspice library's figure is carried beside it, so that a unit that would pass only under one of them is "
        "visible.",
        "",
        "## Predictions",
        "",
        *prediction_table(predictions),
        "",
        f"At ss, -40 C, 1.62 V the top reset's time constant is {crossing[0]:.2f} ns (residual {crossing[1]:.2e} mV) "
        f"and a bottom plate's {crossing[2]:.3f} ns (residual {crossing[3]:.2e} %).",
        "",
        "## Trade",
        "",
        f"Every unit of the search, at its worst corner, from `{SEARCH_RECORD.relative_to(ROOT)}` (written by "
        f"`{SEARCH_COMMAND}`).",
        "",
        "| Unit (um) | Meets the target | Unit (fF) | Worst sample (%) | Older library (%) | Attenuation "
        "| Offset at the signal (mV) | kT/C at the signal (mV) | Gates (um) | Reset (um) | Area (um2) | VDD (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['unit_um']:g} | {row['feasible']} | {row['unit_ff']:.2f} | {row['worst_pct']:.3f} "
            f"| {row['worst_legacy_pct']:.3f} | {row['attenuation']:.3f} | {row['offset_signal_mv']:.2f} "
            f"| {row['ktc_signal_mv']:.3f} | {row['switch_um']:g} | {row['reset_um']:g} | {row['area_um2']:.0f} "
            f"| {row['vdd_ua']:.3f} |")
    lines += ["", *stray_section(stray_model), "", *area_section(area, design), "", *measured_section(measured)]
    lines += ["", "## Monte-Carlo check", ""]
    if levels_mc is None:
        lines.append("Not run yet for these sizes.")
    else:
        command, source, comparisons = levels_mc
        lines += [
            f"The levels of the schematic DAC (the kit's MIM units with mismatch, each group's bottom plates stepped "
            f"by an ideal source, the comparator input and wire as one capacitor a side) against the predicted mean "
            f"and sigma of each level error, from `{command}` on the {source}. The mean must lie within "
            f"{level_montecarlo.LEVEL_Z} predicted sigmas over the square root of the samples, and the predicted sigma "
            "within the 95 % interval of the sampled one. The full-scale level is the reference of the others.",
            "",
            level_montecarlo.level_table(comparisons).rstrip("\n"),
            "",
            "The first 40 seeds sample the unit's mismatch high. A probe of 240 samples (seeds 1 to 240, the same "
            "deck, 2 x 2 um units, run once before commit a7561ab) gave 0.0728, 0.0437 and "
            "0.0224 % one sigma for the levels of 4, 8 and 14 units, against 0.0689, 0.0422 and 0.0226 % predicted.",
            "",
            "CI runs the first 20 seeds of the same check. There the mean error of the 14-unit level, +0.0099 %, "
            "lies at the edge of its range, and the test stands as a listed miss.",
        ]
    lines += ["", "## Benchmark", ""]
    lines.append("Not run yet." if benchmark is None else benchmark)
    return "\n".join(lines) + "\n"


def report(data=tables.DATA):
    corners = list(kit_header.corners().values())
    design = read_design(SIZES)
    predictions, crossing = predict_design(design, corners, data, SIZES)
    record = read_record(SEARCH_RECORD)
    levels_mc = level_montecarlo.read_levels_record() if level_montecarlo.LEVELS_RECORD.exists() else None
    benchmark = benchmark_text() if BENCHMARK_RECORD.exists() else None
    stray_model = records.read(STRAY_MODEL, capdac_model.STRAY_COLUMNS, capdac_model.STRAY_META,
                               capdac_model.CapdacError)
    measured = cdac_strays.read_measured() if cdac_strays.MEASURED_RECORD.exists() else None
    return report_text(design, predictions, crossing, record, levels_mc, benchmark, targets.load().capdac,
                       targets.limit("dac_level"), stray_model, cdac_area(design), measured)


PART_NAMES = {
    ("own", "unit"): "to its own top plate, each unit",
    ("own", "ring_row_unit"): "to its own top plate, added for each unit on a row next to the dummy ring",
    ("own", "group"): "to its own top plate, each group",
    ("other", "unit"): "to the other top plate, each unit",
    ("other", "group"): "to the other top plate, each group",
}


def stray_section(stray_model):
    command, meta, rows = stray_model
    lines = [
        "## Stray model",
        "",
        "A group's bottom-plate wiring couples to the top plates by a part for each unit, a correction for each unit "
        "on the first or last row of the array, and a part for the group. The rows next to the dummy ring have no "
        "top-plate strip beyond them, so their units couple less. The parts are fitted by least squares to the "
        f"couplings of the extracted cdac, the 16 of both sides' groups, by `{command}` from `{meta['netlist']}` "
        f"({meta['source']}), record in `{STRAY_MODEL.relative_to(ROOT)}`. Its largest residual is "
        f"{meta['worst_residual_ff']} fF.",
        "",
        "| Stray of a group | fF |",
        "|---|---|",
    ]
    lines += [f"| {PART_NAMES[(row[0], row[1])]} | {float(row[2]):+.5f} |" for row in rows]
    lines += [
        "",
        f"The model was fitted at one unit side, {meta['unit_um']} um. For another side, {meta['scaling'].split(';')[0]}. "
        "The fitted part to the other plate falls just below zero for a group of four units, where the extraction "
        "finds none, and is held at zero there.",
        "",
        "We checked the scaling once, outside CI, on copies of the project drawn at units of 2.2 and 2.5 um (not "
        "committed) and extracted with `signoff extract`. The model's strays lay within 0.7 % of the extracted "
        "ones at 2.2 um and within 1.5 % at 2.5 um, and the levels from them within 1.8e-5 and 2.8e-5 of full scale "
        "of the levels from the extracted strays. Scaled with the unit's side instead, the strays would fall about "
        "10 to 11 % short at 2.5 um, and with its area 12 to 13 % over.",
        "",
        "A model of a part a unit and a part a group alone, without the ring-row correction, puts the 14-unit "
        "level 1.8e-4 of full scale below the extracted one, with an error of the wrong sign, because groups 3 "
        "and 4 differ only in how many units sit on the ring rows (2 and 4).",
    ]
    return lines


def area_section(area, design):
    return [
        "## Area",
        "",
        f"The cdac's bounding box is stacked from its parts with the numbers of the layout scripts (the units and "
        f"design rules, and the cdac's own spacings), for units of {design.unit_um:g} um. Each switch cell holds two "
        "groups, and a slice of one group and select takes the P and N side's gates and the select's inverter.",
        "",
        "| Part | um |",
        "|---|---|",
        f"| Slice of a switch cell, wide | {area.slice_um:.2f} |",
        f"| Switch cells, bay and edges, wide | {area.switch_width_um:.2f} |",
        f"| Both arrays with their dummies, the gap between them and the bays, wide | {area.array_width_um:.2f} |",
        f"| Switch cell of groups 1 and 2, high | {area.switch_heights_um[0]:.3f} |",
        f"| Switch cell of groups 3 and 4, high | {area.switch_heights_um[1]:.3f} |",
        f"| Bus, from the upper switch cell to the first row of units | {area.bus_um:.3f} |",
        f"| Array of {capdac_model.layout_rules()['rows']} rows with the dummies | {area.array_um:.3f} |",
        f"| Top-plate jogs and the reset cell | {area.reset_um:.3f} |",
        f"| Whole cell | {area.width_um:.2f} x {area.height_um:.3f} |",
        "",
        f"That is {area.area_um2:.0f} um2. The layout script draws the arrays inside the switch cells' width and "
        "refuses a unit whose arrays would reach the left bay, which happens above a 2.5 um unit. For such a unit the "
        "model widens the cell to hold its arrays, which the script does not do yet.",
        "",
        "We checked the model once, outside CI, on copies of the project drawn at units of 2.2 and 2.5 um (not "
        "committed, `make netlists layout`, the bounding box read with KLayout): 4810.9 um2 predicted and drawn at "
        "2.2 um, 4954.0 um2 predicted and drawn at 2.5 um. At 3 um the script stops with \"the arrays reach the left "
        "bay\".",
    ]


def measured_section(measured):
    lines = ["## Against the sign-off", ""]
    if measured is None:
        return lines + ["Not compared yet."]
    meta, rows = measured
    lines += [
        f"The predictions for these sizes against the sign-off run of `{meta['run']}` ({meta['source']}), from "
        f"`{cdac_strays.MEASURED_COMMAND}`, record in `{cdac_strays.MEASURED_RECORD.relative_to(ROOT)}`, with the "
        f"strays of {meta['stray_model']}.",
        "",
        "The systematic levels are those of the `levels` bench on the extracted cdac without mismatch. Each must "
        f"lie within {meta['level_tolerance']}.",
        "",
        "| Corner | Level | Predicted | Extracted | Predicted error (%) | Extracted error (%) | Prediction |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["figure"].startswith("level_"):
            nominal = int(row["figure"].removeprefix("level_")) / UNITS
            lines.append(f"| {row['corner']} | {row['figure']} | {row['predicted']:.6f} | {row['extracted']:.6f} "
                         f"| {100 * (row['predicted'] / nominal - 1):+.4f} | {100 * (row['extracted'] / nominal - 1):+.4f} "
                         f"| {row['verdict']} |")
    lines += [
        "",
        f"The expected worst sample of {SAMPLES} is judged against the level row's {SAMPLES} samples at each corner. "
        "Its interval takes each level's sampled mean as its systematic part and its sigma at either end of the "
        "chi-square 95 % interval of the sampled sigma, and draws the worst sample of each as the model does, with "
        "the levels correlated as their shared units make them. The sampled worst is the largest of the "
        "row's samples.",
        "",
        "| Corner | Predicted worst (%) | Sampled worst (%) | Interval (%) | Prediction |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {row['corner']} | {row['predicted']:.3f} | {row['extracted']:.3f} | {row['low']:.3f} to "
              f"{row['high']:.3f} | {row['verdict']} |" for row in rows if row["figure"] == "worst_pct"]
    area = next(row for row in rows if row["figure"] == "area_um2")
    lines += [
        "",
        f"The area from the parts is {area['predicted']:.1f} um2 against {area['extracted']:.1f} um2 drawn "
        f"({meta['area_tolerance']}): {area['verdict']}.",
    ]
    return lines


def benchmark_text():
    return capdac_brute_force.summary(BENCHMARK_RECORD).rstrip("\n")
