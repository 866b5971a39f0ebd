import math

import numpy as np
import pytest

from sizing import stats, tables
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
    with pytest.raises(TableError, match="unknown device 'nodevice'"):
        tables.load_gmid("nodevice", "tt")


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


# MIM UNITS

CASES = ROOT / "tests" / "cases"
MIM_SIDES = (2.0, 3.0, 4.0, 6.0, 8.0)

# The kit's capacitance and mismatch of one unit. The combined models draw
# sw_cap_mim_ca (wc lc) with wc = w + sw_cap_mim_dw and a sigma of sw_mm_cmim / sqrt(wc lc)
# (models_capacitors.spice, models_global.spice). The older library adds a perimeter term,
# takes wc = w + m3_dw, and draws 2.8 % / sqrt(wc lc) (the cap_mim_m3_1 model of libs.ref).
KIT_MIM = {  # area fF/um2, perimeter fF/um, side offset um, sigma % um
    "combined": (2.0, 0.0, 0.15, 0.47),
    "legacy": (2.0, 0.19, -0.025, 2.8),
}


def kit_mim(models, w, l):
    area, perimeter, offset, sigma = KIT_MIM[models]
    wc, lc = w + offset, l + offset
    return area * wc * lc + perimeter * 2 * (wc + lc), sigma / math.sqrt(wc * lc)


def small_mim(tmp_path, sides=(2.0, 4.0, 8.0), sigma_pct_um=1.0, models="combined"):
    rows = [[side, side, 200, 1, 2 * side**2, sigma_pct_um / side, sigma_pct_um, 2 * side**2] for side in sides]
    meta = {"kit": "sky130A", "models": "case", "device": "sky130_fd_pr__cap_mim_m3_1", "temp_c": "27",
            "frequency_hz": "1e+06", "ngspice": "45", "ca_ff_um2": "2", "cp_ff_um": "0.1"}
    path = tmp_path / f"mim_{models}.csv"
    tables.write(path, meta, tables.MIM_COLUMNS, rows, tables.MIM_STAMPS[models])
    return path


@pytest.mark.parametrize("models, words", [
    ("combined", "with the combined models that sign-off simulates (MC_MM_SWITCH=1)"),
    ("legacy", "with the kit's older ngspice library, section tt_mm"),
])
def test_committed_mim_tables_read(models, words):
    table = tables.load_mim(models)
    assert table.columns["w_um"].tolist() == list(MIM_SIDES)
    assert np.all(table.columns["units"] >= 200)
    assert len(set(table.columns["seed"])) == len(MIM_SIDES)
    with open(tables.mim_path(models)) as lines:
        first = lines.readline().strip()
    assert first.startswith("# Generated by `make tables`") and first.endswith("; do not edit.") and words in first


@pytest.mark.parametrize("models", ["combined", "legacy"])
def test_committed_mim_tables_follow_the_kit(models):
    table = tables.load_mim(models)
    for w, units, mean, sigma in zip(*(table.columns[k] for k in ("w_um", "units", "mean_ff", "sigma_pct"))):
        kit_mean, kit_sigma = kit_mim(models, w, w)
        # the mean of the units carries their sigma over sqrt(units)
        assert mean == pytest.approx(kit_mean, rel=4e-2 * sigma / math.sqrt(units))
        low, high = stats.sigma_interval(float(sigma), int(units))
        assert low <= kit_sigma <= high, (w, sigma, kit_sigma)


@pytest.mark.parametrize("models", ["combined", "legacy"])
def test_committed_mim_fit(models):
    table = tables.load_mim(models)
    c = table.columns
    assert c["fit_ff"] == pytest.approx([table.mean_ff(w, l) for w, l in zip(c["w_um"], c["l_um"])], rel=1e-5)
    assert c["fit_ff"] == pytest.approx(c["mean_ff"], rel=2e-3)
    assert c["sigma_area_pct_um"] == pytest.approx(c["sigma_pct"] * np.sqrt(c["w_um"] * c["l_um"]), rel=1e-5)


def test_mim_sigma_interpolates_in_reciprocal_root_area(tmp_path):
    table = tables.MimTable.load(small_mim(tmp_path, sigma_pct_um=1.0), "combined")
    assert table.sigma_pct(4.0, 4.0) == pytest.approx(0.25)
    # 1/sqrt(W L) of 1/3 lies two thirds of the way from 1/4 to 1/2
    assert table.sigma_pct(3.0, 3.0) == pytest.approx(0.25 + (0.5 - 0.25) * (1 / 3 - 1 / 4) / (1 / 4))
    assert table.sigma_pct(2.0, 8.0) == pytest.approx(0.25)
    assert table.mean_ff(3.0, 5.0) == pytest.approx(2 * 15 + 0.1 * 16)


@pytest.mark.parametrize("models", ["combined", "legacy"])
def test_mim_unit_below_the_kit_minimum_fails(models):
    table = tables.load_mim(models)
    for lookup in (table.mean_ff, table.sigma_pct):
        with pytest.raises(TableError, match="below the kit's minimum side of 2 um"):
            lookup(1.99, 4.0)
        with pytest.raises(TableError, match="below the kit's minimum side of 2 um"):
            lookup(4.0, 1.99)
        assert lookup(2.0, 2.0) > 0


@pytest.mark.parametrize("w, l", [(8.01, 8.0), (8.0, 8.01)])
def test_mim_sigma_outside_the_measured_sizes_fails(w, l):
    table = tables.load_mim("combined")
    with pytest.raises(TableError, match="outside the measured 4 to 64 um2"):
        table.sigma_pct(w, l)


# The fit has no constant term, which the combined models' side offset gives (0.05 fF), so
# it reads 0.1 % low at 20 um.
@pytest.mark.parametrize("models", ["combined", "legacy"])
def test_mim_mean_holds_beyond_the_measured_sizes(models):
    table = tables.load_mim(models)
    assert table.mean_ff(20.0, 20.0) == pytest.approx(kit_mim(models, 20.0, 20.0)[0], rel=2e-3)


def test_mim_unknown_models_fail():
    with pytest.raises(TableError, match="unknown MIM models 'typical'; known: combined, legacy"):
        tables.load_mim("typical")
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.load_mim("combined", kit="nokit")


def test_missing_mim_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.load_mim("combined", data=tmp_path)


def test_garbled_mim_table_fails():
    with pytest.raises(TableError, match="sigma_pct is not a number"):
        tables.MimTable.load(CASES / "mim_combined_garbled.csv", "combined")


def test_mim_table_of_the_other_models_is_refused(tmp_path):
    small_mim(tmp_path, models="legacy").rename(tmp_path / "mim_combined.csv")
    with pytest.raises(TableError, match="not a device table"):
        tables.load_mim("combined", data=tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "truncated or padded"),
    (lambda lines: [line.replace("# ca_ff_um2: 2", "# ca_ff_um2: two") for line in lines], "ca_ff_um2 is not a number"),
    (lambda lines: lines[:-1] + [lines[-1].replace("8,8,", "1.5,8,", 1)], "below the kit's minimum side"),
    (lambda lines: lines[:-1] + [lines[-2]], "each of its own area"),
])
def test_bad_mim_table_fails(tmp_path, change, message):
    path = edit(small_mim(tmp_path), change)
    with pytest.raises(TableError, match=message):
        tables.MimTable.load(path, "combined")


# SWITCHES

SWITCH_CORNERS = ("ff", "ss", "ss_cold_low", "tt")


def small_switch(tmp_path, voltages=(0.5, 0.9, 1.3)):
    """g_n halves and g_p doubles every 0.4 V, the charges fall and rise by 0.4 fC/um."""
    rows = []
    for pair, l_p in (("std", 0.15), ("lvt", 0.35)):
        for k, v in enumerate(voltages):
            g_n, g_p = 100 / 2**k, 10 * 2**k
            rows.append(["tt", 27, 1.8, pair, 0.15, l_p, v, g_n, g_p, 1e3 / (g_n + g_p), 1.0 - 0.4 * k, 0.2 + 0.4 * k])
    meta = {"kit": "sky130A", "models": "case", "devices": "case", "width_um": "1", "dv_mv": "1", "ngspice": "45"}
    path = tmp_path / "switch_tg.csv"
    tables.write(path, meta, tables.SWITCH_COLUMNS, rows, tables.SWITCH_STAMP)
    return path


def test_committed_switch_table_reads():
    table = tables.load_switch()
    assert table.pairs == ["lvt", "std"]
    assert table.corners == list(SWITCH_CORNERS)
    assert table.voltages[0] == 0.5 and table.voltages[-1] == 1.3 and len(table.voltages) == 17
    assert table.lengths("std") == (0.15, 0.15) and table.lengths("lvt") == (0.15, 0.35)
    assert table.conditions("ss_cold_low") == (-40, 1.62)
    with open(tables.switch_path()) as lines:
        assert lines.readline().strip() == tables.SWITCH_STAMP


def test_switch_lookups_interpolate_between_voltages(tmp_path):
    table = tables.SwitchTable.load(small_switch(tmp_path))
    assert table.g_n_us_um("std", "tt", 0.9) == pytest.approx(50)
    # conductance as its logarithm, charge linearly
    assert table.g_n_us_um("std", "tt", 0.7) == pytest.approx(100 / math.sqrt(2))
    assert table.g_p_us_um("lvt", "tt", 1.1) == pytest.approx(20 * math.sqrt(2))
    assert table.q_n_fc_um("std", "tt", 0.6) == pytest.approx(0.9)
    assert table.q_p_fc_um("std", "tt", 1.2) == pytest.approx(0.9)
    g = 100 / math.sqrt(2) + 10 * math.sqrt(2)
    assert table.r_tg_kohm_um("std", "tt", 0.7) == pytest.approx(1e3 / g)


@pytest.mark.parametrize("v", [0.4999, 1.3001])
def test_switch_voltage_outside_the_table_fails(v):
    table = tables.load_switch()
    with pytest.raises(TableError, match=f"v_v = {v:g} is outside the table's 0.5 to 1.3"):
        table.r_tg_kohm_um("std", "tt", v)
    assert table.r_tg_kohm_um("std", "tt", 1.3) > 0 and table.r_tg_kohm_um("std", "tt", 0.5) > 0


def test_switch_unknown_pair_or_corner_fails():
    table = tables.load_switch()
    with pytest.raises(TableError, match="no 'hvt' pair at corner 'tt'"):
        table.g_n_us_um("hvt", "tt", 0.9)
    with pytest.raises(TableError, match="no 'lvt' pair at corner 'sf'"):
        table.q_p_fc_um("lvt", "sf", 0.9)
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.load_switch(kit="nokit")


def test_missing_switch_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.load_switch(data=tmp_path)


def test_garbled_switch_table_fails():
    with pytest.raises(TableError, match="11 values for 12 columns"):
        tables.SwitchTable.load(CASES / "switch_tg_garbled.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "truncated or padded"),
    (lambda lines: lines[:-1] + [lines[-1].replace(",1.3,", ",1.2,")], "does not cover the voltages"),
    (lambda lines: lines[:-1] + [lines[-1].replace(",1.8,", ",1.62,")], "more than one vdd_v"),
    (lambda lines: lines[:-1] + [lines[-1].replace(",40,", ",-40,")], "g_p_us_um must be positive"),
    (lambda lines: [line.replace(",0.15,0.35,0.9,50,20,14.2857,", ",0.15,0.35,0.9,50,20,14.3,") for line in lines],
     "r_tg_kohm_um is not 1 / \\(g_n \\+ g_p\\)"),
    (lambda lines: ["# made by hand"] + lines[1:], "not a device table"),
])
def test_bad_switch_table_fails(tmp_path, change, message):
    path = edit(small_switch(tmp_path), change)
    with pytest.raises(TableError, match=message):
        tables.SwitchTable.load(path)


@pytest.mark.parametrize("corner", SWITCH_CORNERS)
def test_committed_switch_table_is_physical(corner):
    table = tables.load_switch()
    for pair in ("std", "lvt"):
        g_n = [table.g_n_us_um(pair, corner, v) for v in table.voltages]
        g_p = [table.g_p_us_um(pair, corner, v) for v in table.voltages]
        # the nfet weakens and the pfet strengthens as the channel rises
        assert np.all(np.diff(g_n) < 0) and np.all(np.diff(g_p) > 0)
    # the low-threshold pair is the stronger at mid-supply
    assert table.r_tg_kohm_um("lvt", corner, 0.9) < table.r_tg_kohm_um("std", corner, 0.9)


# THE NOTE'S MIM AND SWITCH TABLES

def as_written(text, value):
    """The value rounded to the digits that the note gives."""
    decimals = len(text.partition(".")[2])
    return abs(float(text) - value) <= 0.5 * 10**-decimals * (1 + 1e-9)

def test_note_gives_the_committed_mim_figures():
    rows = note_rows(lambda cell: " x " in cell, 5)
    assert len(rows) == len(MIM_SIDES)
    combined, legacy = tables.load_mim("combined"), tables.load_mim("legacy")
    for size, *figures in rows:
        w, l = (float(value) for value in size.split(" x "))
        index = int(np.flatnonzero((combined.columns["w_um"] == w) & (combined.columns["l_um"] == l))[0])
        found = [table.columns[name][index] for table in (combined, legacy) for name in ("mean_ff", "sigma_pct")]
        assert all(as_written(text, value) for text, value in zip(figures, found)), size
    fits = {row[0]: row[1:] for row in note_rows(lambda cell: cell in ("combined", "older library"), 3)}
    for name, models in (("combined", combined), ("older library", legacy)):
        assert as_written(fits[name][0], models.ca_ff_um2) and as_written(fits[name][1], models.cp_ff_um)


def test_note_gives_the_committed_switch_figures():
    table = tables.load_switch()
    rows = note_rows(lambda cell: cell in SWITCH_CORNERS, 7)
    assert len(rows) == len(SWITCH_CORNERS)
    for corner, temp, vdd, *figures in rows:
        assert (float(temp), float(vdd)) == table.conditions(corner)
        for pair, at_mid, worst in (("std", *figures[:2]), ("lvt", *figures[2:])):
            assert as_written(at_mid, table.r_tg_kohm_um(pair, corner, 0.9)), (corner, pair)
            resistances = [table.r_tg_kohm_um(pair, corner, v) for v in table.voltages]
            value, voltage = worst.removesuffix(" V").split(" at ")
            assert as_written(value, max(resistances)), (corner, pair)
            assert float(voltage) == pytest.approx(table.voltages[int(np.argmax(resistances))])
    charges = note_rows(lambda cell: cell.startswith("`sky130_fd_pr__"), 6)
    assert len(charges) == 4
    for device, length, *figures in charges:
        pair = "lvt" if device.endswith("_lvt`") else "std"
        side = "n" if "nfet" in device else "p"
        assert float(length) == table.lengths(pair)[side == "p"]
        lookup = table.q_n_fc_um if side == "n" else table.q_p_fc_um
        for text, corner in zip(figures, ("tt", "ss", "ff", "ss_cold_low")):
            assert as_written(text, lookup(pair, corner, 0.9)), (device, corner)
