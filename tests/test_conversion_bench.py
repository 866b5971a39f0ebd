import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sizing import conversion_bench as bench
from sizing import phase_loop as loop
from sizing.conversion_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "frontend_stand_in.sp"
HEADER = CASES / "standin_header.spice"
LIMITS = ROOT / "signoff" / "phase_frontend.limits.toml"

# The stand-in's unit, groups and comparator load a side
UNIT_FF = 9.24
GROUPS = (4, 4, 6, 6)
CIN_FF = 90

# The search brackets the trip point to a step of 0.125 mV and reads its middle.
OFFSET_RESOLUTION_MV = 2 * 1000 * bench.SEARCH_RANGE_V / 2 ** bench.SEARCH_STEPS
# Any offset is read at a bracket's middle, so this one is read exactly.
ON_GRID_MV = 1.0625


def attenuation(groups=GROUPS, cin_ff=CIN_FF):
    dac = UNIT_FF * sum(groups)
    return dac / (dac + cin_ff)


def hand_levels(groups):
    return tuple(sum(groups[:count]) / sum(groups) for count in range(1, 5))


def dac_level_limit():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    if "dac_level" not in rows:
        pytest.fail(f"no [[spec]] row dac_level in {LIMITS.name}")
    row = rows["dac_level"]
    assert row["figure"] == "conversion.level_error_pct" and row.get("unit") == "%"
    return row["max"]


def stand_in(folder, groups=GROUPS, offset_mv=ON_GRID_MV, netlist=STAND_IN, **params):
    """A netlist for the bench: the stand-in with its groups, an offset given at the signal, and
    other cdac_ or cmp_ parameters. ngspice keeps the last .param of a name."""
    values = {f"cdac_units_{group}": f"{units:.12g}" for group, units in enumerate(groups, 1)}
    cin_ff = float(str(params.get("cmp_cin", f"{CIN_FF}f")).rstrip("f"))
    values["cmp_offset"] = f"{offset_mv * attenuation(groups, cin_ff):.12g}m"
    values.update(params)
    path = folder / "cells.spice"
    path.write_text(f"* stand-in front end\n.include \"{netlist}\"\n"
                    + ".param " + " ".join(f"{name}={value}" for name, value in values.items()) + "\n")
    return path


def measure(folder, **options):
    folder.mkdir(parents=True, exist_ok=True)
    result, _ = bench.measure(HEADER, stand_in(folder, **options), folder)
    return result


def shifted_groups(errors_pct):
    """Units a group for levels off by errors_pct ({units of the level: %}); units moved from
    group k + 1 to group k move level k alone."""
    units = list(GROUPS)
    for index, level in enumerate(bench.NOMINAL_UNITS[:-1]):
        shift = level * errors_pct.get(level, 0) / 100
        units[index] += shift
        units[index + 1] -= shift
    return tuple(units)


# LEVELS AND OFFSET READ BACK

@pytest.mark.parametrize("groups", [GROUPS, (4.1, 3.9, 6.3, 5.7)], ids=["nominal", "uneven"])
def test_levels_and_offset_read_back(tmp_path, groups):
    result = measure(tmp_path, groups=groups)
    for name, expected in zip(bench.LEVELS, hand_levels(groups)):
        assert result.figures[name] == pytest.approx(expected, rel=5e-5), name
        for side in "pn":
            assert result.figures[name.replace("level_", f"level_{side}_")] == pytest.approx(expected, rel=5e-5)
    # 18 mV at the bottom plates through the divider of the DAC and the stand-in's input load
    assert result.figures["top_step_mv"] == pytest.approx(2000 * bench.SMALL_V * attenuation(groups), rel=1e-4)
    assert result.figures["offset_mv"] == pytest.approx(ON_GRID_MV, abs=1e-6)


@pytest.mark.parametrize("offset_mv", [3, -3])
def test_offset_reads_back_with_its_sign(tmp_path, offset_mv):
    result = measure(tmp_path, offset_mv=offset_mv)
    assert result.figures["offset_mv"] == pytest.approx(offset_mv, abs=OFFSET_RESOLUTION_MV / 2 + 1e-6)
    assert result.offset_v == pytest.approx(-offset_mv * 1e-3, abs=1e-4)


# 35 mV lies beyond the search's 32 mV either way
@pytest.mark.parametrize("offset_mv", [35, -35])
def test_offset_outside_the_range_fails(tmp_path, offset_mv):
    with pytest.raises(BenchError, match="the offset search pinned at one end of its range"):
        measure(tmp_path, offset_mv=offset_mv)


# LEVEL ROW

@pytest.mark.parametrize("level, sign, factor", [(4, 1, 1.1), (4, 1, 0.9), (14, -1, 1.1), (14, -1, 0.9)],
                         ids=["4_up_above", "4_up_below", "14_down_above", "14_down_below"])
def test_level_error_against_the_row(tmp_path, level, sign, factor):
    limit = dac_level_limit()
    result = measure(tmp_path, groups=shifted_groups({level: sign * factor * limit}))
    assert result.level_error_pct == pytest.approx(factor * limit, abs=0.005)
    assert (result.level_error_pct > limit) == (factor > 1)


@pytest.mark.parametrize("errors", [{4: 0.6, 14: -0.9}, {4: 0.9, 14: -0.6}], ids=["14_worse", "4_worse"])
def test_worst_level_of_a_run(tmp_path, errors):
    result = measure(tmp_path, groups=shifted_groups(errors))
    assert result.level_error_pct == pytest.approx(max(abs(error) for error in errors.values()), abs=0.005)


@pytest.mark.parametrize("levels, index", [
    ((0.2 * 1.006, 0.4, 0.7 * 0.985, 1.0), 2),
    ((0.2 * 1.015, 0.4, 0.7 * 0.994, 1.0), 0),
    ((0.2, 0.4 * 0.993, 0.7 * 1.002, 1.0), 1),
    ((0.2, 0.4 * 0.998, 0.7 * 1.007, 1.0), 2),
], ids=["14_worse", "4_worse", "8_worse", "14_worse_than_8"])
def test_worst_level_by_hand(levels, index):
    errors = [100 * abs(level / (units / 20) - 1) for level, units in zip(levels, (4, 8, 14, 20))]
    assert bench.worst_level(levels) == (index, pytest.approx(max(errors)))


def test_worst_level_needs_four_levels():
    with pytest.raises(BenchError, match="3 levels for the 4"):
        bench.worst_level((0.2, 0.4, 0.7))


# LOOP

def test_enob_is_the_loop_at_the_hand_levels_and_offset(tmp_path):
    # The loop fires on charge + offset_v > 0 and the comparator above its trip point, so
    # +5.0625 mV at the signal is offset_v = -5.0625 mV. The other sign gives another ENOB.
    result = measure(tmp_path, offset_mv=5.0625)
    full, quarter = loop.evaluate(hand_levels(GROUPS), offset_v=-5.0625e-3)
    assert result.enob == pytest.approx(full.enob, abs=1e-3)
    assert result.enob_quarter == pytest.approx(quarter.enob, abs=1e-3)
    assert abs(result.enob - loop.convert(hand_levels(GROUPS), offset_v=5.0625e-3).enob) > 5e-3


# Level 14 moved to tan(3 pi/16) = 0.668, the ideal, and away from it to 0.72
@pytest.mark.parametrize("units_3, better", [(6 - 0.64, True), (6 + 0.4, False)], ids=["to_ideal", "away"])
def test_a_changed_level_moves_the_enob(tmp_path, units_3, better):
    nominal = measure(tmp_path / "nominal")
    changed = measure(tmp_path / "changed", groups=(4, 4, units_3, 12 - units_3))
    assert changed.figures["level_14"] == pytest.approx((8 + units_3) / 20, rel=1e-4)
    assert (changed.enob > nominal.enob + 0.01) if better else (changed.enob < nominal.enob - 0.01)


# FAULTS THAT VOID A RUN

def test_comparator_that_never_decides_fails(tmp_path):
    with pytest.raises(BenchError, match="no decision at step 0"):
        measure(tmp_path, cmp_dead=1)


def test_previous_cycle_must_decide_the_other_way(tmp_path):
    # no decision before 200 ns, so the full-scale cycle leaves the outputs low
    with pytest.raises(BenchError, match="the full-scale cycle before step .* did not decide the other way"):
        measure(tmp_path, cmp_quiet_until="200n")


def test_side_that_does_not_follow_fails(tmp_path):
    # the N side's +I input on VCM: TOPN stands still in the level run while Q still reaches it
    for name in ("fake_comparator.sp", "frontend_stand_in.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    cdac = (CASES / "levels_cdac.sp").read_text()
    assert cdac.count("VCM IN IP QN QP") == 4
    (tmp_path / "levels_cdac.sp").write_text(cdac.replace("VCM IN IP QN QP", "VCM VCM IP QN QP"))
    with pytest.raises(BenchError, match="TOPP or TOPN does not follow its bottom plates in level cycle 1"):
        measure(tmp_path, netlist=tmp_path / "frontend_stand_in.sp")


# 12 mV a side gives 24 mV at the bottom plates; the load sets the top-plate step to 20.2 or 19.8 mV.
@pytest.mark.parametrize("step_mv", [20.2, 19.8])
def test_top_plate_step_against_its_limit(tmp_path, monkeypatch, step_mv):
    monkeypatch.setattr(bench, "SMALL_V", 12e-3)
    dac_ff = UNIT_FF * 20
    cin_ff = dac_ff * (24 / step_mv - 1)
    if step_mv > bench.STEP_LIMIT_MV:
        with pytest.raises(BenchError, match=f"top-plate step of all 20 units is {step_mv:g}.* mV above 20 mV"):
            measure(tmp_path, cmp_cin=f"{cin_ff:.9g}f")
    else:
        assert measure(tmp_path, cmp_cin=f"{cin_ff:.9g}f").figures["top_step_mv"] == pytest.approx(step_mv, rel=1e-4)


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no front end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.measure(HEADER, empty, tmp_path)


# LOG

@pytest.fixture(scope="module")
def clean_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    bench.measure(HEADER, stand_in(folder), folder)
    return (folder / bench.LOG).read_text()


def test_clean_log_gives_every_figure(clean_log):
    result = bench.evaluate(clean_log, "run.log")
    assert result.levels == pytest.approx(hand_levels(GROUPS), rel=5e-5)


@pytest.mark.parametrize("name", ["level_8", "level_n_14", "offset_mv", "top_step_mv"])
def test_log_missing_a_figure_fails(clean_log, name):
    lines = [line for line in clean_log.splitlines() if not line.startswith(f"{name} =")]
    with pytest.raises(BenchError, match=f"0 {name} lines"):
        bench.evaluate("\n".join(lines), "run.log")


@pytest.mark.parametrize("name, garbled", [("level_8", "0.4o0004"), ("offset_mv", "nan"), ("level_4", "")])
def test_log_with_a_garbled_figure_fails(clean_log, name, garbled):
    lines = [f"{name} = {garbled}" if line.startswith(f"{name} =") else line for line in clean_log.splitlines()]
    with pytest.raises(BenchError, match=f"(cannot read {name}|{name} is nan)"):
        bench.evaluate("\n".join(lines), "run.log")


def test_log_with_a_figure_twice_fails(clean_log):
    with pytest.raises(BenchError, match="2 level_4 lines"):
        bench.evaluate(clean_log + "level_4 = 0.2\n", "run.log")


def test_levels_that_do_not_rise_fail(clean_log):
    lines = ["level_8 = 0.1" if line.startswith("level_8 =") else line for line in clean_log.splitlines()]
    with pytest.raises(BenchError, match="the loop refuses the measured levels"):
        bench.evaluate("\n".join(lines), "run.log")


# COMMAND

def environment(folder, netlist, **extra):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER="tt", SIGNOFF_SEED="1", **extra)
    return env


def run_entry(project, folder, env):
    return subprocess.run([sys.executable, str(project / "benches" / "conversion.py")], cwd=project, env=env,
                          capture_output=True, text=True, timeout=300)


def test_entry_prints_the_figures(tmp_path):
    done = run_entry(ROOT, tmp_path, environment(tmp_path, stand_in(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(printed) == set(bench.LOG_FIGURES) | {"level_error_pct", "enob", "enob_quarter"}
    assert float(printed["offset_mv"]) == pytest.approx(ON_GRID_MV, abs=1e-6)
    assert "info: ngspice took" in done.stdout


def test_entry_fails_with_an_error_line(tmp_path):
    done = run_entry(ROOT, tmp_path, environment(tmp_path, stand_in(tmp_path, cmp_dead=1)))
    assert done.returncode != 0
    assert done.stdout.startswith("error: ") and "no decision at step 0" in done.stdout
    assert "enob" not in done.stdout


def test_entry_fails_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run_entry(ROOT, tmp_path, env)
    assert done.returncode != 0
    assert "error: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in done.stdout


# A fault's copy of the project runs its own package and benches.
def test_entry_runs_in_a_copy(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sizing", copy / "sizing", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", copy / "benches")
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    with open(copy / "benches" / "clock.inc", "a") as clock:
        clock.write("* CLOCK OF THE COPY\n")
    folder = tmp_path / "run"
    folder.mkdir()
    done = run_entry(copy, folder, environment(folder, stand_in(folder), PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "* CLOCK OF THE COPY" in (folder / bench.DECK).read_text()


def test_bench_runs_one_thread():
    text = bench.deck_text("header.spice", "cells.spice")
    control = text[text.index(".control"):text.index(".endc")]
    assert "set num_threads=1" in control.splitlines()
