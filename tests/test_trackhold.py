import math
import shutil

import pytest

from sizing import decks, phase_loop, records, trackhold, trackhold_match, trackhold_report, trackhold_search, trackhold_tables
from sizing.sizes import SizesError
from sizing.trackhold_circuits import CircuitError, Follower, Switch, follower_module
from sizing.trackhold_search import Candidate, Result, Run, SearchError

M = decks.Mos
PUSH_PULL = Follower("push_pull", 0.025, {
    "bias": M("pfet_01v8", 2, 2), "source": M("pfet_01v8", 8, 2), "replica_n": M("nfet_01v8_lvt", 0.42, 0.35),
    "replica_p": M("pfet_01v8_lvt", 1.68, 0.35), "pull_up": M("nfet_01v8_lvt", 2.52, 0.35),
    "pull_down": M("pfet_01v8_lvt", 10.08, 0.35)}, bypass_um=14)
SWITCH = Switch(0.84, 0.15, 16)
CORNERS = ("ff", "ss", "tt")


def run(settle_mv, mean_ua=1.0, headroom_mv=100.0, gain=0.98):
    return Run(settle_mv, (settle_mv,) * 5, mean_ua, mean_ua, headroom_mv, {}, 1.0, gain, 0.0)


def results(name, settles, mean_ua=1.0, headroom_mv=100.0):
    candidate = Candidate(name, PUSH_PULL, mean_ua)
    return [Result(candidate, corner, run(settle, mean_ua, headroom_mv)) for corner, settle in zip(CORNERS, settles)]


# WORST AND LEAST

def test_worst_corner_does_not_depend_on_order():
    items = results("a", (0.1, 0.3, 0.2))
    assert trackhold_search.worst(items).corner == "ss"
    assert trackhold_search.worst(items[::-1]).corner == "ss"


def test_least_current_does_not_depend_on_order():
    items = results("high", (0.1, 0.1, 0.1), mean_ua=3.0) + results("low", (0.2, 0.2, 0.2), mean_ua=2.0)
    assert trackhold_search.choose(items, CORNERS)[0] == "low"
    assert trackhold_search.choose(items[::-1], CORNERS)[0] == "low"


def test_just_past_the_settling_limit_is_refused_and_at_it_accepted():
    limit = trackhold_search.SETTLE_LIMIT_MV
    items = results("past", (0.1, limit + 1e-4, 0.1), mean_ua=1.0) + results("at", (0.1, limit, 0.1), mean_ua=2.0)
    chosen, found = trackhold_search.choose(items, CORNERS)
    assert chosen == "at"
    assert "above" in found["past"][2]


def test_no_headroom_is_refused():
    items = results("short", (0.1, 0.1, 0.1), headroom_mv=-1.0)
    with pytest.raises(SearchError, match="no candidate"):
        trackhold_search.choose(items, CORNERS)


def test_a_follower_that_does_not_follow_is_refused():
    items = [Result(Candidate("flat", PUSH_PULL, 1.0), corner, run(0.01, gain=0.5)) for corner in CORNERS]
    assert "does not follow" in trackhold_search.verdicts(items, CORNERS)["flat"][2]


def test_a_missing_corner_fails():
    with pytest.raises(SearchError, match="no run at tt"):
        trackhold_search.verdicts(results("a", (0.1, 0.1)), CORNERS)


def test_worst_phase_does_not_depend_on_order():
    phases = trackhold_search.PHASES_DEG
    first = trackhold_search.worst_phase(0.15, phases)
    assert trackhold_search.worst_phase(0.15, phases[::-1]) == first
    # the largest step goes from VCM to the lowest output, at the largest I
    assert max(trackhold_search.load_steps(first, 0.15)) == pytest.approx(0.9 - (0.1 + 0.15), abs=0.002)


def test_worst_phase_needs_phases():
    with pytest.raises(SearchError):
        trackhold_search.worst_phase(0.15, ())


# INPUTS

@pytest.mark.parametrize("low, high", [(0.1, 1.62), (0.1, 1.7), (0.5, 0.5), (0.5, 0.1), (-0.1, 0.5),
                                       (math.nan, 0.5)])
def test_an_input_range_outside_the_supply_or_reversed_fails(low, high):
    with pytest.raises(SearchError):
        trackhold_search.check_range(low, high, 1.62)


def test_an_input_range_just_under_the_supply_is_accepted():
    assert trackhold_search.check_range(0.1, 1.619, 1.62) == (0.1, 1.619)


def test_a_deck_above_the_supply_writes_nothing(tmp_path):
    corner = trackhold.corner_named("ss_cold_low")
    with pytest.raises(SearchError):
        trackhold_search.simulate(PUSH_PULL, SWITCH, corner, 5.625, tmp_path / "run", high_v=1.7)
    assert not (tmp_path / "run").exists()


def test_an_unknown_follower_type_fails():
    with pytest.raises(CircuitError, match="unknown follower type"):
        Follower("source_degenerated", 0.025, {})
    with pytest.raises(CircuitError, match="unknown follower type"):
        trackhold.candidates(lambda kind, current, ratio: PUSH_PULL, kinds=("source_degenerated",))


def test_mirrors_are_copies_of_their_reference():
    module = follower_module(PUSH_PULL)
    names = [name for name, _, _ in module.instances]
    assert names.count("bias") == 0
    assert sum(name.startswith("source_") for name in names) == 4
    assert sum(name.startswith("pull_up_") for name in names) == 6
    widths = {cell.w for name, cell, _ in module.instances if name.startswith("pull_down")}
    assert widths == {1.68}
    assert PUSH_PULL.quiescent_ua == pytest.approx(0.1 * 7)


def test_a_mirror_that_is_not_a_whole_number_of_copies_fails():
    devices = dict(PUSH_PULL.devices, source=M("pfet_01v8", 3, 2))
    with pytest.raises(CircuitError, match="whole number"):
        Follower("push_pull", 0.025, devices, bypass_um=14).copies("source")


# SIZES

def test_the_section_reads_back(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "sky130A"\n\n' + trackhold.section_text(PUSH_PULL, SWITCH, 0.1, 0.5, "test"))
    follower, switch, input_range = trackhold.read_sizes(path)
    assert follower == PUSH_PULL
    assert switch == SWITCH
    assert input_range == (0.1, 0.5)


def test_a_wrong_kit_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "nokit"\n\n' + trackhold.section_text(PUSH_PULL, SWITCH, 0.1, 0.5, "test"))
    with pytest.raises(SizesError, match="nokit"):
        trackhold.read_sizes(path)


def test_a_section_without_a_known_follower_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = trackhold.section_text(PUSH_PULL, SWITCH, 0.1, 0.5, "test").replace("[track_hold.pull_up]",
                                                                               "[track_hold.pull_upper]")
    path.write_text('kit = "sky130A"\n\n' + text)
    with pytest.raises(SizesError, match="pull_up"):
        trackhold.read_sizes(path)


def test_the_command_line_fails_on_a_missing_table_and_writes_nothing(tmp_path, capsys):
    data = tmp_path / "data"
    data.mkdir()
    before = trackhold.SIZES.read_text()
    assert trackhold.main(["search", "--data", str(data), "--write"]) == 1
    assert "error:" in capsys.readouterr().err
    assert trackhold.SIZES.read_text() == before


def test_the_command_line_fails_on_a_garbled_table(tmp_path, capsys):
    data = tmp_path / "data"
    shutil.copytree(trackhold_search.ROOT / "data", data,
                    ignore=lambda folder, names: [n for n in names if not n.startswith("gmid_follower")])
    first = sorted(data.glob("gmid_follower_*.csv"))[0]
    first.write_text(first.read_text().replace(",", ";", 40))
    assert trackhold.main(["search", "--data", str(data)]) == 1
    assert "error:" in capsys.readouterr().err


# SETTLING AGAINST IDEAL SOURCES

# Drives its output only from 90 ns into each bit cycle, after the top reset has opened at 83.3 ns,
# and then lands on its settled value well before CLK falls at 125 ns.
SLOW_STAND_IN = """
.subckt follower H OUT PB VDD VSS
Bdrive VSS OUT I = ((time - floor(time / 166.667n) * 166.667n) > 90n ? 1m : 0.1u) * (v(H) + 0.4 - v(OUT))
Cout OUT VSS 5f
.ends
"""


def test_a_source_that_settles_too_late_reads_a_large_error(tmp_path):
    corner = trackhold.corner_named("tt")
    found = trackhold_search.simulate(PUSH_PULL, SWITCH, corner, 5.625, tmp_path / "slow", stand_in=SLOW_STAND_IN)
    assert found.final_mv < trackhold_search.SETTLE_LIMIT_MV
    assert found.settle_mv > 10 * trackhold_search.SETTLE_LIMIT_MV


# Holds each output 0.05 V a volt of its input away from its settled value until 85 ns into each
# bit cycle (the top reset has opened at 83.3 ns), and drives it hard to that value after,
# before the bottom plates switch at 88.3 ns.
FROZEN_STAND_IN = """
.subckt follower H OUT PB VDD VSS
Bdrive VSS OUT I = 1m * (v(H) + 0.4 + ((time - floor(time / 166.667n) * 166.667n) < 85n ? 0.05 * (v(H) - 0.275) : 0)
+ - v(OUT))
Cout OUT VSS 5f
.ends
"""


def test_settling_error_against_a_hand_calculation(tmp_path):
    # Cycle 2 samples I on all 20 units of each side. The error frozen into the top plates is the
    # difference of the two sides' errors when the top reset opens, times the attenuation from the
    # bottom plates to the top plates, 185 fF over 185 fF and the comparator's 92 fF; the top plate
    # falls when the error is positive, so the sign is negative.
    corner = trackhold.corner_named("tt")
    found = trackhold_search.simulate(PUSH_PULL, SWITCH, corner, 5.625, tmp_path / "frozen", stand_in=FROZEN_STAND_IN)
    inputs = trackhold_search.tile_inputs(5.625)
    hand = -1000 * 0.05 * (inputs["ip"] - inputs["in"]) * 185 / (185 + 92)
    assert found.cycle_errors_mv[1] == pytest.approx(hand, rel=0.1)


# THE SEARCH'S FIGURES AGAINST OTHER SOURCES

def chosen_rows():
    _, meta, rows = records.read(trackhold.SEARCH_RECORD, trackhold.SEARCH_COLUMNS, ("chosen",))
    found = [dict(zip(trackhold.SEARCH_COLUMNS, row)) for row in rows if row[0] == meta["chosen"]]
    return {row["corner"]: row for row in found}


def test_quiescent_current_against_the_mirror_ratios():
    follower = trackhold.read_sizes()[0]
    hand = 4 * follower.quiescent_ua + 2 * follower.iref_ua
    assert float(chosen_rows()["tt"]["quiescent_ua"]) == pytest.approx(hand, rel=0.2)


def test_gain_against_the_gain_match_deck():
    match = records.read(trackhold_match.DATA / trackhold_match.RECORD, trackhold_match.MATCH_COLUMNS)[2]
    deck_gain = float(next(row for row in match if row[0] == "tt")[6])
    assert float(chosen_rows()["tt"]["gain"]) == pytest.approx(deck_gain, abs=0.01)


def test_bottom_headroom_at_ff_hot_against_the_tables():
    follower = trackhold.read_sizes()[0]
    tables = trackhold_tables.load()
    predicted = trackhold_tables.predict(follower, tables, 0.1, 0.45)
    bottom = predicted["ff_hot_low"].headroom_bottom_mv
    assert float(chosen_rows()["ff_hot_low"]["headroom_mv"]) == pytest.approx(bottom, abs=20)


@pytest.mark.xfail(strict=True, reason="the tables at VDS 0.45 V put the pull-down's VSG about 46 mV above the "
                   "transient's at ss, -40 C, 1.62 V, so the predicted top headroom is -22 mV against 48 mV")
def test_top_headroom_at_ss_cold_against_the_tables():
    follower = trackhold.read_sizes()[0]
    tables = trackhold_tables.load()
    predicted = trackhold_tables.predict(follower, tables, 0.1, 0.45)
    top = predicted["ss_cold_low"].headroom_top_mv
    assert float(chosen_rows()["ss_cold_low"]["headroom_mv"]) == pytest.approx(top, abs=20)


def test_class_a_mean_current_against_its_sources():
    _, _, rows = records.read(trackhold.SEARCH_RECORD, trackhold.SEARCH_COLUMNS)
    found = {row[3]: dict(zip(trackhold.SEARCH_COLUMNS, row)) for row in rows if row[0] == "class_a_1000na"}
    # four followers at 1 uA each and two bias diodes at IREF_UA
    hand = 4 * 1.0 + 2 * trackhold.IREF_UA["class_a"]
    assert float(found["tt"]["mean_ua"]) == pytest.approx(hand, rel=0.05)


def test_output_shift_at_ff_hot_against_the_tables():
    follower = trackhold.read_sizes()[0]
    predicted = trackhold_tables.predict(follower, trackhold_tables.load(), 0.1, 0.45)["ff_hot_low"]
    shift = float(chosen_rows()["ff_hot_low"]["output_cm_v"]) - (0.1 + 0.45) / 2
    assert shift == pytest.approx(predicted.vsg_v, abs=0.03)


def test_benchmark_cpu_ratio_against_its_run_counts():
    _, meta, rows = records.read(trackhold.BENCHMARK_RECORD, trackhold.BENCHMARK_COLUMNS, ("cpu_ratio",))
    # the sweep runs every row twice; the seeded side ran the same currents once at each of the same corners
    seeded_runs = 2 * len(trackhold.BENCHMARK_CURRENTS) * len({row[4] for row in rows})
    assert float(meta["cpu_ratio"]) == pytest.approx(2 * len(rows) / seeded_runs, rel=0.25)


# REPORT

def test_report_writes_from_the_records(tmp_path):
    path = trackhold_report.write(trackhold.SEARCH_COLUMNS, trackhold.SEARCH_RECORD, trackhold.BENCHMARK_COLUMNS,
                                  trackhold.BENCHMARK_RECORD, trackhold.EXTRACTED_COLUMNS,
                                  trackhold.EXTRACTED_RECORD, tmp_path / "note.md")
    text = path.read_text()
    assert "`push_pull_675na_x8`" in text and "## Hold capacitor" in text and "| ss_cold_low |" in text


def test_report_refuses_a_search_record_without_a_corner(tmp_path):
    lines = trackhold.SEARCH_RECORD.read_text().splitlines()
    kept = [line for line in lines if not (line.startswith("push_pull_675na_x8,") and ",ff_hot_low," in line)]
    record = tmp_path / "search.csv"
    record.write_text("\n".join(kept) + "\n")
    with pytest.raises(trackhold_report.ReportError, match="lacks a corner"):
        trackhold_report.write(trackhold.SEARCH_COLUMNS, record, trackhold.BENCHMARK_COLUMNS,
                               trackhold.BENCHMARK_RECORD, trackhold.EXTRACTED_COLUMNS, trackhold.EXTRACTED_RECORD,
                               tmp_path / "note.md")


def test_report_refuses_a_garbled_benchmark_record(tmp_path):
    record = tmp_path / "benchmark.csv"
    record.write_text(trackhold.BENCHMARK_RECORD.read_text().replace("# cpu_ratio:", "# cpu ratio:"))
    with pytest.raises(records.RecordError, match="cpu_ratio"):
        trackhold_report.write(trackhold.SEARCH_COLUMNS, trackhold.SEARCH_RECORD, trackhold.BENCHMARK_COLUMNS,
                               record, trackhold.EXTRACTED_COLUMNS, trackhold.EXTRACTED_RECORD, tmp_path / "note.md")


@pytest.mark.xfail(strict=True, reason="the search sizes on the cdac's schematic; on the extracted cdac the chosen "
                   "follower settles to 9.8 to 17 mV, since the extracted bottom-plate and input-line strays "
                   "about triple the compare part's load")
def test_the_chosen_follower_settles_on_the_extracted_cdac():
    _, meta, rows = records.read(trackhold.EXTRACTED_RECORD, trackhold.EXTRACTED_COLUMNS, ("chosen",))
    settles = [float(row[3]) for row in rows if row[0] == meta["chosen"]]
    assert len(settles) == len(trackhold_search.all_corners())
    assert max(settles) <= trackhold_search.SETTLE_LIMIT_MV


def test_the_extracted_check_needs_a_sign_off_run(tmp_path, capsys):
    before = trackhold.EXTRACTED_RECORD.read_text()
    assert trackhold.main(["extracted", "--run", str(tmp_path), "--write"]) == 1
    assert "no extracted cdac" in capsys.readouterr().err
    assert trackhold.EXTRACTED_RECORD.read_text() == before


def test_offset_enob_against_the_loop():
    found = trackhold_report.offset_enob([(0.0, 0.0), (20.0, -20.0), (-20.0, 20.0)], 0.9, 0.1, 0.45)
    assert found[0] == pytest.approx(phase_loop.convert(phase_loop.NOMINAL, amplitude_v=0.9 * 0.35).spectrum.enob)
    assert found[1] < found[0] - 0.2 and found[2] < found[0] - 0.2
