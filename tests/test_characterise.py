import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing import (
    characterisation, gmid_tables, kit_header, mim_tables, mismatch_tables, runner, stats, switch_tables, table_checks,
    tables,
)
from sizing.characterisation import CharacteriseError
from sizing.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


# MODEL HEADER

@pytest.mark.parametrize("fixture, corner, mismatch, seed", [
    ("signoff_header_ss.sp", "ss", False, 1),
    ("signoff_header_tt_sample_2.sp", "tt", True, 2),
])
def test_header_is_the_one_signoff_writes(fixture, corner, mismatch, seed):
    expected = (FIXTURES / fixture).read_text().splitlines()[1:]
    written = kit_header.header(kit_header.corners()[corner], mismatch, seed).splitlines()
    assert written == [line.replace("/opt/pdk", os.environ["PDK_ROOT"]) for line in expected]


def test_header_of_unknown_kit_fails():
    with pytest.raises(SizesError, match="unknown kit 'nokit'"):
        kit_header.header(kit_header.corners()["tt"], kit="nokit")


def test_corners_come_from_the_limits():
    corners = kit_header.corners()
    assert [(c.name, c.process, c.temp, c.vdd) for c in corners.values()] == [
        ("tt", "tt", 27, 1.8), ("ss", "ss", 85, 1.8), ("ff", "ff", -40, 1.8)]


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SizesError, match="no \\[\\[corner\\]\\] tables"):
        kit_header.corners(path)


# DECK WRITERS

def deck_texts(writer):
    corner = kit_header.corners()["tt"]
    return [
        gmid_tables.gmid_deck("pfet_01v8", corner, 0.5, writer),
        mismatch_tables.mismatch_deck("nfet_01v8", corner, 0.42, 0.15, "weak", 7, writer, pairs=3),
    ]


def test_hdl21_and_plain_writers_give_the_same_decks():
    assert HDL21_PYTHON.exists(), "the Hdl21 venv is missing; run `make venvs`"
    script = (
        "import json, sys; sys.path.insert(0, 'tests'); from test_characterise import deck_texts; "
        "print(json.dumps(deck_texts('hdl21')))"
    )
    done = subprocess.run([str(HDL21_PYTHON), "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert json.loads(done.stdout) == deck_texts("plain")


def test_decks_hold_the_sizes_and_the_sweep():
    gmid, mismatch = deck_texts("plain")
    assert "+ sky130_fd_pr__pfet_01v8\n+ w=2 l=0.5 " in gmid
    assert gmid.count("dc v.xtb.vvg 0 1.8 0.01") == 4
    assert ".param MC_MM_SWITCH=0" in gmid and ".param MC_MM_SWITCH=1" in mismatch
    assert ".option seed=7 " in mismatch
    assert mismatch.count("+ sky130_fd_pr__nfet_01v8\n+ w=0.42 l=0.15 ") == 2
    assert mismatch.count("\nxp") == 3


# READING RUNS

def test_wrdata_reads_back(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" v-sweep  v(a)  v(b)\n 0 1 2\n 1 3 4\n")
    assert runner.read_wrdata(path)["v(b)"].tolist() == [2, 4]


@pytest.mark.parametrize("text, message", [
    (None, "wrote no such file"),
    (" v-sweep v(a)\n", "no data rows"),
    (" v-sweep v(a)\n 0 1\n 1\n", "1 values for 2 columns"),
    (" v-sweep v(a)\n 0 x\n", "cannot read"),
    (" v-sweep v(a)\n 0 nan\n", "not finite"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(runner.RunError, match=message):
        runner.read_wrdata(path)


def fake_pair_outputs(shifts_mv, slope=20.0, current=1e-6, centre=0.6, device="nfet_01v8"):
    """A run's id files for pairs whose currents are exp(slope (vgs - centre - shift))."""
    pairs = len(shifts_mv) // 2
    gate = np.linspace(centre - 0.2, centre + 0.2, 101)
    columns = {"v-sweep": gate}
    for path, shift in zip(mismatch_tables.pair_devices(pairs), shifts_mv):
        columns[characterisation.probe(device, path, "id")] = current * np.exp(slope * (gate - centre - 1e-3 * shift))
    names = mismatch_tables.mismatch_outputs(pairs)
    return {name: columns for name in names}


def test_pair_statistics_recover_known_shifts():
    w, l = 1.0, 1.0
    current = mismatch_tables.DENSITIES["nfet_01v8"]["strong"] * w / l
    shifts = [10.0, -10.0, 4.0, 0.0, -3.0, 3.0]
    dvgs, did, vgs, gm_id = mismatch_tables.pair_statistics(
        "nfet_01v8", w, l, "strong", fake_pair_outputs(shifts, current=current), 3)
    assert dvgs == pytest.approx([20.0, 4.0, -6.0], abs=0.05)
    assert did == pytest.approx([200 * math.tanh(-20 * d / 2e3) for d in (20.0, 4.0, -6.0)], rel=1e-3)
    assert gm_id == pytest.approx(20.0, rel=1e-3)
    assert vgs == pytest.approx(0.6, abs=1e-3)


def test_pair_statistics_fail_outside_the_sweep():
    outputs = fake_pair_outputs([300.0, 0.0], current=mismatch_tables.DENSITIES["nfet_01v8"]["strong"])
    with pytest.raises(CharacteriseError, match="does not cross the target once"):
        mismatch_tables.pair_statistics("nfet_01v8", 1.0, 1.0, "strong", outputs, 1)


def test_crossing_refuses_a_curve_that_falls_back():
    gate = np.linspace(0, 1, 11)
    curve = np.array([0, 1, 2, 3, 2, 1, 2, 3, 4, 5, 6], dtype=float)
    with pytest.raises(CharacteriseError, match="once"):
        mismatch_tables._crossing(curve, gate, 2.5)
    assert mismatch_tables._crossing(np.arange(11.0), gate, 2.5) == pytest.approx(0.25)


# TOLERANCE OF THE CI RERUN

@pytest.mark.parametrize("error, passes", [(0.99e-3, True), (1.01e-3, False)])
@pytest.mark.parametrize("where", [0, 2])
def test_rerun_tolerance_is_one_per_mille(error, passes, where):
    committed = np.array([1.0, 2.0, 4.0])
    fresh = committed.copy()
    fresh[where] *= 1 + error
    assert (table_checks.compare("case", fresh, committed) == []) is passes


def test_rerun_reports_the_worst_value():
    committed = np.array([1.0, 2.0])
    for fresh in ([1.01, 2.2], [1.1, 2.02]):
        problems = table_checks.compare("case", fresh, committed)
        assert len(problems) == 1 and "(10 %)" in problems[0]


def test_rerun_of_another_size_fails():
    assert table_checks.compare("case", [1.0], [1.0, 2.0]) == ["case: 1 values against 2 committed"]


# INTERVAL OF A SAMPLED SIGMA

@pytest.mark.parametrize("dof, low, high", [
    (1, 0.000982069, 5.02389), (19, 8.90652, 32.8523), (29, 16.0471, 45.7223),
    (39, 23.6543, 58.1201), (199, 161.826, 239.960),
])
def test_chi2_quantiles(dof, low, high):
    assert stats.chi2_quantile(0.025, dof) == pytest.approx(low, rel=1e-5)
    assert stats.chi2_quantile(0.975, dof) == pytest.approx(high, rel=1e-5)


def test_sigma_interval_of_thirty_samples():
    low, high = stats.sigma_interval(1.0, 30)
    assert (low, high) == (pytest.approx(0.7964, abs=1e-4), pytest.approx(1.3443, abs=1e-4))


@pytest.mark.parametrize("sigma, samples", [(1.0, 1), (-0.1, 30), (math.nan, 30), (1.0, 2.5)])
def test_sigma_interval_refuses_bad_input(sigma, samples):
    with pytest.raises(ValueError):
        stats.sigma_interval(sigma, samples)


def test_sigma_interval_at_two_samples():
    low, high = stats.sigma_interval(1.0, 2)
    assert low < 1 < high


@pytest.mark.parametrize("first, second, agree", [
    (1.0, 1.08, True), (1.08, 1.0, True), (1.0, 1.3, False), (1.3, 1.0, False),
])
def test_sigmas_agree_both_ways(first, second, agree):
    assert stats.sigmas_agree(first, 40, second, 200) is agree


@pytest.mark.parametrize("p, dof", [(0, 10), (1, 10), (0.5, 0), (0.5, 2.0)])
def test_chi2_quantile_refuses_bad_input(p, dof):
    with pytest.raises(ValueError):
        stats.chi2_quantile(p, dof)


# COMMAND LINE

def test_check_without_tables_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sizing.characterise", "check", "--writer", "plain",
                           "--data", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "error:" in done.stderr and "cannot read" in done.stderr


# MIM DECKS

def test_mim_decks_hold_the_units_and_the_models():
    combined = mim_tables.mim_deck("combined", 2.0, 3.0, 4, 9)
    legacy = mim_tables.mim_deck("legacy", 2.0, 3.0, 4, 9)
    assert ".param MC_MM_SWITCH=1" in combined and "/combined/continuous/models_capacitors.spice" in combined
    assert re.search(r"(?m)^\.lib \S+/libs\.tech/ngspice/sky130\.lib\.spice tt_mm$", legacy)
    for text in (combined, legacy):
        assert ".option seed=9 " in text and ".temp 27" in text
        assert text.count(" sky130_fd_pr__cap_mim_m3_1 w=2 l=3\n") == 4
        assert text.count("\nvu") == 4
        assert "ac lin 1 1e+06 1e+06" in text


def test_mim_deck_of_unknown_models_fails():
    with pytest.raises(CharacteriseError, match="unknown MIM models 'typical'"):
        mim_tables.mim_job("typical", 2.0, 2.0, 1)


def test_legacy_header_of_unknown_kit_fails():
    with pytest.raises(SizesError, match="unknown kit 'nokit'"):
        kit_header.legacy_header(kit_header.corners()["tt"], kit="nokit")


def fake_mim_outputs(capacitances_ff, phase=0.0, frequency=mim_tables.MIM_FREQUENCY):
    """Unit currents at 1 V, with an in-phase part of `phase` times the quadrature part."""
    omega = 2 * math.pi * mim_tables.MIM_FREQUENCY
    columns = {"frequency": np.array([frequency])}
    for index, capacitance in enumerate(capacitances_ff):
        columns[f"real(vu{index}#branch)"] = np.array([phase * omega * 1e-15 * capacitance])
        columns[f"imag(vu{index}#branch)"] = np.array([omega * 1e-15 * capacitance])
    return {name: columns for name in mim_tables.mim_outputs(len(capacitances_ff))}


def test_mim_reading_gives_the_capacitances():
    capacitances = 9.0 + 0.01 * np.arange(120)
    found = mim_tables.mim_capacitances(fake_mim_outputs(capacitances), 120)
    assert found == pytest.approx(capacitances, rel=1e-12)
    mean, sigma = mim_tables.mim_statistics(found)
    assert mean == pytest.approx(np.mean(capacitances))
    assert sigma == pytest.approx(100 * np.std(capacitances, ddof=1) / np.mean(capacitances))


def test_mim_reading_takes_a_current_just_inside_the_phase_limit():
    found = mim_tables.mim_capacitances(fake_mim_outputs([9.0, 9.1], phase=0.99 * mim_tables.MIM_PHASE), 2)
    assert found == pytest.approx([9.0, 9.1], rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (dict(phase=1.01 * mim_tables.MIM_PHASE), "does not draw the current of a capacitor"),
    (dict(phase=-1.01 * mim_tables.MIM_PHASE), "does not draw the current of a capacitor"),
    (dict(frequency=1.01e6), "not one AC point"),
])
def test_mim_reading_refuses_what_is_not_a_capacitance(change, message):
    with pytest.raises(CharacteriseError, match=message):
        mim_tables.mim_capacitances(fake_mim_outputs([9.0, 9.1], **change), 2)


def test_mim_reading_refuses_a_negative_capacitance():
    with pytest.raises(CharacteriseError, match="does not draw the current of a capacitor"):
        mim_tables.mim_capacitances(fake_mim_outputs([9.0, -9.1]), 2)


def test_mim_reading_of_a_missing_unit_fails():
    outputs = fake_mim_outputs([9.0, 9.1])
    del outputs["unit_0.txt"]["imag(vu1#branch)"]
    with pytest.raises(CharacteriseError, match="wrote no column"):
        mim_tables.mim_capacitances(outputs, 2)


def test_mim_fit_recovers_its_terms():
    sides = np.array([2.0, 3.0, 4.0, 6.0, 8.0])
    mean = 2.0 * sides**2 + 0.19 * 4 * sides
    assert mim_tables.mim_fit(sides, sides, mean) == (pytest.approx(2.0), pytest.approx(0.19))
    with pytest.raises(CharacteriseError, match="two sizes or more"):
        mim_tables.mim_fit([2.0], [2.0], [9.0])


# SWITCH DECKS

def test_switch_corners_add_the_cold_low_crossing():
    found = [(c.name, c.process, c.temp, c.vdd) for c in switch_tables.switch_corners()]
    assert found == [("tt", "tt", 27, 1.8), ("ss", "ss", 85, 1.8), ("ff", "ff", -40, 1.8),
                     ("ss_cold_low", "ss", -40, 1.62)]


def test_switch_deck_holds_the_pair_fully_on():
    text = switch_tables.switch_deck("lvt", kit_header.COLD_LOW)
    assert ".param MC_MM_SWITCH=0" in text and ".temp -40" in text and ".param vdd=1.62" in text
    assert "von on 0 dc 'vdd'" in text
    assert "\nxn nd on ns 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 " in text
    assert "\nxp pd 0 ps on sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 " in text
    assert "vnd nd c dc 0.0005\nvns ns c dc -0.0005" in text
    assert "dc vch 0.5 1.3 0.05" in text


def fake_switch_outputs(pair, g_n, g_p, leak=0.0, q=(-1e-16, 2e-16)):
    """Branch currents of conductances g_n and g_p (S) at every voltage, with a junction leak
    into both the drain and the source of each device."""
    (nfet, _), (pfet, _) = switch_tables.SWITCH_PAIRS[pair]
    voltages = switch_tables.switch_voltages()
    ones = np.ones(len(voltages))
    current_n, current_p = g_n * switch_tables.SWITCH_DV, g_p * switch_tables.SWITCH_DV
    columns = {
        "v-sweep": voltages,
        "vnd#branch": -(current_n + leak) * ones, "vns#branch": (current_n - leak) * ones,
        "vpd#branch": -(current_p + leak) * ones, "vps#branch": (current_p - leak) * ones,
    }
    for side, model, charge in (("n", nfet, q[0]), ("p", pfet, q[1])):
        for terminal in ("qd", "qs"):
            columns[switch_tables.switch_probe(side, model, terminal)] = charge / 2 * ones
    return {"switch.txt": columns}


def test_switch_rows_give_conductance_and_charge_per_um():
    outputs = fake_switch_outputs("std", 50e-6, 20e-6, leak=3e-9)
    rows = switch_tables.switch_rows("std", kit_header.COLD_LOW, outputs)
    assert len(rows) == 17
    corner, temp, vdd, pair, l_n, l_p, v, g_n, g_p, r_tg, q_n, q_p = rows[8]
    assert (corner, temp, vdd, pair, l_n, l_p, v) == ("ss_cold_low", -40, 1.62, "std", 0.15, 0.15, 0.9)
    assert (g_n, g_p) == (pytest.approx(50.0), pytest.approx(20.0))
    assert r_tg == pytest.approx(1e3 / 70)
    assert (q_n, q_p) == (pytest.approx(0.1), pytest.approx(0.2))


def test_switch_rows_refuse_a_conductance_that_is_not_positive():
    with pytest.raises(CharacteriseError, match="not positive"):
        switch_tables.switch_rows("std", kit_header.corners()["ff"], fake_switch_outputs("std", 50e-6, -1e-12))


def test_switch_rows_refuse_another_sweep():
    outputs = fake_switch_outputs("lvt", 50e-6, 20e-6)
    outputs["switch.txt"]["v-sweep"] = outputs["switch.txt"]["v-sweep"] + 0.01
    with pytest.raises(CharacteriseError, match="the sweep is not 0.5 to 1.3 V"):
        switch_tables.switch_rows("lvt", kit_header.corners()["tt"], outputs)


# MIM RUNS

def mim_units(tmp_path, w, seed, units):
    outputs = characterisation.run_all([mim_tables.mim_job("combined", w, w, seed, units)], runs=tmp_path)[0]
    return mim_tables.mim_capacitances(outputs, units)


def test_mim_units_in_one_deck_are_uncorrelated(tmp_path):
    capacitances = mim_units(tmp_path, 2.0, 301, 200)
    assert len(capacitances) == 200
    assert abs(np.corrcoef(capacitances[:-1], capacitances[1:])[0, 1]) < 0.15


@pytest.fixture(scope="module")
def separate_mim_runs(tmp_path_factory):
    """One unit sigma (%) from 40 seeded runs of one pair of 2 x 2 um units."""
    jobs = [mim_tables.mim_job("combined", 2.0, 2.0, seed, 2) for seed in range(1, 41)]
    runs = characterisation.run_all(jobs, runs=tmp_path_factory.mktemp("mim_pairs"))
    pairs = np.array([mim_tables.mim_capacitances(out, 2) for out in runs])
    difference = 100 * (pairs[:, 0] - pairs[:, 1]) / pairs.mean(axis=1)
    assert len(set(difference.round(9))) == 40
    # a pair's difference is sqrt(2) unit sigmas
    return float(np.std(difference, ddof=1)) / math.sqrt(2), len(difference)


def test_mim_table_sigma_and_40_separate_runs_overlap(separate_mim_runs):
    separate, runs = separate_mim_runs
    table = tables.load_mim("combined")
    sigma = table.sigma_pct(2.0, 2.0)
    low, high = stats.sigma_interval(sigma, int(table.columns["units"][0]))
    separate_low, separate_high = stats.sigma_interval(separate, runs)
    assert separate_low <= high and low <= separate_high, (sigma, separate)


@pytest.mark.xfail(strict=True, reason="listed miss: 40 separate runs give 0.206 %, just below the 95 % interval "
                   "of the table's 0.218 % from 1000 units (0.209 to 0.228 %)")
def test_mim_table_sigma_agrees_with_40_separate_runs(separate_mim_runs):
    separate, runs = separate_mim_runs
    table = tables.load_mim("combined")
    assert stats.sigmas_agree(separate, runs, table.sigma_pct(2.0, 2.0), int(table.columns["units"][0]))


# SWITCH RUNS

def measured(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    assert found, f"the run measured no {name}"
    return float(found.group(1))


def corner_named(name):
    return next(c for c in switch_tables.switch_corners() if c.name == name)


# The gate charges 1 pF through a 10 mV step about the channel voltage. The devices add a few
# fF at the output, 0.5 % of the load.
@pytest.mark.parametrize("pair, corner_name, v", [("std", "tt", 0.9), ("lvt", "ss_cold_low", 0.9)])
def test_tg_resistance_agrees_with_a_transient(tmp_path, pair, corner_name, v):
    corner = corner_named(corner_name)
    (nfet, l_n), (pfet, l_p) = switch_tables.SWITCH_PAIRS[pair]
    step, load, start = 0.01, 1e-12, 1e-9
    table = tables.load_switch().r_tg_kohm_um(pair, corner_name, v) * 1e3 / switch_tables.SWITCH_WIDTH
    netlist = [
        f"vin in 0 pwl(0 {v - step / 2:g} {start:g} {v - step / 2:g} {start + 1e-12:g} {v + step / 2:g})",
        "von on 0 dc 'vdd'",
        switch_tables.mos_line("n", nfet, "in", "on", "out", "0", switch_tables.SWITCH_WIDTH, l_n),
        switch_tables.mos_line("p", pfet, "in", "0", "out", "on", switch_tables.SWITCH_WIDTH, l_p),
        f"cload out 0 {load:g}",
    ]
    tau = table * load
    control = [f"tran {tau / 1000:.4g} {start + 12 * tau:.4g}",
               f"meas tran crossing when v(out)={v - step / 2 + step * (1 - math.exp(-1)):.7g} rise=1"]
    text = characterisation.text_deck(f"transmission gate charging {load:g} F", kit_header.header(corner), netlist, control)
    log, _ = runner.run_deck(tmp_path / "tg", {"run.sp": text})
    resistance = (measured(log, "crossing") - start - 0.5e-12) / load
    assert resistance == pytest.approx(table, rel=0.03)


def charge_deck(side, pair, corner, v):
    """One device on at channel voltage v, then turned off by a 1 ns gate ramp with its source and
    drain held at v. An op gives its threshold and a gate sweep its overlap capacitances."""
    (nfet, l_n), (pfet, l_p) = switch_tables.SWITCH_PAIRS[pair]
    model, l = (nfet, l_n) if side == "n" else (pfet, l_p)
    on, off = (corner.vdd, 0.0) if side == "n" else (0.0, corner.vdd)
    bulk = "0" if side == "n" else "on_level"
    netlist = [
        f"vg g 0 dc {on:g} pwl(0 {on:g} 1n {on:g} 2n {off:g})",
        f"von_level on_level 0 dc {corner.vdd:g}",
        f"vc c 0 dc {v:g}",
        "vd c d dc 0",
        "vs c s dc 0",
        switch_tables.mos_line(side, model, "d", "g", "s", bulk, switch_tables.SWITCH_WIDTH, l),
    ]
    probes = {name: switch_tables.switch_probe(side, model, name) for name in ("vth", "cgso", "cgdo")}
    control = [
        # a device parameter that is not saved reads its last value at every point of a sweep
        f"save vd#branch vs#branch {' '.join(probes.values())}",
        "op", f"wrdata op.txt {probes['vth']}",
        f"dc vg 0 {corner.vdd:g} 0.01", f"wrdata overlap.txt {probes['cgso']} {probes['cgdo']}",
        "tran 1p 4n", "meas tran charge_d integ vd#branch from=0 to=4n",
        "meas tran charge_s integ vs#branch from=0 to=4n",
    ]
    return characterisation.text_deck(f"channel charge of one {model} at turn-off", kit_header.header(corner), netlist,
                                  control), probes


CHARGE_POINTS = [("n", "std", "tt", 0.5), ("p", "std", "tt", 1.3), ("p", "lvt", "ss_cold_low", 0.9)]


def charge_run(tmp_path, side, pair, corner_name, v):
    text, probes = charge_deck(side, pair, corner_named(corner_name), v)
    folder = tmp_path / "charge"
    log, _ = runner.run_deck(folder, {"run.sp": text})
    overlap = runner.read_wrdata(folder / "overlap.txt")
    gate = overlap["v-sweep"]
    capacitance = overlap[probes["cgso"]] + overlap[probes["cgdo"]]
    overlap_fc = 1e15 * float(np.sum(np.diff(gate) * (capacitance[1:] + capacitance[:-1]) / 2))
    dumped_fc = 1e15 * abs(measured(log, "charge_d") + measured(log, "charge_s"))
    vth = abs(float(runner.read_wrdata(folder / "op.txt")[probes["vth"]][0]))
    return dumped_fc, overlap_fc, vth


def table_charge_fc(side, pair, corner_name, v):
    table = tables.load_switch()
    per_um = table.q_n_fc_um(pair, corner_name, v) if side == "n" else table.q_p_fc_um(pair, corner_name, v)
    return per_um * switch_tables.SWITCH_WIDTH


# What leaves the source and drain while the gate ramps off is the channel charge and the
# overlap charge, the integral of the overlap capacitances over the gate swing.
@pytest.mark.parametrize("side, pair, corner_name, v", CHARGE_POINTS)
def test_channel_charge_agrees_with_the_charge_dumped_at_turn_off(tmp_path, side, pair, corner_name, v):
    dumped, overlap, _ = charge_run(tmp_path, side, pair, corner_name, v)
    assert dumped - overlap == pytest.approx(table_charge_fc(side, pair, corner_name, v), rel=0.02)


# W L Cox (VGS - VT) with the drawn size and the kit's oxide thickness of the 1.8 V devices
OXIDE_NM = {"nfet_01v8": 4.148, "pfet_01v8": 4.23}
EPSILON_OX = 3.9 * 8.854e-12  # F/m


@pytest.mark.parametrize("side, v", [("n", 0.5), ("p", 1.3)])
def test_channel_charge_is_near_the_hand_value(tmp_path, side, v):
    corner = kit_header.corners()["tt"]
    _, _, vth = charge_run(tmp_path, side, "std", "tt", v)
    (_, l_n), (_, l_p) = switch_tables.SWITCH_PAIRS["std"]
    l = l_n if side == "n" else l_p
    overdrive = (corner.vdd - v if side == "n" else v) - vth
    cox = EPSILON_OX / (1e-9 * OXIDE_NM[f"{side}fet_01v8"])
    hand_fc = 1e15 * cox * switch_tables.SWITCH_WIDTH * 1e-6 * l * 1e-6 * overdrive
    assert overdrive > 0.3
    assert table_charge_fc(side, "std", "tt", v) == pytest.approx(hand_fc, rel=0.25)


# Between the table's voltages, where the std pair at ss_cold_low is weakest
def test_tg_resistance_between_the_table_voltages(tmp_path):
    pair, corner, v = "std", kit_header.COLD_LOW, 0.875
    control = ["op", "wrdata op.txt vnd#branch vns#branch vpd#branch vps#branch"]
    text = characterisation.text_deck("transmission gate off the table's voltages", kit_header.header(corner),
                                  [f"vch c 0 dc {v:g}", *switch_tables.switch_netlist(pair)], control)
    runner.run_deck(tmp_path / "op", {"run.sp": text})
    columns = runner.read_wrdata(tmp_path / "op" / "op.txt")
    current = (columns["vns#branch"] - columns["vnd#branch"] + columns["vps#branch"] - columns["vpd#branch"]) / 2
    direct = 1e-3 * switch_tables.SWITCH_DV / float(current[0]) * switch_tables.SWITCH_WIDTH
    assert tables.load_switch().r_tg_kohm_um(pair, corner.name, v) == pytest.approx(direct, rel=0.05)
