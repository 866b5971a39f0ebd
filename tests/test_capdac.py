import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import capdac, capdac_model, capdac_report, capdac_search, kit_header, sizes, tables, targets

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = list(kit_header.corners().values())
GOALS = targets.load().capdac
GROUPS = capdac_model.GROUPS
UNIT_FF = 9.2
LOAD_FF = 110.0  # comparator input and top-plate wire, a side


def nominal(strays, unit_ff=UNIT_FF, load_ff=LOAD_FF):
    ones = np.full(capdac_model.UNITS, unit_ff)
    found, attenuation = capdac_model.levels(ones, ones, GROUPS, strays, 0.0, load_ff)
    return capdac_model.level_errors_pct(found, GROUPS), float(attenuation)


class Mim:
    def __init__(self, sigma_pct_um):
        self.sigma_pct_um = sigma_pct_um

    def mean_ff(self, w, l):
        return 2.0 * (w + 0.03) * (l + 0.03)

    def sigma_pct(self, w, l):
        return self.sigma_pct_um / math.sqrt(w * l)


class Switch:
    def __init__(self, kohm_um):
        self.kohm_um = kohm_um

    def r_tg_kohm_um(self, pair, corner, v):
        return self.kohm_um[corner] * (1 + abs(v - 0.9))

    def q_n_fc_um(self, pair, corner, v):
        return 1.0

    def q_p_fc_um(self, pair, corner, v):
        return 1.5


SWITCH = Switch({"tt": 8.0, "ss": 12.0, "ff": 6.0, "ss_cold_low": 28.0})
TERMS = {"tt": (4.0, 90.0), "ss": (4.0, 88.0), "ff": (4.0, 93.0)}


# LEVELS AGAINST HAND VALUES

def test_stray_on_group_1_to_topp_against_hand_values():
    # 1 fF from the P side's group 1 wiring to TOPP alone: with equal top plates the level of k units
    # is (2 k C + 1) / (40 C + 1), so its error is (20/k - 1) / (40 C + 1)
    errors, _ = nominal({("P", 1, "TOPP"): 1.0})
    hand = [100 * (20 / k - 1) / (40 * UNIT_FF + 1) for k in (4, 8, 14, 20)]
    assert errors == pytest.approx(hand, rel=0.01, abs=1e-9)
    assert errors[0] == pytest.approx(1.084, abs=0.01)


def test_stray_from_the_other_side_subtracts():
    errors, _ = nominal({("N", 1, "TOPP"): 1.0})
    assert errors[0] == pytest.approx(-100 * 4 / (40 * UNIT_FF - 1), rel=0.01)


def test_stray_on_group_2_moves_level_4_down():
    # group 2's share grows, so the 4-unit level falls by 1 / (40 C + 1) in ratio terms
    errors, _ = nominal({("P", 2, "TOPP"): 1.0})
    assert errors[0] == pytest.approx(-100 / (40 * UNIT_FF + 1), rel=0.01)
    assert errors[1] > 0


def test_strays_in_proportion_to_the_units_leave_the_levels():
    strays = {(side, g, top): 0.05 * units for g, units in enumerate(GROUPS, 1)
              for side, top in (("P", "TOPP"), ("N", "TOPN"))}
    errors, _ = nominal(strays)
    assert np.abs(errors).max() < 1e-9


def test_attenuation_against_hand_value():
    _, attenuation = nominal({})
    assert attenuation == pytest.approx(20 * UNIT_FF / (20 * UNIT_FF + LOAD_FF), rel=1e-12)


def test_random_part_against_hand_value_and_sampling():
    # level 4 with 0.235 % a unit: 0.235 sqrt(16 / 80) / sqrt(2) = 0.0743 %
    predicted = capdac_model.random_pct(0.235, GROUPS)
    assert predicted[0] == pytest.approx(0.0743, abs=2e-4)
    assert predicted[-1] == 0
    draws = np.random.default_rng(7).normal(1.0, 0.00235, (20000, 2, capdac_model.UNITS))
    found, _ = capdac_model.levels(UNIT_FF * draws[:, 0], UNIT_FF * draws[:, 1], GROUPS, {}, 0.0, LOAD_FF)
    sampled = capdac_model.level_errors_pct(found, GROUPS).std(axis=0)
    assert sampled[:3] == pytest.approx(predicted[:3], rel=0.03)


def test_worst_sample_without_mismatch_is_the_largest_systematic_error():
    strays = {("P", 1, "TOPP"): 0.5}
    errors, _ = nominal(strays)
    mean, p95 = capdac_model.worst_sample_pct(UNIT_FF, 0.0, GROUPS, strays, 0.0, LOAD_FF)
    assert mean == pytest.approx(abs(errors).max(), rel=1e-9)
    assert p95 == pytest.approx(mean, rel=1e-9)


def test_worst_sample_of_30_lies_between_one_and_four_sigma_of_level_4():
    sigma = capdac_model.random_pct(0.235, GROUPS)[0]
    mean, p95 = capdac_model.worst_sample_pct(UNIT_FF, 0.235, GROUPS, {}, 0.0, LOAD_FF)
    assert 1.5 * sigma < mean < 3.5 * sigma
    assert p95 > mean


# SWITCHES AND NOISE

def test_settling_against_hand_value():
    # 10 kohm um at 2 um is 5 kohm; with 100 fF that is 0.5 ns
    assert capdac_model.settle_ns(10.0, 2.0, 100.0) == pytest.approx(0.5)


def test_least_width_takes_a_width_at_its_limit_and_refuses_one_past_it():
    tau = capdac_model.settle_ns(10.0, 1.0, 100.0)
    assert capdac_search.least_width(10.0, 100.0, tau, widths=(0.5, 1.0, 2.0)) == 1.0
    assert capdac_search.least_width(10.0, 100.0, tau * (1 - 1e-9), widths=(0.5, 1.0, 2.0)) == 2.0
    with pytest.raises(capdac_model.CapdacError, match="no switch width"):
        capdac_search.least_width(10.0, 100.0, tau / 2.01, widths=(0.5, 1.0, 2.0))


def test_needed_time_constants_against_hand_values():
    assert capdac_model.bottom_needs_tau_ns(0.1) == pytest.approx(23.3 / math.log(1000))
    assert capdac_model.reset_needs_tau_ns(0.6, 0.1) == pytest.approx(55 / math.log(0.48 / 1e-4))


def test_ktc_at_the_signal_against_hand_value():
    design = capdac_model.Design(2.0, 0.42, 2.0)
    tt = kit_header.corners()["tt"]
    found = capdac_model.predict(design, tt, Mim(0.47), Mim(2.8), SWITCH, *TERMS["tt"], wiring_ff=20.0)
    top = 20 * Mim(0).mean_ff(2, 2) + 20.0 + 90.0
    hand = math.sqrt(2 * 1.380649e-23 * (27 + 273.15) / (top * 1e-15)) / found.attenuation * 1e3
    assert found.ktc_signal_mv == pytest.approx(hand, rel=1e-9)
    assert found.offset_signal_mv == pytest.approx(4.0 / found.attenuation)
    assert 0.1 < found.ktc_signal_mv < 0.4


def test_switches_scale_up_at_the_crossing():
    weak = Switch({"tt": 8.0, "ss": 12.0, "ff": 6.0, "ss_cold_low": 200.0})
    strong = Switch({"tt": 8.0, "ss": 12.0, "ff": 6.0, "ss_cold_low": 12.0})
    unit_ff = Mim(0).mean_ff(2, 2)
    assert capdac_search.size_switches(unit_ff, CORNERS, weak, TERMS, GOALS)[1] > capdac_search.size_switches(
        unit_ff, CORNERS, strong, TERMS, GOALS)[1]


# WORST CORNER AND SMALLEST UNIT

def fake_prediction(name, worst_pct):
    return type("Fake", (), {"corner": name, "worst_pct": worst_pct})()


@pytest.mark.parametrize("values", [(0.3, 0.4, 0.2), (0.4, 0.3, 0.2), (0.2, 0.3, 0.4)])
def test_worst_corner_in_any_order(values):
    predictions = {name: fake_prediction(name, v) for name, v in zip(("tt", "ss", "ff"), values)}
    assert targets.worst(predictions, "worst_pct") == (("tt", "ss", "ff")[values.index(0.4)], 0.4)


def test_target_at_its_limit_is_met_and_just_past_it_is_not():
    target = GOALS["worst_pct"].value
    assert capdac_search.meets(target, target)
    assert not capdac_search.meets(target + 1e-9, target)


def candidate(unit_um, reason=""):
    return capdac_search.Candidate(capdac_model.Design(unit_um, 0.42, 1.0), {}, (), reason)


@pytest.mark.parametrize("order", [(2.0, 3.0, 4.0), (4.0, 3.0, 2.0), (3.0, 2.0, 4.0)])
def test_smallest_feasible_unit_in_any_order(order):
    reasons = {2.0: "too large an error", 3.0: "", 4.0: ""}
    assert capdac_search.pick([candidate(u, reasons[u]) for u in order]).design.unit_um == 3.0


def test_no_feasible_unit_fails():
    with pytest.raises(capdac_model.CapdacError, match="no unit meets"):
        capdac_search.pick([candidate(2.0, "too large"), candidate(3.0, "too large")])


def test_search_with_fake_tables_picks_the_smallest_unit_that_meets_the_target():
    evaluated = [capdac_search.evaluate(u, CORNERS, Mim(0.47), Mim(2.8), SWITCH, TERMS, GOALS)
                 for u in capdac_search.UNIT_SIDES]
    assert capdac_search.pick(evaluated).design.unit_um == 2.0
    # with the committed strays the fake units' worst samples are 0.18, 0.11 and 0.084 % at 2, 3 and 4 um
    goals = {**GOALS, "worst_pct": dataclasses.replace(GOALS["worst_pct"], value=0.1)}
    tight = [capdac_search.evaluate(u, CORNERS, Mim(0.47), Mim(2.8), SWITCH, TERMS, goals)
             for u in capdac_search.UNIT_SIDES]
    assert capdac_search.pick(tight).design.unit_um == 4.0


# INPUTS

def test_unit_below_the_kit_minimum_is_refused():
    capdac_model.check_unit(2.0)
    with pytest.raises(capdac_model.CapdacError, match="smallest MIM"):
        capdac_model.check_unit(1.99)


@pytest.mark.parametrize("groups", [(4, 4, 6, 5), (4, 4, 6, 7), (4, 4, 12), (4, 4, 6, 6.0), (0, 8, 6, 6)])
def test_groups_that_do_not_make_20_units_are_refused(groups):
    with pytest.raises(capdac_model.CapdacError):
        capdac_model.check_groups(groups)


@pytest.mark.parametrize("strays", [{("Q", 1, "TOPP"): 1.0}, {("P", 5, "TOPP"): 1.0}, {("P", 1, "TOP"): 1.0},
                                    {("P", 1, "TOPP"): -0.1}, {("P", 1, "TOPP"): math.nan}])
def test_garbled_strays_are_refused(strays):
    with pytest.raises(capdac_model.CapdacError, match="stray"):
        capdac_model.check_strays(strays)


def test_level_row_comes_from_the_limits():
    assert targets.limit("dac_level") == 1


def test_limits_without_the_level_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "enob"\nmin = 4.6\n')
    with pytest.raises(targets.TargetsError, match="dac_level"):
        targets.limit("dac_level", path, path)


# SIZES FILE

def test_section_reads_back(tmp_path):
    design = capdac_model.Design(3.0, 0.5, 2.5)
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "sky130A"\n\n' + capdac_search.section_text(design))
    assert capdac_model.read_design(path) == design


@pytest.mark.parametrize("change, word", [
    (lambda t: t.replace("unit_um = 3.0", "unit_um = 1.99"), "smallest MIM"),
    (lambda t: t.replace("groups = [4, 4, 6, 6]", "groups = [4, 4, 6, 4]"), "hold 18 units"),
    (lambda t: t.replace('type = "pfet_01v8_lvt"\nw = 0.5', 'type = "pfet_01v8_lvt"\nw = 0.6'), "differ"),
    (lambda t: t.replace('type = "nfet_01v8_lvt"\nw = 0.5', 'type = "nfet_01v8"\nw = 0.5'), "nfet_01v8_lvt"),
    (lambda t: t.replace("l = 0.35", "l = 0.3", 1), "minimum"),
    (lambda t: 'kit = "sky130A"\n', "no \\[cdac\\]"),
    (lambda t: t + "extra = 1\n", "unknown"),
    (lambda t: t.replace('kit = "sky130A"', 'kit = "nokit"'), "nokit"),
    (lambda t: t.replace("unit_um = 3.0", "unit_um = "), "TOML"),
])
def test_garbled_section_fails(tmp_path, change, word):
    path = tmp_path / "sizes.toml"
    path.write_text(change('kit = "sky130A"\n\n' + capdac_search.section_text(capdac_model.Design(3.0, 0.5, 2.5))))
    with pytest.raises((capdac_model.CapdacError, sizes.SizesError), match=word):
        capdac_model.read_design(path)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(capdac_model.CapdacError, match="cannot read"):
        capdac_model.read_design(tmp_path / "none.toml")


# SEARCH ON THE COMMITTED TABLES

@pytest.fixture()
def sandbox(tmp_path, monkeypatch):
    """A copy of the sizes file and the data folder, with the module's outputs pointed into it."""
    data = tmp_path / "data"
    shutil.copytree(tables.DATA, data)
    sizes_path = tmp_path / "sizes.toml"
    shutil.copy(capdac_model.SIZES, sizes_path)
    monkeypatch.setattr(capdac, "SIZES", sizes_path)
    monkeypatch.setattr(capdac, "SEARCH_RECORD", tmp_path / "capdac_search.csv")
    return tmp_path


def written(sandbox):
    return (sandbox / "sizes.toml").read_text(), (sandbox / "capdac_search.csv").exists()


@pytest.mark.parametrize("name, text", [
    ("mim_combined.csv", None), ("mim_legacy.csv", None), ("switch_tg.csv", None),
    ("mim_combined.csv", "# not a table\n1,2,3\n"), ("switch_tg.csv", "garbled"),
])
def test_search_with_a_missing_or_garbled_table_fails_and_writes_nothing(sandbox, capsys, name, text):
    before = written(sandbox)
    target = sandbox / "data" / name
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    assert capdac.main(["--data", str(sandbox / "data"), "search", "--write"]) == 1
    assert name in capsys.readouterr().err
    assert written(sandbox) == before


def test_search_with_kit_nokit_fails_and_writes_nothing(sandbox, capsys):
    path = sandbox / "sizes.toml"
    path.write_text(path.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    before = written(sandbox)
    assert capdac.main(["--data", str(sandbox / "data"), "search", "--write"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert written(sandbox) == before


def test_search_writes_its_section_and_keeps_the_comparator(sandbox):
    assert capdac.main(["--data", str(sandbox / "data"), "search", "--write"]) == 0
    text = (sandbox / "sizes.toml").read_text()
    assert sizes.sections(text)["comparator"] == sizes.sections(ROOT.joinpath(
        "design", "sizes.toml").read_text())["comparator"]
    assert capdac_model.read_design(sandbox / "sizes.toml") == capdac_model.read_design(ROOT / "design" / "sizes.toml")


def test_committed_cdac_sizes_are_the_search_result():
    meta, rows = capdac_search.read_record()
    design = capdac_model.read_design(ROOT / "design" / "sizes.toml")
    feasible = [row for row in rows if row["feasible"] == "yes"]
    chosen = min(feasible, key=lambda row: row["unit_um"])
    assert (design.unit_um, design.switch_um, design.reset_um) == (
        chosen["unit_um"], chosen["switch_um"], chosen["reset_um"])
    assert meta["target_pct"] == f"{GOALS['worst_pct'].value:g}"


def test_garbled_search_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(f"# Generated by `{capdac.SEARCH_COMMAND}`; do not edit.\n# target_pct: 0.5\n# strays: none\n"
                    + ",".join(capdac_search.RECORD_COLUMNS) + "\n2,maybe,," + ",".join(["1"] * 13) + "\n")
    with pytest.raises(capdac_model.CapdacError, match="cannot read"):
        capdac_search.read_record(path)


def test_report_is_what_the_tool_gives_now():
    assert (ROOT / "doc" / "capdac_sizing.md").read_text() == capdac_report.report()


# AREA, CHARGE AND INJECTION

def test_prediction_carries_the_area_of_the_drawn_parts():
    tt = kit_header.corners()["tt"]
    design = capdac_model.Design(2.0, 0.42, 2.0)
    found = capdac_model.predict(design, tt, Mim(0.47), Mim(2.8), SWITCH, *TERMS["tt"])
    assert found.area_um2 == capdac_model.cdac_area(design).area_um2


def test_charge_and_injection_against_hand_values():
    tt = kit_header.corners()["tt"]
    found = capdac_model.predict(capdac_model.Design(2.0, 0.42, 2.0), tt, Mim(0.47), Mim(2.8), SWITCH, *TERMS["tt"],
                           wiring_ff=20.0)
    unit = Mim(0).mean_ff(2, 2)
    top = 20 * unit + 20.0 + 90.0
    # the fake gate holds 1.0 fC/um in the nfet and 1.5 in the pfet; half of their difference on 2 um
    assert found.injection_mv == pytest.approx(0.5 * 2.0 / 2 / top * 1e3)
    # two gates a group and side and the reset on each side turn on once in 166.7 ns
    assert found.vdd_ua == pytest.approx(2 * (2 * 20 * 0.42 + 2.0) * 2.5 * 6e-3)
    assert found.iq_ua == pytest.approx(2 * 20 * unit * 0.8 * 6e-3)
    assert found.vcm_ua == pytest.approx(2 * (20 * unit * 0.4 + top * 0.8 * found.attenuation) * 6e-3)


def test_sections_of_a_sizes_file_in_either_order():
    comparator_block = "[comparator]\nibias_ua = 0.5\n\n[comparator.tail]\nw = 4.0\n"
    cdac_block = "[cdac]\n# a comment\nunit_um = 2.0\n\n[cdac.switch_n]\nw = 0.42\n"
    for blocks in ((comparator_block, cdac_block), (cdac_block, comparator_block)):
        found = sizes.sections('kit = "sky130A"\n\n' + "\n".join(blocks))
        assert found == {"comparator": comparator_block, "cdac": cdac_block}
    text = sizes.file_text("sky130A", {"cdac": cdac_block, "comparator": comparator_block})
    assert text.index("[comparator]") < text.index("[cdac]")
    assert sizes.sections(text) == {"comparator": comparator_block, "cdac": cdac_block}
