import subprocess
import sys
from pathlib import Path

import pytest

from sizing import cells, netlist, schematic, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
CELLS = list(cells.CELLS)


def run_writer(python, writer, sizes_path, out, cell="comparator"):
    return subprocess.run(
        [str(python), "-m", "sizing.netlist", "--cell", cell, "--writer", writer, "--sizes", str(sizes_path),
         "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )


def devices_of(path, cell="comparator"):
    return spice.flatten(spice.parse(Path(path).read_text()), cell)


def finger_count(cell, sized):
    """Fingers of the cell's kit devices, a cell made of parts counted part by part."""
    if "parts" in sized:
        return sum(finger_count(part, part_sizes) for part, part_sizes in sized["parts"].items())
    return sum(getattr(schematic.device_of(sized, key), "fingers", 1)
               for key, _ in schematic.flat_devices(cell, sizes=sized).values())


# WRITERS

@pytest.mark.parametrize("cell", CELLS)
def test_hdl21_and_plain_writers_agree(tmp_path, cell):
    assert HDL21_PYTHON.exists(), "the Hdl21 venv is missing; run `make venvs`"
    hdl21_out, plain_out = tmp_path / "hdl21.spice", tmp_path / "plain.spice"
    result = run_writer(HDL21_PYTHON, "hdl21", SIZES, hdl21_out, cell)
    assert result.returncode == 0, result.stderr
    result = run_writer(sys.executable, "plain", SIZES, plain_out, cell)
    assert result.returncode == 0, result.stderr
    hdl21_devices, plain_devices = devices_of(hdl21_out, cell), devices_of(plain_out, cell)
    assert len(hdl21_devices) == finger_count(cell, sizes.load(SIZES, cell))
    assert hdl21_devices == plain_devices
    assert hdl21_out.read_text() == plain_out.read_text()


def test_hdl21_writer_uses_1v8_devices(tmp_path):
    out = tmp_path / "hdl21.spice"
    assert run_writer(HDL21_PYTHON, "hdl21", SIZES, out).returncode == 0
    found = {cell for cell, _, _, _ in devices_of(out).values()}
    assert found == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_netlist_matches_sizes(cell):
    text = netlist.render(sizes.load(SIZES, cell), "plain", cell)
    assert (ROOT / cells.CELLS[cell].netlist).read_text() == text


def test_header_names_the_command_that_wrote_it():
    head = (ROOT / "cells/comparator.spice").read_text().splitlines()[:3]
    assert head[0] == "* comparator: generated from design/sizes.toml by `python -m sizing.netlist --cell comparator`."
    assert not any("vlsirtools" in line or "Anonymous" in line for line in head)


def test_writer_writes_every_cell_by_default(tmp_path):
    sandbox = tmp_path / "project"
    (sandbox / "design").mkdir(parents=True)
    (sandbox / "design/sizes.toml").write_text(SIZES.read_text())
    result = subprocess.run([sys.executable, "-m", "sizing.netlist", "--writer", "plain"], cwd=sandbox,
                            capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PDK_ROOT": "/opt/pdk"})
    assert result.returncode == 0, result.stderr
    for name, cell in cells.CELLS.items():
        assert (sandbox / cell.netlist).read_text() == (ROOT / cell.netlist).read_text()


def test_writer_refuses_out_with_several_cells(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sizing.netlist", "--writer", "plain", "--out",
                             str(tmp_path / "x.spice")] + [f"--cell={name}" for name in CELLS * 2],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "--out needs exactly one --cell" in result.stderr
    assert not (tmp_path / "x.spice").exists()


def test_input_pair_sizes_reach_the_netlist():
    devices = devices_of(ROOT / "cells/comparator.spice")
    pair = sizes.load(SIZES, "comparator")["devices"]["input_pair"]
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
    plain.write_text(netlist.render(sizes.load(SIZES, "comparator"), "plain", "comparator"))
    return [plain, *sorted((ROOT / "cells").glob("*.spice"))]


def test_no_multiplier_on_own_subcircuits(tmp_path):
    for path in own_netlists(tmp_path):
        subckts = spice.parse(path.read_text())
        for cell in subckts.values():
            for instance in cell.instances:
                if instance.cell in subckts:
                    assert "m" not in instance.params, f"{path.name}: {cell.name}/{instance.name}"


def test_multiplier_check_sees_one(tmp_path):
    case = (CASES / "multiplier_on_own_cell.spice").read_text()
    subckts = spice.parse(case)
    flagged = [i.name for c in subckts.values() for i in c.instances if i.cell in subckts and "m" in i.params]
    assert flagged == ["xinv2"]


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
    subckts = spice.parse(schematic.netlist(sizes.load(SIZES, "comparator"), "comparator"))
    assert list(subckts) == ["preamp", "inv", "latch", "nand2", "nor2", "comparator"]


# CDAC

def cdac_devices():
    return devices_of(ROOT / "cells" / "cdac.spice", "cdac")


def test_every_mim_has_its_top_plate_first():
    sized = sizes.load(SIZES, "cdac")
    mims = {path: nets for path, (cell, nets, w, l) in cdac_devices().items()
            if cell == "sky130_fd_pr__cap_mim_m3_1"}
    assert len(mims) == 2 * sum(sized["groups"])
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        for group, units in enumerate(sized["groups"], 1):
            found = [path for path, nets in mims.items() if nets == (top, f"bot_{side}{group}")]
            assert len(found) == units, (side, group)


def test_plus_i_puts_ip_on_the_p_side():
    sources = {path: nets[2] for path, (cell, nets, w, l) in cdac_devices().items() if "fet" in cell}
    for group in range(1, 5):
        assert (sources[f"xmnp_{group}_ipos"], sources[f"xmnn_{group}_ipos"]) == ("IP", "IN")
        assert (sources[f"xmnp_{group}_ineg"], sources[f"xmnn_{group}_ineg"]) == ("IN", "IP")
        assert (sources[f"xmpp_{group}_qpos"], sources[f"xmpn_{group}_qpos"]) == ("QP", "QN")
        assert (sources[f"xmpp_{group}_qneg"], sources[f"xmpn_{group}_qneg"]) == ("QN", "QP")
        assert (sources[f"xmnp_{group}_vcm"], sources[f"xmnn_{group}_vcm"]) == ("VCM", "VCM")


def test_group_switches_scale_with_their_units():
    sized = sizes.load(SIZES, "cdac")
    unit_w = sized["devices"]["switch_n"].w
    found = cdac_devices()
    for group, units in enumerate(sized["groups"], 1):
        for select in ("vcm", "ipos", "ineg", "qpos", "qneg"):
            for kind in ("mnp", "mnn", "mpp", "mpn"):
                assert found[f"x{kind}_{group}_{select}"][2] == pytest.approx(units * unit_w)


def test_complements_come_from_inverters_of_the_cell():
    found = cdac_devices()
    assert found["xinv_2_qpos/xmn"][1][:2] == ("sel_2_qpos_b", "SEL_2_QPOS")
    assert found["xmpp_2_qpos"][1][1] == "sel_2_qpos_b" and found["xmnp_2_qpos"][1][1] == "SEL_2_QPOS"
    assert found["xmpp_rst"][1] == ("TOPP", "rst_b", "VCM", "VDD")


@pytest.mark.parametrize("groups, message", [
    ([4, 4, 6], "exactly 4 groups"),
    ([4, 4, 6, 6.0], "whole number of units"),
    ([4, 4, 0, 12], "at least one unit"),
    ([5, 3, 6, 6], "odd number of units"),
    ([4, 4, 6, 8], "sum to 22 units"),
    (None, "list of unit counts"),
])
def test_cdac_table_refuses_bad_groups(groups, message):
    sized = sizes.load(SIZES, "cdac")
    sized["groups"] = groups
    with pytest.raises(sizes.SizesError, match=message):
        schematic.table_of("cdac", sized)


def test_cdac_table_needs_its_sizes():
    with pytest.raises(sizes.SizesError, match="needs the sizes"):
        schematic.table_of("cdac")


def test_scaled_device_must_be_one_finger():
    sized = sizes.load(SIZES, "cdac")
    sized["devices"]["switch_n"] = sizes.Device("switch_n", "nfet_01v8_lvt", 0.84, 0.15, 2)
    with pytest.raises(sizes.SizesError, match="must be one finger"):
        schematic.device_of(sized, "switch_n_x4")
