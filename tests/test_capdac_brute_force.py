import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from sizing import capdac_model, capdac_search, kit_header, montecarlo_runs, runner, targets
from sizing import capdac_brute_force as brute
from sizing.runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = kit_header.corners()
WIDTHS = capdac_search.SWITCH_WIDTHS
GOALS = targets.load().capdac
TARGET = GOALS["worst_pct"].value


# DECKS

def test_every_width_is_a_gate_of_both_devices():
    text = brute.gate_cells(WIDTHS)
    for index, width in enumerate(WIDTHS):
        cell = text[text.index(f".SUBCKT tg{index}\n"):]
        cell = cell[:cell.index(".ENDS")]
        assert f"+ sky130_fd_pr__nfet_01v8_lvt\n+ w={width:g} l=0.15 " in cell
        assert f"+ sky130_fd_pr__pfet_01v8_lvt\n+ w={width:g} l=0.35 " in cell
    assert text.count(".SUBCKT") == len(WIDTHS)


def test_bottom_deck_drives_a_unit_through_every_width_and_step():
    deck = brute.bottom_deck(3.0, CORNERS["ss"])
    assert "corners/ss.spice" in deck and ".temp 85" in deck and "Vdd vdd 0 {vdd}" in deck
    for step in range(len(brute.STEPS)):
        for index in range(len(WIDTHS)):
            assert f"Xg{step}_{index} s{step} b{step}_{index} vdd 0 tg{index}\n" in deck
            assert f"Xc{step}_{index} cm b{step}_{index} sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n" in deck
            assert f"print residual_{step}_{index}\n" in deck
    assert "Vs1 s1 0 pwl(0 1.3 1n 1.3 1.01n 0.5)" in deck
    assert "meas tran settled_5_17 find error_5_17 at=24.3n" in deck
    assert "let residual_5_17 = abs(settled_5_17) / 0.4" in deck


def test_reset_deck_holds_the_top_plate_on_every_width():
    deck = brute.reset_deck(297.5, 0.49, capdac_model.CROSSING)
    assert ".temp -40" in deck and ".param vdd=1.62" in deck
    assert "Vs0 s0 0 pwl(0 1.39 1n 1.39 1.01n 0.9)" in deck
    assert "Vs1 s1 0 pwl(0 0.41 1n 0.41 1.01n 0.9)" in deck
    for direction in range(2):
        for index in range(len(WIDTHS)):
            assert f"Ct{direction}_{index} t{direction}_{index} 0 297.5f\n" in deck
            assert f"Xg{direction}_{index} s{direction} t{direction}_{index} vdd 0 tg{index}\n" in deck
    assert "at=56n" in deck


def test_level_deck_carries_the_stray_model_on_every_group():
    deck = brute.level_deck(2.0, 7, 113.4)
    body = deck[:deck.index(".control")]
    strays = capdac_model.strays_for(2.0, capdac_model.GROUPS)
    found = re.findall(r"(?m)^Cstray_([pn])([1-4])_(top[pn]) b\1\2 \3 (\S+)f$", body)
    assert {(side.upper(), int(group), top.upper()): float(value) for side, group, top, value in found} == \
        pytest.approx(strays, abs=1e-5)
    assert len(found) == len(strays)
    assert "Vp1 bp1 0 pwl(" in body and "Cp topp 0 113.4f" in body
    assert ".param MC_MM_SWITCH=1" in deck and ".option seed=7 " in deck
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=2 l=2") == 2 * capdac_model.UNITS


def test_level_deck_places_a_stray_of_the_n_side_on_its_own_nodes():
    deck = brute.level_deck(2.0, 1, 113.4, {("N", 3, "TOPP"): 0.5, ("P", 4, "TOPN"): 0.1})
    assert "Cstray_n3_topp bn3 topp 0.5f" in deck and "Cstray_p4_topn bp4 topn 0.1f" in deck


def test_decks_refuse_a_width_under_the_kit_minimum():
    with pytest.raises(brute.BruteForceError, match="0.42 um or more"):
        brute.bottom_deck(2.0, CORNERS["tt"], (0.3, 0.5))


# A REAL RUN AGAINST ONE TIME CONSTANT

def test_bottom_plate_residual_follows_one_simulated_time_constant(tmp_path):
    corner = CORNERS["tt"]
    job = montecarlo_runs.Job("bottom", brute.bottom_deck(8.0, corner), "", brute.residual_names(len(brute.STEPS), WIDTHS))
    residuals = brute.bottom_residuals(montecarlo_runs.run(job, tmp_path).figures)

    # the hand deck steps 0.9 to 1.3 V, the slowest of the steps, and reads 1 - 1/e of it
    lines = (CASES / "capdac_one_gate.sp").read_text().splitlines()
    hand = "\n".join([lines[0], kit_header.header(corner).rstrip("\n"), *lines[1:]]) + "\n"
    log, _ = run_deck(tmp_path / "hand", {"run.sp": hand}, 120, brute.BruteForceError)
    tau_ns = runner.read_figures(log, ("tau_ns",), "hand deck", brute.BruteForceError)["tau_ns"]
    estimate = math.exp(-capdac_model.BOTTOM_NS / tau_ns)

    assert 1e-6 < residuals[0.42] < brute.residual_limits(GOALS)[0]
    # half or twice the time constant would be a factor of 2 in the logarithm
    assert math.log(residuals[0.42]) == pytest.approx(math.log(estimate), rel=0.15)
    assert residuals[0.5] < residuals[0.42]


# JUDGING

def test_a_worst_at_the_target_meets_it():
    assert brute.judge(TARGET, 0.42, 1.0, TARGET) == (True, "")


def test_a_worst_just_past_the_target_is_refused():
    meets, reason = brute.judge(TARGET + 1e-6, 0.42, 1.0, TARGET)
    assert not meets and "over 0.5 %" in reason


def test_unsettled_gates_are_refused():
    meets, reason = brute.judge(0.1, None, 1.0, TARGET)
    assert not meets and "bottom plate" in reason


def sample(level_4, full=1.0):
    return {"level_4": level_4, "level_8": 0.4, "level_14": 0.7, "level_20": full}


def test_worst_level_is_the_largest_error_of_any_sample():
    samples = [sample(0.2)] * 29 + [sample(0.2 * 0.994)]
    assert brute.worst_level_pct(samples) == pytest.approx(0.6)
    assert not brute.judge(brute.worst_level_pct(samples), 0.42, 1.0, TARGET)[0]


def test_a_full_scale_level_that_is_not_1_fails():
    with pytest.raises(brute.BruteForceError, match="full-scale"):
        brute.worst_level_pct([sample(0.2)] * 29 + [sample(0.2, 0.99)])


def test_fewer_samples_than_seeds_fail():
    with pytest.raises(brute.BruteForceError, match="29 level samples"):
        brute.worst_level_pct([sample(0.2)] * 29)


RESIDUALS = {0.42: 3e-3, 0.5: 1.2e-3, 0.6: 9e-4, 0.8: 2e-4, 1.0: 1e-3}


@pytest.mark.parametrize("order", [sorted, lambda widths: sorted(widths, reverse=True)])
def test_least_width_in_both_orders(order):
    residuals = {w: RESIDUALS[w] for w in order(RESIDUALS)}
    assert brute.least_width(residuals, 1e-3) == 0.6
    assert brute.least_width(residuals, 1e-4) is None


@pytest.mark.parametrize("names", [("tt", "ss"), ("ss", "tt")])
def test_the_worst_corner_sets_each_width_in_both_orders(names):
    by_corner = {"tt": {0.42: 2e-3, 0.5: 5e-4}, "ss": {0.42: 5e-4, 0.5: 1.5e-3}}
    worst = brute.worst_over({name: by_corner[name] for name in names})
    assert worst == {0.42: 2e-3, 0.5: 1.5e-3}
    assert brute.least_width(worst, 1.6e-3) == 0.5


# RUNS THAT FAIL

@pytest.mark.parametrize("case, message", [
    ("capdac_ngspice_error.sp", "ngspice failed"),
    ("capdac_garbled_residual.sp", "cannot read residual_0_0"),
    ("capdac_missing_residual.sp", "0 residual_1_0 lines"),
])
def test_a_failed_or_garbled_run_fails(tmp_path, case, message):
    job = montecarlo_runs.Job("run", (CASES / case).read_text(), "", brute.residual_names(2, (0.42,)))
    with pytest.raises(montecarlo_runs.MonteCarloError, match=message):
        montecarlo_runs.run_all([job], tmp_path, 1)


# RECORD

def test_clean_record_reads_and_sums_up():
    meta, rows = brute.read_record(CASES / "capdac_benchmark_clean.csv")
    assert meta["ratio"] == 150 and meta["ngspice_unit_um"] == 3
    assert len(rows) == 4
    text = brute.summary(CASES / "capdac_benchmark_clean.csv")
    assert "| 3 | ngspice | 0.390 | 0.42 | 1 | yes |" in text
    assert "The ratio of the CPU times is 150" in text and "Both land on the same unit." in text
    assert "150 s for the bottom-plate decks" in text


def candidate(unit_um, worst_pct, reset_um, reason=""):
    design = capdac_model.Design(unit_um, 0.42, reset_um)
    return capdac_search.Candidate(design, {"tt": SimpleNamespace(worst_pct=worst_pct)}, (), reason)


def test_record_round_trip(tmp_path):
    units = [brute.Unit(2.0, 9.2, 0.61, {}, {}, 0.42, 0.6, False, "worst sample"),
             brute.Unit(3.0, 18.5, 0.38, {}, {}, 0.42, None, False, "no reset width")]
    evaluated = [candidate(3.0, 0.35, 1.0), candidate(2.0, 0.58, 0.6, "worst sample")]
    result = {"source": "a test", "corners": list(CORNERS.values()), "units": units, "evaluated": evaluated,
              "tables_cpu_s": 1.5, "ngspice_cpu_s": 240.0, "ngspice_wall_s": 90.0, "runs": 20,
              "ngspice_parts": {"unit": 1.0, "levels": 90.0, "bottom": 120.0, "reset": 29.0},
              "tables_unit_um": 3.0, "ngspice_unit_um": None}
    brute.write_record(result, tmp_path / "record.csv")
    meta, rows = brute.read_record(tmp_path / "record.csv")
    assert meta["ratio"] == 160 and meta["tables_unit_um"] == 3 and meta["ngspice_unit_um"] is None
    assert meta["corners"] == "tt, ss, ff, ss_cold_low" and meta["ngspice_parts"]["bottom"] == 120
    assert [(r["unit_um"], r["method"], r["reset_um"], r["meets"]) for r in rows] == [
        (2, "tables", 0.6, "no"), (3, "tables", 1, "yes"), (2, "ngspice", 0.6, "no"), (3, "ngspice", None, "no")]
    assert "a miss of the tables" in brute.summary(tmp_path / "record.csv")


@pytest.mark.parametrize("case, message", [
    ("capdac_benchmark_garbled.csv", "cannot read '0.3.9'"),
    ("capdac_benchmark_wrong_unit.csv", "not the smallest"),
    ("capdac_benchmark_missing_row.csv", "one row of each method"),
    ("capdac_benchmark_unsettled_meets.csv", "without settled gates"),
    ("capdac_benchmark_parts_short.csv", "do not add up"),
    ("capdac_benchmark_no_cpu.csv", "took no CPU"),
    ("no_such_benchmark.csv", "cannot read"),
])
def test_a_missing_or_garbled_record_fails(case, message):
    with pytest.raises(brute.BruteForceError, match=message):
        brute.read_record(CASES / case)
