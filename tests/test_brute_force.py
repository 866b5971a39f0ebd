import pytest

from sizing import brute_force, comparator_model, comparator_search, kit_header, montecarlo_runs, targets
from sizing.netlist import render

CHOSEN = {"input_pair": (1.0, 6), "latch_input": (1.0, 2), "load": (2.0, 1), "tail": (2.0, 4)}
CORNERS = list(kit_header.corners().values())
GOALS = targets.load().comparator
BUDGET = comparator_search.budgets()


def subcircuit(text, name):
    start = text.index(f".SUBCKT {name}\n")
    return text[start:text.index(".ENDS", start)]


def test_wiring_lands_in_the_subcircuit_that_holds_the_net():
    netlist = render(comparator_search.build_sizes(CHOSEN, brute_force.GRID), "plain", "comparator")
    text = brute_force.wired(netlist, {"pap": 20.0, "lat/xn": 11.5})
    assert "cwire_pap pap VSS 20f" in subcircuit(text, "comparator")
    assert "cwire_xn xn vss 11.5f" in subcircuit(text, "latch")
    assert "cwire" not in subcircuit(text, "preamp")


def test_wiring_without_its_subcircuit_fails():
    text = render(comparator_search.build_sizes(CHOSEN, brute_force.GRID), "plain", "comparator")
    text = text.replace(".SUBCKT latch\n", ".SUBCKT other\n")
    with pytest.raises(brute_force.BruteForceError, match="no subcircuit latch"):
        brute_force.wired(text, {"lat/xn": 11.5})


def test_every_corner_gets_its_benches_and_samples():
    made = brute_force.jobs(CHOSEN, CORNERS)
    assert len(made) == len(CORNERS) * (len(brute_force.BENCH_FIGURES) + brute_force.SAMPLES)
    assert len({job.name for job in made}) == len(made)
    assert sum(".option seed=20 " in job.deck for job in made) == len(CORNERS)


def figures(offset=3.0, tau=5.0, decision=15.0, supply=4.0):
    return {"offset_mv": offset, "tau_ns": tau, "decision_ns": decision, "supply_ua": supply}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_judge_takes_the_worst_corner_in_both_orders(order):
    by_corner = {"tt": figures(), "ss": figures(decision=20.5)}
    worst, _, meets = brute_force.judge(CHOSEN, {name: by_corner[name] for name in order}, GOALS, BUDGET)
    assert worst["decision_ns"] == 20.5 and not meets


def test_judge_accepts_the_targets_themselves():
    limits = {figure: target.value for figure, target in GOALS.items()}
    worst, cost, meets = brute_force.judge(CHOSEN, {"tt": figures(limits["offset_mv"], limits["tau_ns"],
                                                                 limits["decision_ns"], limits["supply_ua"])},
                                           GOALS, BUDGET)
    assert meets
    area = comparator_model.gate_area(comparator_search.build_sizes(CHOSEN, brute_force.GRID))
    assert cost == pytest.approx(area / 10000 + limits["supply_ua"] / 8)


def test_figures_follow_the_order_of_the_jobs():
    corners = CORNERS[:2]
    results = []
    for index, _ in enumerate(corners):
        results += [montecarlo_runs.Result("", {"tau_ns": 5 + index}, 1),
                    montecarlo_runs.Result("", {"supply_ua": 4}, 1),
                    montecarlo_runs.Result("", {"decision_ns": 15}, 1)]
        results += [montecarlo_runs.Result("", {"offset_mv": (-1) ** k * (index + 1)}, 1)
                    for k in range(brute_force.SAMPLES)]
    found = brute_force.figures_of(CHOSEN, corners, results)
    assert found[corners[1].name]["tau_ns"] == 6
    # +-2 mV alternating: a sample sigma of 2 sqrt(N / (N - 1))
    n = brute_force.SAMPLES
    assert found[corners[1].name]["offset_mv"] == pytest.approx(2 * (n / (n - 1)) ** 0.5)


def test_benchmark_takes_the_four_committed_targets_in_their_order():
    assert brute_force.check_goals(GOALS) == GOALS
    reordered = dict(reversed(list(GOALS.items())))
    with pytest.raises(brute_force.BruteForceError, match="the targets give supply_ua, decision_ns"):
        brute_force.check_goals(reordered)
    with pytest.raises(brute_force.BruteForceError, match="the targets give offset_mv, tau_ns, decision_ns$"):
        brute_force.check_goals({f: t for f, t in GOALS.items() if f != "supply_ua"})
