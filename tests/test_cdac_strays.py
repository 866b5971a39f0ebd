import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import capdac, capdac_model, cdac_strays, records
from sizing.cdac_strays import TOLERANCE, StraysError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GROUPS = (4, 4, 6, 6)
LAYOUT_UNIT_FF = 9.24  # the kit's 2 um MIM unit at tt, near enough
HAND = CASES / "cdac_strays_hand.spice"
LAYOUT = CASES / "cdac_strays_layout.spice"
LAYOUT_LOG = CASES / "cdac_levels_layout.log"


def case(name):
    return CASES / name


# SPICE NUMBERS

@pytest.mark.parametrize("text", ["2.5e-15", "2.5E-15", "2.5f", "2.5F", "2.5fF", "0.0025p", ".0025pF", "2500a",
                                  "+2.5e-15"])
def test_numbers_in_farads_and_with_suffixes(text):
    assert cdac_strays.spice_number(text) == pytest.approx(2.5e-15, rel=1e-12)


@pytest.mark.parametrize("text", ["2.5x", "f", "2.5e", "", "2.5e-15ff3", "2..5f"])
def test_garbled_numbers_fail(text):
    with pytest.raises(StraysError, match="not a SPICE number"):
        cdac_strays.spice_number(text)


# READING THE NETLIST

def test_strays_of_the_hand_netlist():
    strays = cdac_strays.read_strays(HAND)
    assert strays == pytest.approx({
        ("P", 1, "TOPP"): 1.0, ("P", 2, "TOPP"): 2.0, ("P", 3, "TOPP"): 3.0, ("P", 4, "TOPP"): 4.0,
        ("N", 1, "TOPN"): 1.0, ("N", 2, "TOPN"): 2.0, ("N", 3, "TOPN"): 3.0, ("N", 4, "TOPN"): 4.0,
        ("N", 1, "TOPP"): 0.5, ("P", 1, "TOPN"): 0.5,
    })


def test_both_net_orders_duplicates_and_suffixes_read_alike():
    # the same strays split over several lines, in either net order, with suffixes and a continuation
    assert cdac_strays.read_strays(case("cdac_strays_formats.spice")) == pytest.approx(cdac_strays.read_strays(HAND))


def test_cross_side_strays_are_kept():
    strays = cdac_strays.read_strays(LAYOUT)
    assert strays[("N", 3, "TOPP")] == pytest.approx(0.002)
    assert strays[("N", 4, "TOPP")] == pytest.approx(0.0073)
    assert strays[("P", 4, "TOPN")] == pytest.approx(0.0024)
    assert ("P", 1, "TOPN") not in strays


def test_missing_own_strays_are_named():
    with pytest.raises(StraysError, match="no stray from TOPP to bot_p3, TOPN to bot_n2"):
        cdac_strays.read_strays(case("cdac_strays_missing_own.spice"))


def test_garbled_value_fails_with_its_line():
    with pytest.raises(StraysError, match=r"cdac_strays_garbled\.spice:4: cannot read the value of 'Cw1 "):
        cdac_strays.read_strays(case("cdac_strays_garbled.spice"))


def test_capacitor_without_a_value_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(HAND.read_text().replace("Cw5 TOPP bot_p3 3e-15", "Cw5 TOPP bot_p3"))
    with pytest.raises(StraysError, match=r"short\.spice:11: cannot read the capacitor 'Cw5 TOPP bot_p3'"):
        cdac_strays.read_strays(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StraysError, match="cannot read the extracted netlist"):
        cdac_strays.read_strays(tmp_path / "absent.spice")


def test_netlist_without_top_plates_fails():
    with pytest.raises(StraysError, match="no capacitor touches TOPP or TOPN"):
        cdac_strays.read_strays(case("cdac_strays_no_top.spice"))


# PREDICTED LEVELS

def test_level_4_by_hand():
    # 10 fF units. A side's groups couple 40 + 1 - 0.5, 40 + 2, 60 + 3 and 60 + 4 fF to its own top
    # plate (the other side's group 1 takes 0.5 fF off), 209.5 fF in all. Both sides have the same total
    # on their top plate, so level_4 = 40.5 / 209.5 = 0.193317. Doubled strays would give
    # 41 / 219 = 0.187215.
    levels = cdac_strays.predict_levels(cdac_strays.read_strays(HAND), 10.0, GROUPS)
    assert levels[0] == pytest.approx(40.5 / 209.5, abs=1e-6)
    assert levels[3] == pytest.approx(1.0, abs=1e-12)
    assert abs(40.5 / 209.5 - 41 / 219) > 10 * TOLERANCE


def test_wiring_and_load_drop_out_of_a_level():
    strays = cdac_strays.read_strays(LAYOUT)
    ones = np.full(capdac_model.UNITS, LAYOUT_UNIT_FF)
    loaded, _ = capdac_model.levels(ones, ones, GROUPS, strays, 20.0, 92.0)
    assert cdac_strays.predict_levels(strays, LAYOUT_UNIT_FF, GROUPS) == pytest.approx(tuple(loaded), abs=1e-9)


@pytest.mark.parametrize("unit_ff", [0.0, -9.24, float("nan"), "9.24"])
def test_unit_must_be_a_capacitance(unit_ff):
    with pytest.raises(StraysError, match="cannot give levels"):
        cdac_strays.predict_levels(cdac_strays.read_strays(HAND), unit_ff, GROUPS)


# RUN LOG

def test_levels_of_a_log():
    assert cdac_strays.read_levels(LAYOUT_LOG) == (0.199955, 0.39986, 0.700117, 1.0)


def test_log_missing_a_level_fails():
    with pytest.raises(StraysError, match="0 level_14 lines"):
        cdac_strays.read_levels(case("cdac_levels_missing.log"))


def test_log_with_a_garbled_level_fails():
    with pytest.raises(StraysError, match="cannot read level_8"):
        cdac_strays.read_levels(case("cdac_levels_garbled.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(StraysError, match="no such run log"):
        cdac_strays.read_levels(tmp_path / "run.log")


# COMPARISON

PREDICTED = (0.2, 0.4, 0.7, 1.0)


def shifted(level, amount):
    return tuple(value + amount if index == level else value for index, value in enumerate(PREDICTED))


def test_equal_levels_agree():
    result = cdac_strays.compare(PREDICTED, PREDICTED, GROUPS)
    assert result.units == (4, 8, 14, 20)
    assert result.verdict == "agrees"
    assert max(abs(d) for d in result.differences) == 0


@pytest.mark.parametrize("level", [0, 1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(level, sign):
    assert cdac_strays.compare(PREDICTED, shifted(level, sign * 0.99 * TOLERANCE), GROUPS).verdict == "agrees"
    assert cdac_strays.compare(PREDICTED, shifted(level, sign * 1.01 * TOLERANCE), GROUPS).verdict == "miss"


@pytest.mark.parametrize("offsets, worst", [
    ((1e-5, 3e-5, 0.0, 0.0), 1),
    ((3e-5, 1e-5, 0.0, 0.0), 0),
    ((0.0, 2e-5, -4e-5, 0.0), 2),
    ((0.0, -4e-5, 2e-5, 0.0), 1),
    ((-1e-5, 0.0, 0.0, -7e-5), 3),
])
def test_worst_difference(offsets, worst):
    measured = tuple(p + o for p, o in zip(PREDICTED, offsets))
    result = cdac_strays.compare(PREDICTED, measured, GROUPS)
    assert result.worst == worst
    assert result.differences[worst] == pytest.approx(offsets[worst], abs=1e-12)


def test_levels_that_are_not_numbers_fail():
    with pytest.raises(StraysError, match="not a number"):
        cdac_strays.compare(PREDICTED, shifted(1, float("nan")), GROUPS)
    with pytest.raises(StraysError, match="3 predicted and 4 measured"):
        cdac_strays.compare(PREDICTED[:3], PREDICTED, GROUPS)


# LAYOUT STRAYS AGAINST THEIR LEVELS

def against_layout_log(strays):
    predicted = cdac_strays.predict_levels(strays, LAYOUT_UNIT_FF, GROUPS)
    return cdac_strays.compare(predicted, cdac_strays.read_levels(LAYOUT_LOG), GROUPS)


def test_right_strays_agree():
    assert against_layout_log(cdac_strays.read_strays(LAYOUT)).verdict == "agrees"


def test_strays_booked_to_the_wrong_group_miss():
    swap = {1: 3, 3: 1}
    strays = {(side, swap.get(group, group), top): value
              for (side, group, top), value in cdac_strays.read_strays(LAYOUT).items()}
    result = against_layout_log(strays)
    assert result.verdict == "miss"
    assert result.worst in (0, 1)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_strays_off_by_a_factor_of_2_miss(factor):
    strays = {key: factor * value for key, value in cdac_strays.read_strays(LAYOUT).items()}
    assert against_layout_log(strays).verdict == "miss"


# COMMAND LINE

class Mim:
    def mean_ff(self, w, l):
        return LAYOUT_UNIT_FF


@pytest.fixture
def layout_design(monkeypatch):
    monkeypatch.setattr(capdac, "read_design", lambda: capdac_model.Design(2.0, 0.42, 1.5, GROUPS))
    monkeypatch.setattr(capdac, "load_tables", lambda data: (Mim(), None, None))


def test_command_agrees(layout_design, capsys):
    assert capdac.main(["strays", "--netlist", str(LAYOUT), "--run-log", str(LAYOUT_LOG)]) == 0
    out = capsys.readouterr().out
    assert "P to TOPP" in out and "level_14" in out and out.rstrip().endswith("agrees")


def test_command_fails_on_a_miss(layout_design, tmp_path, capsys):
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(re.sub(r"(?m)^(C\S+ \S+ \S+) (\S+)$", lambda line: f"{line[1]} {2 * float(line[2]):g}",
                              LAYOUT.read_text()))
    assert capdac.main(["strays", "--netlist", str(doubled), "--run-log", str(LAYOUT_LOG)]) == 1
    assert capsys.readouterr().out.rstrip().endswith("miss")


def test_command_fails_on_a_read_error(layout_design, tmp_path, capsys):
    assert capdac.main(["strays", "--netlist", str(tmp_path / "absent.spice"), "--run-log", str(LAYOUT_LOG)]) == 1
    assert "cannot read the extracted netlist" in capsys.readouterr().err


def sign_off_run(folder):
    (folder / "netlists").mkdir(parents=True)
    (folder / "spec" / "levels" / "tt").mkdir(parents=True)
    shutil.copy(LAYOUT, folder / "netlists" / "cdac.spice")
    shutil.copy(LAYOUT_LOG, folder / "spec" / "levels" / "tt" / "run.log")
    (folder / "report.json").write_text(json.dumps({"inputs": {"build/netlists/cdac.spice": "0"}}))
    return folder / "netlists" / "cdac.spice", folder / "spec" / "levels" / "tt" / "run.log"


def test_command_writes_its_record(layout_design, tmp_path, monkeypatch):
    record = tmp_path / "cdac_strays.csv"
    monkeypatch.setattr(cdac_strays, "STRAYS_RECORD", record)
    netlist, run_log = sign_off_run(tmp_path / "run")
    assert capdac.main(["strays", "--netlist", str(netlist), "--run-log", str(run_log), "--write"]) == 0
    command, meta, rows = records.read(record, cdac_strays.STRAYS_COLUMNS, ("source", "verdict"))
    assert command == f"python -m sizing.capdac strays --write --netlist {netlist} --run-log {run_log}"
    assert meta["verdict"] == "agrees"
    assert meta["strays_p_to_topp_ff"] == "2.59 2.58 3.95 3.88"
    assert [row[0] for row in rows] == ["level_4", "level_8", "level_14", "level_20"]


def test_command_writes_no_record_from_files_of_different_runs(layout_design, tmp_path, monkeypatch):
    record = tmp_path / "cdac_strays.csv"
    monkeypatch.setattr(cdac_strays, "STRAYS_RECORD", record)
    assert capdac.main(["strays", "--netlist", str(LAYOUT), "--run-log", str(LAYOUT_LOG), "--write"]) == 1
    assert not record.exists()


def test_levels_of_other_groups_are_read_by_the_bench_names(tmp_path):
    # The planted fault's groups 4, 4, 4, 8: the bench still prints level_14, which reads 12 of 20.
    log = tmp_path / "run.log"
    log.write_text("level_4 = 0.2\nlevel_8 = 0.4\nlevel_14 = 0.6\nlevel_20 = 1\n")
    found = cdac_strays.read_levels(log)
    assert found == (0.2, 0.4, 0.6, 1.0)
    strays = cdac_strays.read_strays(case("cdac_strays_hand.spice"))
    predicted = cdac_strays.predict_levels(strays, 9.24, (4, 4, 4, 8))
    assert predicted[2] == pytest.approx(0.6, rel=0.05)
