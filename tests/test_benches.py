import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from sizing import brute_force, decks, kit_header, montecarlo_runs, schematic, sizes

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "fake_comparator.sp"
SIZES = ROOT / "design" / "sizes.toml"
BENCH_NAMES = ("offset", "decision", "wakeup", "preamp", "current", "kickback")

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)[ \t]*$")
ERROR = re.compile(r"(?mi)^\s*error\b.*$")

# Searches at the far plates: the offset bench's, and that of decision and wakeup
OFFSET_END_MV = 512
OFFSET_STEP_MV = 2 * OFFSET_END_MV / 2 ** 10
SEARCH_END_MV = 128
SEARCH_STEP_MV = 2 * SEARCH_END_MV / 2 ** 10
DAC_GAIN = 185 / (185 + 20)  # top-plate capacitance against the stand-in's 20 fF input load

# The stand-in's 0.1 ns output edge is part of every delay read back.
DELAY_TOLERANCE_NS = 0.15


@dataclass
class Run:
    returncode: int
    log: str

    @property
    def figures(self):
        found = {}
        for name, text in FIGURE.findall(self.log):
            try:
                found[name] = float(text)
            except ValueError:
                pass
        return found

    @property
    def errors(self):
        return ERROR.findall(self.log)

    @property
    def voided(self):
        return self.returncode != 0 or bool(self.errors)


def run_bench(folder, bench, comparator=STAND_IN, text=None, *, prefix="cmp_", **params):
    """Runs the bench in `folder` against a stand-in cell, with its includes read in as sign-off reads them,
    or runs `text` as the bench. `params` set the stand-in's parameters, named with `prefix`."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    body = (text or decks.inlined(BENCHES / f"{bench}.sp")).splitlines()[1:]
    deck = [f"* {bench} bench, {Path(comparator).stem}", ".param vdd=1.8", f'.include "{comparator}"']
    # ngspice keeps the last .param of a name, so these override the stand-in's defaults.
    if params:
        deck.append(".param " + " ".join(f"{prefix}{name}={value}" for name, value in params.items()))
    (folder / "run.sp").write_text("\n".join(deck + body) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return Run(done.returncode, done.stdout + done.stderr)


def assert_clean(run, *names):
    assert not run.voided, run.errors or run.log[-2000:]
    missing = [name for name in names if name not in run.figures]
    assert not missing, f"no {missing} in the log"


def assert_voided(run, message, *names):
    assert run.voided, f"the run passed: {run.figures}"
    assert any(message in line for line in run.errors), run.errors
    printed = [name for name in names if name in run.figures]
    assert not printed, f"{printed} printed by a voided run"


# OFFSET

@pytest.mark.parametrize("offset_mv", [3, -7, 460])
def test_offset_reads_back(tmp_path, offset_mv):
    run = run_bench(tmp_path, "offset", offset=f"{offset_mv}m")
    assert_clean(run, "offset_mv")
    assert run.figures["offset_mv"] == pytest.approx(offset_mv, abs=OFFSET_STEP_MV / 2)


# The range ends at 512 mV at the far plates, 462 mV at the stand-in's top plates.
@pytest.mark.parametrize("offset_mv", [463, -600])
def test_offset_fails_when_search_is_pinned(tmp_path, offset_mv):
    run = run_bench(tmp_path, "offset", offset=f"{offset_mv}m")
    assert_voided(run, "pinned at one end", "offset_mv")


def test_offset_fails_without_decision(tmp_path):
    run = run_bench(tmp_path, "offset", dead=1)
    assert_voided(run, "no decision at step", "offset_mv")


def test_offset_fails_with_stuck_outputs(tmp_path):
    run = run_bench(tmp_path, "offset", dead=1, start_p=1)
    assert_voided(run, "pinned at one end", "offset_mv")


def test_offset_fails_on_cut_netlist(tmp_path):
    run = run_bench(tmp_path, "offset", comparator=CASES / "comparator_cut_short.sp")
    assert_voided(run, "Mismatch of .subckt", "offset_mv")


# DECISION

@pytest.mark.parametrize("delay_high_ns, delay_low_ns, offset_mv", [(12, 7, 3), (7, 12, -7)])
def test_decision_takes_slower_side(tmp_path, delay_high_ns, delay_low_ns, offset_mv):
    run = run_bench(tmp_path, "decision", delay_high=f"{delay_high_ns}n", delay_low=f"{delay_low_ns}n",
                    offset=f"{offset_mv}m")
    assert_clean(run, "decision_ns", "decision_high_ns", "decision_low_ns", "trip_mv", "dac_gain")
    figures = run.figures
    assert figures["decision_high_ns"] == pytest.approx(delay_high_ns, abs=DELAY_TOLERANCE_NS)
    assert figures["decision_low_ns"] == pytest.approx(delay_low_ns, abs=DELAY_TOLERANCE_NS)
    assert figures["decision_ns"] == max(figures["decision_high_ns"], figures["decision_low_ns"])
    assert figures["trip_mv"] == pytest.approx(offset_mv, abs=SEARCH_STEP_MV / 2)
    assert figures["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-3)


@pytest.mark.parametrize("fault, message", [
    ({"falls_back_to": 0.48}, "the output that rose fell back"),
    ({"loser_rises_to": 0.52}, "the other output rose"),
    ({"deadband": "1.5m"}, "the output that must rise did not rise"),
    ({"quiet_until": "100n"}, "the previous decision is not the opposite one"),
], ids=["winner_falls_back", "loser_rises", "none_rises", "no_previous_decision"])
def test_decision_fails_on_bad_outputs(tmp_path, fault, message):
    run = run_bench(tmp_path, "decision", **fault)
    assert_voided(run, message, "decision_ns")


# The glitches of the fault cases, kept on the right side of the 0.9 V threshold
@pytest.mark.parametrize("fault", [{"falls_back_to": 0.52}, {"loser_rises_to": 0.48}],
                         ids=["winner_dips", "loser_bumps"])
def test_decision_passes_glitch_inside_threshold(tmp_path, fault):
    assert_clean(run_bench(tmp_path, "decision", **fault), "decision_ns")


def test_decision_fails_when_search_is_pinned(tmp_path):
    run = run_bench(tmp_path, "decision", offset="116m")
    assert_voided(run, "trip point outside the search range", "trip_mv", "decision_ns")


# WAKEUP

@pytest.mark.parametrize("delay_high_ns, delay_low_ns", [(12, 7), (7, 12)])
def test_wakeup_takes_slower_side(tmp_path, delay_high_ns, delay_low_ns):
    run = run_bench(tmp_path, "wakeup", delay_high=f"{delay_high_ns}n", delay_low=f"{delay_low_ns}n")
    assert_clean(run, "wakeup_ns", "wakeup_high_ns", "wakeup_low_ns")
    figures = run.figures
    assert figures["wakeup_high_ns"] == pytest.approx(delay_high_ns, abs=DELAY_TOLERANCE_NS)
    assert figures["wakeup_low_ns"] == pytest.approx(delay_low_ns, abs=DELAY_TOLERANCE_NS)
    assert figures["wakeup_ns"] == max(figures["wakeup_high_ns"], figures["wakeup_low_ns"])


# EN rises 83.28 ns before the third CLK fall (both at 0.9 V). The stand-in
# decides only if EN was already high en_setup before CLK falls, so the pair
# brackets the edge, and the second case proves EN was low before it.
@pytest.mark.parametrize("en_setup_ns, decides", [(83.2, True), (83.4, False)])
def test_wakeup_en_rises_83ns_before_clk_falls(tmp_path, en_setup_ns, decides):
    run = run_bench(tmp_path, "wakeup", en_setup=f"{en_setup_ns}n")
    if decides:
        assert_clean(run, "wakeup_ns")
    else:
        assert_voided(run, "the output that must rise did not rise", "wakeup_ns")


@pytest.mark.xfail(strict=True, reason="the wakeup bench clocks the comparator while EN is low and needs that "
                   "cycle to leave the latch as it was, so a comparator that decides while disabled fails with "
                   "'the previous decision is not the opposite one' though its first decision after EN is right")
def test_wakeup_passes_comparator_deciding_while_disabled(tmp_path):
    assert_clean(run_bench(tmp_path, "wakeup", disabled_decides=1), "wakeup_ns")


# PREAMP

@pytest.mark.parametrize("gain, tau_ns", [(3.4, 6), (10, 2.5)])
def test_preamp_reads_back_gain_and_tau(tmp_path, gain, tau_ns):
    run = run_bench(tmp_path, "preamp", gain=gain, tau=f"{tau_ns}n")
    assert_clean(run, "gain", "tau_ns")
    assert run.figures["gain"] == pytest.approx(gain, rel=0.02)
    assert run.figures["tau_ns"] == pytest.approx(tau_ns, rel=0.02)


def test_preamp_fails_without_preamp_nodes(tmp_path):
    run = run_bench(tmp_path, "preamp", comparator=CASES / "comparator_without_preamp.sp")
    assert_voided(run, "xdut.pap", "gain", "tau_ns")


# CURRENT

@pytest.mark.parametrize("supply_ua", [0, 3])
def test_current_reads_static_current_and_bias(tmp_path, supply_ua):
    # The bias source is drawn from VDD, so it adds its 0.5 uA.
    run = run_bench(tmp_path, "current", supply=f"{supply_ua}u")
    assert_clean(run, "supply_ua")
    assert run.figures["supply_ua"] == pytest.approx(supply_ua + 0.5, rel=0.01, abs=0.005)


# KICKBACK

KICKBACK_FIGURES = ("kickback_mv", "kickback_high_mv", "kickback_low_mv")
CDAC_FF = 185
STAND_IN_CIN_FF = 20


def planted_kickback_mv(high_p=0, high_n=0, low_p=0, low_n=0):
    """Differential step at the top plates, by hand, for charges in fC planted at INP and INN
    at the CLK fall of a high and of a low decision. Each input carries the top plate, the
    stand-in's load and the |Q| / 1 V capacitors that inject the charges."""
    cap_p = CDAC_FF + STAND_IN_CIN_FF + abs(high_p) + abs(low_p)
    cap_n = CDAC_FF + STAND_IN_CIN_FF + abs(high_n) + abs(low_n)
    return (1000 * abs(high_p / cap_p - high_n / cap_n), 1000 * abs(low_p / cap_p - low_n / cap_n))


def planted_charges(**charges_fc):
    return {f"kick_{name}": f"{charge}f" for name, charge in charges_fc.items()}


@pytest.mark.parametrize("charges_fc", [
    {"high_p": 2, "low_p": 2},
    {"high_n": -2, "low_n": -2},
    {"high_p": 1, "high_n": -1, "low_p": -1, "low_n": 1},
    {"high_p": 2, "high_n": 2, "low_p": 2, "low_n": 2},
], ids=["inp", "inn_negative", "differential", "common_mode"])
def test_kickback_reads_back_planted_charge(tmp_path, charges_fc):
    run = run_bench(tmp_path, "kickback", **planted_charges(**charges_fc))
    assert_clean(run, *KICKBACK_FIGURES)
    high_mv, low_mv = planted_kickback_mv(**charges_fc)
    assert run.figures["kickback_high_mv"] == pytest.approx(high_mv, rel=0.01, abs=0.005)
    assert run.figures["kickback_low_mv"] == pytest.approx(low_mv, rel=0.01, abs=0.005)


@pytest.mark.parametrize("charges_fc", [{"high_p": 3, "low_n": 1}, {"high_p": 1, "low_n": 3}],
                         ids=["high_worse", "low_worse"])
def test_kickback_takes_worse_direction(tmp_path, charges_fc):
    run = run_bench(tmp_path, "kickback", **planted_charges(**charges_fc))
    assert_clean(run, *KICKBACK_FIGURES)
    figures = run.figures
    high_mv, low_mv = planted_kickback_mv(**charges_fc)
    assert figures["kickback_high_mv"] == pytest.approx(high_mv, rel=0.01)
    assert figures["kickback_low_mv"] == pytest.approx(low_mv, rel=0.01)
    assert figures["kickback_mv"] == max(figures["kickback_high_mv"], figures["kickback_low_mv"])


# The bench steps the far plates by 2 mV, 1.8 mV at the stand-in's top plates. A
# comparator that does not decide leaves the SR latch on the previous, opposite
# decision, which looks like a decision the wrong way.
@pytest.mark.parametrize("fault, message", [
    ({"dead": 1}, "no decision in the measured cycle"),
    ({"deadband": "5m"}, "the measured cycle did not end in the expected decision"),
    ({"offset": "10m"}, "the measured cycle did not end in the expected decision"),
    ({"offset": "-10m"}, "the measured cycle did not end in the expected decision"),
    ({"quiet_until": "100n"}, "the previous decision is not the opposite one"),
], ids=["dead", "none_in_deadband", "wrong_way_high", "wrong_way_low", "no_previous_decision"])
def test_kickback_fails_without_expected_decision(tmp_path, fault, message):
    run = run_bench(tmp_path, "kickback", **fault)
    assert_voided(run, message, *KICKBACK_FIGURES)


# MISSING COMPARATOR

@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_bench_fails_without_comparator(tmp_path, bench):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no comparator\n")
    run = run_bench(tmp_path, bench, comparator=empty)
    assert run.returncode != 0
    assert any("unknown subckt" in line for line in run.errors), run.errors
    assert not run.figures


# INCLUDES

def test_includes_are_read_into_a_deck_elsewhere(tmp_path):
    run = run_bench(tmp_path, "decision")
    assert_clean(run, "decision_ns", "trip_mv")
    assert not list(tmp_path.glob("*.inc"))
    included = [line for line in (tmp_path / "run.sp").read_text().splitlines() if decks.INCLUDE.match(line)]
    assert included == [f'.include "{STAND_IN}"']


# The bench as written, in a folder without its include files
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_bench_fails_without_its_includes(tmp_path, bench):
    run = run_bench(tmp_path, bench, text=(BENCHES / f"{bench}.sp").read_text())
    assert run.returncode != 0
    assert any("Could not find include file" in line for line in run.errors), run.errors
    assert not run.figures


def test_inliner_refuses_a_missing_include(tmp_path):
    (tmp_path / "bench.sp").write_text("* bench\n.include stimulus.inc\n.end\n")
    with pytest.raises(FileNotFoundError, match="stimulus.inc"):
        decks.inlined(tmp_path / "bench.sp")


def test_inliner_reads_nested_includes_beside_each_file(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "bench.sp").write_text(
        "* bench\n.include 'parts/stimulus.inc'\n.include /opt/kit/models.spice\n.control\n.INC parts/search.inc\n"
        ".endc\n.end\n")
    (tmp_path / "parts" / "stimulus.inc").write_text("Vclk clk 0 1\n.include supplies.inc $ rails\n")
    (tmp_path / "parts" / "supplies.inc").write_text("Vdd vdd 0 1.8\n")
    (tmp_path / "parts" / "search.inc").write_text("let lo = -0.128\n")
    assert decks.inlined(tmp_path / "bench.sp").splitlines() == [
        "* bench", "Vclk clk 0 1", "Vdd vdd 0 1.8", ".include /opt/kit/models.spice", ".control", "let lo = -0.128",
        ".endc", ".end"]


def test_inliner_refuses_an_include_loop(tmp_path):
    (tmp_path / "bench.sp").write_text("* bench\n.include stimulus.inc\n.end\n")
    (tmp_path / "stimulus.inc").write_text(".include clock.inc\n")
    (tmp_path / "clock.inc").write_text(".include stimulus.inc\n")
    with pytest.raises(ValueError, match="includes itself"):
        decks.inlined(tmp_path / "bench.sp")


# TIMES

def moved(bench, line, new):
    text = decks.inlined(BENCHES / f"{bench}.sp")
    assert text.count(line + "\n") == 1, f"{line!r} is not in the {bench} bench once"
    return text.replace(line + "\n", new + "\n")


# Outputs read one cycle early show the full-scale decision before the step, so
# every bench that searches or checks a decision must void its run.
@pytest.mark.parametrize("bench, message, names", [
    ("offset", "pinned at one end", ("offset_mv",)),
    ("decision", "trip point outside the search range", ("trip_mv", "decision_ns")),
    ("wakeup", "trip point outside the search range", ("trip_mv", "wakeup_ns")),
    ("kickback", "the measured cycle did not end in the expected decision", KICKBACK_FIGURES),
])
def test_reading_the_cycle_before_is_caught(tmp_path, bench, message, names):
    text = moved(bench, ".csparam t_read={(nprev+1)*tbit-3.3n}", ".csparam t_read={nprev*tbit-3.3n}")
    assert_voided(run_bench(tmp_path, bench, text=text), message, *names)


# DECKS OF THE BRUTE-FORCE SWEEP
# Written into a folder of their own with the kit's header and the stand-in as
# cells.spice, so only the inlined includes can give them their stimulus.

# the stand-in's defaults: 6 ns delays and time constant, and no current but the bias
@pytest.mark.parametrize("bench, figure, value", [
    ("decision", "decision_ns", 6), ("preamp", "tau_ns", 6), ("current", "supply_ua", 0.5),
])
def test_brute_force_deck_runs_from_its_own_folder(tmp_path, bench, figure, value):
    assert brute_force.BENCH_FIGURES[bench] == (figure,)
    corner = kit_header.corners()["tt"]
    deck = montecarlo_runs.comparator_deck(corner, 1, BENCHES / f"{bench}.sp", mismatch=False)
    result = montecarlo_runs.run(montecarlo_runs.Job(bench, deck, STAND_IN.read_text(), (figure,)), runs=tmp_path)
    assert result.figures[figure] == pytest.approx(value, rel=0.02)
    assert not list((tmp_path / bench).glob("*.inc"))


def test_brute_force_checks_these_benches():
    assert sorted(brute_force.BENCH_FIGURES) == ["current", "decision", "preamp"]


# BENCH TEXT, INCLUDES READ IN

def bench_text(bench):
    return decks.inlined(BENCHES / f"{bench}.sp")


# Benches tested in files of their own, the decks and the conversion command
OWN_TESTS = {"levels": "test_levels_bench.py", "codes": "test_codes_bench.py", "supply": "test_supply_bench.py",
             "latch_in_place": "test_latch_in_place.py", "track": "test_track_bench.py"}
FRONTEND_DECKS = ("codes", "supply")


def test_every_bench_is_checked():
    """The comparator's benches are checked here, and the others in their own tests."""
    assert sorted(path.stem for path in BENCHES.glob("*.sp")) == sorted(BENCH_NAMES + tuple(OWN_TESTS))
    for name in OWN_TESTS.values():
        assert (ROOT / "tests" / name).is_file(), name
    assert sorted(path.stem for path in BENCHES.glob("*.py")) == ["conversion", "track_match"]
    assert (ROOT / "tests" / "test_conversion_bench.py").is_file()
    assert (ROOT / "tests" / "test_track_bench.py").is_file()


@pytest.mark.parametrize("bench", FRONTEND_DECKS)
def test_front_end_deck_fails_without_the_front_end(tmp_path, bench):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no front end\n")
    run = run_bench(tmp_path, bench, empty)
    assert run.returncode != 0
    assert any("unknown subckt" in line for line in run.errors), run.errors
    assert not run.figures


@pytest.mark.parametrize("bench", BENCH_NAMES + FRONTEND_DECKS)
def test_bench_biases_the_comparator_as_sized(bench):
    ibias = sizes.load(SIZES, "comparator")["ibias_ua"]
    sources = [line.split() for line in bench_text(bench).splitlines() if line.lower().startswith("ibias ")]
    assert sources == [["Ibias", "vdd", "ibias", f"{ibias:g}u"]]


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_no_multiplier_on_own_cells_in_bench(bench):
    own = {"comparator"} | {name for name, _, _ in schematic.COMPARATOR}
    for line in bench_text(bench).splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and own & set(words[1:]):
            assert not re.search(r"\bm\s*=", line, re.I), line


@pytest.mark.parametrize("bench", BENCH_NAMES + FRONTEND_DECKS)
def test_bench_runs_one_thread(bench):
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", (BENCHES / f"{bench}.sp").read_text())
    assert control and "set num_threads=1" in control[1].splitlines()
