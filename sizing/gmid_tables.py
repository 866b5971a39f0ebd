"""gm/ID tables of the MOS devices: a gate sweep at each length and drain voltage."""
import functools

import numpy as np

from sizing import decks, kit_header, tables
from sizing.characterisation import DEVICES, CharacteriseError, Job, deck, probe, run_all, terminals
from sizing.sizes import KITS

LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)  # um
DRAINS = (0.1, 0.45, 0.9, 1.35)  # V
VGS_STOP = 1.8  # V
VGS_STEP = 0.01  # V
WIDTH = 2.0  # um, one finger
OP_PARAMS = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd", "cdg")


def gmid_circuit(device, l, w=WIDTH):
    tb = decks.Module("tb", ["VSS"])
    tb.add("vg", decks.Vdc("vgs"), *terminals(device, "g"))
    tb.add("vd", decks.Vdc("vds"), *terminals(device, "d"))
    tb.add("dut", decks.Mos(device, w, l), "d", "g", "VSS", "VSS")
    return [tb]


def gmid_deck(device, corner, l, writer, kit="sky130A"):
    vectors = " ".join(probe(device, "xtb.xdut", param) for param in OP_PARAMS)
    control = [f"save {vectors}"]
    for index, vds in enumerate(DRAINS):
        control += [
            f"alter v.xtb.vvd dc = {vds:g}",
            f"dc v.xtb.vvg 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata vds_{index}.txt {vectors}",
        ]
    title = f"gm/ID sweep of {KITS['sky130A'][device]}, W = {WIDTH:g} um, L = {l:g} um, at {corner.name}"
    return deck(title, corner, gmid_circuit(device, l), {"vgs": 0, "vds": DRAINS[0]}, control, writer, kit=kit)


def gmid_job(device, corner, l, writer, kit="sky130A"):
    outputs = tuple(f"vds_{index}.txt" for index in range(len(DRAINS)))
    return Job(f"gmid_{device}_{corner.name}_l{l:g}", functools.partial(gmid_deck, device, corner, l, writer, kit),
               outputs)


def gmid_rows(device, l, outputs):
    rows = []
    expected = np.round(np.arange(0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)
    for index, vds in enumerate(DRAINS):
        columns = outputs[f"vds_{index}.txt"]
        sweep = columns.get("v-sweep")
        if sweep is None or len(sweep) != len(expected) or np.max(np.abs(sweep - expected)) > 1e-9:
            raise CharacteriseError(f"{device} L = {l:g}: the sweep at vds = {vds:g} V is not 0 to {VGS_STOP:g} V")
        value = {param: columns[probe(device, "xtb.xdut", param)] for param in OP_PARAMS}
        current = np.abs(value["id"])
        gm = np.abs(value["gm"])
        gds = np.abs(value["gds"])
        # the reported cgg, cgs and cgd leave out the overlap capacitances
        cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        cgs = value["cgso"] - value["cgs"]
        cgd = value["cgdo"] - value["cgd"]
        ft = gm / (2 * np.pi * cgg)
        for k, vgs in enumerate(expected):
            rows.append((
                l, vds, vgs, 1e6 * current[k] / WIDTH, gm[k] / current[k], gm[k] / gds[k], 1e-9 * ft[k],
                1e15 * cgg[k] / WIDTH, 1e15 * cgs[k] / WIDTH, 1e15 * cgd[k] / WIDTH,
                1e15 * value["capbd"][k] / WIDTH, 1e15 * value["cdg"][k] / WIDTH,
            ))
    return rows


def gmid_meta(device, corner, version, kit="sky130A"):
    return {
        "kit": kit,
        "models": f"libs.tech/combined, {corner.process}, MC_MM_SWITCH=0",
        "device": KITS[kit][device],
        "corner": corner.name,
        "process": corner.process,
        "temp_c": f"{corner.temp:g}",
        "width_um": f"{WIDTH:g}",
        "ngspice": version,
        "note": "magnitudes of vgs, vds and id for the pfet; vsb = 0; caps include overlap; cdb at vdb = vds; cdg intrinsic dQd/dVg",
    }


def make_gmid(corner_names, writer, data, version, lengths=LENGTHS, devices=DEVICES):
    all_corners = kit_header.corners()
    plan = [(device, all_corners[name], l) for device in devices for name in corner_names for l in lengths]
    results = run_all([gmid_job(device, corner, l, writer) for device, corner, l in plan])
    written = {}
    for device in devices:
        for name in corner_names:
            rows = []
            for (d, corner, l), outputs in zip(plan, results):
                if d == device and corner.name == name:
                    rows += gmid_rows(device, l, outputs)
            path = tables.gmid_path(device, name, data)
            tables.write(path, gmid_meta(device, all_corners[name], version), tables.GMID_COLUMNS, rows)
            written[(device, name)] = path
    return written
