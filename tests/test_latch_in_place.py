import math
from pathlib import Path

import pytest

from sizing import comparator_model, decks, kit_header, montecarlo, offset_montecarlo, schematic
from sizing import sizes as sizes_module
from sizing.comparator_model import ModelError, Prediction
from sizing.montecarlo_runs import MonteCarloError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = kit_header.corners()["tt"]
SIZES = sizes_module.load(ROOT / "design" / "sizes.toml", "comparator")
LATCH_INPUT = SIZES["devices"]["latch_input"]


def prediction(terms=None, **values):
    fields = {name: math.nan for name in Prediction.__dataclass_fields__}
    fields.update(corner="tt", terms=terms or {})
    fields.update(values)
    return Prediction(**fields)


def constant_load(gm_us):
    return lambda lift: (0.0, gm_us)


# IN-PLACE GAIN

def test_in_place_gain_against_the_closed_form():
    # A load held at 5 uS: the gain heads for 20 / 5 = 4 from 0.8 x 2 with tau = 40 fF / 5 uS = 8 ns,
    # and the share heads for 1 from 0.8, so each mean over 4 ns is the target less E times the
    # start's distance, E = (tau / T) (1 - exp(-T / tau)).
    mean_gain, mean_share = comparator_model.in_place_gain(2.0, 20.0, 0.0, 0.8, 0.0, 4.0, 40.0, constant_load(5.0))
    held = 2 * (1 - math.exp(-0.5))
    assert mean_gain == pytest.approx(4 - 2.4 * held, rel=1e-12)
    assert mean_share == pytest.approx(1 - 0.2 * held, rel=1e-12)
    assert mean_gain / mean_share == pytest.approx(2.50572, rel=1e-5)


def test_the_capacitance_step_alone_leaves_the_settled_gain():
    mean_gain, mean_share = comparator_model.in_place_gain(2.0, 20.0, 2.0, 0.85, 0.0, 3.0, 37.0, constant_load(8.0))
    assert mean_gain / mean_share == pytest.approx(2.0, rel=1e-12)


def test_a_lift_that_cuts_the_load_raises_the_gain():
    def load(lift):
        return -50 * lift, 10.0 - 100 * lift  # uA, uS

    mean_gain, mean_share = comparator_model.in_place_gain(2.0, 20.0, 0.0, 0.85, 0.06, 3.0, 37.0, load)
    assert mean_gain / mean_share > 2.0
    still, _ = comparator_model.in_place_gain(2.0, 20.0, 0.0, 0.85, 0.0, 3.0, 37.0, load)
    assert mean_gain > still


@pytest.mark.parametrize("share, window_ns, lift_v", [
    (1 + 1e-9, 3.0, 0.05), (0.0, 3.0, 0.05), (0.8, 0.0, 0.05), (0.8, 3.0, -1e-9), (0.8, math.nan, 0.05),
], ids=["share_past_one", "no_share", "no_window", "falling_lift", "window_nan"])
def test_in_place_gain_refuses_what_it_cannot_integrate(share, window_ns, lift_v):
    with pytest.raises(ModelError, match="no in-place gain"):
        comparator_model.in_place_gain(2.0, 20.0, 0.0, share, lift_v, window_ns, 40.0, constant_load(5.0))


def test_a_share_of_one_is_accepted():
    mean_gain, mean_share = comparator_model.in_place_gain(2.0, 20.0, 0.0, 1.0, 0.0, 4.0, 40.0, constant_load(10.0))
    assert (mean_gain, mean_share) == (pytest.approx(2.0, rel=1e-12), pytest.approx(1.0, rel=1e-12))


# OFFSET WITH THE GAIN IN PLACE

def test_offset_divides_the_latch_and_the_loads_share_by_the_gain_in_place():
    # rss(3, 4 x 2 / 4, 12 / 4) = sqrt(22)
    assert comparator_model.offset_sigma(3.0, 4.0, 12.0, 2.0, 4.0) == pytest.approx(math.sqrt(22), rel=1e-12)
    assert comparator_model.offset_sigma(3.0, 4.0, 12.0, 2.0) == pytest.approx(math.sqrt(61), rel=1e-12)


def test_offset_refuses_a_gain_in_place_of_zero():
    with pytest.raises(ModelError, match="must be positive"):
        comparator_model.offset_sigma(3.0, 4.0, 12.0, 2.0, 0.0)


def test_latch_inputs_at_the_trip_point_by_hand():
    # rss(12 x 2 / 4, 4 x 2 x (1 - 2 / 4)) = sqrt(52)
    assert comparator_model.latch_in_place_sigma(4.0, 12.0, 2.0, 4.0) == pytest.approx(math.sqrt(52), rel=1e-12)


# RESET LEVEL AND LIFT FROM THE TABLES

@pytest.fixture(scope="module")
def pfet():
    return comparator_model._lookup("pfet_01v8", "tt", str(comparator_model.tables.DATA))


def test_reset_level_passes_the_tail_charge_over_the_reset(pfet):
    c_tail, reset_ns, vds = 14.0, 83.3, 1.35
    vsg = comparator_model.reset_tail_vsg(pfet, LATCH_INPUT, c_tail, reset_ns, vds)
    side = LATCH_INPUT.w * pfet.table.value("id_w_ua_um", LATCH_INPUT.l, vds, vsg)
    slope = 1 / pfet.table.value("gm_id_per_v", LATCH_INPUT.l, vds, vsg)
    assert 2 * side * reset_ns == pytest.approx(c_tail * slope, rel=2e-3)
    half = comparator_model.reset_tail_vsg(pfet, LATCH_INPUT, c_tail / 2, reset_ns, vds)
    assert half < vsg


def test_source_charge_over_a_small_step(pfet):
    charge = comparator_model.source_charge(pfet, LATCH_INPUT, 1.35, 1.0, 1.01)
    cgs = pfet.table.value("cgs_w_ff_um", LATCH_INPUT.l, 1.35, 1.005)
    assert charge == pytest.approx(LATCH_INPUT.w * cgs * 0.01, rel=1e-3)


def test_model_against_the_attempts_as_drawn():
    """The gain in place and the loads' share, schematic, against the record of the probes without mismatch."""
    _, _, attempts = offset_montecarlo.read_attempts(offset_montecarlo.ATTEMPTS_RECORD)
    drawn = {a.corner: a for a in attempts if a.attempt == "as_drawn"}
    assert set(drawn) == {"tt", "ss", "ff"}
    for name, probe in drawn.items():
        found = comparator_model.predict(SIZES, kit_header.corners()[name], {})
        gain = found.terms["in_place_gain"]
        assert found.settled_gain < gain == pytest.approx(probe.latch_gain, rel=0.15), name
        assert found.settled_gain / gain == pytest.approx(probe.load_share, rel=0.15), name


# BENCH DECKS

@pytest.mark.parametrize("samples", [19, 61])
def test_bench_sample_count_past_its_bounds_is_refused(samples):
    with pytest.raises(MonteCarloError, match="takes 20 to 60"):
        offset_montecarlo.in_place_jobs(TT, samples, "")


def test_bench_decks_carry_seeds_1_to_20_with_mismatch():
    made = offset_montecarlo.in_place_jobs(TT, 20, "cells")
    assert [job.name for job in made] == [f"latch_in_place_tt_seed{seed}" for seed in range(1, 21)]
    body = decks.inlined(offset_montecarlo.LATCH_IN_PLACE_BENCH).splitlines()[1:]
    for seed, job in enumerate(made, 1):
        assert kit_header.header(TT, True, seed) in job.deck
        assert job.deck.rstrip("\n").endswith("\n".join(body))
        assert job.figures == ("offset_mv", "latch_mv")
    assert "echo latch_mv = $&latch" in made[0].deck
    includes = [line.split()[1] for line in made[0].deck.splitlines() if line.lower().startswith(".include")]
    assert [name for name in includes if not name.startswith("/")] == ["cells.spice"]


def test_attempt_decks_run_without_mismatch():
    made = offset_montecarlo.attempt_jobs(SIZES, TT, 5.3)
    assert len(made) == len(offset_montecarlo.ATTEMPTS) * len(offset_montecarlo.PLANTS) + 2
    for job in made:
        assert ".param MC_MM_SWITCH=0" in job.deck
        assert ".param MC_MM_SWITCH=1" not in job.deck


def subcircuit(netlist, name):
    start = netlist.index(f".SUBCKT {name}\n")
    return netlist[start:netlist.index(".ENDS", start)]


def test_as_drawn_without_a_plant_is_the_schematic():
    found = offset_montecarlo.attempt_cells(SIZES, "as_drawn", "none")
    assert found == decks.plain(schematic.modules(SIZES, schematic.COMPARATOR), "comparator")


def test_latch_plant_sits_on_one_side_of_the_latch_input():
    latch = subcircuit(offset_montecarlo.attempt_cells(SIZES, "as_drawn", "latch"), "latch")
    assert "Vplant inp_planted inp 5m" in latch
    assert latch.count("+ xn inp_planted tail vdd") == LATCH_INPUT.fingers
    assert latch.count("+ xp inn tail vdd") == LATCH_INPUT.fingers


def test_load_plant_sits_on_one_load():
    preamp = subcircuit(offset_montecarlo.attempt_cells(SIZES, "as_drawn", "load"), "preamp")
    assert "Vplant outn_planted outn 5m" in preamp
    assert "+ outn outn_planted vdd vdd" in preamp
    assert "+ outp outp vdd vdd" in preamp


@pytest.mark.parametrize("attempt, lines", [
    ("fixed_gate", ["Cpap pap VSS 5.3f", "Cpan pan VSS 5.3f"]),
    ("lift_copy", ["Etail tail_copy VSS tail_latch VSS 1", "Bx x_mean VSS v = (v(xn_latch) + v(xp_latch)) / 2",
                   "+ x_mean pap tail_copy VDD", "+ x_mean pan tail_copy VDD"]),
    ("kickback_copy", ["Exn xn_copy VSS xn_latch VSS 1", "Exp xp_copy VSS xp_latch VSS 1",
                       "+ xn_copy pap tail_copy VDD", "+ xp_copy pan tail_copy VDD"]),
])
def test_attempt_buffers_the_latch_inputs(attempt, lines):
    netlist = offset_montecarlo.attempt_cells(SIZES, attempt, "latch", 5.3)
    comparator = subcircuit(netlist, "comparator")
    assert "Epap pap_latch VSS pap VSS 1" in comparator
    assert f"+ {offset_montecarlo.BUFFERED_LATCH} \n+ latch" in comparator
    for line in lines:
        assert line in comparator, line
    assert "+ inp inn clk outp outn vdd vss tail xn xp \n" in subcircuit(netlist, "latch")
    assert "Vplant inp_planted inp 5m" in subcircuit(netlist, "latch")


@pytest.mark.parametrize("attempt, plant, gate_ff, message", [
    ("wider_tail", "none", 5.3, "unknown attempt"),
    ("as_drawn", "pair", 5.3, "unknown plant"),
    ("fixed_gate", "none", math.nan, "a fixed gate of nan fF"),
    ("fixed_gate", "none", 0.0, "a fixed gate of 0.0 fF"),
])
def test_attempt_netlist_refuses(attempt, plant, gate_ff, message):
    with pytest.raises(MonteCarloError, match=message):
        offset_montecarlo.attempt_cells(SIZES, attempt, plant, gate_ff)


# READING THE BENCH'S RUNS

def write_logs(folder, samples, replaced=None, skipped=()):
    for seed in range(1, samples + 1):
        if seed in skipped:
            continue
        run = folder / f"latch_in_place_tt_seed{seed}"
        run.mkdir(parents=True)
        text = f"offset_mv = {0.5 * seed:g}\nlatch_mv = {-seed:g}\n"
        if replaced and replaced[0] == seed:
            text = (CASES / replaced[1]).read_text()
        (run / "run.log").write_text(text)
    return folder


def test_bench_logs_read_back(tmp_path):
    values = offset_montecarlo.read_in_place(write_logs(tmp_path, 20), "tt", 20)
    assert values["offset_mv"][:3] == (0.5, 1.0, 1.5)
    assert values["latch_mv"][-1] == -20


@pytest.mark.parametrize("change, message", [
    ({"skipped": (7,)}, "seed7/run.log: no such run log"),
    ({"replaced": (4, "latch_in_place_no_latch.txt")}, "0 latch_mv lines"),
    ({"replaced": (4, "latch_in_place_garbled.txt")}, "cannot read latch_mv"),
    ({"replaced": (4, "latch_in_place_no_decision.txt")}, "the run failed: error: no decision"),
], ids=["sample_missing", "figure_missing", "garbled_line", "failed_run"])
def test_bad_bench_logs_fail(tmp_path, change, message):
    with pytest.raises(MonteCarloError, match=message):
        offset_montecarlo.read_in_place(write_logs(tmp_path, 20, **change), "tt", 20)


def test_sigma_over_the_samples_by_hand():
    # 20 samples of +-1 and +-3 in equal numbers: mean 0, sum of squares 100, sigma sqrt(100 / 19)
    latch = [1.0, -1.0, 3.0, -3.0] * 5
    values = {"offset_mv": [0.5 * v for v in latch], "latch_mv": latch}
    found = offset_montecarlo.in_place_comparisons("tt", values, prediction({"latch_in_place_mv": 2.3},
                                                                            offset_mv=1.15))
    by_circuit = {c.circuit: c for c in found}
    assert by_circuit["latch_in_place"].sigma_mv == pytest.approx(math.sqrt(100 / 19), rel=1e-12)
    assert by_circuit["comparator"].sigma_mv == pytest.approx(0.5 * math.sqrt(100 / 19), rel=1e-12)
    assert by_circuit["latch_in_place"].predicted_mv == 2.3
    assert [c.verdict for c in found] == ["agrees", "agrees"]


def test_comparison_without_the_predicted_term_is_a_miss():
    values = {"offset_mv": list(range(20)), "latch_mv": list(range(20))}
    found = offset_montecarlo.in_place_comparisons("tt", values, prediction(offset_mv=6.0))
    assert found[1].circuit == "latch_in_place" and found[1].verdict == "miss"


# ATTEMPTS

def attempt_runs(corner="tt", unmoved=None):
    figures = {f"attempt_{corner}_preamp_none": {"offset_mv": 0.1}, f"attempt_{corner}_preamp_load": {"offset_mv": -1.9}}
    for attempt in offset_montecarlo.ATTEMPTS:
        figures[f"attempt_{corner}_{attempt}_none"] = {"offset_mv": 0.25, "latch_mv": 0.5}
        figures[f"attempt_{corner}_{attempt}_latch"] = {"offset_mv": -1.75, "latch_mv": -3.8}
        figures[f"attempt_{corner}_{attempt}_load"] = {"offset_mv": -1.25, "latch_mv": 0.7}
    if unmoved:
        figures[f"attempt_{corner}_{unmoved}_latch"]["offset_mv"] = 0.25
    return figures


def test_attempt_figures_by_hand():
    found = offset_montecarlo.attempt_figures("tt", attempt_runs())
    assert [a.attempt for a in found] == list(offset_montecarlo.ATTEMPTS)
    first = found[0]
    assert first.latch_gain == pytest.approx(5.0 / 2.0, rel=1e-12)  # the trip moved 2 mV against 5 mV planted
    assert first.fall_gain == pytest.approx(4.3 / 2.0, rel=1e-12)
    assert first.load_share == pytest.approx(1.5 / 2.0, rel=1e-12)


def test_attempt_without_a_run_fails():
    figures = attempt_runs()
    del figures["attempt_tt_lift_copy_load"]
    with pytest.raises(MonteCarloError, match="no offset_mv of the run attempt_tt_lift_copy_load"):
        offset_montecarlo.attempt_figures("tt", figures)


def test_attempt_whose_plant_does_not_move_fails():
    with pytest.raises(MonteCarloError, match="fixed_gate at tt: a plant that does not move"):
        offset_montecarlo.attempt_figures("tt", attempt_runs(unmoved="fixed_gate"))


def test_attempt_whose_load_plant_does_not_move_the_preamp_fails():
    figures = attempt_runs()
    figures["attempt_tt_preamp_load"]["offset_mv"] = 0.1
    with pytest.raises(MonteCarloError, match="the preamplifier alone at tt: a plant that does not move"):
        offset_montecarlo.attempt_figures("tt", figures)


def test_attempts_record_reads_back(tmp_path):
    attempts = offset_montecarlo.attempt_figures("tt", attempt_runs()) + [
        offset_montecarlo.model_attempt(prediction({"in_place_gain": 2.35}, settled_gain=2.08))]
    path = tmp_path / "attempts.csv"
    offset_montecarlo.write_attempts(path, "python -m sizing.montecarlo latch-in-place --corner tt --samples 20 "
                                     "--write", "schematic of design/sizes.toml at commit eaf141a", attempts)
    command, source, found = offset_montecarlo.read_attempts(path)
    assert command.startswith("python -m sizing.montecarlo latch-in-place")
    assert source.endswith("commit eaf141a")
    assert [a.attempt for a in found] == [*offset_montecarlo.ATTEMPTS, "model"]
    assert found[-1].load_share == pytest.approx(2.08 / 2.35, rel=1e-5)
    assert "| tt | model | 2.08 | 2.35 | 0.885 |" in offset_montecarlo.attempt_table_text(found)


@pytest.mark.parametrize("case, message", [
    ("latch_in_place_attempts_garbled.csv", "cannot read 'tt,as_drawn,2.15,2.5.8,0.828'"),
    ("latch_in_place_attempts_unknown.csv", "cannot read 'tt,bigger_tail"),
    ("latch_in_place_attempts_no_source.csv", "no source in the record's heading"),
    ("no_such_record.csv", "cannot read"),
])
def test_bad_attempts_record_fails(case, message):
    with pytest.raises(MonteCarloError, match=message):
        offset_montecarlo.read_attempts(CASES / case)


# COMMAND LINE

@pytest.mark.parametrize("arguments, message", [
    (["--samples", "19"], "takes 20 to 60"),
    (["--corner", "tt,xx"], "unknown corner 'xx'"),
    (["--jobs", "0"], "one run at once or more"),
])
def test_command_line_refuses_before_it_runs(tmp_path, capsys, arguments, message):
    assert montecarlo.main(["latch-in-place", "--runs", str(tmp_path), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
