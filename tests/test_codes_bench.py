import re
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
BENCH_FILES = ("codes.sp", "clock.inc", "supplies.inc")

CONVERSIONS = patterns.conversions(patterns.CODES_PHASES_DEG)
CYCLES = 5 * len(CONVERSIONS)
HIGH_COUNT = sum(cycle.outp for item in CONVERSIONS for cycle in item.cycles)
WRONG = re.compile(r"(?m)^wrong decision: conversion (\d+) at (\S+) degrees, cycle (\d), OUTP \S+ V and OUTN \S+ V "
                   r"for OUTP (high|low)$")


def run_codes(folder, stand_in=STAND_IN, text=None, prefix="cmp_", **params):
    return run_bench(folder, "codes", stand_in, text, prefix=prefix, **params)


def wrong_lines(run):
    return [(int(conversion), float(phase), int(cycle), want) for conversion, phase, cycle, want in WRONG.findall(run.log)]


def stand_in_changed(folder, part, *replacements):
    """A copy of the stand-in front end in `folder`, with (old, new, count) replaced in one of its parts."""
    copy = folder / "stand_in"
    copy.mkdir(exist_ok=True)
    for name in STAND_IN_PARTS:
        shutil.copy(CASES / name, copy / name)
    text = (copy / part).read_text()
    for old, new, count in replacements:
        assert text.count(old) == count, f"{old!r} is not in {part} {count} times"
        text = text.replace(old, new)
    (copy / part).write_text(text)
    return copy / "frontend_stand_in.sp"


def bench_text(folder, stimulus=None, expected=None, converted=None):
    """The codes bench read in from a copy in `folder`, with its includes written for `converted`
    or given as text."""
    copy = folder / "bench"
    copy.mkdir(exist_ok=True)
    for name in BENCH_FILES:
        shutil.copy(BENCHES / name, copy / name)
    converted = CONVERSIONS if converted is None else converted
    (copy / "codes_stimulus.inc").write_text(stimulus or patterns.stimulus_text(converted))
    (copy / "codes_expected.inc").write_text(expected or patterns.expected_text(converted))
    return decks.inlined(copy / "codes.sp")


def expected_changed(old, new):
    text = patterns.expected_text(CONVERSIONS)
    assert text.count(old) == 1, f"{old!r} is not in the expected decisions once"
    return text.replace(old, new)


# RIGHT DECISIONS

def test_no_wrong_decisions(tmp_path):
    run = run_codes(tmp_path)
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] == 0
    assert not wrong_lines(run)
    assert "wrong decision" not in run.log


def test_bench_reads_the_committed_includes(tmp_path):
    assert decks.inlined(BENCHES / "codes.sp") == bench_text(tmp_path)


# WRONG SELECT

QNEG_LIKE_QPOS = (
    ("Xp3 TOPP VCM IP IN QP QN SEL_3_VCM", "Xp3 TOPP VCM IP IN QP QP SEL_3_VCM", 1),
    ("Xn3 TOPN VCM IN IP QN QP SEL_3_VCM", "Xn3 TOPN VCM IN IP QN QN SEL_3_VCM", 1),
)


def test_group_3_qneg_wired_like_qpos(tmp_path):
    stand_in = stand_in_changed(tmp_path, "levels_cdac.sp", *QNEG_LIKE_QPOS)
    run = run_codes(tmp_path, stand_in)
    assert_clean(run, "wrong_decisions")
    found = wrong_lines(run)
    assert run.figures["wrong_decisions"] == len(found) > 0
    # only a conversion with Q < 0 selects QNEG
    assert all(180 < phase < 360 for _, phase, _, _ in found)


# I = +0.4 V, Q = -0.5 V samples abs(Q) through QNEG in cycle 3. Group 3 then holds
# -abs(Q), so the charge is 20 x 0.4 - (14 - 6) x 0.5 = +4 of 20 units, and OUTP
# rises where r3 = 1 wants it low. Cycle 5 puts group 3 on -abs(Q) too, but
# 8 x 0.5 - 6 x 0.5 - 20 x 0.4 < 0 keeps the right decision.
def test_qneg_fault_is_wrong_in_cycle_3(tmp_path):
    point = [patterns.conversion(0.4, -0.5)]
    stand_in = stand_in_changed(tmp_path, "levels_cdac.sp", *QNEG_LIKE_QPOS)
    run = run_codes(tmp_path, stand_in, text=bench_text(tmp_path, converted=point))
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] == 1
    assert [(conversion, cycle, want) for conversion, _, cycle, want in wrong_lines(run)] == [(1, 3, "low")]
    assert wrong_lines(run)[0][1] == pytest.approx(308.66, abs=0.01)


def test_one_point_deck_passes_a_right_stand_in(tmp_path):
    point = [patterns.conversion(0.4, -0.5)]
    run = run_codes(tmp_path, text=bench_text(tmp_path, converted=point))
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] == 0


# LATE SETTLING

# At 1 Mohm a group of six units settles with a time constant near 50 ns, against 55 ns
# of sampling and 23 ns from the compare pattern to CLK falling.
def test_late_settling_gives_wrong_decisions(tmp_path):
    run = run_codes(tmp_path, prefix="cdac_", ron="1meg")
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] == len(wrong_lines(run)) > 0


# NO DECISION

# A dead stand-in leaves both outputs at their power-up level, low, so no read is a
# decision and every one counts as wrong. The run is not voided, because a stuck
# comparator is a finding of the row, which fails on it.
def test_dead_comparator_counts_every_decision_wrong(tmp_path):
    run = run_codes(tmp_path, dead=1)
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] == CYCLES
    assert len(wrong_lines(run)) == CYCLES


# OUTPUT LEVELS

OUTP_LEVELS = (
    ".param cmp_cin=20f",
    ".param cmp_cin=20f\n.param cmp_outp_low=0 cmp_outp_high=1.8",
    1,
)
OUTP_SCALED = (
    "Bout_p out_p VSS v = v(VDD) * (",
    "Bout_p out_p VSS v = cmp_outp_low + (cmp_outp_high - cmp_outp_low) * (",
    1,
)


# OUTP high must read above 1.2 V and low under 0.6 V, with OUTN at the other level.
@pytest.mark.parametrize("levels, wrong", [
    ({"outp_high": 1.25}, 0), ({"outp_high": 1.15}, HIGH_COUNT),
    ({"outp_low": 0.55}, 0), ({"outp_low": 0.65}, CYCLES - HIGH_COUNT),
], ids=["high_above", "high_below", "low_below", "low_above"])
def test_undecided_levels_count_wrong(tmp_path, levels, wrong):
    stand_in = stand_in_changed(tmp_path, "fake_comparator.sp", OUTP_LEVELS, OUTP_SCALED)
    run = run_codes(tmp_path, stand_in, **levels)
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] == wrong
    wants = {want for _, _, _, want in wrong_lines(run)}
    assert wants == (set() if not wrong else {"high"} if "outp_high" in levels else {"low"})


# EXPECTED DECISIONS THAT VOID A RUN

FIRST = "compose expected values 0 0 1 1 1 "


@pytest.mark.parametrize("old, new, message", [
    (FIRST, "compose expected values 0 0 1 x 1 ", f"0 expected decisions for {CYCLES}"),
    (FIRST, "compose expected values 0 0 1 2 1 ", "expected decision 4 is neither 0 nor 1"),
    (FIRST, "compose expected values 0 0 1 1 ", f"{CYCLES - 1} expected decisions for {CYCLES}"),
    (FIRST, "compose expected values 0 0 1 1 1 1 ", f"{CYCLES + 1} expected decisions for {CYCLES}"),
    (FIRST, "compose expected_values 0 0 1 1 1 ", f"0 expected decisions for {CYCLES}"),
    ("compose phase_deg values 5.625 ", "compose phase_deg values ", "9 phases for 10 conversions"),
], ids=["not_a_number", "not_a_bit", "one_missing", "one_more", "misnamed", "phase_missing"])
def test_garbled_expected_decisions_void_the_run(tmp_path, old, new, message):
    text = bench_text(tmp_path, expected=expected_changed(old, new))
    assert_voided(run_codes(tmp_path, text=text), message, "wrong_decisions")


def test_stimulus_without_conversions_voids_the_run(tmp_path):
    stimulus = patterns.stimulus_text(CONVERSIONS).replace(".csparam conversions=10\n", "")
    text = bench_text(tmp_path, stimulus=stimulus)
    assert_voided(run_codes(tmp_path, text=text), "no conversions in the stimulus", "wrong_decisions")


@pytest.mark.parametrize("missing", ["codes_expected.inc", "codes_stimulus.inc"])
def test_missing_include_fails_the_run(tmp_path, missing):
    bench_text(tmp_path)
    (tmp_path / "bench" / missing).unlink()
    with pytest.raises(FileNotFoundError, match=missing):
        decks.inlined(tmp_path / "bench" / "codes.sp")
    run = run_codes(tmp_path / "bench", text=(BENCHES / "codes.sp").read_text())
    assert run.returncode != 0
    assert any("Could not find include file" in line and missing in line for line in run.errors), run.errors
    assert "wrong_decisions" not in run.figures


# FAILED SIMULATION

def test_failed_measure_voids_the_run(tmp_path):
    text = decks.inlined(BENCHES / "codes.sp")
    assert text.count("tran 0.5n $&t_stop\n") == 1
    run = run_codes(tmp_path, text=text.replace("tran 0.5n $&t_stop\n", "tran 0.5n 4u\n"))
    assert_voided(run, "a measure of the outputs failed in comparison cycle 25", "wrong_decisions")


# Outputs read before CLK falls still hold the decision of the cycle before.
def test_reading_the_cycle_before_is_caught(tmp_path):
    text = decks.inlined(BENCHES / "codes.sp")
    old = "let t_read = number * tbit - 3.3n\n"
    assert text.count(old) == 1
    run = run_codes(tmp_path, text=text.replace(old, "let t_read = index * tbit + 80n\n"))
    assert_clean(run, "wrong_decisions")
    assert run.figures["wrong_decisions"] > 0

