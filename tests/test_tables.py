import math

import numpy as np
import pytest

from sizing import tables
from sizing.tables import TableError

ROOT = tables.ROOT
DATA = tables.DATA
CORNERS = {"tt": 27.0, "ss": 85.0, "ff": -40.0}
DEVICES = ("nfet_01v8", "pfet_01v8")
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K

# A small gm/ID table: gm/ID is not linear in log L, so a wrong pair of neighbours
# gives a wrong value, and the current is exponential in vgs and vds.
SMALL_L = (0.5, 1.0, 2.0)
SMALL_GM_ID = {0.5: 10.0, 1.0: 20.0, 2.0: 50.0}
SMALL_VDS = (0.4, 0.8)
SMALL_VGS = (0.0, 0.1, 0.2, 0.3)


def small_current(l, vds, vgs):
    return math.exp(10 * vgs + vds) / l


def small_rows(order):
    rows = []
    lengths = SMALL_L if order == "ascending" else tuple(reversed(SMALL_L))
    for l in lengths:
        for vds in SMALL_VDS:
            for vgs in SMALL_VGS:
                gm_id = SMALL_GM_ID[l] + 10 * vds - 20 * vgs
                rows.append((l, vds, vgs, small_current(l, vds, vgs), gm_id, 50, 1, 2, 1.5, 0.5, 0.4, -0.3))
    return rows


SMALL_META = {
    "kit": "sky130A", "models": "case", "device": "sky130_fd_pr__nfet_01v8", "corner": "tt", "process": "tt",
    "temp_c": "27", "width_um": "2", "ngspice": "45",
}


@pytest.fixture
def small(tmp_path):
    def make(order="ascending", name="gmid_nfet_01v8_tt.csv"):
        path = tmp_path / order / name
        tables.write(path, SMALL_META, tables.GMID_COLUMNS, small_rows(order))
        return path
    return make


# GM/ID INTERPOLATION

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_lengths_pick_their_neighbours(small, order):
    table = tables.GmidTable.load(small(order))
    # the geometric means of 0.5 and 1, and of 1 and 2
    assert table.value("gm_id_per_v", math.sqrt(0.5), 0.4, 0.0) == pytest.approx(15 + 4)
    assert table.value("gm_id_per_v", math.sqrt(2.0), 0.4, 0.0) == pytest.approx(35 + 4)
    assert table.value("gm_id_per_v", 2.0, 0.8, 0.3) == pytest.approx(50 + 8 - 6)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_current_interpolates_as_logarithm(small, order):
    table = tables.GmidTable.load(small(order))
    for l, vds, vgs in ((0.7, 0.55, 0.137), (1.3, 0.8, 0.25), (0.5, 0.4, 0.0)):
        assert table.value("id_w_ua_um", l, vds, vgs) == pytest.approx(small_current(l, vds, vgs), rel=1e-5)


def test_gate_voltage_for_a_current_density(small):
    table = tables.GmidTable.load(small())
    assert table.vgs_at(1.0, 0.6, small_current(1.0, 0.6, 0.1234)) == pytest.approx(0.1234, abs=1e-6)
    assert table.at_density("gm_id_per_v", 1.0, 0.4, small_current(1.0, 0.4, 0.15)) == pytest.approx(24 - 3)


@pytest.mark.parametrize("l, vds, vgs, message", [
    (0.49, 0.4, 0.1, "l_um = 0.49 is outside"),
    (2.01, 0.4, 0.1, "l_um = 2.01 is outside"),
    (1.0, 0.39, 0.1, "vds_v = 0.39 is outside"),
    (1.0, 0.81, 0.1, "vds_v = 0.81 is outside"),
    (1.0, 0.4, -0.001, "vgs_v = -0.001 is outside"),
    (1.0, 0.4, 0.301, "vgs_v = 0.301 is outside"),
])
def test_request_outside_the_grid_fails(small, l, vds, vgs, message):
    table = tables.GmidTable.load(small())
    with pytest.raises(TableError, match=message):
        table.value("gm_id_per_v", l, vds, vgs)


@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_density_outside_the_grid_fails(small, factor):
    table = tables.GmidTable.load(small())
    end = small_current(1.0, 0.4, 0.0) if factor < 1 else small_current(1.0, 0.4, 0.3)
    with pytest.raises(TableError, match="outside the table"):
        table.vgs_at(1.0, 0.4, end * factor)


def test_grid_ends_are_inside(small):
    table = tables.GmidTable.load(small())
    assert table.value("gm_id_per_v", 0.5, 0.4, 0.0) == pytest.approx(14)
    assert table.value("gm_id_per_v", 2.0, 0.8, 0.3) == pytest.approx(52)


# BAD TABLES

def edit(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.GmidTable.load(tmp_path / "gmid_nfet_01v8_tt.csv")


def test_truncated_table_fails(small):
    path = edit(small(), lambda lines: lines[:-1])
    with pytest.raises(TableError, match="truncated or padded, 23 rows where the heading says 24"):
        tables.GmidTable.load(path)


def test_table_cut_in_its_heading_fails(small):
    path = edit(small(), lambda lines: lines[:5])
    with pytest.raises(TableError, match="no .*rows in the table's heading"):
        tables.GmidTable.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1] + [lines[-1].replace("0.3,", "0.3x,", 1)], "vgs_v is not a number"),
    (lambda lines: lines[:-1] + [lines[-1] + ",7"], "13 values for 12 columns"),
    (lambda lines: lines[:-1] + [lines[-1].replace(",50,", ",nan,")], "gm_gds is not finite"),
    (lambda lines: ["# made by hand"] + lines[1:], "not a device table"),
    (lambda lines: [line.replace("gm_id_per_v", "gm_id") for line in lines], "expected the columns"),
    (lambda lines: lines[:-1] + [lines[-2]], "do not fill the grid"),
    (lambda lines: [line.replace("# rows: 24", "# rows: many") for line in lines], "rows must be a count"),
])
def test_garbled_table_fails(small, change, message):
    path = edit(small(), change)
    with pytest.raises(TableError, match=message):
        tables.GmidTable.load(path)


def test_unknown_kit_fails():
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.load_gmid("nfet_01v8", "tt", kit="nokit")
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.load_mismatch("nfet_01v8", kit="nokit")


def test_unknown_device_fails():
    with pytest.raises(TableError, match="unknown device 'nfet_01v8_lvt'"):
        tables.load_gmid("nfet_01v8_lvt", "tt")


def test_table_of_another_corner_is_refused(small):
    path = small(name="gmid_nfet_01v8_ss.csv")
    with pytest.raises(TableError, match="for corner 'tt', not 'ss'"):
        tables.load_gmid("nfet_01v8", "ss", data=path.parent)


# COMMITTED TABLES

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_read(device, corner):
    table = tables.load_gmid(device, corner)
    assert table.temp_c == CORNERS[corner]
    assert [len(axis) for axis in table.axes] == [6, 4, 181]
    with open(tables.gmid_path(device, corner)) as lines:
        assert lines.readline().strip() == tables.GENERATED


# Weak-inversion windows of ID/W (uA/um) at L = 1 um. The nfet at ss already carries
# 8e-7 uA/um at VGS = 0. The pfet models have two slopes below threshold: gm/ID of 26
# to 40 up to about 1e-6 uA/um, then a plateau near 15 to 21 from 1e-3 to 1e-1 uA/um.
WEAK = {"nfet_01v8": (1e-5, 1e-4), "pfet_01v8": (1e-7, 1e-6)}


def weak_inversion(table, device, l=1.0, vds=0.9):
    """Slope factor n from the table's ln(ID) against VGS in the window, and gm/ID in its middle."""
    low, high = WEAK[device]
    vgs = table.axes[2]
    current = table.curve("id_w_ua_um", l, vds)
    window = (current >= low) & (current <= high)
    assert window.sum() >= 3
    slope = np.polyfit(vgs[window], np.log(current[window]), 1)[0]
    thermal = BOLTZMANN_OVER_Q * (table.temp_c + 273.15)
    return 1 / (thermal * slope), table.at_density("gm_id_per_v", l, vds, math.sqrt(low * high)), thermal


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_weak_inversion_gm_id_is_one_over_n_ut(device, corner):
    n, gm_id, thermal = weak_inversion(tables.load_gmid(device, corner), device)
    assert 1.0 < n < 1.8
    assert gm_id == pytest.approx(1 / (n * thermal), rel=0.10)


@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_gm_id_falls_with_temperature(device):
    density = math.sqrt(WEAK[device][0] * WEAK[device][1])
    gm_id = {corner: tables.load_gmid(device, corner).at_density("gm_id_per_v", 1.0, 0.9, density)
             for corner in CORNERS}
    assert gm_id["ff"] > gm_id["tt"] > gm_id["ss"]


# MISMATCH GRID

SMALL_W = (1.0, 4.0)
SMALL_ML = (0.5, 2.0)


def small_grid(tmp_path, order):
    rows = []
    widths = SMALL_W if order == "ascending" else tuple(reversed(SMALL_W))
    for w in widths:
        for l in SMALL_ML:
            # sigma * sqrt(WL) of 4, 6, 8, 10 mV um over the four points
            a = 4 + 4 * (w == 4.0) + 2 * (l == 2.0)
            rows.append(["tt", w, l, "strong", 1, 1, 200, 0.8, 8, a / math.sqrt(w * l), 0, 1, 0, 1])
    path = tmp_path / order / "mismatch_nfet_01v8.csv"
    meta = {"kit": "sky130A", "models": "case", "device": "sky130_fd_pr__nfet_01v8", "ngspice": "45"}
    tables.write(path, meta, tables.MISMATCH_COLUMNS, rows)
    return path


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_mismatch_grid_picks_its_neighbours(tmp_path, order):
    grid = tables.MismatchGrid.load(small_grid(tmp_path, order))
    assert grid.sigma_dvgs_mv(1.0, 0.5) == pytest.approx(4 / math.sqrt(0.5), rel=1e-5)
    # 1/W = 0.5 lies a third of the way from 1/4 to 1, and 1/L = 1 a third from 1/2 to 2
    assert grid.sigma_dvgs_mv(2.0, 0.5) == pytest.approx((8 - 4 / 3) / 1.0, rel=1e-5)
    assert grid.sigma_dvgs_mv(4.0, 1.0) == pytest.approx((10 - 2 / 3) / 2.0, rel=1e-5)
    assert grid.sigma_dvgs_mv(2.0, 1.0) == pytest.approx((10 - 4 / 3 - 2 / 3) / math.sqrt(2.0), rel=1e-5)


@pytest.mark.parametrize("w, l, message", [
    (0.99, 1.0, "w_um = 0.99 is outside"), (4.01, 1.0, "w_um = 4.01 is outside"),
    (2.0, 0.49, "l_um = 0.49 is outside"), (2.0, 2.01, "l_um = 2.01 is outside"),
])
def test_mismatch_request_outside_the_grid_fails(tmp_path, w, l, message):
    grid = tables.MismatchGrid.load(small_grid(tmp_path, "ascending"))
    with pytest.raises(TableError, match=message):
        grid.sigma_dvgs_mv(w, l)


def test_mismatch_unknown_corner_or_density_fails(tmp_path):
    grid = tables.MismatchGrid.load(small_grid(tmp_path, "ascending"))
    with pytest.raises(TableError, match="no points at corner 'ss'"):
        grid.sigma_dvgs_mv(1.0, 1.0, corner="ss")
    with pytest.raises(TableError, match="density 'weak'"):
        grid.sigma_dvgs_mv(1.0, 1.0, density="weak")


def test_mismatch_grid_with_a_hole_fails(tmp_path):
    path = edit(small_grid(tmp_path, "ascending"), lambda lines: lines[:-1] + [lines[-2]])
    with pytest.raises(TableError, match="do not fill the grid"):
        tables.MismatchGrid.load(path)


@pytest.mark.parametrize("device", DEVICES)
def test_committed_grid_on_its_points(device):
    grid = tables.load_mismatch(device)
    columns = grid.columns
    for index in range(0, len(columns["w_um"]), 7):
        w, l = columns["w_um"][index], columns["l_um"][index]
        corner, density = columns["corner"][index], columns["density"][index]
        assert grid.sigma_dvgs_mv(w, l, corner, density) == pytest.approx(columns["sigma_dvgs_mv"][index])


# PELGROM FIT

def test_pelgrom_recovers_its_terms():
    w = np.array([0.5, 1, 2, 4, 8, 1, 2])
    l = np.array([0.5, 1, 1, 2, 4, 4, 0.5])
    area = w * l
    dvgs = 5 / np.sqrt(area)
    gm_id = np.array([8, 10, 12, 20, 25, 9, 15])
    did = np.sqrt((0.1 * gm_id * dvgs) ** 2 + 1.5**2 / area)
    fit = tables.pelgrom(w, l, dvgs, did, gm_id)
    assert fit.a_vt_mv_um == pytest.approx(5)
    assert fit.a_beta_pct_um == pytest.approx(1.5)
    assert fit.misfit_low == pytest.approx(1) and fit.misfit_high == pytest.approx(1)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_pelgrom_misfit_finds_least_and_greatest(order):
    w = np.array([1.0, 1.0, 4.0])[order]
    l = np.array([1.0, 4.0, 4.0])[order]
    dvgs = (np.array([4.0, 3.0, 1.0]) / np.sqrt(np.array([1.0, 4.0, 16.0])))[order]
    fit = tables.pelgrom(w, l, dvgs, 0.1 * 10 * dvgs, np.full(3, 10.0))
    ratios = np.array([4.0, 3.0, 1.0]) / fit.a_vt_mv_um
    assert fit.misfit_low == pytest.approx(ratios.min())
    assert fit.misfit_high == pytest.approx(ratios.max())


def test_pelgrom_needs_two_points():
    with pytest.raises(TableError, match="two points or more"):
        tables.pelgrom([1.0], [1.0], [5.0], [5.0], [10.0])
    with pytest.raises(TableError, match="two points or more"):
        tables.pelgrom([1.0, 2.0], [1.0, 1.0], [5.0, 0.0], [5.0, 1.0], [10.0, 10.0])


def test_pelgrom_leaves_out_points_past_small_signal():
    # a threshold term of 12 % at the first point keeps it out of A_beta
    w, l, dvgs, gm_id = np.array([1.0, 2.0, 4.0]), np.ones(3), np.array([12.0, 2.0, 1.0]), np.full(3, 10.0)
    did = np.array([5.0, 0.1 * 10 * 2.0, 0.1 * 10 * 1.0])
    assert tables.pelgrom(w, l, dvgs, did, gm_id).a_beta2_pct2_um2 == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_pelgrom_rows(device, corner):
    fit = tables.load_pelgrom(device, corner)
    assert fit.points == 50
    assert 2 < fit.a_vt_mv_um < 30


# THE KIT'S OWN THRESHOLD TERM

# A device's threshold shift is sw_mm_vth0 / sqrt(W L) in the kit's models_global.spice, in
# mV um, and the nfet multiplies it by a factor in 1/L, 1/W and 1/(W L) (models_fet.spice).
# A pair's difference is sqrt(2) times that.
KIT_VT_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}


def kit_sigma_dvt_mv(device, w, l):
    factor = 1.0
    if device == "nfet_01v8":
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return math.sqrt(2) * KIT_VT_MV_UM[device] * factor / np.sqrt(w * l)


# The pfet at L = 0.15 um reads 0.88 to 0.90 of the kit's term and is left out here.
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_grid_follows_the_kits_threshold_term(device, corner):
    c = tables.load_mismatch(device).columns
    picked = (c["corner"] == corner) & (c["l_um"] >= 0.5)
    ratio = c["sigma_dvgs_mv"][picked] / kit_sigma_dvt_mv(device, c["w_um"][picked], c["l_um"][picked])
    assert len(ratio) == 40
    assert np.mean(ratio) == pytest.approx(1, abs=0.03)
    assert 0.8 < ratio.min() and ratio.max() < 1.2


@pytest.mark.parametrize("device", DEVICES)
def test_current_mismatch_is_the_threshold_term(device):
    c = tables.load_mismatch(device).columns
    threshold_pct = 0.1 * c["gm_id_per_v"] * c["sigma_dvgs_mv"]
    small = threshold_pct <= tables.SMALL_SIGNAL_PCT
    assert small.sum() >= 40
    assert c["sigma_did_pct"][small] / threshold_pct[small] == pytest.approx(np.ones(small.sum()), abs=0.01)


# THE NOTE'S TABLES

NOTE = ROOT / "doc" / "device_tables.md"


def note_rows(first_cell, width):
    rows = []
    for line in NOTE.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == width and first_cell(cells[0]):
            rows.append(cells)
    return rows


def test_note_gives_the_committed_pelgrom_fits():
    rows = [row for row in note_rows(lambda cell: cell in ("nfet_01v8", "pfet_01v8"), 5) if row[1] in CORNERS]
    assert len(rows) == 6
    for device, corner, a_vt, a_beta2, misfit in rows:
        fit = tables.load_pelgrom(device, corner)
        low, high = (float(value) for value in misfit.split(" to "))
        assert float(a_vt) == pytest.approx(fit.a_vt_mv_um, abs=0.005)
        assert float(a_beta2) == pytest.approx(fit.a_beta2_pct2_um2, abs=0.005)
        assert (low, high) == (pytest.approx(fit.misfit_low, abs=0.005), pytest.approx(fit.misfit_high, abs=0.005))


def test_note_gives_the_committed_sigmas():
    rows = note_rows(lambda cell: " / " in cell, 6)
    assert len(rows) == 6
    for size, device, *sigmas in rows:
        w, l = (float(value) for value in size.split(" / "))
        grid = tables.load_mismatch(device)
        for text, (corner, density) in zip(sigmas, [("tt", "weak"), ("tt", "strong"), ("ss", "weak"), ("ss", "strong")]):
            assert float(text) == pytest.approx(grid.sigma_dvgs_mv(w, l, corner, density), rel=0.006), (size, device)


# THE GRID AGAINST THE GM/ID TABLES

# The grid's W = 2 um points have the tables' finger and their |VDS| of 0.9 V. The grid's
# gm/ID is the slope of the terminal current, which the source resistance lowers in strong
# inversion (by up to 7 % at L = 0.15 um), while the tables give the model's gm.
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_grid_bias_agrees_with_the_gm_id_tables(device, corner):
    c = tables.load_mismatch(device).columns
    table = tables.load_gmid(device, corner)
    picked = np.flatnonzero((c["corner"] == corner) & (c["w_um"] == 2.0))
    assert len(picked) == 10
    for index in picked:
        l, density = c["l_um"][index], c["id_ua"][index] / 2.0
        assert table.vgs_at(l, 0.9, density) == pytest.approx(c["vgs_v"][index], abs=0.002)
        ratio = table.at_density("gm_id_per_v", l, 0.9, density) / c["gm_id_per_v"][index]
        if c["density"][index] == "weak":
            assert ratio == pytest.approx(1, abs=0.005)
        else:
            assert 1 <= ratio < 1.08


@pytest.mark.parametrize("device", DEVICES)
def test_grid_means_are_within_their_spread(device):
    c = tables.load_mismatch(device).columns
    error = c["sigma_dvgs_mv"] / np.sqrt(c["pairs"])
    assert np.all(np.abs(c["mean_dvgs_mv"]) < 4 * error)


@pytest.mark.parametrize("device", DEVICES)
def test_grid_fit_column_is_the_fit(device):
    c = tables.load_mismatch(device).columns
    for corner in CORNERS:
        picked = c["corner"] == corner
        fit = tables.load_pelgrom(device, corner)
        expected = fit.a_vt_mv_um / np.sqrt(c["w_um"][picked] * c["l_um"][picked])
        assert c["fit_dvgs_mv"][picked] == pytest.approx(expected, rel=1e-5)
