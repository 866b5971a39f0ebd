import math
from pathlib import Path

import pytest

from sizing import decks, kit_header
from sizing import trackhold_hold as hold
from sizing.trackhold_circuits import Follower, Switch
from sizing.trackhold_hold import Figure, HoldError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# THE FOLLOWER THE HOLD WAS FIRST SIZED WITH
PROVISIONAL_FOLLOWER = Follower("push_pull", 0.05, {
    "bias": decks.Mos("pfet_01v8", 1.0, 4.0),
    "source": decks.Mos("pfet_01v8", 2.0, 4.0),
    "replica_n": decks.Mos("nfet_01v8_lvt", 1.0, 0.35),
    "replica_p": decks.Mos("pfet_01v8_lvt", 1.0, 0.35),
    "pull_up": decks.Mos("nfet_01v8_lvt", 6.0, 0.35),
    "pull_down": decks.Mos("pfet_01v8_lvt", 6.0, 0.35),
}, bypass_um=14.0)
PROVISIONAL_SWITCH = Switch(0.84, 0.15, 20.0)


# HAND FORMULAS

def test_ktc_noise_of_one_picofarad_at_85_c():
    # sqrt(1.380649e-23 J/K * 358.15 K / 1e-12 F) = 70.32 uV
    assert hold.ktc_noise_mv(1000.0) == pytest.approx(0.070319, rel=1e-4)
    assert hold.ktc_noise_mv(1000.0, 27.0) == pytest.approx(0.064374, rel=1e-4)


def test_droop_of_one_picoampere():
    # 1 pA for 1 us on 1 pF is 1 uV
    assert hold.droop_mv(1.0, 1000.0, 1000.0) == pytest.approx(0.001, rel=1e-9)
    assert hold.droop_mv(-2.0, 500.0, 1000.0) == pytest.approx(-0.004, rel=1e-9)


def test_track_error_after_sixteen_time_constants():
    # 1000 fF on 100 uS is 10 ns
    assert hold.track_error_mv(0.4, 1000.0, 100.0, 160.0) == pytest.approx(400 * math.exp(-16), rel=1e-9)


def test_kit_terms():
    kit = hold.read_kit()
    assert kit.mim_ff(20) == pytest.approx(2 * 20.15 ** 2, rel=1e-9)
    assert kit.cox_ff_um2("nfet_01v8") == pytest.approx(8.32, rel=0.01)


def test_pedestal_without_dummy_by_hand():
    # 0.1 um2 at 10 fF/um2 and 1 V of overdrive gives 1 fC, half of it on H, and 0.2 fF of overlap
    # couples the 0.6 V below the turn-off point: 0.62 fC on 1 pF
    point = {"weff_um": 1.0, "leff_um": 0.1, "vth_v": 0.5, "overlap_ff": 0.2}
    assert hold.pedestal_mv(point, point, 0.1, 1.6, 10.0, 1000.0, dummy=False) == pytest.approx(-0.62, rel=1e-9)


def test_no_kit():
    with pytest.raises(HoldError, match="unknown kit 'nokit'"):
        hold.read_kit("nokit")


def test_no_kit_on_the_command_line_runs_nothing(tmp_path, capsys):
    assert hold.main(["--kit", "nokit", "--folder", str(tmp_path / "runs"), "--write"]) == 1
    assert "error: unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# LOGS

def test_leakage_log_without_a_figure_fails():
    text = (CASES / "trackhold_hold_leakage_missing.txt").read_text()
    with pytest.raises(HoldError, match="0 change2_mv lines"):
        hold.read_log(text, "leakage", "missing")


def test_garbled_leakage_log_fails():
    text = (CASES / "trackhold_hold_leakage_garbled.txt").read_text()
    with pytest.raises(HoldError, match="cannot read change2_mv"):
        hold.read_log(text, "leakage", "garbled")


# CHOICE OF SIDE

def figure(value, limit=1.0, simulated=math.nan):
    return Figure("figure", "tt", "case", "mV", value, simulated, limit)


def test_smallest_side_meeting_every_limit_in_either_order():
    sides = {
        8: [figure(1.5), figure(0.5)],
        9: [figure(0.5), figure(1.2)],
        10: [figure(0.9), figure(0.8)],
        11: [figure(0.7), figure(0.6)],
    }
    assert hold.choose(sides) == 10
    assert hold.choose(dict(reversed(sides.items()))) == 10


def test_side_just_past_a_limit_is_refused_and_one_at_it_accepted():
    past = math.nextafter(1.0, 2.0)
    assert hold.choose({10: [figure(past)], 11: [figure(1.0)]}) == 11
    assert hold.choose({10: [figure(-past)], 11: [figure(-1.0)]}) == 11


def test_simulated_figure_is_judged_before_the_prediction():
    assert figure(0.5, simulated=1.5).verdict == "miss"
    assert figure(1.5, simulated=0.5).verdict == "meets"
    assert hold.choose({10: [figure(0.5, simulated=1.5)], 11: [figure(1.5, simulated=0.5)]}) == 11


def test_no_side_meets():
    with pytest.raises(HoldError, match="no side from 10 to 11 um meets every limit"):
        hold.choose({10: [figure(2.0)], 11: [figure(1.1)]})


# RUNS

def test_pedestal_prediction_against_its_simulation(tmp_path):
    corner = kit_header.corners()["tt"]
    run = hold.Run("pedestal", corner, PROVISIONAL_FOLLOWER, PROVISIONAL_SWITCH, tmp_path)
    figures, _ = hold.simulate(run)
    simulated = hold.collect({("pedestal", "tt"): figures}, PROVISIONAL_SWITCH.hold_um, hold.read_kit())
    kit = hold.read_kit()
    node = kit.mim_ff(PROVISIONAL_SWITCH.hold_um) + simulated.gate_ff
    low = hold.RANGE_V[0]
    predicted = hold.pedestal_mv(simulated.points["tt", "switch", 0], simulated.points["tt", "dummy", 0], low,
                                 corner.vdd, kit.cox_ff_um2("nfet_01v8"), node, dummy=False)
    measured = 1e3 * simulated.charge_fc["tt", low, False] / node
    assert 0.5 < predicted / measured < 2
    assert abs(1e3 * simulated.charge_fc["tt", low, True] / node) < abs(measured) / 10


def test_droop_follows_the_leakage_at_the_op_point(tmp_path):
    run = hold.Run("leakage", hold.FF_HOT_LOW, PROVISIONAL_FOLLOWER, PROVISIONAL_SWITCH, tmp_path)
    figures, _ = hold.simulate(run)
    kit = hold.read_kit()
    node = kit.mim_ff(PROVISIONAL_SWITCH.hold_um)
    for case in range(len(hold.LEAKAGE_CASES)):
        predicted = hold.droop_mv(figures[f"into{case}_pa"], node)
        assert figures[f"change{case}_mv"] == pytest.approx(predicted, rel=0.1)
