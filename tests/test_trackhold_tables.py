import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import decks, kit_header, runner, tables, trackhold_tables
from sizing.characterisation import text_deck
from sizing.sizes import KITS, SizesError
from sizing.switch_tables import mos_line
from sizing.tables import TableError
from sizing.trackhold_circuits import CROSSINGS, FF_HOT_LOW, SS_COLD_LOW, CircuitError
from sizing.trackhold_tables import SeedError, least, load, predict, seed, slew_ns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K

# STAND-IN TABLES
# An EKV device: ID = IS / L F^2 (1 + 0.1 VDS), F = ln(1 + exp((VGS - VT) / (2 n UT))), with VT
# linear in VSB and in 1/W, so that VGS and gm/ID at any current can be worked out by hand.
SLOPE = 1.3
IS_UA = 0.5  # uA/um at L = 1 um
THRESHOLDS = {"ss_cold_low": 0.2, "ff_hot_low": 0.05}
BODY_EFFECT = 0.2  # V of threshold a V of vsb
WIDTH_EFFECT = 0.03  # V um
WIDTHS = (0.42, 8.0)
VDSAT = 0.05
LENGTHS = (0.35, 4.0)


def thermal(name):
    return BOLTZMANN_OVER_Q * (trackhold_tables.crossing(name).temp + 273.15)


def threshold(name, w, vsb):
    return THRESHOLDS[name] + BODY_EFFECT * vsb + WIDTH_EFFECT / min(w, WIDTHS[-1])


def stand_in_current(name, w, l, vds, vsb, vgs):
    x = (vgs - threshold(name, w, vsb)) / (2 * SLOPE * thermal(name))
    return IS_UA / l * np.log1p(np.exp(x)) ** 2 * (1 + 0.1 * vds)


def stand_in_gm_id(name, w, vsb, vgs):
    x = (vgs - threshold(name, w, vsb)) / (2 * SLOPE * thermal(name))
    return 1 / (1 + np.exp(-x)) / (SLOPE * thermal(name) * np.log1p(np.exp(x)))


def stand_in_vgs(name, w, l, vds, vsb, id_w):
    f = math.sqrt(id_w * l / IS_UA / (1 + 0.1 * vds))
    return threshold(name, w, vsb) + 2 * SLOPE * thermal(name) * math.log(math.expm1(f))


def write_stand_in(folder):
    gates = np.round(np.arange(trackhold_tables.VGS_START, 1.62 + 0.005, 0.01), 6)
    for corner in CROSSINGS:
        for device in trackhold_tables.DEVICES:
            rows = []
            for w in WIDTHS:
                for l in LENGTHS:
                    for vds in trackhold_tables.DRAINS:
                        for vsb in trackhold_tables.bodies(device):
                            for vgs in gates:
                                rows.append((w, l, vds, vsb, vgs, stand_in_current(corner.name, w, l, vds, vsb, vgs),
                                             stand_in_gm_id(corner.name, w, vsb, vgs), 50.0, 0.2, 1.0, 0.7, VDSAT,
                                             threshold(corner.name, w, vsb)))
            meta = trackhold_tables.sweep_meta(device, corner, "45")
            tables.write(trackhold_tables.table_path(device, corner.name, folder), meta, trackhold_tables.COLUMNS,
                         rows, trackhold_tables.STAMP)
    return folder


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    return write_stand_in(tmp_path_factory.mktemp("stand_in"))


@pytest.fixture(scope="module")
def stand_in_tables(stand_in):
    return load(data=stand_in)


def copy_of(stand_in, tmp_path):
    folder = tmp_path / "data"
    shutil.copytree(stand_in, folder)
    return folder


# READING

def test_missing_table_fails(stand_in, tmp_path):
    folder = copy_of(stand_in, tmp_path)
    trackhold_tables.table_path("nfet_01v8_lvt", "ff_hot_low", folder).unlink()
    with pytest.raises(TableError, match="gmid_follower_nfet_01v8_lvt_ff_hot_low.csv: cannot read"):
        load(data=folder)


def test_garbled_table_fails(stand_in, tmp_path):
    folder = copy_of(stand_in, tmp_path)
    shutil.copy(CASES / "gmid_follower_garbled.csv", trackhold_tables.table_path("pfet_01v8_lvt", "ss_cold_low", folder))
    with pytest.raises(TableError, match=r":13: vth_v is not a number \('0.55;0.42'\)"):
        load(data=folder)


def test_table_of_another_temperature_fails(stand_in, tmp_path):
    folder = copy_of(stand_in, tmp_path)
    path = trackhold_tables.table_path("pfet_01v8", "ff_hot_low", folder)
    path.write_text(path.read_text().replace("# temp_c: 85\n", "# temp_c: 27\n"))
    with pytest.raises(TableError, match="for temp_c '27', not '85'"):
        load(data=folder)


def test_table_with_a_hole_in_its_grid_fails(stand_in, tmp_path):
    folder = copy_of(stand_in, tmp_path)
    path = trackhold_tables.table_path("nfet_01v8", "ss_cold_low", folder)
    lines = path.read_text().splitlines()
    heading = [k for k, line in enumerate(lines) if line.startswith("# rows: ")][0]
    rows = int(lines[heading][len("# rows: "):])
    lines[heading] = f"# rows: {rows - 1}"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="do not fill the grid"):
        load(data=folder)


def test_unknown_kit_and_crossing_fail(stand_in):
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        load(data=stand_in, kit="nokit")
    with pytest.raises(TableError, match="unknown crossing 'tt'"):
        load(("tt",), data=stand_in)


def test_sweeps_of_unknown_kit_write_nothing(tmp_path):
    with pytest.raises(SizesError, match="unknown kit 'nokit'"):
        trackhold_tables.make_tables(tmp_path / "data", "45", kit="nokit", runs=tmp_path / "runs")
    assert not list(tmp_path.iterdir())


def test_sweep_deck_holds_every_length_body_and_drain():
    text = trackhold_tables.sweep_deck("nfet_01v8_lvt", SS_COLD_LOW, "plain")
    widths, lengths = len(trackhold_tables.WIDTHS), len(trackhold_tables.LENGTHS)
    assert text.count("+ sky130_fd_pr__nfet_01v8_lvt\n+ w=") == widths * lengths
    assert text.count("+ sky130_fd_pr__nfet_01v8_lvt\n+ w=0.42 l=0.35 ") == 1
    assert text.count("dc v.xtb.vvg -0.3 1.62 0.02") == 4 * len(trackhold_tables.DRAINS)
    assert ".temp -40" in text and "alter v.xtb.vvb dc = 1.2" in text
    pfet = trackhold_tables.sweep_deck("pfet_01v8_lvt", FF_HOT_LOW, "plain")
    assert pfet.count("dc v.xtb.vvg") == len(trackhold_tables.DRAINS) and ".temp 85" in pfet


@pytest.mark.parametrize("w, vsb", [(0.42, 0.0), (8.0, 1.2), (8.0, 0.6), (1.0, 0.4), (20.0, 0.0)])
def test_stand_in_reads_back(stand_in_tables, w, vsb):
    # between sheets the stand-in is linear in 1/W and VSB, so the read is exact there too
    table = stand_in_tables.table("nfet_01v8_lvt", "ss_cold_low")
    assert table.vgs_at(w, 0.35, 0.45, 0.2, vsb) == pytest.approx(
        stand_in_vgs("ss_cold_low", w, 0.35, 0.45, vsb, 0.2), abs=1e-3)


def test_reads_outside_the_table_fail(stand_in_tables):
    with pytest.raises(TableError, match="w_um = 0.3 is below"):
        stand_in_tables.table("nfet_01v8_lvt", "ss_cold_low").vgs_at(0.3, 0.35, 0.45, 0.2)
    with pytest.raises(TableError, match="vsb_v = 0 only"):
        stand_in_tables.table("pfet_01v8_lvt", "ss_cold_low").vgs_at(2.0, 0.35, 0.45, 0.2, 0.4)


# SEEDING

def test_seeded_output_devices_sit_at_the_chosen_gm_id(stand_in_tables):
    follower = seed("class_a", 2.0, stand_in_tables)
    pull_down = follower.devices["pull_down"]
    assert pull_down.l == trackhold_tables.FOLLOWER_L
    vgs = stand_in_vgs("ss_cold_low", pull_down.w, pull_down.l, 0.45, 0.0, 2.0 / pull_down.w)
    # rounding the width up to the grid can only lower the density, so gm/ID rises a little
    gm_id = stand_in_gm_id("ss_cold_low", pull_down.w, 0.0, vgs)
    assert trackhold_tables.GM_ID <= gm_id <= trackhold_tables.GM_ID * 1.01
    assert follower.devices["source"] == decks.Mos("pfet_01v8", 40 * trackhold_tables.BIAS_W, trackhold_tables.BIAS_L)
    assert follower.quiescent_ua == pytest.approx(2.0)


def test_push_pull_keeps_its_ratio_and_current(stand_in_tables):
    follower = seed("push_pull", 7.0, stand_in_tables, ratio=6.0)
    d = follower.devices
    for name, mos in d.items():
        assert mos.w >= 0.42 and abs(mos.w * 100 - round(mos.w * 100)) < 1e-6, name
    assert d["pull_up"].w / d["replica_n"].w == pytest.approx(6.0, rel=0.01)
    assert d["pull_down"].w / d["replica_p"].w == pytest.approx(6.0, rel=0.01)
    assert follower.quiescent_ua == pytest.approx(7.0, rel=0.01)
    assert follower.bypass_um == trackhold_tables.BYPASS_UM
    # the pull-up is seeded at its source voltage, the input's middle plus the pull-down's VSG
    vsg = stand_in_vgs("ss_cold_low", d["replica_p"].w, 0.35, 0.45, 0.0, 1.0 / d["replica_p"].w)
    assert follower.notes["pull_up_vsb_v"] == pytest.approx(trackhold_tables.INPUT_CM_V + vsg, abs=2e-3)


def test_fvf_seed_mirrors_its_sink(stand_in_tables):
    follower = seed("fvf", 3.5, stand_in_tables, ratio=6.0)
    d = follower.devices
    assert d["sink"].w / d["sink_bias"].w == pytest.approx(6.0)
    assert d["sink_source"] == decks.Mos("pfet_01v8", 10 * trackhold_tables.BIAS_W, trackhold_tables.BIAS_L)
    assert follower.quiescent_ua == pytest.approx(3.5)


def test_unknown_follower_type_fails(stand_in_tables):
    with pytest.raises(CircuitError, match="unknown follower type 'nmos_follower'"):
        seed("nmos_follower", 1.0, stand_in_tables)


@pytest.mark.parametrize("current", [0.0, -1.0, math.nan, "1"])
def test_seed_refuses_a_current_that_is_not_positive(stand_in_tables, current):
    with pytest.raises(SeedError, match="must be a positive number"):
        seed("class_a", current, stand_in_tables)


def test_gm_id_above_the_peak_fails(stand_in_tables, monkeypatch):
    monkeypatch.setattr(trackhold_tables, "GM_ID", 60.0)
    with pytest.raises(TableError, match="below the 60 /V asked for"):
        seed("class_a", 1.0, stand_in_tables)


# PREDICTION

def test_class_a_slew_against_hand_calculation(stand_in_tables):
    assert slew_ns(185.0, 0.55, 0.5) == pytest.approx(203.5)
    follower = seed("class_a", 0.5, stand_in_tables)
    width = follower.devices["pull_down"].w
    vsg = stand_in_vgs("ss_cold_low", width, 0.35, 0.45, 0.0, 0.5 / width)
    # an input that puts the lowest output 0.55 V below VCM
    low = trackhold_tables.VCM - 0.55 - vsg
    found = predict(follower, stand_in_tables, low, low + 0.4)["ss_cold_low"]
    assert found.vsg_v == pytest.approx(vsg, abs=2e-3)
    assert found.slew_ns == pytest.approx(185.0 * 0.55 / 0.5, rel=0.01)


def test_class_a_speed_and_headroom_by_hand(stand_in_tables):
    follower = seed("class_a", 0.5, stand_in_tables)
    width = follower.devices["pull_down"].w
    vsg = stand_in_vgs("ss_cold_low", width, 0.35, 0.45, 0.0, 0.5 / width)
    gm = 0.5 * stand_in_gm_id("ss_cold_low", width, 0.0, vsg)
    found = predict(follower, stand_in_tables, 0.1, 0.5, load_ff=185.0)["ss_cold_low"]
    assert found.gm_us == pytest.approx(gm, rel=0.01)
    assert found.tau_ns == pytest.approx(185.0 / gm, rel=0.01)
    assert found.gate_ff == pytest.approx(1.0 * width)
    assert found.headroom_top_mv == pytest.approx(1e3 * (1.62 - (0.5 + vsg) - VDSAT), abs=2)
    assert found.headroom_bottom_mv == pytest.approx(1e3 * (0.1 + vsg - VDSAT), abs=2)


def test_headroom_past_the_top_is_negative(stand_in_tables):
    follower = seed("class_a", 0.5, stand_in_tables)
    vsg = predict(follower, stand_in_tables, 0.1, 0.5)["ss_cold_low"].vsg_v
    # 10 mV past the source mirror's limit, and just inside it
    past = 1.62 - VDSAT - vsg + 0.01
    assert predict(follower, stand_in_tables, 0.1, past)["ss_cold_low"].headroom_top_mv == pytest.approx(-10, abs=0.1)
    assert predict(follower, stand_in_tables, 0.1, past - 0.02)["ss_cold_low"].headroom_top_mv == pytest.approx(
        10, abs=0.1)


def test_push_pull_top_holds_the_pull_up_gate(stand_in_tables):
    follower = seed("push_pull", 3.5, stand_in_tables)
    d = follower.devices
    found = predict(follower, stand_in_tables, 0.1, 0.5)["ss_cold_low"]
    output_ua = 0.5 * d["pull_up"].w / d["replica_n"].w
    assert found.output_ua == pytest.approx(output_ua)
    up = d["pull_up"].w
    vgs_up = stand_in_vgs("ss_cold_low", up, 0.35, 0.45, found.out_high_v, output_ua / up)
    assert found.margins_mv["top"]["pull_up"] == pytest.approx(1e3 * (1.62 - found.out_high_v - vgs_up - VDSAT), abs=3)
    # pull-down, and pull-up with its body term of the stand-in's 0.2
    middle = (found.out_low_v + found.out_high_v) / 2
    vgs_middle = stand_in_vgs("ss_cold_low", up, 0.35, 0.45, middle, output_ua / up)
    gm = output_ua * (stand_in_gm_id("ss_cold_low", d["pull_down"].w, 0.0, found.vsg_v)
                      + 1.2 * stand_in_gm_id("ss_cold_low", up, middle, vgs_middle))
    assert found.gm_us == pytest.approx(gm, rel=0.01)


@pytest.mark.parametrize("low, high, message", [
    (0.1, 1.62, "not below VDD = 1.62 V at ss_cold_low"),
    (0.1, 1.8, "not below VDD"),
    (0.5, 0.5, "must rise"),
    (0.5, 0.1, "must rise"),
    (-0.05, 0.5, "must rise from 0 V"),
    (math.nan, 0.5, "two finite voltages"),
])
def test_range_outside_the_supply_fails(stand_in_tables, low, high, message):
    follower = seed("class_a", 0.5, stand_in_tables)
    with pytest.raises(SeedError, match=message):
        predict(follower, stand_in_tables, low, high)


def test_range_just_inside_the_supply_is_taken(stand_in_tables):
    follower = seed("class_a", 0.5, stand_in_tables)
    found = predict(follower, stand_in_tables, 0.1, 1.619)
    assert set(found) == {"ss_cold_low", "ff_hot_low"}
    assert found["ss_cold_low"].headroom_top_mv < 0


@pytest.mark.parametrize("margins", [{"top": 12.0, "bottom": -3.0}, {"bottom": -3.0, "top": 12.0}])
def test_least_margin_in_either_order(margins):
    assert least(margins) == ("bottom", -3.0)


def test_least_of_nothing_fails():
    with pytest.raises(SeedError, match="no margins"):
        least({})


# AGAINST NGSPICE

def test_seeded_vsg_against_an_operating_point(tmp_path):
    """The seeded pull-down at its current and at the table's drain voltage, solved by ngspice directly."""
    loaded = load(("ss_cold_low",))
    follower = seed("push_pull", 0.7, loaded)
    found = predict(follower, loaded, 0.1, 0.5)["ss_cold_low"]
    pull_down = follower.devices["pull_down"]
    table = loaded.table(pull_down.type, "ss_cold_low")
    density = found.output_ua / pull_down.w
    gm_id = table.at_density("gm_id_per_v", pull_down.w, pull_down.l, trackhold_tables.SEED_VDS, density)
    model = KITS["sky130A"][pull_down.type]
    netlist = [
        f"iout 0 s dc {found.output_ua:g}u",
        "es sx 0 s 0 1",
        f"vsd sx d dc {trackhold_tables.SEED_VDS:g}",
        mos_line("dut", model, "d", "0", "s", "s", pull_down.w, pull_down.l),
    ]
    probe = f"@m.xdut.m{model}"
    control = ["op", "let vsg = v(s)", f"let gm_id = {probe}[gm] / abs({probe}[id])", "print vsg", "print gm_id"]
    text = text_deck("pull-down at its seeded current", kit_header.header(SS_COLD_LOW), netlist, control)
    log, _ = runner.run_deck(tmp_path / "op", {"run.sp": text})
    figures = runner.read_figures(log, ("vsg", "gm_id"), tmp_path / "op")
    assert found.vsg_v == pytest.approx(figures["vsg"], abs=3e-3)
    assert gm_id == pytest.approx(figures["gm_id"], rel=0.01)
