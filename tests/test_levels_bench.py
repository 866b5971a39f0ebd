import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing import decks
from test_benches import assert_clean, assert_voided, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "levels.sp"
CONFIG = ROOT / "signoff" / "phase_frontend.toml"
STAND_IN = ROOT / "tests" / "cases" / "levels_cdac.sp"

GROUPS = (4, 4, 6, 6)
LEVELS = (4, 8, 14, 20)
FIGURES = ("level_4", "level_8", "level_14", "level_20", "level_error_pct", "settle_pct")

# The stand-in's unit and the bench's load a side. Group 4's select reaches the
# stand-in's switch threshold (1 V) at 60.61 ns, and the plates are read at 83.3 ns.
UNIT_FF = 9.24
LOAD_FF = 92
SETTLE_NS = 83.3 - 60.61


def spec_limit(name):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    if name not in rows:
        pytest.fail(f"no [[spec]] row named {name} in {CONFIG.name}, so there is no limit to test against")
    assert rows[name].get("unit") == "%", f"the {name} row is not in %, as the bench prints it"
    return rows[name]["max"]


def run_levels(folder, stand_in=STAND_IN, text=None, **params):
    """Runs the levels bench in `folder` against a cdac stand-in, `params` overriding its cdac_ parameters."""
    return run_bench(folder, "levels", stand_in, text, prefix="cdac_", **params)


def stand_in_changed(folder, old, new, count=1):
    text = STAND_IN.read_text()
    assert text.count(old) == count, f"{old!r} is not in the stand-in {count} times"
    path = folder / "cdac_changed.sp"
    path.write_text(text.replace(old, new))
    return path


def groups_for(errors_pct):
    """Units a group for levels off by errors_pct ({units of the level: %}). A level is
    S_k / S_4, S_k the units of groups 1 to k, so units moved from group k + 1 to
    group k move level k alone."""
    units = list(GROUPS)
    for index, level in enumerate(LEVELS[:-1]):
        shift = level * errors_pct.get(level, 0) / 100
        units[index] += shift
        units[index + 1] -= shift
    return {f"units_{group}": f"{value:.12g}" for group, value in enumerate(units, 1)}


def assert_levels(figures, errors_pct):
    for level in LEVELS:
        expected = level / 20 * (1 + errors_pct.get(level, 0) / 100)
        assert figures[f"level_{level}"] == pytest.approx(expected, rel=1e-4), level


# EXACT STAND-IN

def test_levels_read_back(tmp_path):
    run = run_levels(tmp_path)
    assert_clean(run, *FIGURES)
    assert_levels(run.figures, {})
    assert run.figures["level_error_pct"] < 0.01
    assert run.figures["settle_pct"] < 0.001


# LEVEL ERROR AT THE LIMIT

@pytest.mark.parametrize("level, sign, factor", [
    (4, 1, 1.1), (4, 1, 0.9), (8, -1, 1.1), (8, -1, 0.9), (14, 1, 1.1), (14, -1, 0.9),
], ids=["4_up_above", "4_up_below", "8_down_above", "8_down_below", "14_up_above", "14_down_below"])
def test_level_error_against_limit(tmp_path, level, sign, factor):
    limit = spec_limit("cdac_level")
    errors = {level: sign * factor * limit}
    run = run_levels(tmp_path, **groups_for(errors))
    assert_clean(run, *FIGURES)
    assert_levels(run.figures, errors)
    assert run.figures["level_error_pct"] == pytest.approx(factor * limit, abs=0.005)
    assert (run.figures["level_error_pct"] > limit) == (factor > 1)


@pytest.mark.parametrize("errors", [{4: 0.6, 14: -1.5}, {4: 1.5, 14: -0.6}, {8: -0.4, 14: 0.7}, {8: -0.7, 14: 0.4}],
                         ids=["4_up_14_worse", "4_up_worse", "8_down_14_worse", "8_down_worse"])
def test_level_error_takes_worst_level(tmp_path, errors):
    run = run_levels(tmp_path, **groups_for(errors))
    assert_clean(run, *FIGURES)
    assert_levels(run.figures, errors)
    worst = max(100 * abs(run.figures[f"level_{level}"] / (level / 20) - 1) for level in LEVELS)
    assert run.figures["level_error_pct"] == pytest.approx(worst, rel=1e-3)
    assert run.figures["level_error_pct"] == pytest.approx(max(abs(e) for e in errors.values()), abs=0.005)


# Level 14 reads 12 of 20
def test_groups_4_4_4_8_fail_level_row(tmp_path):
    run = run_levels(tmp_path, units_3=4, units_4=8)
    assert_clean(run, *FIGURES)
    assert run.figures["level_14"] == pytest.approx(0.6, rel=1e-4)
    assert run.figures["level_error_pct"] == pytest.approx(100 * (1 - 12 / 14), rel=1e-3)
    assert run.figures["level_error_pct"] > 10 * spec_limit("cdac_level")


# SETTLING

def settle_residual_pct(ohms):
    """Residual of group 4 at the read time, every bottom-plate switch at `ohms`. The nodes
    are the four groups' bottom plates and the top plate, relative to VCM, and group 4's
    plate is stepped through its switch while the others stay on VCM through theirs."""
    caps = 1e-15 * UNIT_FF * np.array(GROUPS)
    top = len(GROUPS)
    capacitance = np.zeros((top + 1, top + 1))
    capacitance[top, top] = 1e-15 * LOAD_FF
    for group, cap in enumerate(caps):
        capacitance[np.ix_([group, top], [group, top])] += cap * np.array([[1, -1], [-1, 1]])
    conductance = np.diag([1 / ohms] * top + [0])
    final = np.zeros(top + 1)
    final[top - 1] = 1
    final[top] = caps[-1] / (caps.sum() + 1e-15 * LOAD_FF)
    rates, modes = np.linalg.eig(np.linalg.solve(capacitance, conductance))
    left = modes @ (np.exp(-rates * SETTLE_NS * 1e-9) * np.linalg.solve(modes, -final))
    return 100 * abs(left[top].real) / final[top]


def switch_ohms(residual_pct):
    low, high = 1e3, 1e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if settle_residual_pct(middle) < residual_pct else (low, middle)
    return low


@pytest.mark.parametrize("share, slow", [(None, False), (0.5, False), (2, True)],
                         ids=["ordinary", "half_the_limit", "twice_the_limit"])
def test_settle_against_limit(tmp_path, share, slow):
    limit = spec_limit("cdac_settle")
    ohms = 1e3 if share is None else switch_ohms(share * limit)
    run = run_levels(tmp_path, ron=f"{ohms:.6g}")
    assert_clean(run, *FIGURES)
    assert (run.figures["settle_pct"] > limit) == slow
    if share is not None:
        assert run.figures["settle_pct"] == pytest.approx(share * limit, rel=0.05)


# FAULTS THAT VOID A RUN

def test_fails_without_topp_port(tmp_path):
    stand_in = stand_in_changed(tmp_path, "+ RST TOPP TOPN VDD VSS", "+ RST TOPN VDD VSS")
    run = run_levels(tmp_path, stand_in)
    assert run.returncode != 0
    assert 'Too many parameters for subcircuit type "cdac"' in run.log
    assert not run.figures


# TOPP stays a port, but the P side's top plates are an inner node of that name.
def test_fails_with_topp_open(tmp_path):
    stand_in = stand_in_changed(tmp_path, "+ RST TOPP TOPN VDD VSS", "+ RST TOPP_OPEN TOPN VDD VSS")
    assert_voided(run_levels(tmp_path, stand_in), "TOPP or TOPN does not follow its bottom plates", *FIGURES)


# The N side given IP as well, so the top plates move together.
def test_fails_without_differential_step(tmp_path):
    stand_in = stand_in_changed(tmp_path, "VCM IN IP QN QP", "VCM IP IN QP QN", count=4)
    assert_voided(run_levels(tmp_path, stand_in), "no rising step of TOPP - TOPN in level cycle", *FIGURES)


def test_fails_on_a_failed_measure(tmp_path):
    text = decks.inlined(BENCH)
    assert text.count("tran 0.25n $&t_stop\n") == 1
    run = run_levels(tmp_path, text=text.replace("tran 0.25n $&t_stop\n", "tran 0.25n 700n\n"))
    assert_voided(run, "a measure of the top plates failed in level cycle 5", *FIGURES)


# BENCH TEXT

def test_bench_runs_one_thread():
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", BENCH.read_text())
    assert control and "set num_threads=1" in control[1].splitlines()
