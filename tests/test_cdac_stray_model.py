import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import capdac, capdac_model, cdac_strays, records, tables
from sizing.capdac_model import CapdacError
from sizing.cdac_strays import LEVEL_TOLERANCE, Row, StraysError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GROUPS = (4, 4, 6, 6)
HAND_MODEL = CASES / "cdac_stray_model_hand.csv"
LAYOUT = CASES / "cdac_strays_layout.spice"


def hand_model():
    return capdac_model.read_stray_model(HAND_MODEL)


# PLACEMENT COUNTS

def test_units_on_the_ring_rows_of_the_placement_map():
    # groups 1 to 3 have one point-mirrored pair on rows 1 and 4, group 4 has two
    counts = capdac_model.group_units(GROUPS)
    for side in ("P", "N"):
        assert [counts[(side, group)] for group in range(1, 5)] == [(4, 2), (4, 2), (6, 2), (6, 4)]


# STRAYS FROM THE MODEL

def test_strays_of_the_hand_model():
    # 0.5 fF a unit, 0.05 fF less a unit on a ring row, 0.1 fF less a group
    strays = capdac_model.strays_for(2.0, GROUPS, hand_model())
    assert [strays[("P", g, "TOPP")] for g in range(1, 5)] == pytest.approx([1.8, 1.8, 2.8, 2.7])
    assert [strays[("N", g, "TOPN")] for g in range(1, 5)] == pytest.approx([1.8, 1.8, 2.8, 2.7])
    assert strays[("N", 1, "TOPP")] == 0.0


def test_doubling_group_1_moves_level_4_as_the_charge_sum_gives():
    # 10 fF units on both sides, no stray to the other plate: level_4 is (40 + s1) / (200 + S) with
    # S = 1.8 + 1.8 + 2.8 + 2.7 = 9.1 fF, 41.8 / 209.1 = 0.199904; with group 1's stray doubled on both
    # sides it is 43.6 / 210.9 = 0.206733.
    strays = capdac_model.strays_for(2.0, GROUPS, hand_model())
    before = cdac_strays.predict_levels(strays, 10.0, GROUPS)
    doubled = {key: 2 * value if key[1] == 1 and key[2] == f"TOP{key[0]}" else value for key, value in strays.items()}
    after = cdac_strays.predict_levels(doubled, 10.0, GROUPS)
    assert before[0] == pytest.approx(41.8 / 209.1, abs=1e-9)
    assert after[0] == pytest.approx(43.6 / 210.9, abs=1e-9)
    assert after[0] - before[0] == pytest.approx(6.8294e-3, abs=1e-6)


def test_unit_parts_scale_with_the_plate_area_and_the_group_part_does_not():
    # the metal3 plate of a 2 um unit: 2.4 um square and 2.6 x 0.7 um below, less their 2.4 x 0.2 um overlap
    assert capdac_model.plate_area_um2(2.0) == pytest.approx(2.4**2 + 2.6 * 0.7 - 2.4 * 0.2)
    scale = capdac_model.plate_area_um2(2.5) / capdac_model.plate_area_um2(2.0)
    assert scale == pytest.approx((2.9**2 + 3.1 * 0.7 - 2.9 * 0.2) / 7.1)
    strays = capdac_model.strays_for(2.5, GROUPS, hand_model())
    assert strays[("P", 1, "TOPP")] == pytest.approx(scale * (2.0 - 0.1) - 0.1)


def test_cross_part_below_zero_is_held_at_zero():
    parts = {**hand_model().parts, ("other", "unit"): 0.001, ("other", "group"): -0.005}
    strays = capdac_model.strays_for(2.0, GROUPS, capdac_model.StrayModel(2.0, parts))
    assert strays[("N", 1, "TOPP")] == 0.0
    assert strays[("N", 3, "TOPP")] == pytest.approx(0.001)


# STRAY TABLES

@pytest.mark.parametrize("name, message", [
    ("absent.csv", "cannot read"),
    ("cdac_stray_model_garbled.csv", "cannot read 'own,group,-0.1f'"),
    ("cdac_stray_model_comparator.csv", "of the cell comparator, not of cdac"),
    ("cdac_stray_model_missing_part.csv", "no own/ring_row_unit"),
    ("cdac_strays_hand.spice", "not a record"),
])
def test_table_that_is_missing_garbled_or_of_another_cell_fails(name, message):
    with pytest.raises(CapdacError, match=message):
        capdac_model.read_stray_model(CASES / name)


def test_table_with_a_part_twice_fails(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text(HAND_MODEL.read_text() + "own,unit,0.5\n")
    with pytest.raises(CapdacError, match="own/unit is given twice"):
        capdac_model.read_stray_model(path)


@pytest.fixture()
def sandbox(tmp_path, monkeypatch):
    shutil.copy(capdac_model.SIZES, tmp_path / "sizes.toml")
    monkeypatch.setattr(capdac, "SIZES", tmp_path / "sizes.toml")
    monkeypatch.setattr(capdac, "SEARCH_RECORD", tmp_path / "capdac_search.csv")
    return tmp_path


@pytest.mark.parametrize("name", ["absent.csv", "cdac_stray_model_garbled.csv", "cdac_stray_model_comparator.csv"])
def test_search_with_a_bad_table_fails_and_writes_nothing(sandbox, capsys, name):
    before = (sandbox / "sizes.toml").read_text()
    assert capdac.main(["search", "--stray-model", str(CASES / name), "--write"]) == 1
    assert name in capsys.readouterr().err
    assert (sandbox / "sizes.toml").read_text() == before
    assert not (sandbox / "capdac_search.csv").exists()


def test_predict_with_a_bad_table_fails(capsys):
    assert capdac.main(["predict", "--stray-model", str(CASES / "cdac_stray_model_comparator.csv")]) == 1
    assert "not of cdac" in capsys.readouterr().err


# FIT

def test_fit_recovers_the_parts_that_made_the_strays():
    parts = {("own", "unit"): 0.7, ("own", "ring_row_unit"): -0.04, ("own", "group"): 0.05,
             ("other", "unit"): 0.002, ("other", "group"): 0.001}
    made = capdac_model.strays_for(2.0, GROUPS, capdac_model.StrayModel(2.0, parts))
    fit = cdac_strays.fit_strays(made, 2.0, GROUPS)
    assert fit.model.parts == pytest.approx(parts, abs=1e-9)
    assert max(abs(value) for value in fit.residuals.values()) < 1e-9


def test_fit_of_the_layout_strays_leaves_under_0_006_ff():
    fit = cdac_strays.fit_strays(cdac_strays.read_strays(LAYOUT), 2.0, GROUPS)
    assert max(abs(value) for value in fit.residuals.values()) < 0.006
    assert 0.6 < fit.model.parts[("own", "unit")] < 0.75


@pytest.mark.parametrize("key", [("P", 3, "TOPP"), ("N", 1, "TOPN")])
@pytest.mark.parametrize("value", [None, 0.0])
def test_fit_that_leaves_a_group_out_is_refused(key, value):
    strays = cdac_strays.read_strays(LAYOUT)
    if value is None:
        del strays[key]
    else:
        strays[key] = value
    with pytest.raises(StraysError, match=f"no stray from {key[2]} to bot_{key[0].lower()}{key[1]}.*refused"):
        cdac_strays.fit_strays(strays, 2.0, GROUPS)


def run_folder(folder):
    (folder / "netlists").mkdir(parents=True)
    shutil.copy(LAYOUT, folder / "netlists" / "cdac.spice")
    (folder / "report.json").write_text(json.dumps({"inputs": {"build/netlists/cdac.spice": "0"},
                                                    "figures": {"cdac.area_um2": 4715.5425}}))
    return folder


def test_fit_command_writes_its_table(tmp_path, monkeypatch):
    record = tmp_path / "model.csv"
    monkeypatch.setattr(capdac, "STRAY_MODEL", record)
    netlist = run_folder(tmp_path / "run") / "netlists" / "cdac.spice"
    assert capdac.main(["fit-strays", "--netlist", str(netlist), "--write"]) == 0
    model = capdac_model.read_stray_model(record)
    assert model.unit_um == 2.0 and model.source.startswith("a sign-off run")
    command, meta, _ = records.read(record, capdac_model.STRAY_COLUMNS, capdac_model.STRAY_META)
    assert command == f"python -m sizing.capdac fit-strays --write --netlist {netlist}"
    assert meta["cell"] == "cdac"


@pytest.mark.parametrize("netlist", [LAYOUT, CASES / "cdac_strays_missing_own.spice", CASES / "absent.spice"])
def test_fit_command_writes_nothing_without_a_whole_netlist_of_a_run(tmp_path, monkeypatch, netlist):
    record = tmp_path / "model.csv"
    monkeypatch.setattr(capdac, "STRAY_MODEL", record)
    assert capdac.main(["fit-strays", "--netlist", str(netlist), "--write"]) == 1
    assert not record.exists()


# LEVELS AGAINST THE BENCH

EXTRACTED = (0.1997, 0.3997, 0.7003)  # errors of 3e-4 of full scale, so a shift of the tolerance keeps the sign


def level_verdicts(predicted, extracted=EXTRACTED):
    return [row.verdict for row in cdac_strays.level_rows("tt", predicted, extracted, GROUPS)]


@pytest.mark.parametrize("level", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_level_tolerance_edges(level, sign):
    def moved(fraction):
        return tuple(v + sign * fraction * LEVEL_TOLERANCE if i == level else v for i, v in enumerate(EXTRACTED))
    assert level_verdicts(moved(0.999)) == ["agrees"] * 3
    assert level_verdicts(moved(1.001)) == ["miss" if i == level else "agrees" for i in range(3)]


def test_level_of_the_wrong_sign_misses_inside_the_tolerance():
    # level_14 0.3e-4 under nominal, the bench 0.5e-4 over it
    extracted = (0.19995, 0.39988, 0.70005)
    assert level_verdicts((0.19993, 0.39986, 0.70003), extracted) == ["agrees"] * 3
    assert level_verdicts((0.19993, 0.39986, 0.69997), extracted) == ["agrees", "agrees", "miss"]


# WORST SAMPLE

def expected_max_abs_normal(samples):
    """E[max of |Z|] over a draw, by integrating 1 - P(|Z| < x)^samples."""
    step = 1e-3
    return sum((1 - math.erf(x / math.sqrt(2)) ** samples) * step for x in np.arange(step / 2, 10, step))


def test_worst_of_one_level_against_the_integral():
    draws = cdac_strays.correlated_draws(GROUPS)
    found = cdac_strays.expected_worst((0.0, 0.0, 0.0), (0.1, 0.0, 0.0), draws)
    assert found == pytest.approx(0.1 * expected_max_abs_normal(30), rel=0.02)
    assert 0.23 < found < 0.26


@pytest.mark.parametrize("means", [(0.1, -0.3, 0.0), (-0.3, 0.1, 0.0), (0.0, 0.1, -0.3)])
def test_worst_is_the_largest_level_in_any_order(means):
    draws = cdac_strays.correlated_draws(GROUPS, trials=10)
    assert cdac_strays.expected_worst(means, (0.0, 0.0, 0.0), draws) == pytest.approx(0.3)


def test_interval_of_samples_without_spread_is_their_mean():
    errors = np.tile([0.02, -0.05, 0.01], (30, 1))
    low, high = cdac_strays.worst_interval(errors, cdac_strays.correlated_draws(GROUPS, trials=10))
    assert low == pytest.approx(0.05) and high == pytest.approx(0.05)


def test_interval_holds_the_expected_worst_of_its_own_sigma():
    # with zero means the worst scales with the sigmas, so the ends stand as the chi-square interval's,
    # sqrt(45.72 / 16.05) = 1.69 apart for 29 degrees of freedom
    errors = np.random.default_rng(3).normal(0.0, 0.07, (30, 3))
    errors -= errors.mean(axis=0)
    draws = cdac_strays.correlated_draws(GROUPS)
    low, high = cdac_strays.worst_interval(errors, draws)
    assert low < cdac_strays.expected_worst((0.0, 0.0, 0.0), errors.std(axis=0, ddof=1), draws) < high
    assert high / low == pytest.approx(math.sqrt(45.722 / 16.047), rel=1e-3)


@pytest.mark.parametrize("errors", [np.zeros((1, 3)), np.full((30, 3), np.nan), np.zeros(30)])
def test_interval_refuses_samples_it_cannot_use(errors):
    with pytest.raises(StraysError, match="finite table"):
        cdac_strays.worst_interval(errors, cdac_strays.correlated_draws(GROUPS, trials=10))


@pytest.mark.parametrize("predicted, verdict", [
    (0.10, "agrees"), (0.20, "agrees"), (0.15, "agrees"), (0.0999, "miss"), (0.2001, "miss"),
])
def test_interval_ends(predicted, verdict):
    assert Row("tt", "worst_pct", predicted, 0.14, 0.10, 0.20).verdict == verdict


def test_worst_row_takes_the_largest_sample_in_either_order():
    errors = np.zeros((30, 3))
    errors[4, 1], errors[20, 2] = 0.12, -0.15
    judged = np.abs(errors).max(axis=1)
    draws = cdac_strays.correlated_draws(GROUPS, trials=10)
    for order in (slice(None), slice(None, None, -1)):
        row = cdac_strays.worst_row("tt", 0.15, errors[order], judged[order], draws)
        assert row.extracted == pytest.approx(0.15)


def test_worst_row_refuses_samples_that_are_not_the_rows():
    errors = np.zeros((30, 3))
    errors[7, 0] = 0.1
    judged = np.abs(errors).max(axis=1)
    judged[7] = 0.102
    with pytest.raises(StraysError, match="sample 8 at ss"):
        cdac_strays.worst_row("ss", 0.1, errors, judged, cdac_strays.correlated_draws(GROUPS, trials=10))


def values_table(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},\"{w}\",{v},%,layout\n" for r, w, v in rows))
    return path


def test_judged_samples_in_sample_order(tmp_path):
    rows = [("cdac_level", f"tt sample {n}", n / 100) for n in range(30, 0, -1)] + [("dac_level", "tt sample 1", 9)]
    found = cdac_strays.judged_worst(values_table(tmp_path / "values.csv", rows), "tt")
    assert list(found) == pytest.approx([n / 100 for n in range(1, 31)])


@pytest.mark.parametrize("rows, message", [
    ([("cdac_level", f"tt sample {n}", 0.1) for n in range(1, 30)], "holds 29 samples"),
    ([("cdac_level", f"tt sample {n}", 0.1) for n in range(1, 31)] + [("cdac_level", "tt sample 3", 0.1)],
     "given twice"),
    ([("cdac_level", f"tt sample {n}", "x" if n == 5 else 0.1) for n in range(1, 31)], "tt sample 5 is 'x'"),
])
def test_judged_samples_missing_or_garbled_fail(tmp_path, rows, message):
    with pytest.raises(StraysError, match=message):
        cdac_strays.judged_worst(values_table(tmp_path / "values.csv", rows), "tt")


def test_missing_sample_log_fails(tmp_path):
    with pytest.raises(StraysError, match="no such run log"):
        cdac_strays.sample_errors(tmp_path, "tt")


# AREA AGAINST THE DRAWN CELL

@pytest.mark.parametrize("factor, verdict", [(1.0, "agrees"), (1.1, "agrees"), (0.9, "agrees"), (1.1001, "miss"),
                                             (0.8999, "miss")])
def test_area_tolerance_edges(factor, verdict):
    assert cdac_strays.area_row(4715.5425 * factor, 4715.5425).verdict == verdict


def test_drawn_area_from_the_report(tmp_path):
    run = run_folder(tmp_path / "run")
    assert cdac_strays.drawn_area(run) == 4715.5425
    (run / "report.json").write_text(json.dumps({"figures": {"comparator.area_um2": 995.3}}))
    with pytest.raises(StraysError, match="no cdac.area_um2"):
        cdac_strays.drawn_area(run)


# COMMITTED RECORDS

def test_committed_model_is_of_the_cdac_at_the_design_unit():
    model = capdac_model.read_stray_model()
    assert model.unit_um == capdac_model.read_design().unit_um
    assert model.source.startswith("a sign-off run on")


def test_committed_comparison_agrees():
    meta, rows = cdac_strays.read_measured()
    assert {row["verdict"] for row in rows} == {"agrees"}
    assert [row["corner"] for row in rows if row["figure"] == "worst_pct"] == ["tt", "ss", "ff"]
    assert meta["source"].startswith("a sign-off run on")


def test_garbled_comparison_record_fails(tmp_path):
    path = tmp_path / "measured.csv"
    text = cdac_strays.MEASURED_RECORD.read_text()
    path.write_text(text.replace(",agrees\n", ",fine\n", 1))
    with pytest.raises(StraysError, match="cannot read"):
        cdac_strays.read_measured(path)
