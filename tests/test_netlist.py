import io
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import netlist, schematic, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def run_writer(python, writer, sizes_path, out):
    return subprocess.run(
        [str(python), "-m", "sizing.netlist", "--writer", writer, "--sizes", str(sizes_path), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )


def devices_of(path):
    return spice.flatten(spice.parse(Path(path).read_text()), "comparator")


# WRITERS

def test_hdl21_and_plain_writers_agree(tmp_path):
    assert HDL21_PYTHON.exists(), "the Hdl21 venv is missing; run `make venvs`"
    hdl21_out, plain_out = tmp_path / "hdl21.spice", tmp_path / "plain.spice"
    result = run_writer(HDL21_PYTHON, "hdl21", ROOT / "design/sizes.toml", hdl21_out)
    assert result.returncode == 0, result.stderr
    result = run_writer(sys.executable, "plain", ROOT / "design/sizes.toml", plain_out)
    assert result.returncode == 0, result.stderr
    hdl21_devices, plain_devices = devices_of(hdl21_out), devices_of(plain_out)
    devices = sizes.load(ROOT / "design/sizes.toml")["devices"]
    fingers = sum(devices[key].fingers for key, _ in schematic.flat_devices().values())
    assert len(hdl21_devices) == fingers
    assert hdl21_devices == plain_devices
    assert hdl21_out.read_text() == plain_out.read_text()


def test_hdl21_writer_uses_1v8_devices(tmp_path):
    out = tmp_path / "hdl21.spice"
    assert run_writer(HDL21_PYTHON, "hdl21", ROOT / "design/sizes.toml", out).returncode == 0
    cells = {cell for cell, _, _, _ in devices_of(out).values()}
    assert cells == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def test_committed_netlist_matches_sizes():
    text = netlist.render(sizes.load(ROOT / "design/sizes.toml"), "plain")
    assert (ROOT / "cells/comparator.spice").read_text() == netlist.HEADER + text


def test_input_pair_sizes_reach_the_netlist():
    devices = devices_of(ROOT / "cells/comparator.spice")
    pair = sizes.load(ROOT / "design/sizes.toml")["devices"]["input_pair"]
    for finger in range(pair.fingers):
        assert devices[f"xpre/xm1_{finger}"] == (
            "sky130_fd_pr__nfet_01v8", ("pan", "INP", "xpre/tail", "VSS"), pair.finger_w, pair.l)
        assert devices[f"xpre/xm2_{finger}"] == (
            "sky130_fd_pr__nfet_01v8", ("pap", "INN", "xpre/tail", "VSS"), pair.finger_w, pair.l)
    assert f"xpre/xm1_{pair.fingers}" not in devices


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("missing.toml", "cannot read"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_negative_width.toml", "must be positive"),
    ("sizes_nokit.toml", "unknown kit 'nokit'"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, case, message):
    out = tmp_path / "out.spice"
    result = run_writer(sys.executable, "plain", CASES / case, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_bad_sizes_fail_with_hdl21_writer(tmp_path):
    out = tmp_path / "out.spice"
    result = run_writer(HDL21_PYTHON, "hdl21", CASES / "sizes_nokit.toml", out)
    assert result.returncode == 1 and "nokit" in result.stderr
    assert not out.exists()


# KIT MINIMUM

def device(**table):
    return sizes.device("input_pair", {"type": "nfet_01v8", "fingers": 1, **table}, "case")


def test_minimum_size_is_accepted():
    assert device(w=0.42, l=0.15).w == 0.42


@pytest.mark.parametrize("w, l", [(0.41, 0.15), (0.42, 0.14)])
def test_size_below_minimum_is_refused(w, l):
    with pytest.raises(sizes.SizesError, match="below the kit minimum"):
        device(w=w, l=l)


def test_finger_width_below_minimum_is_refused():
    with pytest.raises(sizes.SizesError, match="finger width 0.41"):
        device(w=0.82, l=0.15, fingers=2)


def test_size_off_grid_is_refused():
    with pytest.raises(sizes.SizesError, match="off the 10 nm grid"):
        device(w=0.425, l=0.15)


# MULTIPLIERS

def own_netlists(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text(netlist.render(sizes.load(ROOT / "design/sizes.toml"), "plain"))
    return [plain, *sorted((ROOT / "cells").glob("*.spice"))]


def test_no_multiplier_on_own_subcircuits(tmp_path):
    for path in own_netlists(tmp_path):
        subckts = spice.parse(path.read_text())
        for cell in subckts.values():
            for instance in cell.instances:
                if instance.cell in subckts:
                    assert "m" not in instance.params, f"{path.name}: {cell.name}/{instance.name}"


def test_no_multiplier_in_benches():
    own = {"comparator"} | {name for name, _, _ in schematic.COMPARATOR}
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for line in deck.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and own & set(words[1:]):
                assert not re.search(r"\bm\s*=", line, re.I), f"{deck.name}: {line}"


def test_multiplier_check_sees_one(tmp_path):
    case = (CASES / "multiplier_on_own_cell.spice").read_text()
    subckts = spice.parse(case)
    flagged = [i.name for c in subckts.values() for i in c.instances if i.cell in subckts and "m" in i.params]
    assert flagged == ["xinv2"]


# BENCHES

def test_benches_bias_the_comparator_as_sized():
    ibias = sizes.load(ROOT / "design/sizes.toml")["ibias_ua"]
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert decks
    for deck in decks:
        sources = [line.split() for line in deck.read_text().splitlines() if line.lower().startswith("ibias ")]
        assert len(sources) == 1, deck.name
        assert sources[0][1:3] == ["vdd", "ibias"], deck.name
        assert sources[0][3] == f"{ibias:g}u", deck.name


# READER

@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation"),
    (".SUBCKT a x y\nxm1 x y nfet w=1 l=1\n", "no .ENDS"),
    (".SUBCKT a x\nr1 x 0 1k\n.ENDS\n", "cannot read"),
    (".SUBCKT a x\nxm1 x nfet w=1 l\n.ENDS\n", "name=value"),
])
def test_reader_refuses_garbled_netlists(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text)


def test_writer_output_parses_back():
    buffer = io.StringIO()
    schematic.netlist(sizes.load(ROOT / "design/sizes.toml"), buffer)
    subckts = spice.parse(buffer.getvalue())
    assert list(subckts) == ["preamp", "inv", "latch", "nand2", "nor2", "comparator"]
