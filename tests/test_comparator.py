import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from sizing import (
    comparator_benches, comparator_model, comparator_report, comparator_search, kit_header, montecarlo_runs,
    offset_montecarlo, sizes, tables, targets,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = kit_header.corners()
CHOSEN = {"input_pair": (1.0, 6), "latch_input": (1.0, 2), "load": (2.0, 1), "tail": (2.0, 4)}
COMMITTED = targets.load()
GOALS = COMMITTED.comparator
GRID = COMMITTED.grid
BUDGET = comparator_search.budgets()


def prediction(**figures):
    base = dict(
        corner="tt", tail_ua=2, preamp_cm_v=0.6, pair_mv=1, load_mv=1, preamp_offset_mv=1.4, latch_offset_mv=6,
        gain=2, tau_ns=5, settled_gain=2, offset_mv=3, decision_ns=15, supply_ua=4, input_ff=90, kickback_fc=0.03,
        area_um2=50,
    )
    return comparator_model.Prediction(**{**base, **figures})


# OFFSET FORMULA

def test_offset_of_the_pair_alone():
    assert comparator_model.offset_sigma(3.0, 0.0, 0.0, 4.0) == pytest.approx(3.0, rel=1e-12)


def test_offset_with_a_latch_term_over_a_gain_of_4():
    # 3 mV of pair and 16 mV of latch at a gain of 4: sqrt(9 + 16) = 5 mV
    assert comparator_model.offset_sigma(3.0, 0.0, 16.0, 4.0) == pytest.approx(5.0, rel=1e-12)


def test_offset_adds_the_referred_loads_in_squares():
    assert comparator_model.offset_sigma(3.0, 4.0, 0.0, 4.0) == pytest.approx(5.0, rel=1e-12)


def test_offset_refuses_a_gain_of_zero():
    with pytest.raises(comparator_model.ModelError, match="gain must be positive"):
        comparator_model.offset_sigma(3.0, 0.0, 16.0, 0.0)


def test_pair_term_is_the_grid_over_the_fingers():
    sized = comparator_search.build_sizes(CHOSEN, GRID)
    predicted = comparator_model.predict(sized, CORNERS["tt"])
    pair = sized["devices"]["input_pair"]
    grid = tables.load_mismatch("nfet_01v8")
    # the pair's current per square lies between the grid's two densities
    low, high = (grid.sigma_dvgs_mv(pair.finger_w, pair.l, "tt", d) for d in ("weak", "strong"))
    assert min(low, high) / math.sqrt(pair.fingers) <= predicted.pair_mv <= max(low, high) / math.sqrt(pair.fingers)


# WORST CORNER AND LEAST COST

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 3.0, "ss": 4.0}
    predictions = {name: prediction(corner=name, offset_mv=values[name]) for name in order}
    assert targets.worst(predictions, "offset_mv") == ("ss", 4.0)


def test_worst_refuses_no_corners():
    with pytest.raises(targets.TargetsError, match="no corners"):
        targets.worst({}, "offset_mv")


@pytest.mark.parametrize("reverse", [False, True])
def test_least_cost_in_both_orders(reverse):
    small = ({"input_pair": (1.0, 2)}, {"tt": prediction(area_um2=40, supply_ua=3.0)}, "")
    large = ({"input_pair": (2.0, 8)}, {"tt": prediction(area_um2=80, supply_ua=3.5)}, "")
    evaluated = [large, small] if reverse else [small, large]
    choice, _ = comparator_search.pick(evaluated, GOALS, BUDGET)
    assert choice == {"input_pair": (1.0, 2)}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_cost_skips_a_candidate_that_misses(reverse):
    cheap_but_slow = ({"input_pair": (1.0, 2)}, {"tt": prediction(area_um2=40, tau_ns=8.01)}, "")
    dear = ({"input_pair": (2.0, 8)}, {"tt": prediction(area_um2=80)}, "")
    evaluated = [dear, cheap_but_slow] if reverse else [cheap_but_slow, dear]
    assert comparator_search.pick(evaluated, GOALS, BUDGET)[0] == {"input_pair": (2.0, 8)}


def test_pick_refuses_when_nothing_meets_the_targets():
    evaluated = [({"input_pair": (1.0, 2)}, {"tt": prediction(offset_mv=4.2)}, ""), ({}, None, "no operating point")]
    with pytest.raises(comparator_model.ModelError, match="none of 2 candidates"):
        comparator_search.pick(evaluated, GOALS, BUDGET)


# TARGETS

@pytest.mark.parametrize("figure", list(GOALS))
def test_target_itself_is_accepted(figure):
    limit = GOALS[figure].value
    assert targets.misses({"ss": prediction(corner="ss", **{figure: limit})}, GOALS) == {}


@pytest.mark.parametrize("figure", list(GOALS))
def test_just_past_a_target_is_rejected(figure):
    limit = GOALS[figure].value
    predictions = {"tt": prediction(), "ss": prediction(corner="ss", **{figure: limit * 1.001})}
    assert targets.misses(predictions, GOALS) == {figure: ("ss", limit * 1.001, limit)}


def test_nan_is_rejected():
    assert "offset_mv" in targets.misses({"tt": prediction(offset_mv=float("nan"))}, GOALS)


def test_the_chosen_sizes_meet_every_target():
    sized = comparator_search.build_sizes(CHOSEN, GRID)
    predictions = {name: comparator_model.predict(sized, corner) for name, corner in CORNERS.items()}
    assert targets.misses(predictions, GOALS) == {}


# BAD INPUT

def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read"):
        comparator_model.predict(comparator_search.build_sizes(CHOSEN, GRID), CORNERS["tt"], data=tmp_path)


def test_search_without_tables_fails_before_the_candidates(tmp_path):
    with pytest.raises(tables.TableError, match="cannot read"):
        comparator_search.search(list(CORNERS.values()), GOALS, GRID, data=tmp_path, jobs=1)


def test_a_corner_without_a_table_fails():
    corner = kit_header.Corner("sf", "sf", 1.8, 27)
    with pytest.raises(tables.TableError, match="gmid_nfet_01v8_sf.csv"):
        comparator_model.predict(comparator_search.build_sizes(CHOSEN, GRID), corner)


def test_a_table_of_another_corner_fails(tmp_path):
    for device in ("nfet_01v8", "pfet_01v8"):
        shutil.copy(tables.gmid_path(device, "tt"), tables.gmid_path(device, "ss", tmp_path))
        shutil.copy(tables.mismatch_path(device), tables.mismatch_path(device, tmp_path))
    with pytest.raises(tables.TableError, match="corner 'tt', not 'ss'"):
        comparator_model.predict(comparator_search.build_sizes(CHOSEN, GRID), CORNERS["ss"], data=tmp_path)


@pytest.mark.parametrize("case, message", [("sizes_garbled.toml", "not valid TOML"), ("missing.toml", "cannot read")])
def test_garbled_sizes_fail(case, message):
    with pytest.raises(sizes.SizesError, match=message):
        comparator_model.predict(sizes.load(CASES / case, "comparator"), CORNERS["tt"])


def test_sizes_without_a_device_fail():
    sized = comparator_search.build_sizes(CHOSEN, GRID)
    del sized["devices"]["latch_input"]
    with pytest.raises(sizes.SizesError, match="latch_input"):
        comparator_model.predict(sized, CORNERS["tt"])


# SIZES FILE

def test_written_sizes_read_back(tmp_path):
    sized = comparator_search.build_sizes(CHOSEN, GRID)
    path = tmp_path / "sizes.toml"
    path.write_text(comparator_search.sizes_text(sized))
    assert sizes.load(path, "comparator") == sized


def test_committed_sizes_are_the_drawn_choice():
    committed = sizes.sections((ROOT / "design/sizes.toml").read_text())["comparator"]
    assert committed == comparator_search.section_text(comparator_search.build_sizes(CHOSEN, GRID))


@pytest.mark.xfail(strict=True, reason="listed miss: with the latch in place the search record's least cost is "
                   "input_pair=1/4, and the drawn 1/6 is kept until the comparator is redrawn")
def test_committed_sizes_are_the_search_result():
    record = {row["candidate"]: row for row in comparator_search.read_record(GOALS)}
    feasible = [row for row in record.values() if row["feasible"] == "yes"]
    assert min(feasible, key=lambda row: (float(row["cost"]), row["candidate"]))["candidate"] == \
        comparator_search.choice_key(CHOSEN)


def test_garbled_search_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    columns = ",".join(comparator_search.record_columns(GOALS))
    path.write_text(f"# Generated by `{comparator_search.SEARCH_COMMAND}`; do not edit.\n{columns}\nx,maybe,1,,1,1,1,1\n")
    with pytest.raises(comparator_model.ModelError, match="cannot read"):
        comparator_search.read_record(GOALS, path)


def test_prediction_fields_are_finite():
    predicted = comparator_model.predict(comparator_search.build_sizes(CHOSEN, GRID), CORNERS["ss"])
    for item in dataclasses.fields(predicted):
        value = getattr(predicted, item.name)
        if isinstance(value, float):
            assert math.isfinite(value) and value > 0, item.name


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_takes_nan_in_both_orders(order):
    values = {"tt": float("nan"), "ss": 4.0}
    predictions = {name: prediction(corner=name, offset_mv=values[name]) for name in order}
    assert targets.worst(predictions, "offset_mv")[0] == "tt"


# AGAINST THE SIGN-OFF BENCHES

BENCHES = ROOT / "tests" / "fixtures" / "signoff_benches"


def signoff_run(tmp_path, change=None):
    run = tmp_path / "run"
    for bench in comparator_benches.BENCH_FIGURES:
        for corner in ("tt", "ss", "ff"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            text = (BENCHES / f"{bench}_{corner}.txt").read_text()
            if change and change[0] == (bench, corner):
                text = change[1](text)
            (folder / "run.log").write_text(text)
    shutil.copy(BENCHES / "values.csv", run / "spec" / "values.csv")
    return run


def test_bench_figures_read_back(tmp_path):
    found = comparator_benches.measured(signoff_run(tmp_path))
    assert found["tt"]["tau_ns"] == 5.01531
    assert found["ss"]["decision_ns"] == 18.1358
    # 185 fF to the far plate and the input capacitance to ground
    gain = found["tt"]["dac_gain"]
    assert found["tt"]["input_ff"] == pytest.approx(185 * (1 - gain) / gain, rel=1e-12)


def test_hand_figures_from_the_attenuation(tmp_path):
    # an attenuation of 0.6 leaves 123.3 fF at the input, and 1 mV on 308.3 fF is 0.308 fC
    def plant(text):
        return text.replace("dac_gain = 0.667798", "dac_gain = 0.6")

    run = signoff_run(tmp_path, (("decision", "tt"), plant))
    found = comparator_benches.measured(run, corners=("tt",))
    assert found["tt"]["input_ff"] == pytest.approx(123.333, abs=1e-3)
    assert found["tt"]["kickback_fc"] == pytest.approx(found["tt"]["kickback_mv"] * 0.308333, rel=1e-5)


@pytest.mark.parametrize("change, message", [
    ((("preamp", "ss"), lambda text: text.replace("gain = ", "gain = x")), "cannot read gain"),
    ((("current", "ff"), lambda text: ""), "0 supply_ua lines"),
    ((("kickback", "tt"), lambda text: text + "kickback_mv = 0.1\n"), "2 kickback_mv lines"),
    ((("decision", "tt"), lambda text: text.replace("decision_ns = 16.5663", "decision_ns = 16.6")),
     "values table"),
    ((("decision", "ss"), lambda text: text.replace("dac_gain = 0.", "dac_gain = 1.")), "not an attenuation"),
    ((("preamp", "tt"), lambda text: "error: no gain or no bandwidth read\n" + text), "the run failed"),
], ids=["garbled", "missing", "twice", "against_values", "no_attenuation", "failed_run"])
def test_bad_bench_logs_fail(tmp_path, change, message):
    with pytest.raises(comparator_model.ModelError, match=message):
        comparator_benches.measured(signoff_run(tmp_path, change))


def test_missing_run_fails(tmp_path):
    with pytest.raises(comparator_model.ModelError, match="cannot read"):
        comparator_benches.measured(tmp_path / "nothing")


# RECORDS AND REPORT

def test_report_is_up_to_date():
    assert (ROOT / "doc" / "comparator_sizing.md").read_text() == comparator_report.report()


def comparison(**changes):
    fields = dict(circuit="latch", netlist="schematic", corner="ss", samples=60, predicted_mv=6.0, mean_mv=0.1,
                  sigma_mv=6.5, low_mv=5.5, high_mv=7.9)
    return offset_montecarlo.Comparison(**{**fields, **changes})


def test_montecarlo_record_reads_back(tmp_path):
    path = tmp_path / "record.csv"
    made = (comparison(), comparison(circuit="preamp", predicted_mv=8.0))
    offset_montecarlo.write_record(path, "python -m sizing.montecarlo schematic", "commit abc", made)
    command, source, found = offset_montecarlo.read_record(path)
    assert (command, source) == ("python -m sizing.montecarlo schematic", "commit abc")
    assert [c.verdict for c in found] == ["agrees", "miss"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",agrees", ",miss"), "does not follow"),
    (lambda text: text.replace("6.5,", "x,"), "cannot read"),
    (lambda text: text.replace(",agrees", ""), "9 values for 10 columns"),
    (lambda text: text.replace("circuit,", "circuits,"), "expected the columns"),
    (lambda text: text.replace("# Generated by", "# Written by"), "names no command"),
    (lambda text: text.replace("# source: commit abc\n", ""), "no source in the record"),
], ids=["verdict", "garbled", "short_row", "columns", "no_command", "no_source"])
def test_garbled_montecarlo_record_fails(tmp_path, change, message):
    path = tmp_path / "record.csv"
    offset_montecarlo.write_record(path, "python -m sizing.montecarlo schematic", "commit abc", (comparison(),))
    path.write_text(change(path.read_text()))
    with pytest.raises(montecarlo_runs.MonteCarloError, match=message):
        offset_montecarlo.read_record(path)


def test_garbled_bench_record_fails(tmp_path):
    path = tmp_path / "benches.csv"
    text = comparator_benches.BENCH_RECORD.read_text()
    path.write_text(text.replace("gain,tt,", "gain,tt,x", 1))
    with pytest.raises(comparator_model.ModelError, match="cannot read"):
        comparator_benches.read_bench_record(path)


def test_benchmark_record_without_its_times_fails(tmp_path):
    path = tmp_path / "benchmark.csv"
    text = comparator_report.BENCHMARK_RECORD.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("# spice_cpu_s")) + "\n")
    with pytest.raises(comparator_model.ModelError, match="no spice_cpu_s in the record"):
        comparator_report.read_benchmark(path)


# AGREEMENT BARS

@pytest.mark.parametrize("field_name, found, predicted, expected", [
    ("kickback_fc", 0.125, 0.125 * 1.20, "agrees"),
    ("kickback_fc", 0.125, 0.125 * 0.80, "agrees"),
    ("kickback_fc", 0.125, 0.125 * 1.2001, "miss"),
    ("kickback_fc", 0.125, 0.125 * 0.7999, "miss"),
    ("decision_ns", 16.0, 16.8, "agrees"),
    ("decision_ns", 16.0, 15.2, "agrees"),
    ("decision_ns", 16.0, 16.81, "miss"),
    ("decision_ns", 16.0, 15.19, "miss"),
])
def test_bars_at_and_just_past(field_name, found, predicted, expected):
    assert comparator_benches.verdict(field_name, predicted, found) == expected


@pytest.mark.parametrize("field_name, predicted, found, message", [
    ("gain", 2.0, 2.1, "no agreement bar"),
    ("decision_ns", float("nan"), 16.0, "cannot be judged"),
    ("kickback_fc", 0.1, 0.0, "cannot be judged"),
])
def test_bars_refuse_what_they_cannot_judge(field_name, predicted, found, message):
    with pytest.raises(comparator_model.ModelError, match=message):
        comparator_benches.verdict(field_name, predicted, found)


def test_judged_names_each_miss_by_corner():
    predictions = {"tt": prediction(decision_ns=16.0, kickback_fc=0.10), "ss": prediction(decision_ns=19.1, kickback_fc=0.13)}
    figures = {"tt": {"decision_ns": 16.5, "kickback_fc": 0.13}, "ss": {"decision_ns": 18.1, "kickback_fc": 0.13}}
    found = {(name, corner): said for name, corner, _, _, said in comparator_benches.judged(predictions, figures)}
    assert found == {("kickback_fc", "tt"): "miss", ("kickback_fc", "ss"): "agrees",
                     ("decision_ns", "tt"): "agrees", ("decision_ns", "ss"): "miss"}
