import math
import shutil

import numpy as np
import pytest

from sizing import decks, kit_header, runner, stats, tables
from sizing import trackhold_match as match
from sizing.trackhold_circuits import Follower
from sizing.trackhold_match import Fit, MatchError

TT = kit_header.corners()["tt"]


def provisional_follower():
    """The push-pull follower that the topology was picked with."""
    mos = decks.Mos
    return Follower("push_pull", 0.05, {
        "bias": mos("pfet_01v8", 1, 4), "source": mos("pfet_01v8", 2, 4),
        "replica_n": mos("nfet_01v8_lvt", 1, 0.35), "replica_p": mos("pfet_01v8_lvt", 1, 0.35),
        "pull_up": mos("nfet_01v8_lvt", 6, 0.35), "pull_down": mos("pfet_01v8_lvt", 6, 0.35),
    }, bypass_um=14)


FOLLOWER = provisional_follower()


def made_up(channels=3, gain=0.97, offsets_mv=(0.0, 2.0, -3.0), bump_mv=0.0):
    """Columns of a run in which side p of channel k is 0.4 + gain * (HP - CM) + offset_k / 2, and side n
    the same with HN less offset_k / 2; `bump_mv` lifts the differential output at zero input."""
    vd = match.sweep()
    cm = match.COMMON_MODE
    hp, hn = cm + vd / 2, cm - vd / 2
    columns = {"v-sweep": vd, "v(hp)": hp, "v(hn)": hn}
    for index in range(channels):
        offset = 1e-3 * offsets_mv[index] / 2
        columns[f"v(xtb.outp_{index})"] = 0.4 + gain * (hp - cm) + offset + 1e-3 * bump_mv / 2 * (vd == 0)
        columns[f"v(xtb.outn_{index})"] = 0.4 + gain * (hn - cm) - offset - 1e-3 * bump_mv / 2 * (vd == 0)
    return columns


def write_wrdata(folder, columns, channels):
    """The columns as ngspice's wrdata writes them, split over the run's files."""
    vectors = ["v(hp)", "v(hn)"] + match.output_vectors(channels)
    for name, chunk in zip(match.output_files(channels), match.chunks(vectors)):
        names = ["v-sweep"] + [vector for vector in chunk if vector in columns]
        rows = [" ".join(names)] + [" ".join(f"{columns[n][i]:.10e}" for n in names)
                                    for i in range(len(columns["v-sweep"]))]
        (folder / name).write_text("\n".join(rows) + "\n")


# GAIN FIT AGAINST A HAND CALCULATION

def test_gain_and_offset_of_a_made_up_transfer():
    # Each side moves 0.97 V a volt of its own input, so the channel's differential gain is 0.97 as well,
    # and its offset is the differential output at zero input.
    fits = match.fit_all(match.read_transfer(made_up(), 3))
    assert [fit.gain for fit in fits] == pytest.approx([0.97] * 3, abs=1e-9)
    assert [fit.offset_mv for fit in fits] == pytest.approx([0.0, 2.0, -3.0], abs=1e-6)
    assert max(fit.nonlinearity_mv for fit in fits) < 1e-6


def test_nonlinearity_of_one_point_off_the_line():
    # A 1 mV step at the middle of N points leaves the slope and lifts the line by 1/N mV,
    # so the point stands (N - 1)/N mV above it.
    fit = match.fit_all(match.read_transfer(made_up(1, bump_mv=1.0), 1))[0]
    points = len(match.sweep())
    assert fit.gain == pytest.approx(0.97, abs=1e-9)
    assert fit.offset_mv == pytest.approx(1 / points, abs=1e-6)
    assert fit.nonlinearity_mv == pytest.approx(1 - 1 / points, abs=1e-6)


# WORST PAIR AND PREDICTION

@pytest.mark.parametrize("gains", [[0.921, 0.925, 0.923], [0.923, 0.925, 0.921]], ids=["rising", "falling"])
def test_worst_pair_in_both_orders(gains):
    low, high, worst = match.worst_pair(gains)
    assert (gains[low], gains[high]) == (0.921, 0.925)
    assert worst == pytest.approx(100 * 0.004 / 0.923)


def test_worst_pair_needs_two_finite_gains():
    for gains in ([0.92], [0.92, float("nan")]):
        with pytest.raises(MatchError, match="two finite gains"):
            match.worst_pair(gains)


def test_expected_range_against_hand_values():
    # two samples: 2 / sqrt(pi); thirty: 4.086, the d2 of the control-chart tables
    assert match.expected_range(2) == pytest.approx(2 / math.sqrt(math.pi), rel=1e-6)
    assert match.expected_range(30) == pytest.approx(4.086, abs=0.001)


def test_predicted_sigma_is_a_root_sum_of_squares():
    slopes = {"replica_p_p": 0.02, "replica_p_n": -0.01}
    sigmas = {"replica_p_p": 10.0, "replica_p_n": 20.0}
    assert match.predicted_sigma(slopes, sigmas) == pytest.approx(math.sqrt(2) * 2e-4)


def test_sensitivities_by_central_difference():
    roles = match.roles(FOLLOWER)
    fits = [Fit(0.92, 0, 0)]
    for number in range(len(roles)):
        fits += [Fit(0.92 + number * 1e-5, 0, 0), Fit(0.92 - number * 1e-5, 0, 0)]
    slopes = match.sensitivities(fits, FOLLOWER)
    assert slopes[roles[3][0]] == pytest.approx(3e-5 / match.SHIFT)
    with pytest.raises(MatchError, match="channels for the"):
        match.sensitivities(fits[:-1], FOLLOWER)


def fits_with_sigma(sigma, gain=0.92, channels=30):
    draws = np.random.default_rng(5).standard_normal(channels)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return [Fit(gain + sigma * draw, 0, 0) for draw in draws]


@pytest.mark.parametrize("end, share, verdict", [
    (0, 0.999, "miss"), (0, 1.001, "agrees"), (1, 1.001, "miss"), (1, 0.999, "agrees"),
], ids=["below_past", "below_inside", "above_past", "above_inside"])
def test_prediction_at_the_edges_of_the_interval(end, share, verdict):
    fits = fits_with_sigma(6e-4)
    edge = stats.sigma_interval(6e-4, 30)[end]
    result = match.compare(TT, 1, fits, 0.92, edge * share)
    assert result.gain_sigma == pytest.approx(6e-4)
    assert result.verdict == verdict


def test_predicted_worst_difference_is_the_expected_range_of_30():
    result = match.compare(TT, 1, fits_with_sigma(6e-4), 0.92, 6e-4)
    assert result.predicted_difference_pct == pytest.approx(100 * 4.086 * 6e-4 / 0.92, rel=1e-3)


def test_zero_spread_fails():
    with pytest.raises(MatchError, match="spread of exactly zero"):
        match.compare(TT, 1, [Fit(0.92, 0, 0)] * 30, 0.92, 6e-4)


@pytest.mark.parametrize("share, refused", [(0.9, True), (1.1, False)], ids=["under_floor", "over_floor"])
def test_spread_at_the_floor(share, refused):
    fits = [Fit(0.92, 0, 0)] * 29 + [Fit(0.92 * (1 + share * match.SPREAD_FLOOR), 0, 0)]
    if refused:
        with pytest.raises(MatchError, match="spread of exactly zero"):
            match.compare(TT, 1, fits, 0.92, 6e-4)
    else:
        assert match.compare(TT, 1, fits, 0.92, 6e-4).verdict == "miss"


def test_gains_against_their_drawn_thresholds():
    # channel 1's replica_p_p sits 10 mV off, which the slope of 0.02 /V turns into 2e-4 of gain
    slopes = {"replica_p_p": 0.02}
    nominal = {(0, "replica_p_p"): 0.005}
    drawn = {(0, "replica_p_p"): 0.005, (1, "replica_p_p"): 0.015, (2, "replica_p_p"): 0.0}
    fits = [Fit(0.92, 0, 0), Fit(0.9202, 0, 0), Fit(0.9199, 0, 0)]
    residual, predicted = match.drawn_prediction(fits, drawn, nominal, slopes, 0.92)
    assert predicted == pytest.approx([0.92, 0.9202, 0.9199])
    assert residual == pytest.approx(0, abs=1e-9)


# THRESHOLD SIGMAS FROM THE TABLES

def test_standard_device_takes_the_table_at_its_density():
    mos = decks.Mos("pfet_01v8", 1, 4)
    grid = tables.load_mismatch("pfet_01v8")
    weak, strong = 2e-9 * 0.25, 2e-6 * 0.25
    assert match.device_sigma_mv(mos, weak, "tt") == pytest.approx(
        grid.sigma_dvgs_mv(1, 4, "tt", "weak") / math.sqrt(2))
    assert match.device_sigma_mv(mos, strong, "tt") == pytest.approx(
        grid.sigma_dvgs_mv(1, 4, "tt", "strong") / math.sqrt(2))
    middle = match.device_sigma_mv(mos, math.sqrt(weak * strong), "tt")
    assert middle == pytest.approx((match.device_sigma_mv(mos, weak, "tt") + match.device_sigma_mv(mos, strong, "tt"))
                                   / 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="mismatch_pfet_01v8.csv"):
        match.device_sigma_mv(decks.Mos("pfet_01v8", 1, 4), 5e-8, "tt", tmp_path)


def test_lvt_device_without_its_pair_deck_fails():
    with pytest.raises(MatchError, match="no pair deck of pfet_01v8_lvt 1/0.35"):
        match.device_sigma_mv(decks.Mos("pfet_01v8_lvt", 1, 0.35), 1e-7, "tt", lvt={})


# READING THE RUNS

def test_run_with_a_missing_channel_fails(tmp_path):
    columns = made_up()
    del columns["v(xtb.outn_1)"]
    write_wrdata(tmp_path, columns, 3)
    with pytest.raises(MatchError, match=r"no column 'v\(xtb.outn_1\)'"):
        match.read_outputs(tmp_path, 3)


def test_run_with_a_garbled_line_fails(tmp_path):
    write_wrdata(tmp_path, made_up(), 3)
    path = tmp_path / match.output_files(3)[0]
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MatchError, match="cannot read"):
        match.read_outputs(tmp_path, 3)


def test_run_with_another_sweep_fails():
    columns = made_up()
    columns = {name: values[::2] for name, values in columns.items()}
    with pytest.raises(MatchError, match="the sweep is not"):
        match.read_transfer(columns, 3)


def drawn_log(channels, skip=None, garble=None):
    lines = []
    for channel in range(channels):
        for role, path, mos in match.roles(FOLLOWER):
            if (channel, role) == skip:
                continue
            value = "1.2.3e-03" if (channel, role) == garble else f"{1e-3 * channel:.10e}"
            lines.append(f"{match.instance(channel, path, mos)}[delvto] = {value}")
    return "\n".join(lines) + "\n"


def test_drawn_thresholds_of_every_channel():
    found = match.read_printed(drawn_log(2), FOLLOWER, 2, "delvto")
    assert len(found) == 2 * len(match.roles(FOLLOWER))
    assert found[1, "pull_down_3_n"] == 1e-3


def test_log_without_one_channel_fails():
    with pytest.raises(MatchError, match="no delvto of channel 1's replica_p_n"):
        match.read_printed(drawn_log(2, skip=(1, "replica_p_n")), FOLLOWER, 2, "delvto")


def test_log_with_a_garbled_value_fails():
    with pytest.raises(MatchError, match="cannot read"):
        match.read_printed(drawn_log(2, garble=(0, "bias")), FOLLOWER, 2, "delvto")


# DECKS

def test_sensitivity_deck_moves_every_device_both_ways():
    roles = match.roles(FOLLOWER)
    gate = match.sensitivity_deck(FOLLOWER, TT, "gate")
    model = match.sensitivity_deck(FOLLOWER, TT, "model")
    assert gate.count("vshift_") > 0 and gate.count("alter @v.") == 2 * len(roles)
    assert model.count("alter @m.") == 2 * len(roles) and "vshift_" not in model
    assert f"alter @v.xtb.xc{2 * len(roles)}.xn.vshift_pull_down_6[dc] = -0.002" in gate
    assert ".param MC_MM_SWITCH=0" in gate and ".param MC_MM_SWITCH=1" in match.montecarlo_deck(FOLLOWER, TT, 7)


def test_unknown_shift_fails():
    with pytest.raises(MatchError, match="unknown shift"):
        match.sensitivity_deck(FOLLOWER, TT, "both")


def test_nokit_fails_and_writes_nothing(tmp_path, capsys):
    assert match.main(["--corner", "tt", "--kit", "nokit", "--write", "--data", str(tmp_path),
                       "--folder", str(tmp_path / "runs")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_unknown_corner_fails(capsys):
    assert match.main(["--corner", "tt,nocorner"]) == 1
    assert "unknown corners ['nocorner']" in capsys.readouterr().err


# RUNS

@pytest.fixture
def ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


def test_channels_without_mismatch_fail_on_their_zero_spread(tmp_path, ngspice_present):
    text = match.transfer_deck(FOLLOWER, TT, 3, False, 1, [])
    runner.run_deck(tmp_path, {"run.sp": text}, None, MatchError)
    fits = match.fit_all(match.read_outputs(tmp_path, 3))
    assert 0.85 < fits[0].gain < 1
    with pytest.raises(MatchError, match="spread of exactly zero"):
        match.compare(TT, 1, fits, fits[0].gain, 6e-4)


def test_lvt_pair_deck_against_the_model_card(tmp_path, ngspice_present):
    # The kit draws nfet_01v8_lvt's threshold with 5.456 mV um over sqrt(W L), which is 9.22 mV for one
    # 1/0.35 um device; a pair's sigma over sqrt 2 must be near it, and not off by sqrt 2 or 2.
    mos = decks.Mos("nfet_01v8_lvt", 1, 0.35)
    task = match.Task("pairs", "pairs", match.pair_deck(mos, TT, 1e-7, match.LVT_FIRST_SEED), mos=mos,
                      current_a=1e-7)
    (sigma, _, vgs), _ = match.run_task(task, tmp_path)
    assert sigma / math.sqrt(2) == pytest.approx(5.456 / math.sqrt(0.35), rel=0.15)
    assert 0 < vgs < 0.6
