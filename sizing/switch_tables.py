"""Transmission-gate tables: on-conductance and channel charge over the channel voltage."""
import functools

import numpy as np

from sizing import decks, kit_header, tables
from sizing.characterisation import QUOTED_NUMBER, CharacteriseError, Job, run_all, text_deck

# nfet and pfet of a transmission gate, with their lengths (um)
SWITCH_PAIRS = {
    "std": (("sky130_fd_pr__nfet_01v8", 0.15), ("sky130_fd_pr__pfet_01v8", 0.15)),
    "lvt": (("sky130_fd_pr__nfet_01v8_lvt", 0.15), ("sky130_fd_pr__pfet_01v8_lvt", 0.35)),
}
SWITCH_WIDTH = 1.0  # um, one finger
SWITCH_LOW = 0.5  # V
SWITCH_HIGH = 1.3  # V
# Below threshold the conductance changes threefold in 50 mV, so the table is finer than the
# 0.2 V that the DAC's voltages would need.
SWITCH_STEP = 0.05  # V
SWITCH_DV = 1e-3  # V, drain over source


def switch_corners():
    return [*kit_header.corners().values(), kit_header.COLD_LOW]


def mos_line(name, model, d, g, s, b, w, l):
    return QUOTED_NUMBER.sub(r"\1=\2", f"x{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} " + decks.MOS_PARAMS)


def switch_probe(side, model, param):
    return f"@m.x{side}.m{model}[{param}]"


def switch_vectors(pair):
    (nfet, _), (pfet, _) = SWITCH_PAIRS[pair]
    charges = [switch_probe(side, model, q) for side, model in (("n", nfet), ("p", pfet)) for q in ("qd", "qs")]
    return ["vnd#branch", "vns#branch", "vpd#branch", "vps#branch"] + charges


def switch_netlist(pair):
    """Both devices fully on, each between its own pair of sources about the channel node."""
    (nfet, l_n), (pfet, l_p) = SWITCH_PAIRS[pair]
    half = SWITCH_DV / 2
    return [
        "von on 0 dc 'vdd'",
        f"vnd nd c dc {half:g}",
        f"vns ns c dc {-half:g}",
        f"vpd pd c dc {half:g}",
        f"vps ps c dc {-half:g}",
        mos_line("n", nfet, "nd", "on", "ns", "0", SWITCH_WIDTH, l_n),
        mos_line("p", pfet, "pd", "0", "ps", "on", SWITCH_WIDTH, l_p),
    ]


def switch_deck(pair, corner, kit="sky130A"):
    vectors = " ".join(switch_vectors(pair))
    control = [f"save {vectors}", f"dc vch {SWITCH_LOW:g} {SWITCH_HIGH:g} {SWITCH_STEP:g}",
               f"wrdata switch.txt {vectors}"]
    title = (f"on-conductance and channel charge of the {pair} transmission gate, W = {SWITCH_WIDTH:g} um, "
             f"at {corner.name}")
    return text_deck(title, kit_header.header(corner, kit=kit), ["vch c 0 dc 0", *switch_netlist(pair)], control)


def switch_job(pair, corner, kit="sky130A"):
    return Job(f"switch_{pair}_{corner.name}", functools.partial(switch_deck, pair, corner, kit), ("switch.txt",))


def switch_voltages():
    return np.round(np.arange(SWITCH_LOW, SWITCH_HIGH + SWITCH_STEP / 2, SWITCH_STEP), 6)


def switch_rows(pair, corner, outputs):
    columns = outputs["switch.txt"]
    expected = switch_voltages()
    sweep = columns.get("v-sweep")
    if sweep is None or len(sweep) != len(expected) or np.max(np.abs(sweep - expected)) > 1e-9:
        raise CharacteriseError(f"{pair} at {corner.name}: the sweep is not {SWITCH_LOW:g} to {SWITCH_HIGH:g} V")
    (nfet, l_n), (pfet, l_p) = SWITCH_PAIRS[pair]
    try:
        # The drain and source junctions leak alike, so half the difference of the two branch
        # currents is the channel's alone. An off pfet at ff passes less than its drain leaks.
        g_n = (columns["vns#branch"] - columns["vnd#branch"]) / (2 * SWITCH_DV)
        g_p = (columns["vps#branch"] - columns["vpd#branch"]) / (2 * SWITCH_DV)
        q_n = columns[switch_probe("n", nfet, "qd")] + columns[switch_probe("n", nfet, "qs")]
        q_p = columns[switch_probe("p", pfet, "qd")] + columns[switch_probe("p", pfet, "qs")]
    except KeyError as error:
        raise CharacteriseError(f"the run wrote no column {error}") from None
    if np.any(g_n <= 0) or np.any(g_p <= 0):
        raise CharacteriseError(f"{pair} at {corner.name}: a conductance that is not positive")
    rows = []
    for k, v in enumerate(expected):
        g_n_us, g_p_us = 1e6 * g_n[k] / SWITCH_WIDTH, 1e6 * g_p[k] / SWITCH_WIDTH
        rows.append([corner.name, corner.temp, corner.vdd, pair, l_n, l_p, v, g_n_us, g_p_us, 1e3 / (g_n_us + g_p_us),
                     1e15 * abs(q_n[k]) / SWITCH_WIDTH, 1e15 * abs(q_p[k]) / SWITCH_WIDTH])
    return rows


def switch_meta(kit, version):
    devices = ", ".join(f"{pair} {nfet} and {pfet}" for pair, ((nfet, _), (pfet, _)) in SWITCH_PAIRS.items())
    return {
        "kit": kit,
        "models": "libs.tech/combined, MC_MM_SWITCH=0",
        "devices": devices,
        "width_um": f"{SWITCH_WIDTH:g}",
        "dv_mv": f"{1e3 * SWITCH_DV:g}",
        "ngspice": version,
        "note": ("nfet gate at vdd and bulk at 0, pfet gate at 0 and bulk at vdd, source and drain at v_v -/+ dv/2; "
                 "g per um of width; r_tg of a gate of 1 um of each; q is |qd + qs| of the model per um, "
                 "the intrinsic channel charge without the overlap"),
    }


def make_switch(data, version, kit="sky130A"):
    plan = [(pair, corner) for corner in switch_corners() for pair in SWITCH_PAIRS]
    results = run_all([switch_job(pair, corner, kit) for pair, corner in plan])
    rows = []
    for (pair, corner), outputs in zip(plan, results):
        rows += switch_rows(pair, corner, outputs)
    path = tables.switch_path(data)
    tables.write(path, switch_meta(kit, version), tables.SWITCH_COLUMNS, rows, tables.SWITCH_STAMP)
    return path
