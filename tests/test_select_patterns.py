import math
import re

import numpy as np
import pytest

from sizing import phase_loop
from sizing import select_patterns as patterns

TIMES = {"tbit": 166.667e-9, "tstep": 60e-9, "treset": 55e-9, "select_edge": 0.2e-9, "select_gap": 0.5e-9,
         "reset_edge": 0.1e-9, "vdd": 1.8, "vcm": 0.9}
SOURCE = re.compile(r"(?m)^(V\w+) (\w+) 0 pwl\((.*?)\)$", re.S)


def at_phase(degrees, amplitude=patterns.AMPLITUDE_V):
    return patterns.conversions([degrees], amplitude)[0]


def atan2_code(degrees):
    return int(math.floor((degrees % 360) / 11.25))


# RAW RESULTS BY HAND

# 10 degrees: I = 0.788 V, Q = 0.139 V, so abs(I) is the larger and S/L = 0.176, under 0.2
def test_ten_degrees_by_hand():
    found = at_phase(10)
    assert found.raw == (False, False, False, False, False)
    assert found.bits == "00000"
    assert [cycle.outp for cycle in found.cycles] == [False, False, True, True, True]
    assert [cycle.sample for cycle in found.cycles] == [
        ("QPOS",) * 4, ("IPOS",) * 4, ("QPOS",) * 4, ("QPOS",) * 4, ("QPOS",) * 4]
    assert [cycle.compare for cycle in found.cycles] == [
        ("VCM",) * 4, ("VCM",) * 4, ("IPOS",) * 4, ("IPOS", "IPOS", "VCM", "VCM"), ("IPOS", "VCM", "VCM", "VCM")]


# 30 degrees: S/L = 0.577, above 0.4 and under 0.7, so groups 1 to 3 go to L in cycle 5
def test_thirty_degrees_by_hand():
    found = at_phase(30)
    assert found.raw == (False, False, False, True, False)
    assert found.bits == "00010"
    assert [cycle.outp for cycle in found.cycles] == [False, False, True, False, True]
    assert found.cycles[4].compare == ("IPOS", "IPOS", "IPOS", "VCM")


# Q negative and the larger: samples and compares take their signs from q and i
def test_fourth_quadrant_signs_by_hand():
    found = patterns.conversion(0.4, -0.5)
    assert found.raw == (True, False, True, True, True)
    assert found.cycles[2] == patterns.Cycle(("QNEG",) * 4, ("IPOS",) * 4, False)
    assert found.cycles[3] == patterns.Cycle(("IPOS",) * 4, ("QNEG", "QNEG", "VCM", "VCM"), False)
    assert found.cycles[4] == patterns.Cycle(("IPOS",) * 4, ("QNEG", "QNEG", "QNEG", "VCM"), False)


def test_charge_of_a_pattern_by_hand():
    found = at_phase(30)
    larger, smaller = 0.8 * math.cos(math.radians(30)), 0.8 * math.sin(math.radians(30))
    charges = [patterns.charge_v(cycle, found.i_v, found.q_v) for cycle in found.cycles]
    assert charges == pytest.approx([-smaller, -larger, larger - smaller, (8 * larger - 20 * smaller) / 20,
                                     (14 * larger - 20 * smaller) / 20])


# OCTANTS

@pytest.mark.parametrize("degrees", patterns.CODES_PHASES_DEG)
def test_codes_against_the_loop_and_atan2(degrees):
    found = at_phase(degrees)
    angle = math.radians(degrees)
    loop_code = int(phase_loop.codes(0.8 * math.cos(angle), 0.8 * math.sin(angle), phase_loop.NOMINAL))
    assert found.code == loop_code == atan2_code(degrees)
    assert found.phase_deg == pytest.approx(degrees)


def test_one_phase_in_each_octant():
    assert sorted(int(degrees // 45) for degrees in patterns.CODES_PHASES_DEG[:8]) == list(range(8))


# REFUSED INPUT

@pytest.mark.parametrize("phase", [math.nan, math.inf, -math.inf])
def test_refuses_a_phase_that_is_not_finite(phase):
    with pytest.raises(patterns.PatternError, match="finite"):
        patterns.conversions([30, phase])


@pytest.mark.parametrize("amplitude", [0.81, 0, -0.4, math.nan])
def test_refuses_an_amplitude_outside_the_range(amplitude):
    with pytest.raises(patterns.PatternError, match="0.5 to 1.3 V"):
        patterns.conversions([30], amplitude)


def test_takes_the_largest_amplitude():
    assert at_phase(30, 0.8).bits == "00010"


@pytest.mark.parametrize("i_v, q_v", [(0.81, 0.1), (0.1, -0.81)])
def test_refuses_a_point_outside_the_range(i_v, q_v):
    with pytest.raises(patterns.PatternError, match="outside 0.5 to 1.3 V"):
        patterns.conversion(i_v, q_v)


# On a decision threshold the right decision is not defined
@pytest.mark.parametrize("degrees, cycle", [(0, 1), (90, 2), (45, 3), (math.degrees(math.atan(0.4)), 4)])
def test_refuses_a_phase_on_a_threshold(degrees, cycle):
    with pytest.raises(patterns.PatternError, match=f"in cycle {cycle}"):
        at_phase(degrees)


def test_refuses_no_phase():
    with pytest.raises(patterns.PatternError, match="no phase"):
        patterns.conversions([])


# SUPPLY PHASE

def test_supply_phase_switches_most():
    def switching(degrees):
        converted = patterns.conversions([degrees] * 2)
        outp = [cycle.outp for cycle in converted[0].cycles]
        return (patterns.select_changes(patterns.schedule(converted, track=True)),
                sum(before != after for before, after in zip(outp, outp[1:])))

    found = []
    for degrees in np.arange(0.5, 360, 1.0):
        try:
            found.append(switching(degrees))
        except patterns.PatternError:  # on a threshold
            pass
    assert len(found) > 300
    assert switching(patterns.SUPPLY_PHASE_DEG) == max(found) == (83, 4)


# SOURCES

def evaluate(expression):
    text = re.sub(r"(\d)n\b", r"\1e-9", expression.strip("{}"))
    return eval(text, {"__builtins__": {}}, dict(TIMES))


def sources(text):
    found = {}
    for name, net, body in SOURCE.findall(text):
        values = [evaluate(word) for word in body.replace("\n+", " ").split()]
        found[net] = (np.array(values[0::2]), np.array(values[1::2]))
    return found


def level(source, time):
    times, levels = source
    return np.interp(time, times, levels)


def test_selects_break_before_make():
    converted = patterns.conversions(patterns.CODES_PHASES_DEG)
    found = sources(patterns.stimulus_text(converted))
    assert len([net for net in found if net.startswith("sel_")]) == 20
    for times, _ in found.values():
        assert np.all(np.diff(times) > 0)
    probe = np.arange(0, 50 * TIMES["tbit"], 0.05e-9)
    for group in range(1, 5):
        on = sum(level(found[f"sel_{group}_{select.lower()}"], probe) > 0.9 for select in patterns.SELECTS)
        assert on.max() == 1


def test_selects_follow_the_cycles():
    converted = patterns.conversions(patterns.CODES_PHASES_DEG)
    found = sources(patterns.stimulus_text(converted))
    for number, cycle in enumerate(patterns.schedule(converted)):
        for part, chosen in ((40e-9, cycle.sample), (80e-9, cycle.compare)):
            for group, select in enumerate(chosen, 1):
                time = number * TIMES["tbit"] + part
                assert level(found[f"sel_{group}_{select.lower()}"], time) == pytest.approx(1.8), (number, group)


# The old select falls at the part's start and the new one rises half a nanosecond later.
def test_select_edges_at_cycle_start_and_60ns():
    found = sources(patterns.stimulus_text([at_phase(30)]))
    falls, rises = found["sel_1_qpos"][0], found["sel_1_vcm"][0]
    assert falls[1:3] == pytest.approx([60e-9, 60.2e-9])
    assert rises[1:3] == pytest.approx([60.5e-9, 60.7e-9])
    assert found["sel_1_vcm"][0][3:5] == pytest.approx([166.667e-9, 166.867e-9])
    assert found["sel_1_ipos"][0][1:3] == pytest.approx([167.167e-9, 167.367e-9])


def test_inputs_are_half_the_difference_about_vcm():
    found = sources(patterns.stimulus_text(patterns.conversions([30, 200])))
    i_v, q_v = 0.8 * math.cos(math.radians(200)), 0.8 * math.sin(math.radians(200))
    after = 5 * TIMES["tbit"] + 1e-9
    assert level(found["ip"], after) - level(found["in"], after) == pytest.approx(i_v)
    assert level(found["qp"], after) - level(found["qn"], after) == pytest.approx(q_v)
    assert level(found["ip"], after) + level(found["in"], after) == pytest.approx(1.8)
    assert level(found["qp"], 1e-9) - level(found["qn"], 1e-9) == pytest.approx(0.4)


def test_track_cycle_holds_reset_and_enable():
    text = patterns.stimulus_text(patterns.conversions([330, 330]), track=True)
    assert re.search(r"(?m)^Vip ip 0 \{vcm\+0\.34641\}$", text)
    found = sources(text)
    tbit = TIMES["tbit"]
    for start in (0, 6 * tbit):
        assert level(found["reset"], start + 100e-9) == pytest.approx(1.8)
        assert level(found["en"], start + 100e-9) == 0
        for cycle in range(1, 6):
            time = start + cycle * tbit
            assert level(found["reset"], time + 50e-9) == pytest.approx(1.8)
            assert level(found["reset"], time + 56e-9) == 0
            assert level(found["en"], time + 0.1e-9) == pytest.approx(1.8)
            assert level(found["en"], time + 100e-9) == pytest.approx(1.8)
        for group in range(1, 5):
            assert level(found[f"sel_{group}_vcm"], start + 100e-9) == pytest.approx(1.8)


def test_expected_decisions_are_outp_of_each_cycle():
    converted = patterns.conversions([10, 30])
    text = patterns.expected_text(converted)
    assert "compose expected values 0 0 1 1 1 0 0 1 0 1\n" in text
    assert "compose phase_deg values 10 30\n" in text


# compose reads "5 -30" as one value, 5 - 30
def test_phases_are_written_without_a_minus_sign():
    text = patterns.expected_text(patterns.conversions([-30, 330.0001]))
    assert "compose phase_deg values 330 330\n" in text


# COMMITTED INCLUDES

@pytest.mark.parametrize("path", [patterns.CODES_STIMULUS, patterns.CODES_EXPECTED, patterns.SUPPLY_STIMULUS],
                         ids=lambda path: path.name)
def test_committed_include_is_as_generated(path):
    text = patterns.includes()[path]
    assert path.read_text() == text, f"run `{patterns.COMMAND}`"
    assert text.splitlines()[0] == f"* generated by `{patterns.COMMAND}`; do not edit"
