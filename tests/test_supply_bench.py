import shutil
from pathlib import Path

import pytest

from sizing import decks
from sizing import select_patterns as patterns
from test_benches import assert_clean, assert_voided, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "frontend_stand_in.sp"
STAND_IN_PARTS = ("frontend_stand_in.sp", "levels_cdac.sp", "fake_comparator.sp")
IBIAS_UA = 0.5

TBIT_NS = 166.667
TRESET_NS = 55


def run_supply(folder, stand_in=STAND_IN, text=None, **params):
    return run_bench(folder, "supply", stand_in, text, **params)


def stand_in_changed(folder, part, old, new):
    copy = folder / "stand_in"
    copy.mkdir(exist_ok=True)
    for name in STAND_IN_PARTS:
        shutil.copy(CASES / name, copy / name)
    text = (copy / part).read_text()
    assert text.count(old) == 1, f"{old!r} is not in {part} once"
    (copy / part).write_text(text.replace(old, new))
    return copy / "frontend_stand_in.sp"


# STATIC CURRENT

# The stand-in draws only its static current and IBIAS from VDD.
@pytest.mark.parametrize("supply_ua", [0, 3, 7.5])
def test_reads_static_current_and_bias(tmp_path, supply_ua):
    run = run_supply(tmp_path, supply=f"{supply_ua}u")
    assert_clean(run, "supply_ua")
    assert run.figures["supply_ua"] == pytest.approx(supply_ua + IBIAS_UA, rel=1e-3)


@pytest.mark.parametrize("supply_ua", [-0.6, -5])
def test_fails_on_current_not_drawn_from_vdd(tmp_path, supply_ua):
    assert_voided(run_supply(tmp_path, supply=f"{supply_ua}u"), "no current read from VDD", "supply_ua")


# SCHEDULE

# A current drawn only while EN is high flows in five of the six cycles of each
# conversion. EN crosses 0.9 V 0.05 ns after a cycle starts, and stays high at the end.
def test_enable_is_low_in_the_track_cycle(tmp_path):
    stand_in = stand_in_changed(tmp_path, "fake_comparator.sp", "Isupply VDD VSS {cmp_supply}",
                                "Bsupply VDD VSS i = v(EN) > 0.9 ? cmp_supply : 0")
    run = run_supply(tmp_path, stand_in, supply="6u")
    assert_clean(run, "supply_ua")
    share = (10 * TBIT_NS - 0.05) / (12 * TBIT_NS)
    assert run.figures["supply_ua"] == pytest.approx(6 * share + IBIAS_UA, rel=1e-3)


# RST is high through the track cycle and 55 ns of each comparison cycle.
def test_reset_is_high_through_the_track_cycle(tmp_path):
    stand_in = stand_in_changed(tmp_path, "frontend_stand_in.sp", "Xcomparator TOPP",
                                "Brst_load VDD VSS i = v(RST) > 0.9 ? 6u : 0\nXcomparator TOPP")
    run = run_supply(tmp_path, stand_in)
    assert_clean(run, "supply_ua")
    share = (TBIT_NS + 5 * TRESET_NS) / (6 * TBIT_NS)
    assert run.figures["supply_ua"] == pytest.approx(6 * share + IBIAS_UA, rel=1e-3)


# FAULTS THAT VOID A RUN

def test_fails_without_its_stimulus(tmp_path):
    run = run_supply(tmp_path, text=(BENCHES / "supply.sp").read_text())
    assert run.returncode != 0
    assert any("Could not find include file" in line for line in run.errors), run.errors
    assert not run.figures


def test_fails_on_a_stimulus_of_one_conversion(tmp_path):
    copy = tmp_path / "bench"
    copy.mkdir()
    for name in ("supply.sp", "clock.inc", "supplies.inc"):
        shutil.copy(BENCHES / name, copy / name)
    (copy / "supply_stimulus.inc").write_text(
        patterns.stimulus_text(patterns.conversions([patterns.SUPPLY_PHASE_DEG]), track=True))
    run = run_supply(tmp_path, text=decks.inlined(copy / "supply.sp"))
    assert_voided(run, "less than two conversions", "supply_ua")

