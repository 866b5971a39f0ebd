import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import cells

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "tests" / "cases" / "layout_devices.tcl"

PARTNERS = {"a4": "b4", "b4": "a4", "a6": "b6", "b6": "a6", "ml1": "ml2", "ml2": "ml1"}
FINGERS = {"a4": 4, "b4": 4, "a6": 6, "b6": 6, "mt": 4, "ms": 3, "ml1": 2, "ml2": 2, "mb": 1}
CORE = "ml1 ms mt {interleave a4 b4} {interleave a6 b6}"
CENTER = 10000

PRELUDE = """
foreach file {layout/rules.tcl layout/place.tcl} {
    source [file join {%s} $file]
}
source {%s}
pair_nets $net_pairs
set center %d
set core {%s}

proc show {fingers} {
    foreach f $fingers {
        puts [dict filter $f key name index flip x coll colr colg]
    }
}
"""


def tcl(tmp_path, body, **values):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH")
    script = tmp_path / "run.tcl"
    lines = [PRELUDE % (ROOT, DEVICES, CENTER, CORE)]
    lines += [f"set {name} [subst {{{value}}}]" for name, value in values.items()]
    script.write_text("\n".join(lines + [body]))
    return subprocess.run([tclsh, str(script)], capture_output=True, text=True, timeout=60)


def output(tmp_path, body, **values):
    result = tcl(tmp_path, body, **values)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def refusal(tmp_path, body, **values):
    result = tcl(tmp_path, body, **values)
    assert result.returncode != 0, result.stdout
    return result.stderr.splitlines()[0]


def fingers_of(lines):
    fingers = []
    for line in lines:
        words = line.split()
        fingers.append({key: value if key == "name" else int(value)
                        for key, value in zip(words[::2], words[1::2])})
    return fingers


def place(tmp_path, plan):
    lines = output(tmp_path, """
        set row [plan_row $plan 88]
        puts "[llength [dict get $row left]] [llength [dict get $row half]]"
        show [place_row $row $center 300]
    """, plan=plan)
    left, half = map(int, lines[0].split())
    return left, half, fingers_of(lines[1:])


# MIRRORED ROWS

def test_partner_finger_at_mirrored_x(tmp_path):
    left, half, placed = place(tmp_path, "{mb} {$core} {}")
    assert half == FINGERS["ml1"] + FINGERS["ms"] // 2 + FINGERS["mt"] // 2 + FINGERS["a4"] + FINGERS["a6"]
    core = placed[left:left + 2 * half]
    for f in core[:half]:
        image = [g for g in core[half:] if g["x"] == 2 * CENTER - f["x"]]
        assert len(image) == 1, f
        g = image[0]
        assert g["name"] == PARTNERS.get(f["name"], f["name"])
        assert g["index"] == FINGERS[f["name"]] - 1 - f["index"]
        assert g["flip"] == 1 - f["flip"]
        assert g["x"] + g["colr"] == 2 * CENTER - f["x"] - f["coll"]
        assert g["x"] + g["coll"] == 2 * CENTER - f["x"] - f["colr"]
        assert g["x"] + g["colg"] == 2 * CENTER - f["x"] - f["colg"]


@pytest.mark.parametrize("name, left_count, right_count", [("mt", 2, 2), ("ms", 1, 2)])
def test_self_paired_device_splits_between_halves(tmp_path, name, left_count, right_count):
    _, _, placed = place(tmp_path, f"{{}} {name} {{}}")
    assert [f["x"] < CENTER for f in placed].count(True) == left_count
    assert [f["x"] > CENTER for f in placed].count(True) == right_count


@pytest.mark.parametrize("plan", ["mb {} ms", "ms {} mb"])
def test_row_reach_takes_the_wider_end(tmp_path, plan):
    lines = output(tmp_path, """
        set row [plan_row $plan 88]
        puts [span_width [dict get $row left]]
        puts [span_width [dict get $row right]]
        puts [row_reach $row 300]
    """, plan=plan)
    left, right, reach = map(int, lines)
    assert left != right
    assert reach == 300 + 200 + max(left, right)


def test_every_finger_placed_once(tmp_path):
    lines = output(tmp_path, """
        check_plan [list $plan]
        set placed [place_row [plan_row $plan 88] $center 300]
        check_rows $placed
        show $placed
    """, plan="{mb} {$core} {}")
    placed = sorted((f["name"], f["index"]) for f in fingers_of(lines))
    assert placed == sorted((name, i) for name, count in FINGERS.items() for i in range(count))


@pytest.mark.parametrize("change, message", [
    ("lrange $placed 0 end-1", "is not placed with all its fingers"),
    ("linsert $placed end [lindex $placed 0]", "finger 0 of device mb is placed twice"),
])
def test_check_rows_refuses_a_missing_or_doubled_finger(tmp_path, change, message):
    assert message in refusal(tmp_path, f"""
        set placed [place_row [plan_row $plan 88] $center 300]
        check_rows [{change}]
    """, plan="{mb} {$core} {}")


# INTERLEAVE

@pytest.mark.parametrize("a, b, names", [
    ("a4", "b4", "a4 b4 b4 a4"),
    ("a6", "b6", "a6 b6 b6 a6 a6 b6"),
])
def test_interleave_runs_abba(tmp_path, a, b, names):
    lines = output(tmp_path, "show [lindex [expand_half [list $item]] 0]", item=f"interleave {a} {b}")
    half = fingers_of(lines)
    assert [f["name"] for f in half] == names.split()
    assert [f["flip"] for f in half] == [k % 2 for k in range(len(half))]
    assert [f["index"] for f in half if f["name"] == a] == list(range(len(half) // 2))


@pytest.mark.parametrize("a, b", [
    ("a4", "b4"),
    pytest.param("a6", "b6", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "ABBA repeats every four fingers, so six a side are not common centroid "
        "(the comparator's input pair has six)"))),
])
def test_interleave_is_common_centroid(tmp_path, a, b):
    _, _, placed = place(tmp_path, f"{{}} {{{{interleave {a} {b}}}}} {{}}")
    assert sum(f["x"] for f in placed if f["name"] == a) == sum(f["x"] for f in placed if f["name"] == b)


# PLAN CHECKS

@pytest.mark.parametrize("rows, message", [
    ("{{} {$core} {}}", "device mb is left out of the row plans"),
    ("{{mb mb} {$core} {}}", "device mb is named twice in the row plans"),
    ("{mb {ml1 ms mt} {}} {mb {{interleave a4 b4} {interleave a6 b6}} {}}",
     "device mb is named twice in the row plans"),
    ("{mb {$core} ml2}", "device ml2 is placed twice, by name and as the mirror image of ml1"),
    ("{mb {ml1 ms mt {interleave a4 b6}} {}}", "a4 and b6 are not a mirror pair"),
    ("{{mb m9} {$core} {}}", "unknown device m9"),
])
def test_bad_plan_is_refused(tmp_path, rows, message):
    assert message in refusal(tmp_path, "check_plan $rows", rows=rows)


def test_split_plan_is_accepted(tmp_path):
    rows = "{mb {ml1 ms mt} {}} {{} {{interleave a4 b4} {interleave a6 b6}} {}}"
    assert output(tmp_path, "check_plan $rows; puts ok", rows=rows) == ["ok"]


# FINGER COLUMNS

@pytest.mark.parametrize("pitch, colr", [(88, 44), (89, 45)])
def test_drain_column_moves_only_inside_the_pitch(tmp_path, pitch, colr):
    lines = output(tmp_path, "show [list [plan_finger [finger [dict replace [device a4] lu 30] 0 0] $pitch]]",
                   pitch=pitch)
    assert fingers_of(lines)[0]["coll"] == -44
    assert fingers_of(lines)[0]["colr"] == colr


# TRACKS

@pytest.mark.parametrize("second_lo, shared", [(160, True), (159, False)])
@pytest.mark.parametrize("first, other", [("p", "q"), ("q", "p")])
def test_tracks_share_a_row_only_at_the_spacing(tmp_path, second_lo, shared, first, other):
    lines = output(tmp_path, """
        lassign [pack_tracks $units $rank] placed count
        foreach entry $placed {puts [list [lindex $entry 1 0 0 0] [lindex $entry 0]]}
        puts $count
    """, units=f"{{p {{{{{{p 0 100}}}}}} 0}} {{q {{{{{{q {second_lo} 300}}}}}} 0}}", rank=f"{first} 0 {other} 1")
    rows = dict(line.split() for line in lines[:-1])
    assert rows[first] == "0"
    assert rows[other] == ("0" if shared else "1")
    assert lines[-1] == ("1" if shared else "2")


@pytest.mark.parametrize("columns", ["{100 inp} {300 inp} {1700 inn}", "{300 inp} {100 inp} {1700 inn}"])
def test_pair_track_spans_its_columns(tmp_path, columns):
    lines = output(tmp_path, "puts [track_units $columns 1000 {}]", columns=columns)
    assert lines == ["{inp {{{inp 60 340} {inn 1660 1940}}} 0}"]


@pytest.mark.parametrize("column", [930, 931])
def test_pair_track_stops_short_of_the_center_line(tmp_path, column):
    body = "puts [track_units $columns 1000 {}]"
    columns = f"{{{column} inp}} {{{2000 - column} inn}}"
    if column == 930:
        assert output(tmp_path, body, columns=columns) == ["{inp {{{inp 890 970} {inn 1030 1110}}} 0}"]
    else:
        assert refusal(tmp_path, body, columns=columns) == "track of inp reaches the center line"


@pytest.mark.parametrize("x, found", [(100, True), (200, True), (99, False), (201, False)])
def test_track_at_includes_both_ends(tmp_path, x, found):
    body = f"puts [track_at {{n {{{{100 200 60}}}}}} n {x}]"
    if found:
        assert output(tmp_path, body) == ["60"]
    else:
        assert refusal(tmp_path, body) == f"no track of n at {x}"


# PLAIN ROWS

PLAIN = """
source [file join {%s} layout/rows.tcl]
set npitch 88
set ppitch 140
set edge 60
set plan [plan_plain_cell $blocks $ports]
foreach row {nrow prow} {
    foreach f [dict get $plan $row] {
        puts "$row [dict get $f name] [dict get $f index] [expr {[dict get $f x] + [dict get $f extent_left]}]"
    }
}
puts "marks [dict get $plan marks]"
foreach unit [dict get $plan units] {puts "track [lindex $unit 1 0 0]"}
"""


def plain_plan(tmp_path, blocks, ports="{}"):
    lines = output(tmp_path, PLAIN % ROOT, blocks=blocks, ports=ports)
    words = [line.split() for line in lines]
    fingers = [(name, int(index), int(left)) for kind, name, index, left in
               (entry for entry in words if entry[0] in ("nrow", "prow"))]
    marks = next(entry[1:] for entry in words if entry[0] == "marks")
    tracks = {entry[1]: (int(entry[2]), int(entry[3])) for entry in words if entry[0] == "track"}
    return fingers, dict(zip(marks[::2], marks[1::2])), tracks


@pytest.mark.parametrize("first", ["{{mb} {mt}}", "{{mt} {mb}}"])
def test_plain_block_starts_both_rows_together(tmp_path, first):
    fingers, _, _ = plain_plan(tmp_path, f"{first} {{{{ms}} {{ml1}}}}")
    wide = max(left for name, index, left in fingers if name in ("mb", "mt"))
    starts = {name: left for name, index, left in fingers if index == 0}
    assert starts["ms"] == starts["ml1"] > wide


def test_plain_gap_records_its_middle(tmp_path):
    fingers, marks, _ = plain_plan(tmp_path, "{{{gap 240 g0} mb} {{gap 240 g0} mb}}")
    assert marks == {"g0": str(60 + 120)}
    assert all(left == 60 + 240 for name, index, left in fingers)


def test_plain_port_track_reaches_the_left_edge(tmp_path):
    _, _, ports = plain_plan(tmp_path, "{{{gap 400} mt} {{gap 400} ms}}", ports="{tail}")
    _, _, plain = plain_plan(tmp_path, "{{{gap 400} mt} {{gap 400} ms}}")
    assert ports["tail"][0] == 0
    assert plain["tail"][0] > 400 and plain["tail"][1] == ports["tail"][1]


# TRACK AND HOLD PLAN

HOLD_PRELUDE = """
foreach file {layout/rules.tcl layout/place.tcl layout/track_hold_cell.tcl} {
    source [file join {%s} $file]
}
set power_rail VDD
set ground_rail VSS
set device_wells {m1 w1}
set well_margin 40
set well_space 254
proc pfet {name x} {
    return [dict create name $name type pfet_01v8 x $x extent_left -100 extent_right 100]
}
proc show_wells {prow} {
    dict for {net span} [pfet_wells $prow] {puts "$net [join $span]"}
}
"""


def hold_tcl(tmp_path, body):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH")
    script = tmp_path / "hold.tcl"
    script.write_text(HOLD_PRELUDE % ROOT + body)
    return subprocess.run([tclsh, str(script)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("offset, kept", [(534, True), (533, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_wells_of_two_nets_keep_the_spacing(tmp_path, offset, kept, side):
    done = hold_tcl(tmp_path, f"show_wells [list [pfet m1 0] [pfet m2 {side * offset}]]")
    if kept:
        assert done.returncode == 0, done.stderr
        x = side * offset
        assert done.stdout.splitlines() == ["w1 -140 140", f"VDD {x - 140} {x + 140}"]
    else:
        assert done.returncode != 0
        assert "closer than the well spacing" in done.stderr


def test_fingers_of_one_well_share_it(tmp_path):
    done = hold_tcl(tmp_path, "show_wells [list [pfet m2 0] [pfet m3 210]]")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["VDD -140 350"]


def test_rails_follow_the_device_and_come_back(tmp_path):
    done = hold_tcl(tmp_path, """
        puts [finger_rails [dict create name m0 type nfet_01v8_lvt]]
        puts [finger_rails [dict create name m1 type pfet_01v8_lvt]]
        puts [finger_rails [dict create name m2 type pfet_01v8]]
        catch {with_rails {w1 {}} {error inside}}
        puts "$power_rail $ground_rail"
    """)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["{} VSS", "w1 {}", "VDD {}", "VDD VSS"]


@pytest.mark.parametrize("twisted", [0, 1])
def test_edge_port_stays_on_its_own_side(tmp_path, twisted):
    unit = "{INP {{{INP 100 200} {INN 800 900}}} %d}" % twisted
    done = hold_tcl(tmp_path, f"puts [reach_edges [list {unit}] INP 1000]")
    if twisted:
        assert done.returncode != 0 and "port INP does not stay on its own side" in done.stderr
    else:
        assert done.returncode == 0, done.stderr
        assert done.stdout.strip() == "{INP {{{INP 0 200} {INN 800 1000}}} 0}"


# DRAWN CELLS

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Run by the Python that has KLayout's module. Prints the top cell's labels,
# each with whether a pin shape of its layer lies under it, and for a front
# end the metal4 and metal3 of each top plate, as reached from its label.
GDS_READER = """
import json
import sys

import klayout.db as db

LABEL, PIN, DRAWING, CUT = 5, 16, 20, 44
METAL3, METAL4, CAPM = 70, 71, 89

path, shift = sys.argv[1], int(sys.argv[2])
layout = db.Layout()
layout.read(path)
if not layout.top_cells():
    sys.exit("no cell in " + path)
top = layout.top_cell()

labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != LABEL:
        continue
    pin = layout.find_layer(info.layer, PIN)
    pins = db.Region(top.shapes(pin)) if pin is not None else db.Region()
    for shape in top.shapes(index).each(db.Shapes.STexts):
        point = shape.text.trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        labels.append([shape.text.string, info.layer, not pins.interacting(spot).is_empty(), point.x, point.y])


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


# A top plate's metal4 is the merged piece under its label, and its metal3 what
# the via3 off the MIM's top plate join to it.
metal4, metal3 = region(METAL4, DRAWING), region(METAL3, DRAWING)
cuts = db.Region(top.begin_shapes_rec(layout.layer(METAL3, CUT))).not_interacting(region(CAPM, CUT))
wires = {}
for name, layer, port, x, y in labels:
    if name in ("TOPP", "TOPN") and layer == METAL4:
        plate = metal4.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        wires[name] = (plate, metal3.interacting(cuts.interacting(plate)))
box = top.bbox()
image = db.Trans(db.Trans.M90, db.Vector(box.left + box.right + 2 * shift, 0))
mirrored = None
if len(wires) == 2:
    mirrored = {}
    for kind, index in (("metal4", 0), ("metal3", 1)):
        p, n = wires["TOPP"][index], wires["TOPN"][index]
        mirrored[kind] = [p.count(), n.count(), (p.transformed(image) ^ n).is_empty()]

# A track-and-hold's hold tracks, as reached from their labels, and its MIMs.
holds = {}
for name, layer, port, x, y in labels:
    if name in ("hp", "hn") and layer == METAL3:
        holds[name] = metal3.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
hold = None
if len(holds) == 2:
    capm = region(CAPM, CUT)
    hold = {"track": [holds["hp"].count(), holds["hn"].count(),
                      (holds["hp"].transformed(image) ^ holds["hn"]).is_empty()],
            "capm": [capm.count(), (capm.transformed(image) ^ capm).is_empty()]}
print(json.dumps({"labels": labels, "mirrored": mirrored, "hold": hold}))
"""


def read_gds(path, shift=0):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE, the Python with KLayout's module, is not set")
    return subprocess.run([python, "-c", GDS_READER, str(path), str(shift)],
                          capture_output=True, text=True, timeout=120)


def gds_contents(path, shift=0):
    done = read_gds(path, shift)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell of the table built from the layout scripts in a scratch copy, as make does."""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    if not MAGICRC.is_file():
        pytest.fail(f"no Magic start-up file {MAGICRC}")
    root = tmp_path_factory.mktemp("project")
    shutil.copytree(ROOT / "layout", root / "layout")
    runs = {}
    for name, cell in cells.CELLS.items():
        sizes = subprocess.run([sys.executable, "layout/sizes_tcl.py", "--cell", name,
                                "--sizes", str(ROOT / "design/sizes.toml"), "--out", str(root / cell.layout_sizes)],
                               cwd=ROOT, capture_output=True, text=True)
        assert sizes.returncode == 0, sizes.stderr
        runs[name] = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), cell.layout_script],
                                    cwd=root, capture_output=True, text=True, timeout=600)
    return root, runs


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_gds_builds_clean_in_magic(built, name):
    root, runs = built
    assert runs[name].returncode == 0, runs[name].stderr
    assert f"{name}: Magic DRC count 0" in runs[name].stdout.splitlines()
    assert (root / cells.CELLS[name].gds).is_file()


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_every_port_labelled_once_in_the_top_cell(built, name):
    root, _ = built
    ports = [label[0] for label in gds_contents(root / cells.CELLS[name].gds)["labels"] if label[2]]
    assert sorted(ports) == sorted(cells.CELLS[name].ports)


def test_top_plates_are_labelled_in_the_front_end_but_not_ports(built):
    root, _ = built
    labels = gds_contents(root / cells.CELLS["phase_frontend"].gds)["labels"]
    plain = sorted((name, layer) for name, layer, port, x, y in labels if not port)
    assert plain == [("TOPN", 71), ("TOPP", 71)]


def test_top_plate_wires_are_mirror_images(built):
    root, _ = built
    mirrored = gds_contents(root / cells.CELLS["phase_frontend"].gds)["mirrored"]
    assert mirrored == {"metal4": [1, 1, True], "metal3": [2, 2, True]}


def test_mirror_about_an_axis_one_grid_off_is_refused(built):
    root, _ = built
    mirrored = gds_contents(root / cells.CELLS["phase_frontend"].gds, shift=5)["mirrored"]
    assert mirrored["metal4"][2] is False and mirrored["metal3"][2] is False


def test_hold_nodes_are_labelled_in_the_track_hold_but_not_ports(built):
    root, _ = built
    labels = gds_contents(root / cells.CELLS["track_hold"].gds)["labels"]
    plain = sorted((name, layer) for name, layer, port, x, y in labels if not port)
    assert plain == [("hn", 70), ("hp", 70)]


def test_hold_tracks_and_mims_are_mirror_images(built):
    root, _ = built
    hold = gds_contents(root / cells.CELLS["track_hold"].gds)["hold"]
    assert hold == {"track": [1, 1, True], "capm": [4, True]}


def test_hold_mirror_one_grid_off_is_refused(built):
    root, _ = built
    hold = gds_contents(root / cells.CELLS["track_hold"].gds, shift=5)["hold"]
    assert hold["track"][2] is False and hold["capm"][1] is False


@pytest.mark.parametrize("text", [None, "not a layout\n"])
def test_gds_reader_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "cell.gds"
    if text is not None:
        path.write_text(text)
    assert read_gds(path).returncode != 0
