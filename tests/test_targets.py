import dataclasses
import shutil
from pathlib import Path

import pytest

from sizing import capdac, capdac_model, capdac_search, comparator, comparator_search, kit_header, sizes, targets
from sizing.comparator_model import ModelError
from sizing.targets import TargetsError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
COMMITTED = targets.DEFAULT.read_text()
CORNERS = [kit_header.corners()[name] for name in ("tt", "ss", "ff")]


def edited(tmp_path, old, new, count=1):
    """A copy of the committed targets file with one piece of text replaced."""
    assert COMMITTED.count(old) == count, old
    path = tmp_path / "targets.toml"
    path.write_text(COMMITTED.replace(old, new))
    return path


# COMMITTED FILE

def test_committed_targets_read():
    found = targets.load()
    assert {figure: t.value for figure, t in found.comparator.items()} == {
        "offset_mv": 4.1, "tau_ns": 8.0, "decision_ns": 20.0, "supply_ua": 5.0}
    assert list(found.comparator) == ["offset_mv", "tau_ns", "decision_ns", "supply_ua"]
    assert {figure: t.value for figure, t in found.capdac.items()} == {
        "worst_pct": 0.5, "reset_residual_mv": 0.1, "bottom_residual_pct": 0.1}
    assert found.grid["input_pair"] == ("nfet_01v8", 2.0, (0.5, 1.0, 2.0), (2, 4, 6, 8))
    assert len(list(comparator_search.candidates(found.grid))) == 1296


def test_dac_figures_are_predicted():
    fields = {field.name for field in dataclasses.fields(capdac_model.Prediction)}
    assert set(targets.CAPDAC_FIGURES) <= fields


def test_committed_targets_stand_under_their_rows():
    found = targets.load()
    rows = {t.figure: (t.row, t.limit) for t in [*found.comparator.values(), *found.capdac.values()] if t.row}
    assert rows == {"offset_mv": ("offset_sigma", 5), "tau_ns": ("preamp_tau", 8), "decision_ns": ("decision_time", 40),
                    "supply_ua": ("comparator_supply", 6), "worst_pct": ("dac_level", 1)}


def test_a_row_of_the_specification_comes_before_an_own_row_of_that_name(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "decision_time"\nmax = 80\nunit = "ns"\n')
    assert targets.rows(targets.SPECIFICATION, own)["decision_time"][0] == 40
    assert targets.limit("decision_time", own, targets.SPECIFICATION) == 80


# LIMITS

@pytest.mark.parametrize("section, figure, row_limit", [
    ("comparator", "decision_ns", 40), ("comparator", "tau_ns", 8), ("capdac", "worst_pct", 1)])
def test_a_target_at_its_limit_is_accepted_and_one_past_it_refused(tmp_path, section, figure, row_limit):
    value = {"decision_ns": "20.0", "tau_ns": "8.0", "worst_pct": "0.5"}[figure]
    block = f"[{section}.{figure}]\nvalue = {value}\n"
    at = targets.load(edited(tmp_path, block, f"[{section}.{figure}]\nvalue = {row_limit}\n"))
    assert getattr(at, section)[figure].value == row_limit
    past = edited(tmp_path, block, f"[{section}.{figure}]\nvalue = {row_limit * 1.000001!r}\n")
    with pytest.raises(TargetsError, match=f"looser than the .* row's {row_limit:g}"):
        targets.load(past)


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "enob"\nmin = 4.6\n')
    with pytest.raises(TargetsError, match="no area row with a max"):
        targets.limit("area", path, path)


# REFUSED FILES

@pytest.mark.parametrize("old, new, message", [
    ("[comparator.tau_ns]", "[comparator.tau_ns", "cannot read the targets"),
    ('reason = "decision time at 1 mV"', 'reason = "decision time at 1 mV"\nmargin = 2', "unknown keys margin"),
    ("[capdac.worst_pct]", "[spare]\nvalue = 1\n\n[capdac.worst_pct]", "unknown keys spare"),
    ("fingers = [1, 2]", "fingers = [1, 2]\nmultiplier = 2", "unknown keys multiplier"),
    ("[comparator.decision_ns]", "[comparator.gain_db]", "gain_db is not a figure that the comparator model predicts"),
    ("[comparator.decision_ns]", "[comparator.gain]", "gain is not a figure that the comparator model predicts"),
    ("[capdac.bottom_residual_pct]", "[capdac.area_um2]", "area_um2 is not a figure that the capdac model predicts"),
    ('value = 4.1\nunit = "mV"', 'value = 4.1\nunit = "V"', "the unit of offset_mv is mV, not V"),
    ('row = "decision_time"', 'row = "decision_tim"', "no row decision_tim"),
    ('row = "decision_time"', 'row = "enob"', "the row enob .* has no max"),
    ('row = "decision_time"', 'row = "area"', "is in um2, the target in ns"),
    ("value = 4.1", 'value = "4.1"', "must be a number"),
    ("value = 4.1", "value = 0", "must be above zero"),
    ("value = 4.1", "value = nan", "must be a number"),
    ('reason = "decision time at 1 mV"', 'reason = ""', "the reason not empty"),
    ("lengths = [0.5, 1.0, 2.0]\nfingers = [2, 4, 6, 8]", "lengths = [0.7]\nfingers = [2, 4, 6, 8]",
     "a length of 0.7 um is not one of the tables'"),
    ("fingers = [1, 2]", "fingers = [1, 2.5]", "a finger count must be a whole number"),
    ("fingers = [1, 2]", "fingers = [1, 2, 2]", "given twice"),
    ("lengths = [1.0, 2.0, 4.0]", "lengths = [1.0, 2.0, 1.0]", "given twice"),
    ('[comparator.grid.tail]\ntype = "nfet_01v8"', '[comparator.grid.tail]\ntype = "nfet_01v8_lvt"', "type must be one of"),
    ("[comparator.grid.tail]", "[comparator.grid.spare]", "the comparator has no device spare"),
])
def test_a_garbled_targets_file_fails(tmp_path, old, new, message):
    with pytest.raises(TargetsError, match=message):
        targets.load(edited(tmp_path, old, new))


def test_a_missing_targets_file_fails(tmp_path):
    with pytest.raises(TargetsError, match="missing.toml: cannot read the targets"):
        targets.load(tmp_path / "missing.toml")


@pytest.mark.parametrize("start, end, message", [
    ("[capdac.reset_residual_mv]", "[capdac.bottom_residual_pct]", "no target for reset_residual_mv"),
    ("# Finger width", "# DAC", "no \\[comparator.grid\\]"),
])
def test_a_targets_file_without_a_part_fails(tmp_path, start, end, message):
    path = tmp_path / "targets.toml"
    path.write_text(COMMITTED[:COMMITTED.index(start)] + COMMITTED[COMMITTED.index(end):])
    with pytest.raises(TargetsError, match=message):
        targets.load(path)


def test_a_grid_that_leaves_a_device_unsized_fails():
    grid = {name: entry for name, entry in targets.load().grid.items() if name != "tail"}
    with pytest.raises(ModelError, match="none in both, tail in neither"):
        comparator_search.check_grid(grid)


def test_a_grid_that_sizes_a_fixed_device_fails():
    grid = {**targets.load().grid, "en_switch": ("nfet_01v8", 2.0, (0.15,), (2,))}
    with pytest.raises(ModelError, match="en_switch in both, none in neither"):
        comparator_search.check_grid(grid)


# COMMAND LINES WRITE NOTHING ON A REFUSED FILE

@pytest.fixture()
def sandbox(tmp_path, monkeypatch):
    """Copies of the sizes file and the two search records, with both command lines pointed at them."""
    shutil.copy(SIZES, tmp_path / "sizes.toml")
    for name in ("comparator_search.csv", "capdac_search.csv"):
        shutil.copy(ROOT / "data" / name, tmp_path / name)
    for module, record in ((comparator, "comparator_search.csv"), (capdac, "capdac_search.csv")):
        monkeypatch.setattr(module, "SIZES", tmp_path / "sizes.toml")
        monkeypatch.setattr(module, "SEARCH_RECORD", tmp_path / record)
    return tmp_path


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir()) if path.is_file()}


@pytest.mark.parametrize("main", [comparator.main, capdac.main])
@pytest.mark.parametrize("old, new, word", [
    ("value = 20.0", "value = 40.001", "looser than"),
    ("[comparator.tau_ns]", "[comparator.tau_ns", "cannot read"),
    ('unit = "%"\nrow = "dac_level"', 'unit = "%"\nrow = "dac_level"\nspread = 1', "unknown keys spread"),
])
def test_a_refused_targets_file_fails_and_writes_nothing(sandbox, capsys, main, old, new, word):
    path = edited(sandbox, old, new)
    before = contents(sandbox)
    assert main(["search", "--targets", str(path), "--write"]) == 1
    assert word in capsys.readouterr().err
    assert contents(sandbox) == before


def test_a_missing_targets_file_fails_and_writes_nothing(sandbox, capsys):
    before = contents(sandbox)
    assert comparator.main(["search", "--targets", str(sandbox / "missing.toml"), "--write"]) == 1
    assert "missing.toml" in capsys.readouterr().err
    assert contents(sandbox) == before


def test_a_record_of_another_targets_file_names_it(tmp_path):
    assert targets.record_command(comparator_search.SEARCH_COMMAND, targets.DEFAULT) == comparator_search.SEARCH_COMMAND
    other = tmp_path / "t.toml"
    assert targets.record_command(capdac_search.SEARCH_COMMAND, other) == f"{capdac_search.SEARCH_COMMAND} --targets {other}"


# THE SEARCHES ON THE COMMITTED FILE

@pytest.fixture(scope="module")
def evaluated():
    """Every comparator candidate of the committed grid, predicted once for the tests below."""
    return comparator_search.evaluate_all(CORNERS, targets.load().grid)


def rewritten(tmp_path, section, text):
    path = tmp_path / "sizes.toml"
    shutil.copy(SIZES, path)
    sizes.write_section(path, section, text, "sky130A")
    return path.read_bytes()


@pytest.mark.xfail(strict=True, reason="listed miss: with the latch in place the search picks input_pair=1/4, "
                   "and the drawn 1/6 is kept until the comparator is redrawn")
def test_committed_targets_give_the_committed_comparator_sizes(evaluated, tmp_path):
    committed = targets.load()
    budget = comparator_search.budgets()
    choice, _ = comparator_search.pick(evaluated, committed.comparator, budget)
    chosen = comparator_search.build_sizes(choice, committed.grid)
    assert rewritten(tmp_path, "comparator", comparator_search.section_text(chosen)) == SIZES.read_bytes()


def test_committed_targets_give_the_committed_comparator_record(evaluated, tmp_path):
    committed = targets.load()
    budget = comparator_search.budgets()
    comparator_search.write_record(evaluated, committed.comparator, budget, tmp_path / "record.csv")
    assert (tmp_path / "record.csv").read_bytes() == comparator_search.SEARCH_RECORD.read_bytes()


def test_committed_targets_give_the_committed_dac_sizes_and_record(tmp_path):
    goals = targets.load().capdac
    chosen, found = capdac_search.search(CORNERS, goals)
    assert rewritten(tmp_path, "cdac", capdac_search.section_text(chosen.design)) == SIZES.read_bytes()
    capdac_search.write_record(found, goals, tmp_path / "record.csv")
    assert (tmp_path / "record.csv").read_bytes() == capdac_search.SEARCH_RECORD.read_bytes()


def test_offset_target_just_below_the_choice_changes_it(evaluated, tmp_path):
    committed = targets.load()
    budget = comparator_search.budgets()
    choice, predictions = comparator_search.pick(evaluated, committed.comparator, budget)
    worst = targets.worst(predictions, "offset_mv")[1]
    tighter = worst * (1 - 1e-6)
    goals = targets.load(edited(tmp_path, "value = 4.1\n", f"value = {tighter!r}\n")).comparator
    try:
        other, found = comparator_search.pick(evaluated, goals, budget)
    except ModelError as error:
        assert "offset_mv is missed by" in str(error)
        return
    assert other != choice
    assert targets.worst(found, "offset_mv")[1] <= tighter


def test_no_candidate_meets_an_offset_target_below_every_one(evaluated, tmp_path):
    goals = targets.load(edited(tmp_path, "value = 4.1\n", "value = 0.5\n")).comparator
    with pytest.raises(ModelError, match="none of 1296 candidates .* offset_mv is missed by"):
        comparator_search.pick(evaluated, goals, comparator_search.budgets())


def test_a_tighter_dac_target_picks_a_larger_unit(tmp_path):
    goals = targets.load().capdac
    # under the 0.167 % that the 2 um unit reaches with the drawn cell's strays
    tight = {**goals, "worst_pct": dataclasses.replace(goals["worst_pct"], value=0.14)}
    chosen, _ = capdac_search.search(CORNERS, tight)
    assert chosen.design.unit_um > capdac_model.read_design(SIZES).unit_um
