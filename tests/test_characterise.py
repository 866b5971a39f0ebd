import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing import characterise, models, stats
from sizing.characterise import CharacteriseError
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
    written = models.header(models.corners()[corner], mismatch, seed).splitlines()
    assert written == [line.replace("/opt/pdk", os.environ["PDK_ROOT"]) for line in expected]


def test_header_of_unknown_kit_fails():
    with pytest.raises(SizesError, match="unknown kit 'nokit'"):
        models.header(models.corners()["tt"], kit="nokit")


def test_corners_come_from_the_limits():
    corners = models.corners()
    assert [(c.name, c.process, c.temp, c.vdd) for c in corners.values()] == [
        ("tt", "tt", 27, 1.8), ("ss", "ss", 85, 1.8), ("ff", "ff", -40, 1.8)]


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SizesError, match="no \\[\\[corner\\]\\] tables"):
        models.corners(path)


# DECK WRITERS

def deck_texts(writer):
    corner = models.corners()["tt"]
    return [
        characterise.gmid_deck("pfet_01v8", corner, 0.5, writer),
        characterise.mismatch_deck("nfet_01v8", corner, 0.42, 0.15, "weak", 7, writer, pairs=3),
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
    assert characterise.read_wrdata(path)["v(b)"].tolist() == [2, 4]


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
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_wrdata(path)


def fake_pair_outputs(shifts_mv, slope=20.0, current=1e-6, centre=0.6, device="nfet_01v8"):
    """A run's id files for pairs whose currents are exp(slope (vgs - centre - shift))."""
    pairs = len(shifts_mv) // 2
    gate = np.linspace(centre - 0.2, centre + 0.2, 101)
    columns = {"v-sweep": gate}
    for path, shift in zip(characterise.pair_devices(pairs), shifts_mv):
        columns[characterise.probe(device, path, "id")] = current * np.exp(slope * (gate - centre - 1e-3 * shift))
    names = characterise.mismatch_outputs(pairs)
    return {name: columns for name in names}


def test_pair_statistics_recover_known_shifts():
    w, l = 1.0, 1.0
    current = characterise.DENSITIES["nfet_01v8"]["strong"] * w / l
    shifts = [10.0, -10.0, 4.0, 0.0, -3.0, 3.0]
    dvgs, did, vgs, gm_id = characterise.pair_statistics(
        "nfet_01v8", w, l, "strong", fake_pair_outputs(shifts, current=current), 3)
    assert dvgs == pytest.approx([20.0, 4.0, -6.0], abs=0.05)
    assert did == pytest.approx([200 * math.tanh(-20 * d / 2e3) for d in (20.0, 4.0, -6.0)], rel=1e-3)
    assert gm_id == pytest.approx(20.0, rel=1e-3)
    assert vgs == pytest.approx(0.6, abs=1e-3)


def test_pair_statistics_fail_outside_the_sweep():
    outputs = fake_pair_outputs([300.0, 0.0], current=characterise.DENSITIES["nfet_01v8"]["strong"])
    with pytest.raises(CharacteriseError, match="does not cross the target once"):
        characterise.pair_statistics("nfet_01v8", 1.0, 1.0, "strong", outputs, 1)


def test_crossing_refuses_a_curve_that_falls_back():
    gate = np.linspace(0, 1, 11)
    curve = np.array([0, 1, 2, 3, 2, 1, 2, 3, 4, 5, 6], dtype=float)
    with pytest.raises(CharacteriseError, match="once"):
        characterise._crossing(curve, gate, 2.5)
    assert characterise._crossing(np.arange(11.0), gate, 2.5) == pytest.approx(0.25)


# TOLERANCE OF THE CI RERUN

@pytest.mark.parametrize("error, passes", [(0.99e-3, True), (1.01e-3, False)])
@pytest.mark.parametrize("where", [0, 2])
def test_rerun_tolerance_is_one_per_mille(error, passes, where):
    committed = np.array([1.0, 2.0, 4.0])
    fresh = committed.copy()
    fresh[where] *= 1 + error
    assert (characterise.compare("case", fresh, committed) == []) is passes


def test_rerun_reports_the_worst_value():
    committed = np.array([1.0, 2.0])
    for fresh in ([1.01, 2.2], [1.1, 2.02]):
        problems = characterise.compare("case", fresh, committed)
        assert len(problems) == 1 and "(10 %)" in problems[0]


def test_rerun_of_another_size_fails():
    assert characterise.compare("case", [1.0], [1.0, 2.0]) == ["case: 1 values against 2 committed"]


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
