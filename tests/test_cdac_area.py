import shutil
from pathlib import Path

import pytest

from sizing import capdac_model
from sizing.capdac_model import CapdacError, Design

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
DRAWN = Design(2.0, 0.42, 1.5)
# Bounding boxes of the drawn cdac: the sign-off run of commit eaf141a at 2 um, and copies drawn at
# 2.2 and 2.5 um units, read with KLayout
DRAWN_UM2 = {2.0: 4715.5425, 2.2: 4810.9425, 2.5: 4954.0425}


# PARTS BY HAND

def test_slice_and_switch_cell_width_by_hand():
    # A pfet of 0.35 um between two signals: its terminals 128 units apart, pushed to the 140 pitch, the
    # gate a pitch left of the source, so the finger reaches from -274 to 146. The inverter's pfet takes
    # -166 to 114. The pfet row, 2 x 420 + 280 and the gaps of 120 and 240, is wider than the nfet row.
    rules = capdac_model.layout_rules()
    assert capdac_model.finger_width(0.35, 140, True, True, rules) == 420
    assert capdac_model.finger_width(0.15, 140, False, True, rules) == 280
    assert capdac_model.slice_width(rules) == 2 * 420 + 280 + 120 + 240
    # two edges of 60, a bay of 7 wires at 140 and 10 slices
    assert capdac_model.cdac_area(DRAWN).switch_width_um == pytest.approx((120 + 980 + 10 * 1480) / 200)


def test_switch_cell_height_by_hand():
    # groups 3 and 4: gates of 6 x 0.42 = 2.52 um (504 units) in both rows. Nine tracks put the top one at
    # 60 + 8 x 132 = 1116; a pfet gate's pad, 145 above the track's edge and space, sets the pfet top at
    # 1116 + 34 + 60 + 145 + 504 = 1859, then a tap gap of 80 and a rail of 106.
    assert capdac_model.cdac_area(DRAWN).switch_heights_um[1] == pytest.approx((1859 + 80 + 106) / 200)


def test_whole_cell_by_hand():
    # upper top 2045 - 106 + 1877 = 3816; bus top 3816 + 100 + 8 x 132 + 34 = 5006; first row at
    # 5006 + 280 + 200 + 40 = 5526; array top 5526 + 5 x 820 + 240 = 9866; reset cell at 9866 + 700 and
    # 1232 + 40 high; 25 of tap implant below the origin
    height = (9866 + 700 + 1232 + 40 + 25) / 200
    area = capdac_model.cdac_area(DRAWN)
    assert area.height_um == pytest.approx(height)
    assert area.area_um2 == pytest.approx(79.5 * height)


@pytest.mark.parametrize("unit_um", sorted(DRAWN_UM2))
def test_area_of_the_drawn_cells(unit_um):
    assert capdac_model.area_um2(Design(unit_um, 0.42, 1.5)) == pytest.approx(DRAWN_UM2[unit_um], abs=0.01)


def test_wider_gates_raise_their_switch_cell_and_a_larger_unit_widens_the_cell():
    # gates of 6 um (1200 units) stack both rows over the tracks: 106 + 80 + 1200 + 260 + 1200 + 80 + 106
    wide = capdac_model.cdac_area(Design(2.0, 1.0, 1.5))
    assert wide.switch_heights_um[1] == pytest.approx(3032 / 200)
    large = capdac_model.cdac_area(Design(3.0, 0.42, 2.5))
    assert not large.arrays_fit and large.width_um == pytest.approx(large.array_width_um)
    assert capdac_model.cdac_area(Design(2.5, 0.42, 1.5)).arrays_fit


# NUMBERS TIED TO THE TCL

def test_offsets_written_in_draw_cdac_are_the_models():
    text = (LAYOUT / "cdac_cell.tcl").read_text()
    assert f"set bus0 [expr {{$upper_top + {capdac_model.BUS_GAP}}}]" in text
    assert text.count(f"$half + {capdac_model.ARRAY_MARGIN}}}]") == 2
    assert f"[expr {{$array_top + $topp_rise + {capdac_model.RESET_RISE}}}]" in text
    assert "[build_switch_cell cdac_switches_12 {1 2}]" in text and "[build_switch_cell cdac_switches_34 {3 4}]" in text


def layout_copy(tmp_path):
    folder = tmp_path / "layout"
    folder.mkdir()
    for name in capdac_model.RULE_FILES:
        shutil.copy(LAYOUT / name, folder / name)
    return folder


def test_a_rule_changed_in_the_tcl_moves_the_area(tmp_path):
    folder = layout_copy(tmp_path)
    path = folder / "cdac_cell.tcl"
    path.write_text(path.read_text().replace("set topp_rise 300 ", "set topp_rise 500 "))
    moved = capdac_model.layout_rules(folder)["topp_rise"]
    assert moved == 500


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("set capm_clear 280", "set capm_clearance 280"), "do not set capm_clear"),
    (lambda text: text + "set edge 70\n", "edge is set to 70 and to 60"),
])
def test_layout_rules_missing_or_set_twice_fail(tmp_path, change, message):
    folder = layout_copy(tmp_path)
    path = folder / "cdac_cell.tcl"
    path.write_text(change(path.read_text()))
    with pytest.raises(CapdacError, match=message):
        capdac_model.layout_rules(folder)


def test_missing_layout_script_fails(tmp_path):
    folder = layout_copy(tmp_path)
    (folder / "rules.tcl").unlink()
    with pytest.raises(CapdacError, match="rules.tcl: cannot read the layout rules"):
        capdac_model.layout_rules(folder)
