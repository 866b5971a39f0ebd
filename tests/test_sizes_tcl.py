import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import placement, schematic, sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "sizes_tcl.py"

# Sources the written file and prints each entry a line, as Tcl reads it.
READER = """
source [lindex $argv 0]
dict for {name size} $device_sizes {
    puts "size $name [dict get $size type] [dict get $size finger_w] [dict get $size l] [dict get $size fingers]"
}
dict for {name entry} $device_table {
    lassign $entry key nets
    puts "device $name $key [join $nets { }]"
}
"""


def write(tmp_path, sizes_path, cell="comparator"):
    out = tmp_path / "sizes.tcl"
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", cell, "--sizes", str(sizes_path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    return done, out


def read_in_tcl(tmp_path, path):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on the PATH"
    reader = tmp_path / "reader.tcl"
    reader.write_text(READER)
    done = subprocess.run([tclsh, str(reader), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [line.split() for line in done.stdout.splitlines()]


def test_committed_sizes_read_back_in_tcl(tmp_path):
    done, out = write(tmp_path, ROOT / "design/sizes.toml")
    assert done.returncode == 0, done.stderr
    lines = read_in_tcl(tmp_path, out)
    sized = sizes.load(ROOT / "design/sizes.toml", "comparator")["devices"]
    read_sizes = {line[1]: line[2:] for line in lines if line[0] == "size"}
    assert read_sizes == {name: [d.type, f"{d.finger_w:.3f}", f"{d.l:.3f}", str(d.fingers)]
                          for name, d in sized.items()}
    assert read_sizes["input_pair"] == ["nfet_01v8", "2.000", "1.000", "6"]
    read_devices = {line[1]: (line[2], tuple(line[3:])) for line in lines if line[0] == "device"}
    flat = schematic.flat_devices("comparator", separator=".")
    assert read_devices == {name: (key, nets[:3]) for name, (key, nets) in flat.items()}
    assert read_devices["pre.m1"] == ("input_pair", ("pan", "INP", "pre.tail"))
    assert read_devices["lat.mi2"] == ("latch_input", ("lat.xp", "pan", "lat.tail"))


def test_default_output_is_the_cell_table_path(tmp_path):
    sandbox = tmp_path / "project"
    (sandbox / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design/sizes.toml", sandbox / "design/sizes.toml")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=sandbox, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (sandbox / "build/layout/comparator_sizes.tcl").is_file()


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "cannot read"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_negative_width.toml", "must be positive"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, case, message):
    done, out = write(tmp_path, CASES / case)
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def test_sizes_without_a_device_fail(tmp_path):
    text = (ROOT / "design/sizes.toml").read_text()
    start = text.index("[comparator.latch_reset]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[text.index("[comparator.logic_n]"):])
    done, out = write(tmp_path, path)
    assert done.returncode == 1 and "[comparator.latch_reset] is missing" in done.stderr
    assert not out.exists()


def test_cdac_map_and_unit_reach_tcl(tmp_path):
    done, out = write(tmp_path, ROOT / "design/sizes.toml", "cdac")
    assert done.returncode == 0, done.stderr
    reader = tmp_path / "map.tcl"
    reader.write_text("source [lindex $argv 0]\nputs $unit_um\nforeach site $unit_map {puts [join $site { }]}\n")
    read = subprocess.run([shutil.which("tclsh"), str(reader), str(out)], capture_output=True, text=True)
    assert read.returncode == 0, read.stderr
    lines = read.stdout.splitlines()
    sized = sizes.load(ROOT / "design/sizes.toml", "cdac")
    assert float(lines[0]) == sized["unit_um"]
    sites = [placement.Site(side, int(row), int(column), int(group))
             for side, row, column, group in (line.split() for line in lines[1:])]
    assert tuple(sites) == placement.placement(sized["groups"])


def test_cdac_tcl_has_transistors_only_with_group_sizes(tmp_path):
    done, out = write(tmp_path, ROOT / "design/sizes.toml", "cdac")
    assert done.returncode == 0, done.stderr
    lines = read_in_tcl(tmp_path, out)
    read_sizes = {line[1]: line[2:] for line in lines if line[0] == "size"}
    assert read_sizes["switch_p_x6"] == ["pfet_01v8_lvt", "2.520", "0.350", "1"]
    keys = {line[2] for line in lines if line[0] == "device"}
    assert schematic.UNIT not in keys and "switch_n_x4" in keys


def test_cdac_with_an_odd_group_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "design/sizes.toml").read_text().replace("groups = [4, 4, 6, 6]", "groups = [5, 3, 6, 6]"))
    done, out = write(tmp_path, path, "cdac")
    assert done.returncode == 1 and "odd number of units" in done.stderr
    assert not out.exists()


# Evaluates each part's script of a cell made of parts, as its layout does
# before drawing that part, and prints what it set.
PART_READER = """
source [lindex $argv 0]
dict for {part script} $part_sizes {
    foreach name {device_sizes device_table unit_um unit_map} {unset -nocomplain $name}
    uplevel #0 $script
    foreach name {device_sizes device_table unit_um unit_map} {
        if {[info exists $name]} {puts "[list $part $name] [join [set $name]]"}
    }
}
"""

OWN_READER = """
source [lindex $argv 0]
foreach name {device_sizes device_table unit_um unit_map} {
    if {[info exists $name]} {puts "[list [lindex $argv 1] $name] [join [set $name]]"}
}
"""


def tcl_lines(tmp_path, reader, *args):
    script = tmp_path / "parts.tcl"
    script.write_text(reader)
    done = subprocess.run([shutil.which("tclsh"), str(script), *map(str, args)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_front_end_parts_set_what_each_part_sets_alone(tmp_path):
    done, out = write(tmp_path, ROOT / "design/sizes.toml", "phase_frontend")
    assert done.returncode == 0, done.stderr
    assert shutil.which("tclsh"), "tclsh is not on the PATH"
    parts = tcl_lines(tmp_path, PART_READER, out)
    alone = []
    for part in ("comparator", "cdac"):
        own = tmp_path / f"{part}_sizes.tcl"
        made = subprocess.run([sys.executable, str(SCRIPT), "--cell", part, "--out", str(own)],
                              cwd=ROOT, capture_output=True, text=True)
        assert made.returncode == 0, made.stderr
        alone += tcl_lines(tmp_path, OWN_READER, own, part)
    assert parts == alone
    assert [line.split()[:2] for line in parts] == [
        ["comparator", "device_sizes"], ["comparator", "device_table"],
        ["cdac", "device_sizes"], ["cdac", "device_table"], ["cdac", "unit_um"], ["cdac", "unit_map"]]


def test_front_end_without_a_part_section_fails(tmp_path):
    text = (ROOT / "design/sizes.toml").read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(text[:text.index("\n[cdac]\n")])
    done, out = write(tmp_path, path, "phase_frontend")
    assert done.returncode == 1 and "no [cdac] table" in done.stderr
    assert not out.exists()


# Prints the MIMs and wells that a track-and-hold's sizes set, an entry a line.
MIM_READER = """
source [lindex $argv 0]
dict for {key size} $mim_sizes {puts "size $key [dict get $size w] [dict get $size l]"}
dict for {name entry} $mim_table {
    lassign $entry key nets
    puts "mim $name $key [join $nets { }]"
}
dict for {name body} $device_wells {puts "well $name $body"}
"""


def test_track_hold_mims_and_wells_reach_tcl(tmp_path):
    done, out = write(tmp_path, ROOT / "design/sizes.toml", "track_hold")
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in tcl_lines(tmp_path, MIM_READER, out)]
    sized = sizes.load(ROOT / "design/sizes.toml", "track_hold")
    assert [line for line in lines if line[0] == "size"] == [
        ["size", "hold", f"{sized['hold_um']:.3f}", f"{sized['hold_um']:.3f}"],
        ["size", "bypass", f"{sized['bypass_um']:.3f}", f"{sized['bypass_um']:.3f}"]]
    mims = {line[1]: line[2:] for line in lines if line[0] == "mim"}
    assert mims == {"sp.chold": ["hold", "hp", "VSS"], "sp.cbyp": ["bypass", "sp.a", "VSS"],
                    "sn.chold": ["hold", "hn", "VSS"], "sn.cbyp": ["bypass", "sn.a", "VSS"]}
    wells = {line[1]: line[2] for line in lines if line[0] == "well"}
    assert wells == {"sp.mrp": "sp.x", "sp.mpd": "OUTP", "sn.mrp": "sn.x", "sn.mpd": "OUTN"}
    keys = {line[2] for line in read_in_tcl(tmp_path, out) if line[0] == "device"}
    assert not keys & set(schematic.MIMS)


@pytest.mark.parametrize("cell", ["comparator", "cdac"])
def test_cells_without_own_mims_or_wells_set_neither(tmp_path, cell):
    done, out = write(tmp_path, ROOT / "design/sizes.toml", cell)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "mim_table" not in text and "device_wells" not in text


def test_track_hold_without_its_hold_size_fails(tmp_path):
    text = (ROOT / "design/sizes.toml").read_text()
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"\nhold_um = [^\n]*\n", "\n", text))
    assert path.read_text() != text
    done, out = write(tmp_path, path, "track_hold")
    assert done.returncode == 1 and "has no hold_um" in done.stderr
    assert not out.exists()
