import shutil
import subprocess
from pathlib import Path

import pytest

from sizing import comparator_model, kit_header, level_montecarlo, offset_montecarlo, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
FAULT = ROOT / "tests" / "faults" / "input_pair_minimum.patch"
TT = kit_header.corners()["tt"]
SAMPLES = 20
# read by .ci/run, which prints it after the tests
REPORT = ROOT / "build" / "montecarlo" / "check_tt.md"


@pytest.fixture(scope="module")
def schematic_check(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    sized = sizes.load(SIZES, "comparator")
    prediction = comparator_model.predict(sized, TT, wiring={})
    result = offset_montecarlo.schematic_check(sized, TT, prediction, SAMPLES, runs=tmp_path_factory.mktemp("check"))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    heading = f"Schematic at tt, seeds 1 to {SAMPLES}, design/sizes.toml\n\n"
    REPORT.write_text(heading + offset_montecarlo.table(result.comparisons))
    return {c.circuit: c for c in result.comparisons}


@pytest.mark.parametrize("circuit", offset_montecarlo.CIRCUITS)
def test_prediction_agrees_with_the_schematic_samples(schematic_check, circuit):
    found = schematic_check[circuit]
    assert found.samples == SAMPLES
    assert found.verdict == "agrees", found


@pytest.fixture(scope="module")
def minimum_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fault")
    (folder / "design").mkdir()
    shutil.copy(SIZES, folder / "design" / "sizes.toml")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return sizes.load(folder / "design" / "sizes.toml", "comparator")


def test_minimum_pair_predicts_more_than_5_mv(minimum_pair):
    pair = minimum_pair["devices"]["input_pair"]
    assert (pair.w, pair.l, pair.fingers) == (0.42, 0.15, 1)
    for corner in kit_header.corners().values():
        assert comparator_model.predict(minimum_pair, corner).offset_mv > 5, corner.name


def test_minimum_pair_prediction_agrees_with_its_samples(minimum_pair, tmp_path):
    prediction = comparator_model.predict(minimum_pair, TT, wiring={})
    result = offset_montecarlo.schematic_check(minimum_pair, TT, prediction, SAMPLES, circuits=("comparator",),
                                        runs=tmp_path)
    found = result.comparisons[0]
    assert found.sigma_mv > 5
    assert found.verdict == "agrees", found


# DAC LEVELS
LEVELS_REPORT = ROOT / "build" / "montecarlo" / "levels_tt.md"


@pytest.fixture(scope="module")
def levels_check(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    design, prediction = level_montecarlo.dac_prediction(TT)
    load_ff = prediction.top_ff - sum(design.groups) * prediction.unit_ff
    comparisons, _ = level_montecarlo.levels_check(design.unit_um, design.groups, TT, SAMPLES, load_ff,
                                             level_montecarlo.levels_predicted(prediction),
                                             tmp_path_factory.mktemp("levels"))
    LEVELS_REPORT.parent.mkdir(parents=True, exist_ok=True)
    heading = f"Schematic DAC levels at tt, seeds 1 to {SAMPLES}, design/sizes.toml\n\n"
    LEVELS_REPORT.write_text(heading + level_montecarlo.level_table(comparisons))
    return {c.units: c for c in comparisons}


@pytest.mark.parametrize("units", [4, 8, pytest.param(14, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: seeds 1 to 20 put the mean error of the 14-unit level at +0.0099 %, at the "
    "edge of its 95 % range of 0.0099 %; 240 samples gave -0.0011 %"))])
def test_level_prediction_agrees_with_the_schematic_samples(levels_check, units):
    found = levels_check[units]
    assert found.samples == SAMPLES
    assert found.verdict == "agrees", found
