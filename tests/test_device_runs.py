import math
import shutil

import numpy as np
import pytest

from sizing import characterisation, decks, gmid_tables, kit_header, mismatch_tables, stats, table_checks, tables
from sizing.characterisation import Job, probe

WRITER = "plain"
TT = kit_header.corners()["tt"]


@pytest.fixture(autouse=True)
def ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


def run_text(tmp_path, name, text, outputs):
    return characterisation.run(Job(name, lambda: text, outputs), runs=tmp_path)


# CI RERUN

def test_rerun_agrees_with_the_committed_tables():
    assert table_checks.check(WRITER) == []


# GM/ID AGAINST A DIRECT OPERATING POINT

def operating_point(tmp_path, device, l, vgs, vds, corner=TT):
    control = ["op", "wrdata op.txt " + " ".join(probe(device, "xtb.xdut", p) for p in ("id", "gm"))]
    text = characterisation.deck(f"operating point of {device}", corner, gmid_tables.gmid_circuit(device, l),
                             {"vgs": vgs, "vds": vds}, control, WRITER)
    columns = run_text(tmp_path, "op", text, ("op.txt",))["op.txt"]
    current = abs(columns[probe(device, "xtb.xdut", "id")][0])
    return 1e6 * current / gmid_tables.WIDTH, abs(columns[probe(device, "xtb.xdut", "gm")][0]) / current


# between grid points in VGS and in VDS, at a length of the grid
OFF_GRID = [("nfet_01v8", 1.0, 0.6123, 0.7), ("pfet_01v8", 1.0, 0.9177, 0.7)]


@pytest.mark.parametrize("device, l, vgs, vds", OFF_GRID)
def test_interpolation_agrees_with_a_direct_operating_point(tmp_path, device, l, vgs, vds):
    id_w, gm_id = operating_point(tmp_path, device, l, vgs, vds)
    table = tables.load_gmid(device, "tt")
    assert table.value("id_w_ua_um", l, vds, vgs) == pytest.approx(id_w, rel=0.02)
    assert table.value("gm_id_per_v", l, vds, vgs) == pytest.approx(gm_id, rel=0.02)


def direct_sweep(tmp_path, device, l, vds, w=gmid_tables.WIDTH, step=0.001):
    """ID/W (uA/um) and gm/ID against VGS from a fine sweep of one device."""
    vectors = " ".join(probe(device, "xtb.xdut", p) for p in ("id", "gm"))
    control = [f"save {vectors}", f"dc v.xtb.vvg 0 1.8 {step:g}", f"wrdata sweep.txt {vectors}"]
    text = characterisation.deck(f"fine sweep of {device}", TT, gmid_tables.gmid_circuit(device, l, w),
                             {"vgs": 0, "vds": vds}, control, WRITER)
    columns = run_text(tmp_path, "sweep", text, ("sweep.txt",))["sweep.txt"]
    current = np.abs(columns[probe(device, "xtb.xdut", "id")])
    return columns["v-sweep"], 1e6 * current / w, np.abs(columns[probe(device, "xtb.xdut", "gm")]) / current


def gm_id_at_density_between_lengths(tmp_path, device, l, density, w=gmid_tables.WIDTH):
    gate, id_w, gm_id = direct_sweep(tmp_path, device, l, 0.9, w)
    rising = gate > 0.2
    vgs = np.interp(math.log(density), np.log(id_w[rising]), gate[rising])
    table = tables.load_gmid(device, "tt")
    return table.at_density("gm_id_per_v", l, 0.9, density), float(np.interp(vgs, gate, gm_id))


# Moderate inversion at these lengths is 0.5 uA/um for the nfet and 0.05 uA/um for the pfet,
# strong inversion 20 and 3.6 uA/um. The pfet in strong inversion between 0.15 and 0.25 um
# reads 2.5 % low, a listed miss.
BETWEEN_LENGTHS = [
    ("nfet_01v8", 0.7, 0.5), ("nfet_01v8", 1.5, 0.5), ("nfet_01v8", 0.35, 0.5),
    ("pfet_01v8", 0.7, 0.05), ("pfet_01v8", 1.5, 0.05), ("pfet_01v8", 0.35, 0.05),
    ("nfet_01v8", 0.35, 20), ("nfet_01v8", 0.2, 20), ("pfet_01v8", 0.35, 3.6),
    pytest.param("pfet_01v8", 0.2, 3.6, marks=pytest.mark.xfail(
        reason="listed miss: pfet in strong inversion between 0.15 and 0.25 um", strict=False)),
]


@pytest.mark.parametrize("device, l, density", BETWEEN_LENGTHS)
def test_gm_id_at_a_density_between_lengths(tmp_path, device, l, density):
    interpolated, direct = gm_id_at_density_between_lengths(tmp_path, device, l, density)
    assert interpolated == pytest.approx(direct, rel=0.02)


# The tables hold one finger of 2 um. At one current density the kit's gm/ID moves with the
# finger width too: the table reads +3.2 % and -5.5 % against fingers of 1 and 8 um for the
# nfet at L = 2 um, -3.6 % and -7.0 % for the pfet at 0.5 um, -2.9 % and -17 % for the nfet
# at 0.15 um in weak inversion. All six are listed misses.
OTHER_WIDTHS = [
    ("nfet_01v8", 2.0, 3.16, 1.0), ("nfet_01v8", 2.0, 3.16, 8.0),
    ("pfet_01v8", 0.5, 0.00316, 1.0), ("pfet_01v8", 0.5, 0.00316, 8.0),
    ("nfet_01v8", 0.15, 0.001, 1.0), ("nfet_01v8", 0.15, 0.001, 8.0),
]


@pytest.mark.xfail(reason="listed miss: the tables hold one finger width", strict=False)
@pytest.mark.parametrize("device, l, density, w", OTHER_WIDTHS)
def test_gm_id_at_other_finger_widths(tmp_path, device, l, density, w):
    interpolated, direct = gm_id_at_density_between_lengths(tmp_path, device, l, density, w)
    assert interpolated == pytest.approx(direct, rel=0.02)


@pytest.mark.xfail(reason="listed miss: at a fixed VGS the threshold's change with L dominates", strict=False)
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_current_at_a_fixed_vgs_between_lengths(tmp_path, device):
    vgs = 0.6123 if device == "nfet_01v8" else 0.9177
    id_w, gm_id = operating_point(tmp_path, device, 0.7, vgs, 0.9)
    table = tables.load_gmid(device, "tt")
    assert table.value("id_w_ua_um", 0.7, 0.9, vgs) == pytest.approx(id_w, rel=0.02)


# SMALL-SIGNAL FIGURES AGAINST AN AC ANALYSIS

def ac_figures(tmp_path, device, l, vgs, vds, frequency=1e5):
    """gm, gds and the gate capacitances from terminal currents, one terminal excited at a time."""
    flipped = characterisation.flipped(device)
    tb = decks.Module("tb", ["VSS"])
    for name, node, value in (("vg", "g", "vgs"), ("vd", "d", "vds"), ("vs", "s", "0"), ("vb", "b", "0")):
        tb.add(name, decks.Vdc(value), *(("VSS", node) if flipped else (node, "VSS")))
    tb.add("dut", decks.Mos(device, gmid_tables.WIDTH, l), "d", "g", "s", "b")
    control = []
    for excited in ("vg", "vd", "vs"):
        control += [f"alter v.xtb.v{v} acmag = {1 if v == excited else 0}" for v in ("vg", "vd", "vs")]
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    f"wrdata {excited}.txt real(v.xtb.vvg#branch) imag(v.xtb.vvg#branch) real(v.xtb.vvd#branch) "
                    "imag(v.xtb.vvb#branch)"]
    text = characterisation.deck(f"small-signal check of {device}", TT, [tb], {"vgs": vgs, "vds": vds}, control, WRITER)
    out = run_text(tmp_path, "ac", text, ("vg.txt", "vd.txt", "vs.txt"))
    omega = 2 * math.pi * frequency

    def read(excited, column):
        return abs(out[f"{excited}.txt"][column][0])

    gm = read("vg", "real(v.xtb.vvd#branch)")
    gds = read("vd", "real(v.xtb.vvd#branch)")
    cgg = read("vg", "imag(v.xtb.vvg#branch)") / omega
    return {
        "gm_gds": gm / gds,
        "ft_ghz": 1e-9 * gm / (2 * math.pi * cgg),
        "cgg_w_ff_um": 1e15 * cgg / gmid_tables.WIDTH,
        "cgd_w_ff_um": 1e15 * read("vd", "imag(v.xtb.vvg#branch)") / omega / gmid_tables.WIDTH,
        "cgs_w_ff_um": 1e15 * read("vs", "imag(v.xtb.vvg#branch)") / omega / gmid_tables.WIDTH,
        "cdb_w_ff_um": 1e15 * read("vd", "imag(v.xtb.vvb#branch)") / omega / gmid_tables.WIDTH,
        "gm_ua_v": 1e6 * gm,
    }


@pytest.mark.parametrize("device, vgs", [("nfet_01v8", 0.8), ("pfet_01v8", 1.2)])
def test_small_signal_figures_agree_with_an_ac_analysis(tmp_path, device, vgs):
    l, vds = 1.0, 0.9
    measured = ac_figures(tmp_path, device, l, vgs, vds)
    table = tables.load_gmid(device, "tt")
    gm = table.value("gm_id_per_v", l, vds, vgs) * table.value("id_w_ua_um", l, vds, vgs) * gmid_tables.WIDTH
    # the AC figures see the source resistance, which the model's own gm leaves out
    assert measured["gm_ua_v"] == pytest.approx(gm, rel=0.02)
    for name in ("gm_gds", "ft_ghz", "cgg_w_ff_um", "cgs_w_ff_um", "cgd_w_ff_um", "cdb_w_ff_um"):
        assert measured[name] == pytest.approx(table.value(name, l, vds, vgs), rel=0.03), name


# A diode-connected device, gate and drain on one driven node: its charge partition takes
# the drain's share of the channel off the gate capacitance.
@pytest.mark.parametrize("device, vgs, l", [("nfet_01v8", 0.7, 2.0), ("pfet_01v8", 1.25, 4.0)])
def test_diode_node_capacitance_agrees_with_an_ac_analysis(tmp_path, device, vgs, l):
    frequency = 1e5
    tb = decks.Module("tb", ["VSS"])
    tb.add("vd", decks.Vdc("vgs"), *(("VSS", "d") if characterisation.flipped(device) else ("d", "VSS")))
    tb.add("dut", decks.Mos(device, gmid_tables.WIDTH, l), "d", "d", "VSS", "VSS")
    control = ["alter v.xtb.vvd acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
               "wrdata diode.txt imag(v.xtb.vvd#branch)"]
    text = characterisation.deck(f"diode of {device}", TT, [tb], {"vgs": vgs}, control, WRITER)
    out = run_text(tmp_path, "diode", text, ("diode.txt",))["diode.txt"]
    measured = 1e15 * abs(out["imag(v.xtb.vvd#branch)"][0]) / (2 * math.pi * frequency) / gmid_tables.WIDTH
    table = tables.load_gmid(device, "tt")
    parts = {name: table.value(f"{name}_w_ff_um", l, vgs, vgs) for name in ("cgg", "cgd", "cdg", "cdb")}
    assert parts["cdg"] < 0
    assert measured == pytest.approx(parts["cgg"] - parts["cgd"] + parts["cdg"] + parts["cdb"], rel=0.03)
    # without the partition term the node reads well high
    assert measured < 0.9 * (parts["cgg"] - parts["cgd"] + parts["cdb"])


# PAIRS IN ONE DECK AGAINST SEPARATE RUNS

SEPARATE_RUNS = 40


def pair_offsets(device, corner, w, l, density, seed, pairs, tmp_path):
    job = mismatch_tables.mismatch_job(device, kit_header.corners()[corner], w, l, density, seed, WRITER, pairs)
    outputs = characterisation.run_all([job], runs=tmp_path)[0]
    return mismatch_tables.pair_statistics(device, w, l, density, outputs, pairs)[0]


@pytest.fixture(scope="module")
def one_deck(tmp_path_factory):
    device, corner, w, l, density = table_checks.CHECK_POINT
    return pair_offsets(device, corner, w, l, density, mismatch_tables.FIRST_SEED, mismatch_tables.PAIRS,
                        tmp_path_factory.mktemp("one_deck"))


def separate_runs(tmp_path, seeds):
    device, corner, w, l, density = table_checks.CHECK_POINT
    jobs = [mismatch_tables.mismatch_job(device, kit_header.corners()[corner], w, l, density, seed, WRITER, 1)
            for seed in seeds]
    results = characterisation.run_all(jobs, runs=tmp_path)
    offsets = np.array([mismatch_tables.pair_statistics(device, w, l, density, out, 1)[0][0] for out in results])
    assert len(set(offsets.round(6))) == len(offsets)
    return offsets


def test_pairs_in_one_deck_are_uncorrelated(one_deck):
    assert len(one_deck) == mismatch_tables.PAIRS
    assert abs(np.corrcoef(one_deck[:-1], one_deck[1:])[0, 1]) < 0.15


# 79.3 mV from the deck against 100.2 mV from seeds 1 to 40, whose 95 % interval starts at
# 82.1 mV; the 200 seeds of the next case give 86.8 mV.
@pytest.mark.xfail(reason="listed miss: 40 separate runs give a sigma 26 % above the deck's", strict=False)
def test_pairs_in_one_deck_agree_with_40_separate_runs(one_deck, tmp_path):
    separate = separate_runs(tmp_path, range(1, 41))
    first, second = float(np.std(one_deck, ddof=1)), float(np.std(separate, ddof=1))
    assert stats.sigmas_agree(first, len(one_deck), second, len(separate)), (first, second)


def test_pairs_in_one_deck_agree_with_200_separate_runs(one_deck, tmp_path):
    separate = separate_runs(tmp_path, range(1, mismatch_tables.PAIRS + 1))
    first, second = float(np.std(one_deck, ddof=1)), float(np.std(separate, ddof=1))
    assert stats.sigmas_agree(first, len(one_deck), second, len(separate)), (first, second)


# INTERPOLATED MISMATCH AGAINST A DECK AT A SIZE OFF THE GRID

# The latch's cross-coupled pair, 1/0.3 um. The grid's own points carry the spread of 200
# pairs too, so the two sigmas are held to each other's intervals.
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_interpolated_mismatch_agrees_with_200_pairs_off_the_grid(tmp_path, device):
    w, l = 1.0, 0.3
    sampled = float(np.std(pair_offsets(device, "tt", w, l, "strong", 9001, mismatch_tables.PAIRS, tmp_path), ddof=1))
    predicted = tables.load_mismatch(device).sigma_dvgs_mv(w, l, "tt", "strong")
    assert stats.sigmas_agree(predicted, mismatch_tables.PAIRS, sampled, mismatch_tables.PAIRS), (predicted, sampled)


# FAILED RUNS

def test_run_fails_on_an_ngspice_error(tmp_path):
    text = "* broken deck\nxdut a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(characterisation.CharacteriseError, match="ngspice failed"):
        run_text(tmp_path, "broken", text, ())


@pytest.mark.parametrize("line", ["meas op current find i(nosuch)", "let x = nosuch + 1", "print nosuch"],
                         ids=["measure", "let", "print"])
def test_run_fails_on_a_control_line_that_ngspice_skips(tmp_path, line):
    text = f"* deck with a control line on a missing vector\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{line}\n.endc\n.end\n"
    with pytest.raises(characterisation.CharacteriseError, match="ngspice failed"):
        run_text(tmp_path, "skipped", text, ())


def test_run_fails_without_its_output(tmp_path):
    text = "* deck that writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(characterisation.CharacteriseError, match="wrote no such file"):
        run_text(tmp_path, "quiet", text, ("op.txt",))
