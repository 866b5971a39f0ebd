import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing import decks, runner, trackhold_match, trackhold_search
from sizing import track_bench as bench
from sizing.track_bench import BenchError
from test_benches import Run, assert_clean, assert_voided

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "phase_frontend.toml"
TRACK_HOLD = CASES / "track_hold_stand_in.sp"
CDAC = CASES / "levels_cdac.sp"
MATCH_STAND_IN = CASES / "track_match_stand_in.sp"
HEADER = CASES / "standin_header.spice"

FIGURES = ("settle_mv", "droop_mv", "supply_ua")

# The stand-in cdac's 20 units and the bench's comparator load, a side
UNIT_FF = 9.24
CIN_FF = 92
ATTENUATION = 20 * UNIT_FF / (20 * UNIT_FF + CIN_FF)

# Hold node reads: the reference at the end of the track cycle and CLK falling in cycle 5
HOLD_FF = 500
T_SETTLED_NS = trackhold_search.TBIT_NS - 1
T_LAST_NS = 5 * trackhold_search.TBIT_NS + trackhold_search.CLK_FALL_NS
IBIAS_UA = 0.025


def spec_limit(name, figure):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    if name not in rows:
        pytest.fail(f"no [[spec]] row named {name} in {CONFIG.name}")
    assert rows[name]["figure"] == figure
    return rows[name]["max"]


def stand_in_changed(folder, old, new, count=1):
    text = TRACK_HOLD.read_text()
    assert text.count(old) == count, f"{old!r} is not in the stand-in {count} times"
    path = folder / "track_hold_changed.sp"
    path.write_text(text.replace(old, new))
    return path


def run_track(folder, track_hold=TRACK_HOLD, text=None, cdac=CDAC, **params):
    """The track bench against the track_hold and cdac stand-ins, `params` overriding the stand-in's th_ ones."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    body = (text or decks.inlined(bench.TRACK)).splitlines()[1:]
    deck = ["* track bench, stand-ins", ".param vdd=1.8", f'.include "{track_hold}"', f'.include "{cdac}"']
    if params:
        deck.append(".param " + " ".join(f"th_{name}={value}" for name, value in params.items()))
    (folder / "run.sp").write_text("\n".join(deck + body) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return Run(done.returncode, done.stdout + done.stderr)


def ideal_stand_in(folder):
    text = TRACK_HOLD.read_text()
    for side in "pn":
        line = next(line for line in text.splitlines() if line.startswith(f"Bdrive_{side} "))
        text = text.replace(line, f"Vdrive_{side} aim{side} OUT{side.upper()} 0")
    path = folder / "track_hold_ideal.sp"
    path.write_text(text)
    return path


def hand_droop_mv(hold_v, leak_ohms):
    tau = leak_ohms * HOLD_FF * 1e-15
    return 1000 * hold_v * (1 - math.exp(-(T_LAST_NS - T_SETTLED_NS) * 1e-9 / tau))


def leak_for(droop_mv, hold_v):
    return (T_LAST_NS - T_SETTLED_NS) * 1e-9 / (-math.log(1 - droop_mv / 1000 / hold_v)) / (HOLD_FF * 1e-15)


def inputs():
    return trackhold_search.tile_inputs(5.625)


# IDEAL FOLLOWERS

def test_ideal_source_passes(tmp_path):
    run = run_track(tmp_path, ideal_stand_in(tmp_path))
    assert_clean(run, *FIGURES, "final_mv")
    assert run.figures["settle_mv"] < 0.01 * spec_limit("th_settle", "track.settle_mv")
    assert run.figures["droop_mv"] < 0.01 * spec_limit("th_droop", "track.droop_mv")
    assert run.figures["final_mv"] < 0.01


# SETTLING

# An error on OUTP while the top reset opens is frozen into TOPP as the attenuation times the error,
# with the opposite sign once OUTP is back.
@pytest.mark.parametrize("deltas_mv", [{2: 1.0, 4: 0.5}, {2: 0.5, 4: 1.0}, {1: -0.8, 5: 0.3}],
                         ids=["cycle_2_worse", "cycle_4_worse", "negative_worse"])
def test_settle_reads_frozen_error(tmp_path, deltas_mv):
    run = run_track(tmp_path, **{f"delta_{cycle}": f"{value}m" for cycle, value in deltas_mv.items()})
    assert_clean(run, *FIGURES, *(f"settle_{cycle}_mv" for cycle in range(1, 6)))
    for cycle in range(1, 6):
        expected = -ATTENUATION * deltas_mv.get(cycle, 0)
        assert run.figures[f"settle_{cycle}_mv"] == pytest.approx(expected, abs=0.005), cycle
    worst = ATTENUATION * max(abs(value) for value in deltas_mv.values())
    assert run.figures["settle_mv"] == pytest.approx(worst, rel=0.01)


@pytest.mark.parametrize("factor", [1.05, 0.95], ids=["above", "below"])
def test_settle_against_limit(tmp_path, factor):
    limit = spec_limit("th_settle", "track.settle_mv")
    run = run_track(tmp_path, delta_3=f"{factor * limit / ATTENUATION:.6g}m")
    assert_clean(run, *FIGURES)
    assert run.figures["settle_mv"] == pytest.approx(factor * limit, rel=0.01)
    assert (run.figures["settle_mv"] > limit) == (factor > 1)


# The output slews at 0.36 uA. Cycle 2's sample step of 0.17 V is still short when the top reset
# opens, yet every output is back on its settled value long before CLK falls.
def test_slow_slew_fails_settle_though_settled_at_clk(tmp_path):
    run = run_track(tmp_path, islew="0.36u")
    assert_clean(run, *FIGURES, "final_mv")
    assert run.figures["settle_mv"] > 10 * spec_limit("th_settle", "track.settle_mv")
    assert run.figures["final_mv"] < 0.01


# HOLD DROOP

@pytest.mark.parametrize("side, factor", [("p", 1.05), ("p", 0.95), ("n", 1.05), ("n", 0.95)],
                         ids=["hp_above", "hp_below", "hn_above", "hn_below"])
def test_leaking_hold_node_against_droop_limit(tmp_path, side, factor):
    limit = spec_limit("th_droop", "track.droop_mv")
    # The worst node of a side is the one that holds the most: IIP on the P side, QIN on the N side.
    held = inputs()["ip"] if side == "p" else inputs()["qn"]
    leak = leak_for(factor * limit, held)
    run = run_track(tmp_path, **{f"leak_{side}": f"{leak:.6g}"})
    assert_clean(run, *FIGURES)
    assert run.figures["droop_mv"] == pytest.approx(hand_droop_mv(held, leak), rel=0.01)
    assert (run.figures["droop_mv"] > limit) == (factor > 1)


def test_fails_without_hold_nodes(tmp_path):
    stand_in = TRACK_HOLD.read_text()
    stand_in = re.sub(r"\bhp\b", "top_p", re.sub(r"\bhn\b", "top_n", stand_in))
    path = tmp_path / "track_hold_no_hold_nodes.sp"
    path.write_text(stand_in)
    assert_voided(run_track(tmp_path, path), "no hold node hp or hn", *FIGURES)


# SUPPLY

# VDD to VSS through 1.8 Mohm is 1 uA, and IBIAS adds its 25 nA; the extra current follows INP or INN,
# so either channel can be the larger.
@pytest.mark.parametrize("follows", ["inp", "inn"])
def test_supply_takes_larger_channel(tmp_path, follows):
    run = run_track(tmp_path, load="1.8meg", **{f"from_{follows}": "1u"})
    assert_clean(run, *FIGURES, "supply_i_ua", "supply_q_ua")
    given = inputs()
    side = "p" if follows == "inp" else "n"
    expected = {channel: 1 + IBIAS_UA + given[channel + side] for channel in "iq"}
    assert run.figures["supply_i_ua"] == pytest.approx(expected["i"], rel=1e-3)
    assert run.figures["supply_q_ua"] == pytest.approx(expected["q"], rel=1e-3)
    assert run.figures["supply_ua"] == pytest.approx(max(expected.values()), rel=1e-3)
    assert (expected["i"] > expected["q"]) == (follows == "inp")


# FAULTS THAT VOID A RUN

def test_fails_when_ideal_sources_are_not_set(tmp_path):
    text = decks.inlined(bench.TRACK)
    assert text.count("alter vref_ip dc = $&out_ip\n") == 1
    run = run_track(tmp_path, text=text.replace("alter vref_ip dc = $&out_ip\n", ""))
    assert_voided(run, "the ideal sources are", *FIGURES)


def test_fails_on_a_failed_measure(tmp_path):
    text = decks.inlined(bench.TRACK)
    assert text.count("tran 0.1n $&t_stop\n") == 1
    run = run_track(tmp_path, text=text.replace("tran 0.1n $&t_stop\n", "tran 0.1n 700n\n"))
    assert_voided(run, "failed at CLK falling in cycle 4", *FIGURES)


def test_fails_without_cdac_top_plates(tmp_path):
    cut = tmp_path / "cdac_cut.sp"
    cut.write_text(CDAC.read_text().replace("+ RST TOPP TOPN VDD VSS", "+ RST TOPN VDD VSS"))
    run = run_track(tmp_path, cdac=cut)
    assert run.returncode != 0
    assert 'Too many parameters for subcircuit type "cdac"' in run.log
    assert not run.figures


# BENCH TEXT

def test_bench_runs_one_thread():
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", bench.TRACK.read_text())
    assert control and "set num_threads=1" in control[1].splitlines()


def test_stimulus_is_current():
    assert bench.STIMULUS.read_text() == bench.stimulus_text(), f"run `{bench.COMMAND} stimulus`"


def test_stimulus_inputs_at_worst_phase():
    text = bench.STIMULUS.read_text()
    assert "* 5.625 degrees, each side 0.1 to 0.45 V" in text
    for net, value in (("iip", 0.275 + 0.175 * math.cos(math.radians(5.625))),
                       ("iin", 0.275 - 0.175 * math.cos(math.radians(5.625))),
                       ("qip", 0.275 + 0.175 * math.sin(math.radians(5.625))),
                       ("qin", 0.275 - 0.175 * math.sin(math.radians(5.625)))):
        found = re.search(rf"(?m)^V{net} {net} 0 (\S+)$", text)
        assert found and float(found[1]) == pytest.approx(value, abs=1e-6), net


def test_settle_limit_read_from_config(tmp_path):
    assert bench.settle_limit() == spec_limit("th_settle", "track.settle_mv")
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "th_settle"\nfigure = "track.droop_mv"\nmax = 1\n')
    with pytest.raises(BenchError, match="no th_settle row"):
        bench.settle_limit(other)
    other.write_text('[[spec]\nname = "th_settle"\n')
    with pytest.raises(BenchError, match="cannot read"):
        bench.settle_limit(other)


# TRACK_MATCH

def match_folder(folder, channels=trackhold_match.CHANNELS, other=None, edit=None):
    """Runs the match deck on the stand-ins, channel `other` at the other gain; the bench's own reading
    and figures follow."""
    text = bench.match_deck(HEADER, MATCH_STAND_IN, channels, ibias_na=25)
    if other is not None:
        line = f"Xc{other} HP HN track en ibias_{other} outp_{other} outn_{other} vdd VSS track_hold\n"
        assert text.count(line) == 1
        text = text.replace(line, line.replace("track_hold\n", "track_hold_other\n"))
    if edit:
        text = edit(text)
    runner.run_deck(folder, {bench.MATCH_DECK: text}, 120, BenchError, deck=bench.MATCH_DECK)
    return folder


def hand_match_pct(gain, other_gain, channels=trackhold_match.CHANNELS):
    mean = ((channels - 1) * gain + other_gain) / channels
    return 100 * abs(other_gain - gain) / mean


@pytest.mark.parametrize("other_gain", [0.995, 0.985], ids=["other_higher", "other_lower"])
def test_match_takes_worst_pair(tmp_path, other_gain):
    folder = match_folder(tmp_path, other=7, edit=lambda text: text.replace(
        "* INPUTS\n", f".param th_gain_other={other_gain}\n* INPUTS\n"))
    found = bench.match_figures(bench.read_match(folder))
    assert found["gain_match_pct"] == pytest.approx(hand_match_pct(0.99, other_gain), rel=1e-5)
    low, high = (found["worst_low_channel"], found["worst_high_channel"])
    assert (high if other_gain > 0.99 else low) == 7
    assert found["gain_mean"] == pytest.approx(((trackhold_match.CHANNELS - 1) * 0.99 + other_gain)
                                               / trackhold_match.CHANNELS, rel=1e-6)


def test_match_picks_worst_of_unequal_gains_both_orders():
    vd = trackhold_match.sweep()
    for gains in ([0.97, 0.99, 0.98, 0.975], [0.99, 0.97, 0.975, 0.98]):
        outp = np.array([0.275 + gain * vd / 2 for gain in gains])
        outn = np.array([0.275 - gain * vd / 2 for gain in gains])
        transfer = trackhold_match.Transfer(vd, 0.275 + vd / 2, 0.275 - vd / 2, outp, outn)
        found = bench.match_figures(transfer)
        assert found["gain_match_pct"] == pytest.approx(100 * 0.02 / np.mean(gains), rel=1e-9)
        assert (found["worst_low_channel"], found["worst_high_channel"]) == (gains.index(0.97), gains.index(0.99))


@pytest.mark.parametrize("factor", [1.02, 0.98], ids=["above", "below"])
def test_match_against_limit(tmp_path, factor):
    limit = spec_limit("th_gain_match", "track_match.gain_match_pct")
    # One channel at 0.99 (1 + x) has a difference of 100 x / (1 + x / 30) % against the others.
    x = factor * limit / 100
    x = x / (1 - x / trackhold_match.CHANNELS)
    folder = match_folder(tmp_path, other=0, edit=lambda text: text.replace(
        "* INPUTS\n", f".param th_gain_other={0.99 * (1 + x):.12g}\n* INPUTS\n"))
    found = bench.match_figures(bench.read_match(folder))
    assert found["gain_match_pct"] == pytest.approx(factor * limit, rel=1e-4)
    assert (found["gain_match_pct"] > limit) == (factor > 1)


def test_match_fails_without_spread(tmp_path):
    folder = match_folder(tmp_path)
    with pytest.raises(BenchError, match="spread of zero"):
        bench.match_figures(bench.read_match(folder))


def test_match_fails_with_an_instance_missing(tmp_path):
    line = "Xc12 HP HN track en ibias_12 outp_12 outn_12 vdd VSS track_hold\n"
    with pytest.raises(BenchError, match="xtb.outp_12"):
        folder = match_folder(tmp_path, other=3, edit=lambda text: text.replace(line, ""))
        bench.read_match(folder)


def test_match_fails_on_a_garbled_deck_line(tmp_path):
    line = "Xc5 HP HN track en ibias_5 outp_5 outn_5 vdd VSS track_hold\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        match_folder(tmp_path, other=3, edit=lambda text: text.replace(line, "Xc5 HP HN track en ibias_5 outp_5\n"))


def test_match_fails_on_a_garbled_output_line(tmp_path):
    folder = match_folder(tmp_path, other=3)
    first = folder / trackhold_match.output_files(trackhold_match.CHANNELS)[0]
    lines = first.read_text().splitlines()
    lines[4] = lines[4][: len(lines[4]) // 2] + " x"
    first.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="cannot read|values for"):
        bench.read_match(folder)


def test_match_command_fails_without_spread(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{MATCH_STAND_IN}"\n')
    environ = {"SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "tt"}
    assert bench.match_main(environ) == 1
    out = capsys.readouterr().out
    assert "error:" in out and "spread of zero" in out
    assert "gain_match_pct" not in out


def test_match_command_needs_signoff(tmp_path, capsys):
    assert bench.match_main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in capsys.readouterr().out


# PLANTED FAULT

FAULT = ROOT / "tests" / "faults" / "follower_class_a.patch"


def test_class_a_fault_is_a_mirror_at_the_pull_up_current(tmp_path):
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug:")
    for part in ("sizing", "design"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("from sizing import schematic, sizes, trackhold_circuits\n"
              "devices = schematic.flat_devices('track_hold')\n"
              "follower = trackhold_circuits.read_sizes()[0]\n"
              "section = sizes.load(trackhold_circuits.SIZES, 'track_hold')['devices']\n"
              "for side in ('sp', 'sn'):\n"
              "    keys = [key for path, (key, nets) in devices.items() if path.startswith(side + '/mpu')\n"
              "            and nets[1:] == ('IBIAS', 'VDD', 'VDD')]\n"
              "    fingers = sum(section[key].fingers for key in keys)\n"
              "    print(side, sum(key == 'pull_up' for key, _ in devices.values()),\n"
              "          fingers * follower.iref_ua, follower.mirror('source') * follower.copies('pull_up'))\n")
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-c", script], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2, done.stdout
    for line in lines:
        side, pull_ups, mirrored_ua, pull_up_ua = line.split()
        assert int(pull_ups) == 0, side
        assert float(mirrored_ua) == pytest.approx(float(pull_up_ua)) == pytest.approx(0.6), side
