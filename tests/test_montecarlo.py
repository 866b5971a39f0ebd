import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sizing import comparator_model, decks, kit_header, montecarlo, montecarlo_runs, netlist, offset_montecarlo, stats
from sizing import sizes as sizes_module
from sizing.comparator_model import Prediction
from sizing.montecarlo_runs import Job, MonteCarloError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF = ROOT / "tests" / "fixtures" / "signoff_run"
TT = kit_header.corners()["tt"]
SIZES = sizes_module.load(ROOT / "design" / "sizes.toml", "comparator")

NOMINAL_PREAMP_CM_V = 0.654  # schematic preamplifier alone at tt, mean of the 60 samples of the study
LATCH_STEP_MV = 1000 * 2 * offset_montecarlo.LATCH_END / 2 ** offset_montecarlo.LATCH_HALVINGS
OFFSET_STEP_MV = 1  # far-plate step of the offset bench's search


def prediction(**values):
    fields = {name: math.nan for name in Prediction.__dataclass_fields__}
    fields.update(corner="tt", preamp_cm_v=NOMINAL_PREAMP_CM_V)
    fields.update(values)
    return Prediction(**fields)


def case_job(name, case):
    return Job(name, (CASES / case).read_text(), "", ("offset_mv",))


# COMPARISON

SPREAD = np.array([-2.0, 1.0, 0.5, 3.0, -1.5, 0.0, 2.5, -0.5, 1.5, -3.0])


@pytest.mark.parametrize("end, factor, verdict", [
    ("low", 1 + 1e-9, "agrees"), ("low", 1 - 1e-9, "miss"),
    ("high", 1 - 1e-9, "agrees"), ("high", 1 + 1e-9, "miss"),
], ids=["just_above_low", "just_below_low", "just_below_high", "just_above_high"])
def test_prediction_against_the_interval(end, factor, verdict):
    sigma = float(np.std(SPREAD, ddof=1))
    low, high = stats.sigma_interval(sigma, len(SPREAD))
    predicted = (low if end == "low" else high) * factor
    found = offset_montecarlo.compare("preamp", "schematic", "tt", predicted, SPREAD)
    assert (found.low_mv, found.high_mv) == (low, high)
    assert found.verdict == verdict
    assert f"| {verdict} |" in offset_montecarlo.table([found])


def test_comparison_uses_the_sample_sigma():
    found = offset_montecarlo.compare("latch", "schematic", "tt", 2.0, SPREAD)
    assert found.samples == len(SPREAD)
    assert found.mean_mv == pytest.approx(np.mean(SPREAD))
    assert found.sigma_mv == pytest.approx(np.std(SPREAD, ddof=1))


def test_prediction_of_nan_is_a_miss():
    assert offset_montecarlo.compare("preamp", "schematic", "tt", math.nan, SPREAD).verdict == "miss"


def test_comparison_of_one_offset_fails():
    with pytest.raises(MonteCarloError, match="1 offsets"):
        offset_montecarlo.compare("preamp", "schematic", "tt", 1.0, [0.5])


def test_each_circuit_is_held_to_its_own_prediction(monkeypatch):
    offsets = {"preamp": SPREAD, "latch": 3 * SPREAD, "comparator": 2 * SPREAD}

    def fake_run_all(jobs, runs, jobs_at_once, timeout):
        results = []
        for job in jobs:
            circuit, _, seed = job.name.split("_")
            value = offsets[circuit][(int(seed.removeprefix("seed")) - 1) % len(SPREAD)]
            results.append(montecarlo_runs.Result(job.name, {"offset_mv": value, "cm_v": 0.5}, 1.0))
        return results

    monkeypatch.setattr(offset_montecarlo, "run_all", fake_run_all)
    sigma = float(np.std(SPREAD, ddof=1))
    check = offset_montecarlo.schematic_check(SIZES, TT, prediction(preamp_offset_mv=sigma, latch_offset_mv=sigma,
                                                             offset_mv=2 * sigma), samples=20)
    verdicts = {c.circuit: c.verdict for c in check.comparisons}
    assert verdicts == {"preamp": "agrees", "latch": "miss", "comparator": "agrees"}
    assert check.offsets_mv["latch"][:3] == tuple(3 * SPREAD[:3])


# SAMPLE COUNT

@pytest.mark.parametrize("samples", [19, 61, 0, 20.0, True])
def test_sample_count_out_of_bounds_is_refused(samples):
    with pytest.raises(MonteCarloError, match="takes 20 to 60"):
        offset_montecarlo.jobs("preamp", SIZES, TT, samples)


@pytest.mark.parametrize("samples", [20, 60])
def test_sample_count_at_the_bounds_is_accepted(samples):
    made = offset_montecarlo.jobs("comparator", SIZES, TT, samples)
    assert [job.name for job in made] == [f"comparator_tt_seed{k}" for k in range(1, samples + 1)]
    for seed, job in enumerate(made, 1):
        assert kit_header.header(TT, True, seed) in job.deck
        assert f".option seed={seed} \n" in job.deck


def test_schematic_check_refuses_before_it_runs(tmp_path):
    with pytest.raises(MonteCarloError, match="takes 20 to 60"):
        offset_montecarlo.schematic_check(SIZES, TT, prediction(), samples=61, runs=tmp_path)
    assert not any(tmp_path.iterdir())


def test_command_line_refuses_19_samples(capsys):
    assert montecarlo.main(["schematic", "--corner", "tt", "--samples", "19"]) == 1
    assert "takes 20 to 60" in capsys.readouterr().err


def test_unknown_circuit_is_refused():
    with pytest.raises(MonteCarloError, match="choose one or more"):
        offset_montecarlo.check_circuits(["preamp", "dac"])


# DECKS

def test_comparator_deck_is_the_one_signoff_writes():
    lines = montecarlo_runs.comparator_deck(TT, 3, offset_montecarlo.OFFSET_BENCH).splitlines()
    header = kit_header.header(TT, True, 3).splitlines()
    bench = decks.inlined(offset_montecarlo.OFFSET_BENCH).splitlines()
    assert not any(line.lower().startswith(".include") for line in bench)
    assert lines[0] == "* run at tt, 1.8 V, 27 C"
    assert lines[1:1 + len(header)] == header
    assert lines[1 + len(header)] == ".include cells.spice"
    assert lines[2 + len(header):] == bench[1:]


def test_decks_carry_the_sizes_they_are_given():
    wider = dict(SIZES, devices=dict(SIZES["devices"]))
    wider["devices"]["input_pair"] = replace(SIZES["devices"]["input_pair"], w=16.0, fingers=8)
    cells = offset_montecarlo.jobs("preamp", wider, TT, 20)[0].cells
    assert cells == netlist.render(wider, "plain", "comparator") != netlist.render(SIZES, "plain", "comparator")


@pytest.mark.parametrize("vcm", [math.nan, 0.0, 1.8])
def test_latch_common_mode_off_the_rails_is_refused(vcm):
    with pytest.raises(MonteCarloError, match="between the rails"):
        offset_montecarlo.latch_deck(SIZES, TT, 1, vcm)


# FAILED RUNS

@pytest.mark.parametrize("case, message", [
    ("montecarlo_garbled_figure.sp", "cannot read offset_mv"),
    ("montecarlo_no_figure.sp", "0 offset_mv lines"),
    ("montecarlo_ngspice_error.sp", "ngspice failed"),
])
def test_a_failed_run_voids_the_check(tmp_path, case, message):
    jobs = [case_job("clean", "montecarlo_clean.sp"), case_job("bad", case)]
    with pytest.raises(MonteCarloError, match=message) as error:
        montecarlo_runs.run_all(jobs, runs=tmp_path, jobs_at_once=2)
    assert "1 of 2 runs failed" in str(error.value)
    assert str(tmp_path / "bad") in str(error.value)


def test_clean_stand_in_reads_back(tmp_path):
    result = montecarlo_runs.run(case_job("clean", "montecarlo_clean.sp"), runs=tmp_path)
    assert result.figures == {"offset_mv": 1.25}
    assert (tmp_path / "clean" / ".spiceinit").read_text() == kit_header.SPICEINIT


def test_a_run_that_times_out_voids_the_check(tmp_path):
    with pytest.raises(MonteCarloError, match="did not finish in 2 s"):
        montecarlo_runs.run_all([case_job("endless", "montecarlo_endless.sp")], runs=tmp_path, jobs_at_once=1, timeout=2)


# STAND-IN COMPARATOR IN THE OFFSET DECK

def stand_in(**params):
    text = (CASES / "fake_comparator.sp").read_text()
    # ngspice keeps the last .param of a name
    return text + "".join(f".param cmp_{name}={value}\n" for name, value in params.items())


@pytest.mark.parametrize("offset_mv", [3, -7])
def test_comparator_deck_reads_back_the_stand_in(tmp_path, offset_mv):
    job = offset_montecarlo.jobs("comparator", SIZES, TT, 20, cells=stand_in(offset=f"{offset_mv}m"))[0]
    result = montecarlo_runs.run(job, runs=tmp_path)
    assert result.figures["offset_mv"] == pytest.approx(offset_mv, abs=OFFSET_STEP_MV / 2)


def test_comparator_deck_without_decision_voids_the_check(tmp_path):
    job = offset_montecarlo.jobs("comparator", SIZES, TT, 20, cells=stand_in(dead=1))[0]
    with pytest.raises(MonteCarloError, match="no decision at step"):
        montecarlo_runs.run_all([job], runs=tmp_path, jobs_at_once=1)


# KIT RUNS AT TT, SEED 1

def planted(job, volts):
    """A source of `volts` in series with the positive input."""
    line = "Ep inp cm vd 0 0.5"
    assert job.deck.count(line) == 1
    deck = job.deck.replace(line, f"Ep inp_planted cm vd 0 0.5\nVplant inp_planted inp {volts}")
    return Job(f"{job.name}_planted_{volts}", deck, job.cells, job.figures)


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    preamp = offset_montecarlo.jobs("preamp", SIZES, TT, 20)[0]
    latch = offset_montecarlo.jobs("latch", SIZES, TT, 20, vcm_latch=NOMINAL_PREAMP_CM_V)[0]
    whole = offset_montecarlo.jobs("comparator", SIZES, TT, 20)[0]
    jobs = [whole, preamp, planted(preamp, "1m"), planted(preamp, "-1m"), latch, planted(latch, "1m"),
            planted(latch, "-1m")]
    results = montecarlo_runs.run_all(jobs, runs=tmp_path_factory.mktemp("kit"), jobs_at_once=3)
    return {job.name: result for job, result in zip(jobs, results)}


@pytest.mark.parametrize("circuit, bound_mv", [("preamp", 20), ("latch", 60), ("comparator", 20)])
def test_one_mismatch_sample_of_each_circuit(kit_runs, circuit, bound_mv):
    result = kit_runs[f"{circuit}_tt_seed1"]
    assert 0 < abs(result.figures["offset_mv"]) < bound_mv
    if circuit == "preamp":
        assert 0.3 < result.figures["cm_v"] < 0.7


# The latch's search points are whole steps, and 1 mV is 16 of them.
@pytest.mark.parametrize("circuit, tolerance_mv", [("preamp", 1e-3), ("latch", LATCH_STEP_MV)])
@pytest.mark.parametrize("volts, shift_mv", [("1m", 1), ("-1m", -1)])
def test_planted_source_shifts_the_offset(kit_runs, circuit, tolerance_mv, volts, shift_mv):
    name = f"{circuit}_tt_seed1"
    read = kit_runs[f"{name}_planted_{volts}"].figures["offset_mv"] - kit_runs[name].figures["offset_mv"]
    assert read == pytest.approx(shift_mv, abs=tolerance_mv)


# Seed 1 reads a few mV at the latch, so 135 mV is just past the end of its range.
@pytest.mark.parametrize("circuit, volts, message", [
    ("latch", "135m", "pinned at one end"),
    ("preamp", "250m", r"measure\s+coarse"),
], ids=["latch_past_its_range", "preamp_past_its_sweep"])
def test_offset_out_of_range_fails(tmp_path, circuit, volts, message):
    job = planted(offset_montecarlo.jobs(circuit, SIZES, TT, 20, vcm_latch=NOMINAL_PREAMP_CM_V)[0], volts)
    with pytest.raises(MonteCarloError, match=message):
        montecarlo_runs.run(job, runs=tmp_path)


def test_latch_without_decision_fails(tmp_path):
    job = offset_montecarlo.jobs("latch", SIZES, TT, 20, vcm_latch=NOMINAL_PREAMP_CM_V)[0]
    clock = next(line for line in job.deck.splitlines() if line.startswith("Vclk "))
    held = Job(job.name, job.deck.replace(clock, "Vclk clk 0 {vdd}"), job.cells, job.figures)
    with pytest.raises(MonteCarloError, match="no decision at"):
        montecarlo_runs.run(held, runs=tmp_path)


# SIGN-OFF'S EXTRACTED SAMPLES

def signoff_run(folder, values="values.csv", report="report.json", samples=range(1, 31), replaced=None):
    """A sign-off run folder of the fixture's files; `replaced` gives a sample its own log."""
    (folder / "spec" / "offset").mkdir(parents=True)
    shutil.copy(SIGNOFF / values if values == "values.csv" else CASES / values, folder / "spec" / "values.csv")
    shutil.copy(SIGNOFF / report if report == "report.json" else CASES / report, folder / "report.json")
    for n in samples:
        # a sample beyond the fixture's 30 repeats the first
        source = SIGNOFF / "offset" / f"tt_sample_{n if n <= 30 else 1}.txt"
        if replaced and replaced[0] == n:
            source = CASES / replaced[1]
        (folder / "spec" / "offset" / f"tt_sample_{n}").mkdir()
        shutil.copy(source, folder / "spec" / "offset" / f"tt_sample_{n}" / "run.log")
    return folder


def test_signoff_samples_give_the_run_own_sigma(tmp_path):
    found = offset_montecarlo.read_signoff(signoff_run(tmp_path), ["tt"])["tt"]
    assert len(found.offsets_mv) == 30
    assert found.offsets_mv[:2] == (2.1313, 5.7627)
    assert found.sigma_mv == 2.4934123889571844
    assert found.netlist == "layout"
    assert np.mean(found.offsets_mv) == pytest.approx(1.0104, abs=1e-4)


@pytest.mark.parametrize("predicted, verdict", [(2.49, "agrees"), (1.0, "miss"), (5.0, "miss")])
def test_signoff_samples_against_a_prediction(tmp_path, predicted, verdict):
    samples, comparisons = offset_montecarlo.extracted_check({"tt": prediction(offset_mv=predicted)},
                                                      signoff_run(tmp_path), ["tt"])
    assert [(c.corner, c.netlist, c.samples, c.verdict) for c in comparisons] == [("tt", "layout", 30, verdict)]


@pytest.mark.parametrize("change, message", [
    ({"samples": [n for n in range(1, 31) if n != 17]}, "tt_sample_17/run.log: no such run log"),
    ({"samples": range(1, 32)}, "a sample beyond the 30"),
    ({"replaced": (5, "signoff_sample_garbled.txt")}, "cannot read offset_mv"),
    ({"replaced": (5, "signoff_sample_cut_short.txt")}, "0 offset_mv lines"),
    ({"replaced": (5, "signoff_sample_no_decision.txt")}, "the run failed: error: no decision"),
    ({"values": "signoff_values_no_tt_row.csv"}, "no offset_sigma row at tt"),
    ({"values": "signoff_values_population_sigma.csv"}, "give a sigma of 2.493412389 mV"),
    ({"values": "signoff_values_garbled.csv"}, "offset_sigma at tt, sigma of 30 samples is '2.49.34'"),
    ({"report": "signoff_report_without_spec.json"}, "no spec.offset_sigma figure"),
    ({"report": "signoff_report_tt_sigma.json"}, "not the greatest"),
    ({"report": "signoff_report_above_every_corner.json"}, "not the greatest"),
], ids=["missing_sample", "extra_sample", "garbled_line", "no_offset_line", "failed_sample", "missing_row",
        "population_sigma", "garbled_row", "report_without_spec", "report_below_the_greatest",
        "report_above_the_greatest"])
def test_bad_signoff_run_fails(tmp_path, change, message):
    run = signoff_run(tmp_path, **change)
    with pytest.raises(MonteCarloError, match=message):
        offset_montecarlo.read_signoff(run, ["tt"])


def test_missing_signoff_folder_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no such sign-off run folder"):
        offset_montecarlo.read_signoff(tmp_path / "phase_frontend")


def test_signoff_corner_without_samples_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="ss_sample_1/run.log: no such run log"):
        offset_montecarlo.read_signoff(signoff_run(tmp_path), ["tt", "ss"])


# COMMAND LINE

def test_command_line_prints_the_extracted_table(tmp_path, monkeypatch, capsys):
    def predicted(sizes, corner, wiring):
        return prediction(corner=corner.name, offset_mv=2.49)

    monkeypatch.setattr(comparator_model, "predict", predicted)
    assert montecarlo.main(["extracted", "--run", str(signoff_run(tmp_path)), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert "| comparator | layout | tt | 30 | 2.49 | 1.01 | 2.49 | " in out
    assert out.rstrip().endswith("| agrees |")


def test_command_line_with_a_failed_prediction_fails(tmp_path, monkeypatch, capsys):
    def failed(sizes, corner, wiring):
        raise ValueError("the tail leaves the tables")

    monkeypatch.setattr(comparator_model, "predict", failed)
    assert montecarlo.main(["extracted", "--run", str(signoff_run(tmp_path)), "--corners", "tt"]) == 1
    assert "no prediction at tt: the tail leaves the tables" in capsys.readouterr().err


# PREAMPLIFIER DECK WITHOUT MISMATCH

@pytest.mark.parametrize("mismatch, switch", [(True, 1), (False, 0)])
def test_preamp_deck_takes_the_mismatch_switch(mismatch, switch):
    deck = offset_montecarlo.preamp_deck(SIZES, TT, 4, mismatch=mismatch)
    assert kit_header.header(TT, mismatch, 4) in deck
    assert f".param MC_MM_SWITCH={switch}\n" in deck
