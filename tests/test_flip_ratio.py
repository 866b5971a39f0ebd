import json
from pathlib import Path

import pytest

from sizing import flip_ratio, records
from sizing.flip_ratio import Flip, FlipError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "frontend_stand_in.sp"
HEADER = (CASES / "standin_header.spice").read_text()
UNIT_FF = 9.24
CIN_FF = 90

# Each search brackets S / L to 0.5 / 2^12 and reads the middle, and the ratio is the mean of two.
RATIO_RESOLUTION = (flip_ratio.RATIO_RANGE[1] - flip_ratio.RATIO_RANGE[0]) / 2 ** flip_ratio.SEARCH_STEPS
LOG_LINES = ("level_4 = 0.199951", "level_8 = 0.399878", "offset_mv = 0.1875")


def conversion_log(folder, lines=LOG_LINES):
    path = folder / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def flip_of_stand_in(folder, groups=(4, 4, 6, 6), offset_top_mv=0.0):
    netlist = folder / "cells.spice"
    netlist.write_text(f"* stand-in front end\n.include \"{STAND_IN}\"\n.param "
                       + " ".join(f"cdac_units_{group}={units:g}" for group, units in enumerate(groups, 1))
                       + f" cmp_offset={offset_top_mv:g}m\n")
    flip, _ = flip_ratio.simulate(HEADER, netlist, folder / "run")
    return flip


# ARITHMETIC AGAINST THE STAND-IN

def test_ratio_is_group_1_share_with_the_offset_taken_out(tmp_path):
    # Group 1 holds 4.2 of 20.2 units. The stand-in trips 2 mV above zero at its inputs, which is
    # 2 / 0.6747 mV at the signal, and moves the two flips 0.0074 apart.
    groups = (4.2, 4, 6, 6)
    flip = flip_of_stand_in(tmp_path, groups, offset_top_mv=2)
    dac_ff = UNIT_FF * sum(groups)
    offset_mv = 2 / (dac_ff / (dac_ff + CIN_FF))
    assert flip.ratio == pytest.approx(4.2 / 20.2, abs=RATIO_RESOLUTION / 2)
    assert flip.negative - flip.positive == pytest.approx(2 * offset_mv / 1000 / flip_ratio.LARGE_V,
                                                          abs=RATIO_RESOLUTION)
    assert flip.offset_mv == pytest.approx(offset_mv, abs=1000 * flip_ratio.LARGE_V * RATIO_RESOLUTION / 2)


# Group 3's six units wired as group 1's, and the other way round
def test_swapped_group_misses(tmp_path):
    flip = flip_of_stand_in(tmp_path, (6, 4, 4, 6))
    assert flip.ratio == pytest.approx(0.3, abs=RATIO_RESOLUTION / 2)
    check = flip_ratio.compare(flip, flip_ratio.bench_level(conversion_log(tmp_path)))
    assert check.verdict == "miss"


def test_stand_in_agrees_with_its_level(tmp_path):
    flip = flip_of_stand_in(tmp_path)
    check = flip_ratio.compare(flip, flip_ratio.bench_level(conversion_log(tmp_path, ("level_4 = 0.2",))))
    assert check.verdict == "agrees"
    assert abs(check.relative) < RATIO_RESOLUTION / 0.2


def test_comparator_that_never_decides_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* stand-in front end\n.include \"{STAND_IN}\"\n.param cmp_dead=1\n")
    with pytest.raises(FlipError, match="no decision at the ratio 0.25"):
        flip_ratio.simulate(HEADER, netlist, tmp_path / "run")


def test_flip_outside_the_range_fails(tmp_path):
    with pytest.raises(FlipError, match="the search at L positive pinned at one end of its range"):
        flip_of_stand_in(tmp_path, (12, 2, 3, 3))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlipError, match="no such netlist of the front end"):
        flip_ratio.simulate(HEADER, tmp_path / "absent.spice", tmp_path / "run")


# COMPARISON

@pytest.mark.parametrize("ratio", [0.4, 0.1], ids=["twice", "half"])
def test_factor_of_two_misses(ratio):
    assert flip_ratio.compare(Flip(ratio, ratio), 0.2).verdict == "miss"


@pytest.mark.parametrize("share, verdict", [(1.1, "miss"), (0.9, "agrees"), (-1.1, "miss"), (-0.9, "agrees")],
                         ids=["above_past", "above_inside", "below_past", "below_inside"])
def test_tolerance_edge(share, verdict):
    level = 0.199951
    ratio = level * (1 + share * flip_ratio.TOLERANCE)
    # the offset moves the two flips apart and leaves their mean
    check = flip_ratio.compare(Flip(ratio - 0.01, ratio + 0.01), level)
    assert check.verdict == verdict
    assert check.relative == pytest.approx(share * flip_ratio.TOLERANCE)


@pytest.mark.parametrize("positive, level", [(float("nan"), 0.2), (0.2, float("inf")), (0.2, 0.0), (0.2, -0.2)])
def test_values_that_cannot_be_compared_fail(positive, level):
    with pytest.raises(FlipError, match="cannot compare|cannot be compared"):
        flip_ratio.compare(Flip(positive, 0.2), level)


# CONVERSION LOG

def test_level_of_a_log(tmp_path):
    assert flip_ratio.bench_level(conversion_log(tmp_path)) == 0.199951


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FlipError, match="no such run log"):
        flip_ratio.bench_level(tmp_path / "spec" / "conversion" / "tt" / "command.log")


def test_log_without_the_level_fails(tmp_path):
    with pytest.raises(FlipError, match="0 level_4 lines"):
        flip_ratio.bench_level(conversion_log(tmp_path, LOG_LINES[1:]))


def test_log_with_a_garbled_level_fails(tmp_path):
    with pytest.raises(FlipError, match="cannot read level_4"):
        flip_ratio.bench_level(conversion_log(tmp_path, ("level_4 = 0.19q951",) + LOG_LINES[1:]))


def test_log_of_a_failed_run_fails(tmp_path):
    with pytest.raises(FlipError, match="the run failed"):
        flip_ratio.bench_level(conversion_log(tmp_path, ("error: no decision at step 0",)))


def test_command_fails_without_the_run_folder(tmp_path, capsys):
    assert flip_ratio.main(["--run-log", str(tmp_path / "command.log"), "--folder", str(tmp_path / "run")]) == 1
    assert "error: " in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# RECORD

def test_record_reads_back(tmp_path):
    run = tmp_path / "phase_frontend"
    folder = run / "spec" / "conversion" / "tt"
    folder.mkdir(parents=True)
    log = conversion_log(folder)
    (run / "report.json").write_text(json.dumps({"inputs": {"build/signoff/x": "0"}}))
    check = flip_ratio.compare(Flip(0.1994, 0.2005), flip_ratio.bench_level(log), run / "netlists" / "x.spice", log)
    path = tmp_path / "flip_ratio.csv"
    flip_ratio.write_record(check, path=path)
    command, meta, rows = records.read(path, flip_ratio.COLUMNS, ("source", "verdict", "offset_mv"))
    assert command == "python -m sizing.flip_ratio --write"
    assert meta["verdict"] == "agrees"
    assert rows == [["level_4", "4", "0.199951", "0.19995", "-1e-06", "-0.0005", "agrees"]]


def test_record_needs_a_signoff_run(tmp_path):
    log = conversion_log(tmp_path)
    check = flip_ratio.compare(Flip(0.2, 0.2), 0.2, tmp_path / "x.spice", log)
    with pytest.raises(FlipError, match="not the conversion log of a sign-off run"):
        flip_ratio.write_record(check, path=tmp_path / "flip_ratio.csv")


def test_record_of_a_sim_run_says_so(tmp_path):
    folder = tmp_path / "phase_frontend.sim.conversion" / "spec" / "conversion" / "tt"
    folder.mkdir(parents=True)
    assert flip_ratio.source(conversion_log(folder)).startswith(
        f"signoff sim in {tmp_path / 'phase_frontend.sim.conversion'}, on the commit ")
