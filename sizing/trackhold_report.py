"""The Track-and-hold sizing note, written from the records of the search, the hold, the match and the benchmark."""
from pathlib import Path

import numpy as np

from sizing import phase_loop, records, trackhold_hold, trackhold_match, trackhold_search, trackhold_tables
from sizing.trackhold_circuits import INPUT_HIGH_V, INPUT_LOW_V, VCM, read_sizes

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "trackhold_sizing.md"


class ReportError(ValueError):
    pass


def rows_by(columns, rows):
    return [dict(zip(columns, row)) for row in rows]


def number(text, places=3):
    return f"{float(text):.{places}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def search_part(search_columns, record):
    command, meta, rows = records.read(record, search_columns, ("chosen", "phase_deg", "tree", "cpu_s", "wall_s"))
    found = rows_by(search_columns, rows)
    corners = meta["corners"].split()
    by_candidate = {}
    for row in found:
        by_candidate.setdefault(row["candidate"], []).append(row)
    summary = []
    for name, items in by_candidate.items():
        if sorted(item["corner"] for item in items) != sorted(corners):
            raise ReportError(f"{records.shown(record)}: {name} lacks a corner")
        worst = max(items, key=lambda item: float(item["settle_mv"]))
        current = max(float(item["mean_ua"]) for item in items)
        headroom = min(items, key=lambda item: float(item["headroom_mv"]))
        gain = min(items, key=lambda item: float(item["gain"]))
        if float(gain["gain"]) < trackhold_search.MIN_GAIN:
            verdict = f"does not follow (gain {number(gain['gain'], 2)} at {gain['corner']})"
        elif float(headroom["headroom_mv"]) < 0:
            verdict = f"no headroom at {headroom['corner']}"
        elif float(worst["settle_mv"]) > trackhold_search.SETTLE_LIMIT_MV:
            verdict = "settles too late"
        else:
            verdict = "chosen" if name == meta["chosen"] else "meets"
        summary.append((current, [name, f"{current / 4:.3g}", f"{current / 2:.3g}", number(worst["settle_mv"]),
                                  worst["corner"], f"{float(headroom['headroom_mv']):.0f}", verdict]))
    summary.sort(key=lambda item: item[0])
    chosen = [item for item in found if item["candidate"] == meta["chosen"]]
    chosen.sort(key=lambda item: corners.index(item["corner"]))
    return command, meta, [row for _, row in summary], chosen


def hold_part(record=trackhold_hold.RECORD):
    command, meta, rows = records.read(record, trackhold_hold.COLUMNS, ("chosen_side_um",))
    found = rows_by(trackhold_hold.COLUMNS, rows)
    side = meta["chosen_side_um"]
    limited = [row for row in found if row["limit"] and row["side_um"] == side]
    leakage = [row for row in found if row["figure"] == "leakage"]
    refused = [row for row in found if row["side_um"] != side and row["verdict"] == "miss"]
    return command, meta, limited, leakage, refused


def match_part(folder=trackhold_match.DATA):
    record = Path(folder) / trackhold_match.RECORD
    command, meta, rows = records.read(record, trackhold_match.MATCH_COLUMNS)
    return command, meta, rows_by(trackhold_match.MATCH_COLUMNS, rows)


def seeding_rows(follower, low_v, high_v, chosen):
    predicted = trackhold_tables.predict(follower, trackhold_tables.load(), low_v, high_v)
    runs = {row["corner"]: row for row in chosen}
    found = []
    for name, prediction in predicted.items():
        run = runs[name]
        vsg = float(run["output_cm_v"]) - (low_v + high_v) / 2
        headroom = min(prediction.headroom_top_mv, prediction.headroom_bottom_mv)
        found.append([name, f"{prediction.vsg_v:.3f}", f"{vsg:.3f}", f"{headroom:.0f}",
                      f"{float(run['headroom_mv']):.0f}"])
    return found


def extracted_part(columns, record):
    command, meta, rows = records.read(record, columns, ("chosen", "cdac", "signoff_run", "worst_corner"))
    found = rows_by(columns, rows)
    committed = [row for row in found if row["candidate"] == meta["chosen"]]
    larger = [row for row in found if row["candidate"] != meta["chosen"]]
    if not committed or not larger:
        raise ReportError(f"{records.shown(record)}: no runs of the chosen follower or of the larger currents")
    return command, meta, committed, larger


def offset_enob(offset_mv, gain, low_v, high_v):
    """The loop's ENOB at the range's full amplitude through the followers' gain, with the I and Q
    channels off by the given offsets (mV at the followers' outputs, differential), the comparator ideal."""
    amplitude = gain * (high_v - low_v)
    phase = phase_loop.input_phase()
    found = []
    for offset_i, offset_q in offset_mv:
        values = phase_loop.codes(amplitude * np.cos(phase) + 1e-3 * offset_i,
                                  amplitude * np.sin(phase) + 1e-3 * offset_q, phase_loop.NOMINAL)
        found.append(phase_loop.spectrum(np.unwrap(phase_loop.reconstruct(values)), phase_loop.CYCLES).enob)
    return found


def write(search_columns, search_record, benchmark_columns, benchmark_record, extracted_columns, extracted_record,
          path=REPORT):
    follower, switch, (low_v, high_v) = read_sizes()
    search_command, search_meta, summary, chosen = search_part(search_columns, search_record)
    hold_command, hold_meta, limited, leakage, refused = hold_part()
    match_command, match_meta, matches = match_part()
    bench_command, bench_meta, _ = records.read(benchmark_record, benchmark_columns,
                                                ("cpu_ratio", "sweep_chosen", "sweep_mean_ua", "seeded_chosen",
                                                 "sweep_cpu_s",
                                                 "seeded_cpu_s", "tables_cpu_s"))
    extracted_command, extracted_meta, committed, larger = extracted_part(extracted_columns, extracted_record)
    enough = [row for row in larger if float(row["settle_extracted_mv"]) <= trackhold_search.SETTLE_LIMIT_MV]
    factors = [float(row["settle_extracted_mv"]) / float(row["settle_schematic_mv"]) for row in committed]
    if (low_v, high_v) != (INPUT_LOW_V, INPUT_HIGH_V):
        raise ReportError("the [track_hold] input range differs from the tool's")
    seeding = seeding_rows(follower, low_v, high_v, chosen)
    cold = next(row for row in seeding if row[0] == "ss_cold_low")
    cold_gap_mv = 1000 * (float(cold[1]) - float(cold[2]))
    per_channel = max(float(row["mean_ua"]) for row in chosen) / 2
    seeded_mean = 2 * per_channel
    sigma_mv = max(float(row["offset_sigma_mv"]) for row in matches)
    gain = min(float(row["gain_mean"]) for row in matches)
    offsets = [(0.0, 0.0), (sigma_mv, 0.0), (sigma_mv, -sigma_mv), (3 * sigma_mv, -3 * sigma_mv)]
    enobs = offset_enob(offsets, gain, low_v, high_v)
    devices = [[name, mos.type, f"{mos.w:g}", f"{mos.l:g}", follower.copies(name)]
               for name, mos in follower.devices.items()]
    devices += [["switch", "nfet_01v8", f"{switch.w:g}", f"{switch.l:g}", 1],
                ["dummy", "nfet_01v8", f"{switch.w / 2:g}", f"{switch.l:g}", 1]]
    lines = [
        "# Track-and-hold sizing",
        "",
        "<!-- Generated by `python -m sizing.trackhold report` from the records named below; do not edit. -->",
        "",
        "Each channel (I and Q) samples its two input sides on hold capacitors in the track cycle and drives the "
        "cdac's IP and IN (or QP and QN) from two followers through the five comparison cycles. A follower is a "
        "`pfet_01v8_lvt` source follower, its gate on the hold MIM and its body on its source in its own n-well, "
        "which pulls the output down, and an `nfet_01v8_lvt` pull-up whose gate sits on node A. A replica branch "
        "sets A: a mirror of the channel's bias diode feeds an `nfet_01v8_lvt` diode (the pull-up's replica) into "
        "node X, which a `pfet_01v8_lvt` follower with its gate on the same hold node holds one VSG above the "
        "input. The pull-up and the pull-down are drawn as copies of their replicas, so the quiescent current is "
        f"the replica's times {follower.copies('pull_up') + 1} and is set by IBIAS, not by two held gate voltages. "
        "A step at the output drives one of the two devices harder in weak inversion, which gives the push-pull "
        "its slewing. A MIM from A to VSS keeps A still when the output steps; without it the output's coupling "
        "through the pull-up's gate moved A, and the output then recovered over about 100 ns (prototype runs at "
        "tt with 0.4 uA followers: 9 mV of settling error without it, 0.02 mV with 400 fF; not kept).",
        "",
        f"The search chose `{search_meta['chosen']}`: {per_channel:.3g} uA a channel on average over cycles 1 to 5 "
        "at the worst corner, two followers and the bias diode.",
        "",
        *table(["Device", "Type", "W (um)", "L (um)", "Copies"], devices),
        "",
        f"The bypass MIM is {follower.bypass_um:g} x {follower.bypass_um:g} um and the hold MIM "
        f"{switch.hold_um:g} x {switch.hold_um:g} um. The bias diode takes {follower.iref_ua * 1000:g} nA of IBIAS a "
        "channel.",
        "",
        "## Input range and follower type",
        "",
        f"Each input side lies between {low_v:g} and {high_v:g} V, so the common mode is "
        f"{(low_v + high_v) / 2:g} V and the largest differential peak {high_v - low_v:g} V. The follower sits a "
        "PMOS VSG above its input, and the range is what the push-pull can hold at 1.62 V:",
        "",
        "- At ss, -40 C and 1.62 V the pull-up's gate must sit an NMOS VGS (with body effect) above the output and "
        "below the supply by the mirror's saturation voltage. Tables and the headroom probe put the top of the "
        "range near 0.45 V. In prototype runs with the top at 0.5 V (not kept) the mirror was 2 to 38 mV short of "
        "its saturation voltage there.",
        "- At ff, 85 C and 1.62 V the pull-down's VSG is near zero at this current, so the output sits barely "
        "above the input and the pull-down's drain margin at the bottom of the range is small.",
        "- Because the range stays far below 1.62 V, the sampling switch is a plain `nfet_01v8` with its gate at "
        "VDD to track and at VSS to hold, and a half-size dummy on the hold node driven in antiphase. No PMOS sits "
        "on the hold node, so an input above the supply cannot turn a switch on.",
        "- A flipped-voltage follower with a PMOS input cannot serve this range. Its node X sits a VSG below VDD and "
        "the output must stay above it, so every fvf candidate's output stayed near 1.5 V (gain near 0, headroom "
        "-0.3 to -0.9 V).",
        "",
        "The least drain-source margin (|VDS| - VDSAT) of the chosen follower's mirror, pull-up and pull-down at "
        "the two ends of the range, and its gain, from the headroom probe of each search run:",
        "",
        *table(["Corner", "Headroom (mV)", "Gain", "Output common mode (V)", "Quiescent, four followers (uA)",
                "Mean (uA)"],
               [[row["corner"], f"{float(row['headroom_mv']):.0f}", number(row["gain"]), number(row["output_cm_v"]),
                 number(row["quiescent_ua"]), number(row["mean_ua"])] for row in chosen]),
        "",
        "The off switch's leakage into the hold node at the range's ends, at 85 C and 1.62 V, from "
        f"`{hold_command}`:",
        "",
        *table(["Corner", "Case", "Leakage (pA)"], [[row["corner"], row["case"], number(row["predicted"])]
                                                    for row in leakage]),
        "",
        "## Follower search",
        "",
        "Each candidate is seeded from the follower tables at ss, -40 C, 1.62 V (`python -m sizing.trackhold_tables "
        "--write`): the output devices at gm/ID of 20 /V, the mirrors as copies of the 2/2 um bias diode. Each is "
        "then run as a transient of the four followers with their sampling switches and hold MIMs, driving the "
        "cdac's schematic with its top reset and 92 fF a side for the comparator's input, in the tile's timing "
        f"(top reset open at {trackhold_search.TRESET_NS:g} ns, bottom plates switching "
        f"{trackhold_search.STEP_DELAY_NS:g} ns later, CLK falling at {trackhold_search.CLK_FALL_NS:g} ns), "
        f"through a track cycle and cycles 1 to 5 at {search_meta['phase_deg']} degrees. That phase makes the "
        "largest load step (from VCM to the lowest output) among the 32 bin centres. The settling error is the "
        "largest difference over the five cycles of the top-plate difference at CLK falling against a second run "
        "with ideal sources at the followers' settled outputs (their values at the end of the track cycle, after "
        "the hold switch has opened). Against the same run's final value the error would read zero for a follower "
        "that finished after the top reset opened, so the ideal-source run is the reference.",
        "",
        f"The search picks the least mean current that settles within {trackhold_search.SETTLE_LIMIT_MV:g} mV with "
        f"positive headroom and a gain above {trackhold_search.MIN_GAIN:g} at tt, ss and ff and at ss, -40 C, "
        f"1.62 V and ff, 85 C, 1.62 V. Run: `{search_command}`, {search_meta['tree']}, "
        f"{search_meta['cpu_s']} s of CPU, {search_meta['wall_s']} s on eight cores.",
        "",
        *table(["Candidate", "Mean a follower (uA)", "Mean a channel (uA)", "Worst settling (mV)", "At",
                "Least headroom (mV)", "Verdict"], summary),
        "",
        "Means are the largest over the five corners, with the bias diodes. The chosen follower at each corner:",
        "",
        *table(["Corner", "Settling (mV)", "Cycle 1", "Cycle 2", "Cycle 3", "Cycle 4", "Cycle 5"],
               [[row["corner"], number(row["settle_mv"]),
                 *(number(row[f"error_{cycle}_mv"], 2) for cycle in range(1, 6))] for row in chosen]),
        "",
        "Cycle 3 is the worst everywhere: its compare part moves all 20 units of a side from abs(Q) to abs(I) in "
        "the 37 ns before CLK falls.",
        "",
        "The seeding's predictions from the tables against the search's runs of the chosen follower, at the two "
        "crossings (the simulated VSG is the outputs' mean less the inputs' mean; the simulated headroom is the "
        "least margin of either end, the predicted one the lesser of the two ends):",
        "",
        *table(["Crossing", "VSG, tables (V)", "VSG, run (V)", "Headroom, tables (mV)", "Headroom, run (mV)"],
               seeding),
        "",
        "The tables are read at a drain voltage of 0.45 V, where the pull-down's drain sits 0.1 to 0.9 V below "
        f"its source, and at ss, -40 C they put its VSG {cold_gap_mv:.0f} mV above the run's, so they saw no "
        "headroom at the top of the range where the run has some. That comparison is a listed miss of the tests.",
        "",
        "## On the extracted cdac",
        "",
        f"`{extracted_command}` runs the chosen follower on the extracted cdac of {extracted_meta['signoff_run']} "
        f"(`{extracted_meta['cdac']}`), in the same deck and against the same ideal-source reference, and larger "
        f"push-pull currents at the worst corner there ({extracted_meta['worst_corner']}).",
        "",
        *table(["Candidate", "Corner", "Schematic (mV)", "Extracted (mV)", "Worst cycle", "Mean, four followers (uA)"],
               [[row["candidate"], row["corner"], number(row["settle_schematic_mv"]) if row["settle_schematic_mv"]
                 else "-", number(row["settle_extracted_mv"]), row["worst_cycle"], number(row["mean_extracted_ua"])]
                for row in committed + larger]),
        "",
        f"The chosen follower misses by a factor of {min(factors):.0f} to {max(factors):.0f} on the extracted "
        "cdac. In cycle 3's compare part "
        "the bottom plates that were on abs(Q) connect to the followers of abs(I), and the charge they bring kicks "
        "each output by about 0.1 V. On the schematic the output recovers with a 5.5 ns time constant, extracted "
        "with 16 ns (probes of the ss runs' waveforms, not kept). The extracted netlist holds the reason: the "
        "bottom-plate nets couple to each other and to VSS (about 72 fF a group-3 net, 12.6 fF of it to the other "
        "side's group 3, which moves the other way) and each input line carries about 57 fF. The schematic load "
        "leaves all of that out. "
        + (f"On the extracted cdac, {enough[0]['candidate']} is the least current tried that settles at "
           f"{extracted_meta['worst_corner']}, {float(enough[0]['mean_extracted_ua']) / 2:.3g} uA a channel."
           if enough else "None of the currents tried settles there."),
        "",
        "## Hold capacitor",
        "",
        f"The hold MIM is the smallest side on a 1 um grid that meets every limit below (`{hold_command}`, "
        f"{hold_meta.get('source', '')}). Each limit is judged on the simulated figure where there is one.",
        "",
        *table(["Figure", "Corner", "Case", "Predicted", "Simulated", "Limit", "Unit", "Verdict"],
               [[row["figure"], row["corner"], row["case"], row["predicted"], row["simulated"] or "-",
                 row["limit"], row["unit"], row["verdict"]] for row in limited]),
        "",
    ]
    if refused:
        lines += [f"At {refused[0]['side_um']} um, " + " and ".join(
            f"{row['figure']} ({row['predicted'] or row['simulated']}{' ' + row['unit'] if row['unit'] else ''} "
            f"against {row['limit']})"
            for row in refused) + " miss, scaled from the runs.", ""]
    lines += [
        "## Static transfer and gain match",
        "",
        "A channel's gain is the slope of the output difference against the input difference over the range. "
        "One DC deck a corner holds 30 channels with mismatch on, each with its own bias diode; the worst gain "
        "difference of two channels is the spread of the 30 gains over their mean. The prediction takes each "
        "device's threshold sensitivity from runs with a 2 mV shift, times its threshold sigma from the pair "
        "tables (the lvt devices from 200-pair decks at their own sizes). Run: "
        f"`{match_command}`, {match_meta.get('source', '')}.",
        "",
        *table(["Corner", "Gain", "Sigma", "Predicted sigma", "95 % interval", "Verdict", "Worst pair (%)",
                "Predicted worst (%)", "Offset sigma (mV)", "Nonlinearity (mV)"],
               [[row["corner"], number(row["gain_mean"], 4), number(row["gain_sigma"]),
                 number(row["predicted_sigma"]), f"{number(row['sigma_low'])} to {number(row['sigma_high'])}",
                 row["verdict"], number(row["worst_difference_pct"]), number(row["predicted_difference_pct"]),
                 number(row["offset_sigma_mv"]), number(row["worst_nonlinearity_mv"])] for row in matches]),
        "",
        "The worst pair stays under the 0.5 % that the cell's gain-match row will ask. Where the verdict reads "
        "miss, the prediction lies under the sampled interval: the kit's threshold shift moves the gate by 0.9 of "
        "itself in the pair decks and by 0.88 to 1.03 of itself inside the follower, and the lvt pair decks read "
        "10 to 15 % under the model card. The mean static transfer of each side is kept in "
        "`data/trackhold_transfer.csv` for the tile's ENOB.",
        "",
        "## Benchmark",
        "",
        f"`{bench_command}` sweeps the three push-pull currents around the choice at six pairs of replica widths "
        "each by transients alone, with no tables, at the five corners. It chose "
        f"`{bench_meta['sweep_chosen']}` ({bench_meta['sweep_mean_ua']} uA for four followers) where the seeded "
        f"search chose `{bench_meta['seeded_chosen']}` ({seeded_mean:.3g} uA), and took "
        f"{bench_meta['sweep_cpu_s']} s of CPU against {bench_meta['seeded_cpu_s']} s for the seeded search's runs "
        f"of the same currents and the tables ({bench_meta['tables_cpu_s']} s), a ratio of "
        f"{bench_meta['cpu_ratio']}.",
        "",
        "## Open items",
        "",
        "- The search sizes against the cdac's schematic, as asked, and its choice misses the settling limit on "
        "the extracted cdac at every corner (above). Sizing on the extracted load would take about "
        + (f"{float(enough[0]['mean_extracted_ua']) / 2:.2g} uA a channel" if enough else "more current than tried")
        + ", more than the whole tile's 8 uA goal leaves for the followers. The cell's settling row will not be met "
        "by this follower as sized; the load, the timing of the compare part or the follower has to change first.",
        f"- The mean current is {per_channel:.3g} uA a channel against the 1 uA stretch that the cell's supply row "
        "will set. The 525 nA candidate settles to about 1 mV at ss.",
        "- The followers' offset is large: the differential output offset of a channel has a sigma of "
        f"{min(float(row['offset_sigma_mv']) for row in matches):.3g} to "
        f"{max(float(row['offset_sigma_mv']) for row in matches):.3g} mV. The replicas are the smallest devices "
        f"({follower.devices['replica_n'].w:g}/{follower.devices['replica_n'].l:g} and "
        f"{follower.devices['replica_p'].w:g}/{follower.devices['replica_p'].l:g} um) and one copy each, so they "
        "are the likely source; the offset's breakdown by "
        "device was not run. "
        "It adds to I or Q alone and shifts the phase, which the comparator's offset, common to every "
        "comparison, does not. The behavioural loop at the range's full amplitude through the followers' gain "
        f"({gain:.3g}), with an ideal comparator and the channels off by (I, Q) = "
        + ", ".join(f"({i:.3g}, {q:.3g}) mV" for i, q in offsets) + " gives ENOB "
        + ", ".join(f"{enob:.2f}" for enob in enobs) + ", against the tile's 4.6 at every sample. Larger "
        "replicas and pull devices settled several times worse at the same current (prototype runs at ss, not "
        "kept: replicas of 2/0.5 um settled to 0.83 mV and of 4/1 um to 2.9 mV, against 0.41 mV for 1.68/0.35 "
        "um), so it was not sized away here.",
        "- The follower shifts its input up by a VSG that runs from about 0.4 V at ss, -40 C to about zero at "
        f"ff, 85 C, so the outputs' common mode ({min(float(r['output_cm_v']) for r in chosen):.2g} to "
        f"{max(float(r['output_cm_v']) for r in chosen):.2g} V in the search) sits below VCM ({VCM:g} V), and the "
        "top plates step in common mode each cycle by more than the 0.1 V that the plan assumed. The comparator's "
        "decisions under that step are left to the cell's and the tile's benches.",
        "- Not run: any layout of the cell, the search itself on the extracted load, and a Monte Carlo of the "
        "settling.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
