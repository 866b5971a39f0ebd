import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sizing import cells, schematic, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"
CONFIG = ROOT / "signoff" / "phase_frontend.toml"
CELLS = list(cells.CELLS)


# TABLE OF CELLS

@pytest.mark.parametrize("name", CELLS)
def test_schematic_uses_exactly_the_devices_of_the_table(name):
    cell = cells.CELLS[name]
    table = schematic.table_of(name, sizes.load(SIZES, name))
    keys = {schematic.size_key(key) for key in schematic.device_keys(table)} - set(schematic.MIMS)
    assert sorted(keys) == sorted(cell.devices + cell.parts)


@pytest.mark.parametrize("name", CELLS)
def test_schematic_top_has_the_ports_of_the_table(name):
    top = next(ports for module, ports, _ in schematic.table_of(name, sizes.load(SIZES, name)) if module == name)
    assert tuple(top.split()) == cells.CELLS[name].ports


def test_signoff_configuration_lists_the_cells_of_the_table():
    listed = {cell["name"]: cell for cell in tomllib.loads(CONFIG.read_text())["cell"]}
    for name, cell in cells.CELLS.items():
        assert name in listed, name
        assert listed[name]["schematic"] == cell.netlist
        assert listed[name]["layout"] == cell.gds
        assert listed[name]["ports"].split() == list(cell.ports)


def test_every_file_of_a_cell_is_named_after_it():
    cell = cells.CELLS["comparator"]
    assert (cell.netlist, cell.layout_script, cell.layout_sizes, cell.gds) == (
        "cells/comparator.spice", "layout/comparator.tcl", "build/layout/comparator_sizes.tcl",
        "build/layout/comparator.gds")
    assert (ROOT / cell.netlist).is_file() and (ROOT / cell.layout_script).is_file()


@pytest.mark.parametrize("field", ["name", "netlist", "layout_script", "layout_sizes", "gds"])
def test_command_line_prints_a_field_of_every_cell(field):
    done = subprocess.run([sys.executable, "-m", "sizing.cells", field], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [getattr(cell, field) for cell in cells.CELLS.values()]


def test_command_line_refuses_an_unknown_field():
    done = subprocess.run([sys.executable, "-m", "sizing.cells", "colour"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError, match="no schematic of 'nocell'"):
        schematic.table_of("nocell")


def test_makefile_builds_what_the_table_lists():
    done = subprocess.run(["make", "-n", "-B", "netlists", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for cell in cells.CELLS.values():
        assert f"--cell {cell.name}" in done.stdout
        assert cell.layout_script in done.stdout


# SIZES OF ANY CELL

def comparator_text(**changes):
    text = sizes.sections(SIZES.read_text())["comparator"]
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    return text


def write(tmp_path, *blocks):
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "sky130A"\n\n' + "\n".join(blocks))
    return path


def test_committed_sections_read():
    comparator = sizes.load(SIZES, "comparator")
    assert set(comparator["devices"]) == set(cells.CELLS["comparator"].devices)
    assert comparator["ibias_ua"] == 0.5 and comparator["kit"] == "sky130A"
    cdac = sizes.load(SIZES, "cdac")
    assert set(cdac["devices"]) == set(cells.CELLS["cdac"].devices)
    assert cdac["devices"]["switch_p"].type == "pfet_01v8_lvt" and cdac["devices"]["switch_p"].l == 0.35
    assert (cdac["unit_um"], cdac["groups"]) == (2.0, [4, 4, 6, 6])


def test_section_outside_the_table_takes_any_devices(tmp_path):
    path = write(tmp_path, "[other]\nscale = 3\n\n[other.pass_gate]\ntype = \"nfet_01v8_lvt\"\nw = 0.42\nl = 0.15\n")
    found = sizes.load(path, "other")
    assert found["scale"] == 3 and found["devices"]["pass_gate"].w == 0.42


@pytest.mark.parametrize("block, message", [
    (comparator_text(**{"[comparator.load]\n": "[comparator.spare]\n"}), r"\[comparator.load\] is missing"),
    (comparator_text() + "\n[comparator.spare]\ntype = \"nfet_01v8\"\nw = 1.0\nl = 1.0\n", "unknown comparator entries"),
    (comparator_text(**{"ibias_ua = 0.5\n": ""}), "has no ibias_ua"),
    (comparator_text(**{"ibias_ua = 0.5\n": "ibias_ua = 0.5\ntrim = 1\n"}), "unknown comparator entries"),
    (comparator_text(**{"ibias_ua = 0.5": "ibias_ua = 0"}), "positive number"),
    (comparator_text(**{"ibias_ua = 0.5": "ibias_ua = -0.5"}), "positive number"),
    (comparator_text(**{"ibias_ua = 0.5": "ibias_ua = \"0.5\""}), "positive number"),
    (comparator_text(**{"ibias_ua = 0.5": "ibias_ua = nan"}), "positive number"),
    (comparator_text(**{"ibias_ua = 0.5": "ibias_ua = [0.5, 0]"}), "positive number"),
], ids=["missing_device", "unknown_device", "missing_parameter", "unknown_parameter", "zero", "negative",
        "string", "nan", "list_with_zero"])
def test_bad_cell_section_is_refused(tmp_path, block, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(write(tmp_path, block), "comparator")


def test_smallest_positive_parameter_is_accepted(tmp_path):
    found = sizes.load(write(tmp_path, comparator_text(**{"ibias_ua = 0.5": "ibias_ua = 1e-9"})), "comparator")
    assert found["ibias_ua"] == 1e-9


def test_missing_section_is_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"no \[cdac\] table"):
        sizes.load(write(tmp_path, comparator_text()), "cdac")


def test_writer_refuses_sizes_without_a_device_the_schematic_uses():
    sized = sizes.load(SIZES, "comparator")
    del sized["devices"]["latch_reset"]
    with pytest.raises(sizes.SizesError, match="latch/mr1: the sizes hold no latch_reset"):
        schematic.netlist(sized, "comparator")


# FRONT END

def test_frontend_ports_are_those_of_its_parts_but_the_top_plates():
    parts = [cells.CELLS[part].ports for part in cells.CELLS["phase_frontend"].parts]
    union = {port for ports in parts for port in ports} - {"INP", "INN", "TOPP", "TOPN"}
    assert set(cells.CELLS["phase_frontend"].ports) == union
    assert len(cells.CELLS["phase_frontend"].ports) == len(union)


def test_frontend_puts_the_comparator_inputs_on_the_top_plates():
    devices = schematic.flat_devices("phase_frontend", sizes=sizes.load(SIZES, "phase_frontend"))
    assert devices["comparator/pre/m1"][1][1] == "TOPP"
    assert devices["comparator/pre/m2"][1][1] == "TOPN"
    tops = {nets[0] for key, nets in devices.values() if key == schematic.UNIT}
    assert tops == {"TOPP", "TOPN"}
    assert devices["cdac/mnp_rst"][1][0] == "TOPP" and devices["cdac/mnn_rst"][1][0] == "TOPN"


def test_frontend_holds_every_device_of_its_parts():
    sized = sizes.load(SIZES, "phase_frontend")
    whole = schematic.flat_devices("phase_frontend", sizes=sized)
    for part in cells.CELLS["phase_frontend"].parts:
        alone = schematic.flat_devices(part, sizes=sized["parts"][part])
        assert {path for path in whole if path.startswith(f"{part}/")} == {f"{part}/{path}" for path in alone}


def test_frontend_takes_its_sizes_from_its_parts(tmp_path):
    text = SIZES.read_text()
    sized = sizes.load(SIZES, "phase_frontend")
    assert sized["parts"]["cdac"]["groups"] == [4, 4, 6, 6]
    assert sized["parts"]["comparator"]["ibias_ua"] == 0.5
    own = tmp_path / "own.toml"
    own.write_text(text + "\n[phase_frontend]\nspare = 1\n")
    with pytest.raises(sizes.SizesError, match=r"\[phase_frontend\] is made of comparator, cdac"):
        sizes.load(own, "phase_frontend")
    without = tmp_path / "without.toml"
    without.write_text('kit = "sky130A"\n\n' + sizes.sections(text)["comparator"])
    with pytest.raises(sizes.SizesError, match=r"no \[cdac\] table"):
        sizes.load(without, "phase_frontend")
