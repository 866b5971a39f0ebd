import math
import re
import shutil

import numpy as np
import pytest

from sizing import kit_header, level_montecarlo, montecarlo_runs

TT = kit_header.corners()["tt"]
GROUPS = (4, 4, 6, 6)


# COMPARISON

def values_with(mean_pct, sigma_pct, units=4, samples=40):
    spread = np.random.default_rng(3).normal(size=samples)
    spread = (spread - spread.mean()) / spread.std(ddof=1)
    return (units / 20) * (1 + (mean_pct + sigma_pct * spread) / 100)


def test_level_comparison_against_hand_values():
    found = level_montecarlo.compare_level(4, 0.0, 0.08, values_with(0.01, 0.08))
    assert found.mean_pct == pytest.approx(0.01, abs=1e-9)
    assert found.sigma_pct == pytest.approx(0.08, rel=1e-9)
    assert found.mean_high_pct == pytest.approx(1.96 * 0.08 / math.sqrt(40))
    assert found.verdict == "agrees"


@pytest.mark.parametrize("predicted, verdict", [(0.08, "agrees"), (0.04, "miss"), (0.16, "miss")])
def test_predicted_sigma_against_the_interval(predicted, verdict):
    assert level_montecarlo.compare_level(4, 0.0, predicted, values_with(0.0, 0.08)).verdict == verdict


def test_mean_just_past_its_range_is_a_miss():
    half = 1.96 * 0.08 / math.sqrt(40)
    assert level_montecarlo.compare_level(4, 0.0, 0.08, values_with(half * 0.99, 0.08)).verdict == "agrees"
    assert level_montecarlo.compare_level(4, 0.0, 0.08, values_with(half * 1.01, 0.08)).verdict == "miss"
    assert level_montecarlo.compare_level(4, 0.0, 0.08, values_with(-half * 1.01, 0.08)).verdict == "miss"


@pytest.mark.parametrize("values", [[0.2], [0.2, math.nan], []])
def test_level_comparison_of_too_few_or_bad_values_fails(values):
    with pytest.raises(montecarlo_runs.MonteCarloError):
        level_montecarlo.compare_level(4, 0.0, 0.08, values)


# DECK

def test_levels_deck_holds_every_unit_top_plate_first():
    deck = level_montecarlo.levels_deck(2.0, GROUPS, TT, 5, 110.0)
    units = re.findall(r"(?m)^X([pn])(\d)_\d+ top([pn]) b([pn])(\d) sky130_fd_pr__cap_mim_m3_1 w=2 l=2$", deck)
    assert len(units) == 40
    assert all(side == top == bottom and group == bottom_group for side, group, top, bottom, bottom_group in units)
    assert ".option seed=5" in deck and ".param MC_MM_SWITCH=1" in deck
    assert [f"print level_{k}" in deck for k in (4, 8, 14, 20)] == [True] * 4


@pytest.mark.parametrize("unit, load", [(0.0, 110.0), (2.0, -1.0), (math.nan, 110.0)])
def test_levels_deck_refuses_a_bad_unit_or_load(unit, load):
    with pytest.raises(montecarlo_runs.MonteCarloError):
        level_montecarlo.levels_deck(unit, GROUPS, TT, 1, load)


def test_levels_check_refuses_19_samples(tmp_path):
    with pytest.raises(montecarlo_runs.MonteCarloError, match="19 samples"):
        level_montecarlo.levels_check(2.0, GROUPS, TT, 19, 110.0, [(0, 0.07)] * 3, tmp_path)


def test_one_levels_run_reads_near_the_nominal_ratios(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    job = level_montecarlo.levels_jobs(2.0, GROUPS, TT, 20, 110.0)[0]
    result = montecarlo_runs.run(job, tmp_path)
    for units in (4, 8, 14):
        assert result.figures[f"level_{units}"] == pytest.approx(units / 20, rel=0.005)
    assert result.figures["level_20"] == pytest.approx(1.0, abs=1e-9)


# RECORD

def test_levels_record_reads_back(tmp_path):
    path = tmp_path / "levels.csv"
    found = (level_montecarlo.compare_level(4, 0.0, 0.08, values_with(0.0, 0.08)),
             level_montecarlo.compare_level(8, 0.0, 0.05, values_with(0.0, 0.05, units=8)))
    level_montecarlo.write_levels_record(path, "python -m sizing.montecarlo levels --write", "a test", found)
    command, source, back = level_montecarlo.read_levels_record(path)
    assert (command, source, len(back)) == ("python -m sizing.montecarlo levels --write", "a test", 2)
    assert back[0].sigma_pct == pytest.approx(found[0].sigma_pct, rel=1e-5)


def test_levels_record_with_a_wrong_verdict_fails(tmp_path):
    path = tmp_path / "levels.csv"
    found = (level_montecarlo.compare_level(4, 0.0, 0.08, values_with(0.0, 0.08)),)
    level_montecarlo.write_levels_record(path, "python -m sizing.montecarlo levels --write", "a test", found)
    path.write_text(path.read_text().replace("agrees", "miss"))
    with pytest.raises(montecarlo_runs.MonteCarloError, match="verdict"):
        level_montecarlo.read_levels_record(path)


def test_missing_levels_record_fails(tmp_path):
    with pytest.raises(montecarlo_runs.MonteCarloError, match="cannot read"):
        level_montecarlo.read_levels_record(tmp_path / "none.csv")
