import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizing import conversion_bench, datasheet, offset_montecarlo, phase_loop
from sizing.datasheet import DatasheetError, Row, Value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"
CROSSINGS = CASES / "datasheet_crossings.csv"
PNG = b"\x89PNG\r\n\x1a\n"
CROSSING_SECTION = "## Crossings"

# The samples behind tests/cases/datasheet_values.csv: the front end's levels, its offset in
# place (mV) and the cdac's own levels, a sample each
SAMPLES = {
    ("tt", 1): ((0.2, 0.4, 0.7, 1.0), 0.0, (0.2002, 0.4, 0.7)),
    ("tt", 2): ((0.201, 0.4, 0.7, 1.0), 2.0, (0.2, 0.4012, 0.7)),
    ("tt", 3): ((0.2, 0.397, 0.7, 1.0), -5.0, (0.2, 0.4, 0.7014)),
    ("ss", 1): ((0.2, 0.4, 0.703, 1.0), 1.0, (0.1996, 0.4, 0.7)),
    ("ss", 2): ((0.199, 0.401, 0.7, 1.0), -8.0, (0.2, 0.4, 0.7)),
    ("ss", 3): ((0.2, 0.4, 0.7, 1.0), 4.0, (0.2, 0.4004, 0.7035)),
}
OFFSETS = {"tt": (1.0, -2.0, 4.0), "ss": (0.0, -4.0, 4.0)}  # sigma 3 and 4 mV, as the case gives


# FAKE RUN

def conversion_lines(levels, offset_mv):
    full, quarter = phase_loop.evaluate(levels, offset_v=conversion_bench.loop_offset_v(offset_mv))
    return ([f"{name} = {level:.7g}" for name, level in zip(conversion_bench.LEVELS, levels)]
            + [f"level_error_pct = {conversion_bench.worst_level(levels)[1]:.5g}", f"offset_mv = {offset_mv:.5g}",
               f"enob = {full.enob:.4f}", f"enob_quarter = {quarter.enob:.4f}"])


def cdac_lines(levels):
    levels = tuple(levels) + (1.0,)
    return ([f"{name} = {level:.7g}" for name, level in zip(conversion_bench.LEVELS, levels)]
            + [f"level_error_pct = {conversion_bench.worst_level(levels)[1]:.5g}"])


def make_run(folder, values=VALUES):
    """A sign-off run folder with the values table of a case and the run logs of SAMPLES and OFFSETS."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(values, spec / "values.csv")
    report = {"inputs": {"benches/offset.sp": "0" * 64},
              "checks": {"spec": {"figures": {"spec.offset_sigma": {"value": 4.0}}}}}
    (folder / "report.json").write_text(json.dumps(report))
    for corner, offsets in OFFSETS.items():
        for sample, offset in enumerate(offsets, 1):
            log = spec / "offset" / f"{corner}_sample_{sample}" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"offset_mv = {offset:g}\n")
    for (corner, sample), (levels, offset_mv, cdac) in SAMPLES.items():
        for bench, name, lines in (("conversion", "command.log", conversion_lines(levels, offset_mv)),
                                   ("levels", "run.log", cdac_lines(cdac))):
            log = spec / bench / f"{corner}_sample_{sample}" / name
            log.parent.mkdir(parents=True)
            log.write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "phase_frontend.gds"
    path.write_bytes(b"stand-in")
    return path


def compose(run, gds, crossings=None):
    return datasheet.compose(run, crossings or Path(str(run)) / "no_crossings.csv", CONFIG, gds=gds)


def table_line(text, start, section="# "):
    text = text[text.index(section):]
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, (start, found)
    return found[0]


def test_case_values_are_those_of_the_samples():
    values = {(row, where): value for row, where, value, *_ in
              (line.split(",") for line in VALUES.read_text().splitlines()[1:] if "sample " in line)}
    for (corner, sample), (levels, offset_mv, cdac) in SAMPLES.items():
        where = f"{corner} sample {sample}"
        logged = dict(line.split(" = ") for line in conversion_lines(levels, offset_mv))
        assert values[("dac_level", where)] == logged["level_error_pct"]
        assert values[("enob", where)] == logged["enob"]
        assert values[("cdac_level", where)] == dict(line.split(" = ") for line in cdac_lines(cdac))["level_error_pct"]
    for corner, offsets in OFFSETS.items():
        sigma = float(np.std(offsets, ddof=1))
        assert f'offset_sigma,"{corner}, sigma of 3 samples",{sigma:.1f},mV,layout' in VALUES.read_text()


# WORST SAMPLE

MAX_ROW = Row("level", "", "conversion.level_error_pct", "%", high=1.0, corners=("tt",), samples=3)
MIN_ROW = Row("enob", "", "conversion.enob", "bit", low=4.6, corners=("tt",), samples=3)
BOTH_ROW = Row("trip", "", "decision.trip_mv", "mV", low=-1.0, high=1.0, corners=("tt",))


def values_of(numbers):
    return [Value("tt", index, f"tt sample {index}", number, "layout") for index, number in enumerate(numbers, 1)]


@pytest.mark.parametrize("row, numbers, worst", [
    (MAX_ROW, (0.2, 0.7, 0.5), 0.7),
    (MAX_ROW, (0.5, 0.7, 0.2), 0.7),
    (MIN_ROW, (4.9, 4.7, 4.8), 4.7),
    (MIN_ROW, (4.8, 4.7, 4.9), 4.7),
    (BOTH_ROW, (-0.9, 0.3), -0.9),
    (BOTH_ROW, (0.3, -0.9), -0.9),
    (BOTH_ROW, (0.95, -0.9), 0.95),
])
def test_worst_value_is_nearest_its_limit(row, numbers, worst):
    assert row.worst(values_of(numbers)).value == worst


@pytest.mark.parametrize("row, value, meets", [
    (MAX_ROW, 1.0, True), (MAX_ROW, 1.0001, False),
    (MIN_ROW, 4.6, True), (MIN_ROW, 4.5999, False),
    (BOTH_ROW, -1.0, True), (BOTH_ROW, -1.0001, False), (BOTH_ROW, 1.0001, False),
])
def test_a_value_just_past_a_limit_misses(row, value, meets):
    assert row.meets(value) is meets


def test_datasheet_names_the_worst_sample_of_each_corner(run, gds):
    text = compose(run, gds).text
    assert "| 0.75 (sample 3) | 0.5 (sample 2) | met |" in table_line(text, "| `dac_level` |")
    assert "| 4.902 (sample 3) | 4.891 (sample 2) | met |" in table_line(text, "| `enob` |")
    assert "| 0.3 (sample 2) | 0.5 (sample 3) | met |" in table_line(text, "| `cdac_level` |")
    assert "| 3 | 4 | met |" in table_line(text, "| `offset_sigma` |")
    assert "| -1 to 1 | mV | 0.12 | -0.28 | met |" in table_line(text, "| `trip_point` |")
    assert "ss sample 2, 4.891 bit" in text
    assert "The corner study has not been run yet" in text


def test_the_enob_row_names_its_amplitude(run, gds):
    text = compose(run, gds).text
    assert "| Phase ENOB, I and Q at 0.8 V differential peak, worst of 3 samples |" in table_line(text, "| `enob` |")
    assert "differential peak" not in table_line(text, "| `dac_level` |")


def test_least_enob_at_a_quarter_by_the_loop(run, gds):
    # the loop at 0.2 V on the levels and offsets of SAMPLES: tt 4.939, 4.9132, 4.8153; ss 4.9188, 4.711, 4.8695
    text = compose(run, gds).text
    assert "At 0.2 V, the least ENOB of any sample is 4.7110 bit (ss sample 2); the `enob` row judges 0.8 V alone." \
        in text


@pytest.mark.parametrize("order", [1, -1])
def test_least_quarter_in_either_order(order):
    samples = [datasheet.Sample("tt", 1, {"enob_quarter": 4.62}), datasheet.Sample("ff", 7, {"enob_quarter": 4.59})]
    assert datasheet.least_quarter(samples[::order]).sample == 7


def test_worst_sample_does_not_hang_on_the_order_of_the_table(tmp_path, gds):
    lines = VALUES.read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    text = compose(make_run(tmp_path / "run", reversed_values), gds).text
    assert "| 0.75 (sample 3) | 0.5 (sample 2) | met |" in table_line(text, "| `dac_level` |")
    assert "| 4.902 (sample 3) | 4.891 (sample 2) | met |" in table_line(text, "| `enob` |")
    assert "ss sample 2, 4.891 bit" in text


def test_offset_in_place_statistics_by_hand(run, gds):
    # tt: 0, 2, -5 mV have a mean of -1 and a sigma of sqrt(13); ss: 1, -8, 4 mV a mean of -1 and sqrt(39)
    text = compose(run, gds).text
    assert table_line(text, "| tt | -1.00 |").startswith("| tt | -1.00 | 3.61 | -5.00 to 2.00 | 4.9017 (sample 3) |")
    assert table_line(text, "| ss | -1.00 |").startswith("| ss | -1.00 | 6.24 | -8.00 to 4.00 | 4.8907 (sample 2) |")


def test_a_missed_row_is_written_plainly(tmp_path, gds):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("decision_time,ss,18.1,", "decision_time,ss,40.5,"))
    text = compose(make_run(tmp_path / "run", values), gds).text
    assert "| 16.5 | **40.5** | missed |" in table_line(text, "| `decision_time` | Decision")
    assert "- `decision_time` is 40.5 ns at ss, against 40 or less." in text


# FAILURES

def command(run, tmp_path, config=CONFIG, crossings=None):
    out = tmp_path / "out"
    return datasheet.main(["--run", str(run), "--config", str(config), "--crossings",
                           str(crossings or tmp_path / "none.csv"), "--doc", str(out / "datasheet.md"),
                           "--figures", str(out / "figures")])


@pytest.mark.parametrize("case, words", [
    (None, "cannot read"),
    ("datasheet_values_no_header.csv", "not a values table"),
    ("datasheet_values_not_a_number.csv", "4.89O7"),
    ("datasheet_values_without_area.csv", "no value of the row area"),
    ("datasheet_values_unknown_corner.csv", "names the corner sf, which the configuration"),
    ("datasheet_values_short_sample.csv", "dac_level at ss holds 2 values, not samples 1 to 3"),
])
def test_a_values_table_that_cannot_be_read_fails_and_writes_nothing(tmp_path, capsys, case, words):
    run = make_run(tmp_path / "run", CASES / case if case else VALUES)
    if case is None:
        (run / "spec" / "values.csv").unlink()
    assert command(run, tmp_path) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and words in error
    assert not (tmp_path / "out").exists()


def test_a_missing_run_log_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    (run / "spec" / "conversion" / "ss_sample_2" / "command.log").unlink()
    assert command(run, tmp_path) == 1
    error = capsys.readouterr().err
    assert "needs its run logs" in error and "ss_sample_2/command.log: no such run log" in error
    assert not (tmp_path / "out").exists()


def test_a_log_that_the_values_table_does_not_hold_fails(tmp_path, gds):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "levels" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("level_error_pct = 0.3", "level_error_pct = 0.6"))
    with pytest.raises(DatasheetError, match="level_error_pct = 0.6, the values table 0.3 at tt sample 2"):
        compose(run, gds)


def test_an_enob_that_the_loop_does_not_give_fails(tmp_path, gds):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "conversion" / "ss_sample_2" / "command.log"
    log.write_text(log.read_text().replace("level_8 = 0.401", "level_8 = 0.42"))
    with pytest.raises(DatasheetError, match="the loop gives an ENOB of .* for ss sample 2, its conversion log 4.8907"):
        compose(run, gds)


def test_a_missing_layout_fails(run, tmp_path):
    with pytest.raises(DatasheetError, match="no such layout"):
        compose(run, tmp_path / "missing.gds")


def test_a_figure_that_fails_leaves_nothing(tmp_path):
    def broken(out):
        raise DatasheetError("no figure")

    sheet = datasheet.Datasheet("text\n", {"datasheet_offset.png": broken})
    with pytest.raises(DatasheetError, match="no figure"):
        datasheet.write(sheet, tmp_path / "doc" / "datasheet.md", tmp_path / "figures")
    assert not (tmp_path / "doc").exists() and not (tmp_path / "figures").exists()


def test_a_config_without_a_row_that_a_figure_reads_fails(tmp_path, capsys):
    config = tmp_path / "config.toml"
    text = CONFIG.read_text()
    cdac_row = text[text.index('[[spec]]\nname = "cdac_level"'):text.index('[[spec]]\nname = "trip_point"')]
    config.write_text(text.replace(cdac_row, ""))
    values = tmp_path / "values.csv"
    lines = VALUES.read_text().splitlines(True)
    values.write_text("".join(line for line in lines if not line.startswith("cdac_level")))
    assert command(make_run(tmp_path / "run", values), tmp_path, config) == 1
    assert "no cdac_level row, which the datasheet needs" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# CROSSINGS

HEADING_LINES = 8  # of tests/cases/datasheet_crossings.csv, up to its column names


def test_crossings_list_every_miss_and_failure(run, gds):
    text = compose(run, gds, CROSSINGS).text
    assert (table_line(text, "| `decision_time` |", CROSSING_SECTION)
            == "| `decision_time` | 40 or less | ns | 31.8 | ss_cold_low | 3 | 0 | 0 |")
    assert (table_line(text, "| `enob` |", CROSSING_SECTION)
            == "| `enob` | 4.6 or more | bit | **4.55** | ss_cap_low sample 1 | 1 | 1 | 0 |")
    assert (table_line(text, "| `dac_level` |", CROSSING_SECTION)
            == "| `dac_level` | 1 or less | % | 0.3 | ss_cap_high sample 3 | 1 | 0 | 1 |")
    assert "- `enob` misses at ss_cap_low: 4.55 bit at ss_cap_low sample 1, against 4.6 or more." in text
    assert ("- `dac_level` has no figure at ss_cap_low, because its run failed: ngspice stopped with timestep too "
            "small in sample 2.") in text
    assert "| ss_cap_low | ss | 1.8 | 85 | low |" in text
    assert "has not been run" not in text


def test_crossing_worst_does_not_hang_on_the_order_of_the_lines(tmp_path, run, gds):
    lines = CROSSINGS.read_text().splitlines()
    reordered = tmp_path / "crossings.csv"
    reordered.write_text("\n".join(lines[:HEADING_LINES] + lines[:HEADING_LINES - 1:-1]) + "\n")
    text = compose(run, gds, reordered).text
    assert "| 31.8 | ss_cold_low |" in table_line(text, "| `decision_time` |", CROSSING_SECTION)
    assert "| **4.55** | ss_cap_low sample 1 |" in table_line(text, "| `enob` |", CROSSING_SECTION)


@pytest.mark.parametrize("case, words", [
    ("datasheet_crossings_garbled.csv", "could not convert string to float: 'n/a'"),
    ("datasheet_crossings_wrong_verdict.csv", "4.55 against min 4.6 is not met"),
    ("datasheet_crossings_failed_without_reason.csv", "a failed row has a value, or no reason in where"),
    ("datasheet_crossings_other_bound.csv", "the bound max 45 ns is not the row's 40 ns or less"),
])
def test_a_garbled_crossings_record_fails(run, gds, case, words):
    with pytest.raises(DatasheetError, match=words):
        compose(run, gds, CASES / case)


@pytest.mark.parametrize("edit, words", [
    (lambda text: "", "not a record"),
    (lambda text: "\n".join(text.splitlines()[:HEADING_LINES]) + "\n", "no lines"),
    (lambda text: text.replace(",offset_sigma,", ",settle_time,"), "'settle_time' is not a row"),
    (lambda text: text.replace(",verdict\n", ",result\n"), "expected the columns"),
])
def test_a_crossings_record_without_its_lines_fails(tmp_path, run, gds, edit, words):
    path = tmp_path / "crossings.csv"
    path.write_text(edit(CROSSINGS.read_text()))
    with pytest.raises(DatasheetError, match=words):
        compose(run, gds, path)


def test_a_crossings_record_fails_the_command_and_writes_nothing(tmp_path, capsys):
    code = command(make_run(tmp_path / "run"), tmp_path, crossings=CASES / "datasheet_crossings_garbled.csv")
    assert code == 1 and capsys.readouterr().err.startswith("error: ")
    assert not (tmp_path / "out").exists()


# FILES AND FIGURES

def test_every_file_is_written(run, gds, tmp_path):
    written = datasheet.write(compose(run, gds), tmp_path / "doc" / "datasheet.md", tmp_path / "figures", layout=False)
    names = sorted(path.name for path in written)
    assert names == sorted(["datasheet.md"] + [name for key, name in datasheet.FIGURE_NAMES.items() if key != "layout"])
    for path in written[:-1]:
        assert path.read_bytes()[:8] == PNG
    assert written[-1].read_text().startswith("<!-- Generated by `make datasheet`")


def test_layout_figure_from_a_tiny_picture(tmp_path):
    import matplotlib.image

    picture = tmp_path / "render.png"
    matplotlib.image.imsave(picture, np.zeros((20, 30, 3)))
    out = tmp_path / "layout.png"
    datasheet.layout_figure(picture, (0.0, 0.0, 30.0, 20.0), {"part": (1.0, 1.0, 10.0, 10.0)}, out, "a test", "tiny")
    assert out.read_bytes()[:8] == PNG


def test_offset_figure_wants_a_prediction_at_each_corner(tmp_path):
    samples = {"tt": offset_montecarlo.SignoffOffset("tt", (1.0, -2.0, 4.0), 3.0, "layout")}
    with pytest.raises(DatasheetError, match="no predicted sigma at tt"):
        datasheet.offset_figure(samples, {"ss": 3.5}, tmp_path / "offset.png", "a test")
    datasheet.offset_figure(samples, {"tt": 3.5}, tmp_path / "offset.png", "a test")
    assert (tmp_path / "offset.png").read_bytes()[:8] == PNG


# LAYOUT PICTURE

def test_python_exe_has_klayout():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; the layout picture needs the Python that has KLayout's module"
    done = subprocess.run([python, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_picture_script_refuses_a_missing_gds(tmp_path):
    done = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(datasheet.PICTURE), str(tmp_path / "no.gds"),
                           str(tmp_path / "no.png")], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout.startswith("error: ")
    assert not (tmp_path / "no.png").exists()


def test_render_without_python_exe_fails(monkeypatch, gds, tmp_path):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(DatasheetError, match="PYTHON_EXE is not set"):
        datasheet.render_layout(gds, tmp_path / "layout.png")


# PORTS AND TIMING

def test_every_port_is_described():
    lines = datasheet.port_lines(datasheet.clock_params(), 0.5, "1.8 V")
    assert "| SEL_g_VCM, SEL_g_IPOS, SEL_g_INEG, SEL_g_QPOS, SEL_g_QNEG (g = 1 to 4) | in |" in "\n".join(lines)
    with pytest.raises(DatasheetError, match="TOPP undescribed"):
        datasheet.port_lines(datasheet.clock_params(), 0.5, "1.8 V", ports=("TOPP",))


def test_timing_from_the_clock_include():
    clock = datasheet.clock_params()
    assert clock["tbit"] == pytest.approx(166.667e-9) and clock["treset"] == pytest.approx(55e-9)
    lines = datasheet.timing_lines(clock, Row("decision_time", "", "decision.decision_ns", "ns", high=40.0))
    assert "| 83.3 | CLK falls and the latch evaluates |" in lines
    assert lines[-2].startswith("| 123.3 | the decision is complete at the latest")


def test_a_clock_without_a_parameter_fails(tmp_path):
    path = tmp_path / "clock.inc"
    path.write_text(".param tbit=166.667n treset=55n\n.param vcm=0.9\n")
    with pytest.raises(DatasheetError, match="no .param tstep"):
        datasheet.clock_params(path)
