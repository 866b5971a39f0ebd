import shutil
from pathlib import Path

import pytest

from sizing import crossings
from sizing.crossings import CrossingsError, Job, Outcome

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = CASES / "crossings_record.csv"


@pytest.fixture(scope="module")
def config():
    return crossings.load_config()


def fake_run(values=None, outcome=Outcome(0)):
    """A stand-in for signoff sim that leaves a values table in its --out folder."""
    def run(command, log, timeout):
        out = Path(command[command.index("--out") + 1])
        if values:
            (out / "spec").mkdir(parents=True)
            shutil.copy(CASES / values, out / "spec" / "values.csv")
        Path(log).write_text("row decision_time, met\n")
        return outcome
    return run


def run_decision(config, tmp_path, values, outcome=Outcome(0)):
    lines, _ = crossings.run_job(Job("ss_cold_low", "decision", 0), config, tmp_path, fake_run(values, outcome))
    return {line.row.name: line for line in lines}


def entries(row, values, corner="tt_low"):
    return [{"row": row, "where": f"{corner} sample {index}", "value": value, "netlist": "layout"}
            for index, value in enumerate(values, 1)]


def row_named(config, name):
    return next(row for row in config.rows if row.name == name)


# CONFIGURATION AND JOBS

def test_crossings_of_the_configuration(config):
    cold_low = config.crossings["ss_cold_low"]
    assert (cold_low.process, cold_low.temp_c, cold_low.vdd_v, cold_low.cap) == ("ss", -40, 1.62, "typical")
    assert config.crossings["ff_cap_low"].cap == "low"
    assert config.crossings["ss_cap_high"].temp_c == 85


def test_job_list_puts_the_long_runs_first(config):
    jobs = crossings.job_list(config)
    assert len(jobs) == 7 * 9 + 4 * 3
    assert {job.bench for job in jobs[:11]} == {"conversion"}
    assert {job.bench for job in jobs if job.crossing == "ff_cap_high"} == {"levels", "codes", "conversion"}
    assert {job.bench: job.samples for job in jobs if job.crossing == "tt_low"}["offset"] == 30


def test_unknown_crossing_fails(config, capsys):
    with pytest.raises(CrossingsError, match="no crossing nokit_cold"):
        crossings.job_list(config, only=["tt_low", "nokit_cold"])
    assert crossings.main(["--only", "nokit_cold"]) == 2
    assert "error: no crossing nokit_cold" in capsys.readouterr().err


def test_write_refuses_part_of_the_study(capsys):
    assert crossings.main(["--write", "--only", "tt_low"]) == 2
    assert "--write takes the whole study" in capsys.readouterr().err


# FAILED RUNS

def test_finished_run_is_judged(config, tmp_path):
    lines = run_decision(config, tmp_path, "crossings_decision.csv")
    assert lines["decision_time"].worst == 31.4044
    assert lines["decision_time"].verdict == "met"
    assert lines["trip_point"].verdict == "met"


@pytest.mark.parametrize("outcome, reason", [
    (Outcome(2), "signoff sim exited 2"),
    (Outcome(None, timed_out=True, wall_s=14400), "hang guard"),
    (Outcome(None, reason="cannot start signoff"), "cannot start"),
    (Outcome(1), "exited 1 with every row met"),
])
def test_failed_run_fails_every_row(config, tmp_path, outcome, reason):
    lines = run_decision(config, tmp_path, "crossings_decision.csv", outcome)
    for line in lines.values():
        assert (line.verdict, line.worst) == ("failed", None)
        assert reason in line.where
        assert line.cells()[8] == ""


def test_run_without_values_fails(config, tmp_path):
    lines = run_decision(config, tmp_path, None)
    assert {line.verdict for line in lines.values()} == {"failed"}
    assert "values.csv" in lines["decision_time"].where


def test_values_left_by_an_earlier_run_are_not_read(config, tmp_path):
    run_decision(config, tmp_path, "crossings_decision.csv")
    lines = run_decision(config, tmp_path, None)
    assert {line.verdict for line in lines.values()} == {"failed"}


def test_garbled_values_fail(config, tmp_path):
    lines = run_decision(config, tmp_path, "crossings_decision_garbled.csv")
    assert {line.verdict for line in lines.values()} == {"failed"}


@pytest.mark.parametrize("returncode", [0, 1])
def test_missing_row_fails_that_row(config, tmp_path, returncode):
    lines = run_decision(config, tmp_path, "crossings_decision_no_time.csv", Outcome(returncode))
    assert lines["decision_time"].verdict == "failed"
    assert "no value of decision_time" in lines["decision_time"].where
    assert lines["trip_point"].verdict == "met"


def test_missing_sample_fails_the_row(config, tmp_path):
    outcome = Outcome(1)
    lines, _ = crossings.run_job(Job("tt_low", "levels", 3), config, tmp_path,
                                 fake_run("crossings_levels_short.csv", outcome))
    lines = {line.row.name: line for line in lines}
    assert lines["cdac_level"].verdict == "failed"
    assert "tt_low sample 2" in lines["cdac_level"].where
    assert lines["cdac_settle"].verdict == "met"


def test_miss_with_exit_1_is_a_miss(config, tmp_path):
    lines = run_decision(config, tmp_path, "crossings_decision_missed.csv", Outcome(1))
    assert lines["decision_time"].verdict == "miss"
    assert lines["decision_time"].worst == 40.0001


def test_run_all_keeps_failures_in_the_study_order(config, tmp_path):
    jobs = [Job("tt_low", "decision", 0), Job("ss_cold_low", "decision", 0)]
    lines, _, cpu = crossings.run_all(jobs, config, 2, tmp_path, fake_run(None, Outcome(0, cpu_s=3.0)),
                                      report=lambda text: None)
    assert [line.crossing.name for line in lines] == ["ss_cold_low"] * 2 + ["tt_low"] * 2
    assert {line.verdict for line in lines} == {"failed"}
    assert cpu == 6.0


# BOUNDS AND THE WORST SAMPLE

@pytest.mark.parametrize("name, value, verdict", [
    ("decision_time", 40.0, "met"),
    ("decision_time", 40.001, "miss"),
    ("enob", 4.6, "met"),
    ("enob", 4.599, "miss"),
    ("trip_point", -1.0, "met"),
    ("trip_point", -1.001, "miss"),
    ("trip_point", 1.0, "met"),
    ("trip_point", 1.001, "miss"),
])
def test_value_at_a_bound_is_met_and_past_it_missed(config, name, value, verdict):
    row = row_named(config, name)
    values = [{"row": name, "where": "tt_low", "value": value, "netlist": "layout"}]
    if row.samples:
        values = entries(name, [value])
    crossing = config.crossings["tt_low"]
    assert crossings.judge_row(row, crossing, 1, values) == (value, values[0]["where"], verdict)


@pytest.mark.parametrize("name, values, worst, where", [
    ("cdac_level", [0.1, 0.3, 0.2], 0.3, "tt_low sample 2"),
    ("cdac_level", [0.2, 0.3, 0.1], 0.3, "tt_low sample 2"),
    ("enob", [4.9, 4.7, 4.8], 4.7, "tt_low sample 2"),
    ("enob", [4.8, 4.7, 4.9], 4.7, "tt_low sample 2"),
    ("dac_level", [0.05, 0.9, 1.2], 1.2, "tt_low sample 3"),
    ("dac_level", [1.2, 0.9, 0.05], 1.2, "tt_low sample 1"),
])
def test_worst_sample_in_both_orders(config, name, values, worst, where):
    row = row_named(config, name)
    found = crossings.judge_row(row, config.crossings["tt_low"], 3, entries(name, values))
    assert found[:2] == (worst, where)


def test_two_sided_row_takes_the_value_nearest_a_bound(config):
    row = row_named(config, "trip_point")
    for values in ([0.2, -0.9, 0.5], [0.5, -0.9, 0.2]):
        picked = min(values, key=lambda value: crossings.margin(value, row))
        assert picked == -0.9


def test_sigma_row_is_one_value(config):
    row = row_named(config, "offset_sigma")
    values = [{"row": "offset_sigma", "where": "tt_low, sigma of 30 samples", "value": 3.5, "netlist": "layout"}]
    assert crossings.judge_row(row, config.crossings["tt_low"], 30, values) == (3.5, values[0]["where"], "met")
    values.append(dict(values[0]))
    assert crossings.judge_row(row, config.crossings["tt_low"], 30, values)[2] == "failed"


def test_schematic_value_fails(config):
    values = [{"row": "decision_time", "where": "tt_low", "value": 20.0, "netlist": "schematic"}]
    row = row_named(config, "decision_time")
    assert crossings.judge_row(row, config.crossings["tt_low"], 0, values)[2] == "failed"


# RECORD

def test_record_reads_back(config, tmp_path):
    meta, lines = crossings.read_record(RECORD)
    assert meta["source"].startswith("commit ")
    assert [line["verdict"] for line in lines] == ["met", "miss", "met", "failed"]
    assert lines[1]["worst"] == 41.5 and lines[3]["worst"] is None
    assert lines[0]["temp_c"] == -40.0

    written = tmp_path / "crossings.csv"
    row = row_named(config, "decision_time")
    line = crossings.Line(config.crossings["ss_cold_low"], "decision", row, 40.000000001, "ss_cold_low", "miss")
    crossings.write_record(written, [line], meta)
    assert crossings.read_record(written)[1][0]["worst"] == 40.000000001


@pytest.mark.parametrize("case, message", [
    ("crossings_record_other_columns.csv", "expected the columns"),
    ("crossings_record_garbled.csv", "line 2"),
    ("crossings_record_wrong_verdict.csv", "is not met"),
    ("crossings_record_failed_with_value.csv", "a failed row has a value"),
    ("crossings_record_missing.csv", "cannot read"),
])
def test_garbled_record_fails(case, message):
    with pytest.raises(CrossingsError, match=message):
        crossings.read_record(CASES / case)


@pytest.mark.parametrize("text, bound", [("max 40", (None, 40.0)), ("min 4.6", (4.6, None)),
                                         ("min -1 max 1", (-1.0, 1.0))])
def test_bound_text(text, bound):
    assert crossings.parse_bound(text) == bound


@pytest.mark.parametrize("text", ["", "max", "max 40 min 1", "min 4.6 ", "max nan", "at most 40"])
def test_garbled_bound_fails(text):
    with pytest.raises(ValueError):
        crossings.parse_bound(text)


# STUDY

def test_study_lists_every_miss_and_failure(config):
    meta, lines = crossings.read_record(RECORD)
    text = crossings.study_text(meta, lines, config.benches)
    assert "`decision_time` (specification) is missed at ss_cold_low: 41.5 ns" in text
    assert "`cdac_settle` (own row) failed at ss_cap_high" in text
    assert "| ss_cap_high | 0.142 (s14) | failed |" in text
    assert "| Limit | at most 40 (specification) | at least -1 and at most 1 (own row) |" in text
    assert "| ss_cold_low | **41.5 miss** | 0.115 |" in text


def test_study_refuses_a_bench_of_no_block(config):
    meta, lines = crossings.read_record(RECORD)
    with pytest.raises(CrossingsError, match="no block for the bench levels"):
        crossings.study_text(meta, lines, {"decision": "comparator"})


# THE RUN ITSELF

def test_hang_guard_stops_the_run(tmp_path):
    outcome = crossings.run_signoff(["sleep", "30"], tmp_path / "run.log", timeout=0.2)
    assert outcome.timed_out and outcome.returncode is None
    assert outcome.wall_s < 10


def test_missing_tool_is_reported(tmp_path):
    outcome = crossings.run_signoff(["nokit-signoff", "sim"], tmp_path / "run.log", timeout=10)
    assert outcome.returncode is None and "cannot start nokit-signoff" in outcome.reason


def test_exit_status_is_kept(tmp_path):
    outcome = crossings.run_signoff(["sh", "-c", "echo row x; exit 3"], tmp_path / "run.log", timeout=10)
    assert (outcome.returncode, outcome.timed_out) == (3, False)
    assert crossings.last_words(tmp_path / "run.log") == "row x"
