"""Coupling capacitors of the extracted comparator onto its inputs and its preamplifier outputs."""
import math
from pathlib import Path

from sizing import records, signoff_run, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "comparator"
NETLIST = signoff_run.SIGNOFF_RUN / "netlists" / f"{CELL}.spice"
COUPLING_RECORD = ROOT / "data" / "comparator_coupling.csv"
COUPLING_COMMAND = "python -m sizing.comparator coupling --write"
COUPLING_COLUMNS = ("net", "other", "ff")

# The latch reaches the inputs directly and through the preamplifier outputs, so the
# couplings of all four nets are kept, under the extracted netlist's names.
SENSED = ("INP", "INN", "pap", "pan")

# The comparator is drawn, so the search predicts every candidate with the couplings
# of the drawn layout, as this table holds them. A redrawn comparator needs the table
# written again from its own extraction.



class CouplingError(ValueError):
    pass


def farads(text):
    try:
        return spice.number(text)
    except spice.SpiceError as error:
        raise CouplingError(str(error)) from None


def pair(first, second):
    """The key of a coupling: the sensed net first, in the order of SENSED."""
    if first in SENSED and (second not in SENSED or SENSED.index(second) > SENSED.index(first)):
        return first, second
    return second, first


def check(couplings, where):
    """The couplings of the sensed nets, refused when one of them has none or a value is not a capacitance."""
    for (net, other), value in couplings.items():
        if net not in SENSED:
            raise CouplingError(f"{where}: {net} to {other} touches none of {', '.join(SENSED)}")
        if net == other:
            raise CouplingError(f"{where}: {net} is coupled to itself")
        if not (math.isfinite(value) and value >= 0):
            raise CouplingError(f"{where}: {net} to {other} is {value!r} fF")
    missing = [net for net in SENSED if not any(net in key for key in couplings)]
    if missing:
        raise CouplingError(f"{where}: no coupling to {', '.join(missing)}, so this is not the {CELL}'s")
    return couplings


# EXTRACTED NETLIST

def read_netlist(path=NETLIST):
    """Every capacitor of the comparator's subcircuit that touches a sensed net, in fF, summed by pair of nets."""
    try:
        cards = spice.netlist_cards(path)
    except spice.SpiceError as error:
        raise CouplingError(str(error)) from None

    cells = [card.split()[1] for _, card in cards if card.lower().startswith(".subckt") and len(card.split()) > 1]
    if cells != [CELL]:
        raise CouplingError(f"{path}: holds the subcircuits {cells or 'none'}, not the {CELL} alone")
    couplings = {}
    inside = False
    for number, card in cards:
        word = card.split()[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word[0] != "c":
            continue
        fields = card.split()
        if len(fields) != 4:
            raise CouplingError(f"{path}:{number}: cannot read the capacitor {card!r}")
        try:
            value = farads(fields[3]) * 1e15
        except CouplingError:
            raise CouplingError(f"{path}:{number}: cannot read the value of {card!r}") from None
        if not math.isfinite(value):
            raise CouplingError(f"{path}:{number}: {card!r} is not finite")
        if fields[1] in SENSED or fields[2] in SENSED:
            key = pair(fields[1], fields[2])
            couplings[key] = couplings.get(key, 0.0) + value
    return check(couplings, path)


# RECORD

shown = records.shown


def write_record(couplings, netlist, source, path=COUPLING_RECORD):
    check(couplings, netlist)
    rows = [[net, other, f"{value:.6g}"] for (net, other), value in sorted(
        couplings.items(), key=lambda item: (SENSED.index(item[0][0]), item[0][1]))]
    meta = {"cell": CELL, "source": source, "netlist": shown(netlist)}
    records.write(path, COUPLING_COMMAND, meta, COUPLING_COLUMNS, rows)


def read_record(path=COUPLING_RECORD):
    """(source, couplings) of a written table, refusing one that is garbled or of another cell."""
    _, meta, rows = records.read(path, COUPLING_COLUMNS, ("cell", "source"), CouplingError)
    if meta["cell"] != CELL:
        raise CouplingError(f"{path}: a coupling table of {meta['cell']}, not of the {CELL}")
    couplings = {}
    for row in rows:
        net, other, text = row
        try:
            value = float(text)
        except ValueError:
            raise CouplingError(f"{path}: cannot read {','.join(row)!r}") from None
        key = pair(net, other)
        if key in couplings:
            raise CouplingError(f"{path}: {key[0]} to {key[1]} is given twice")
        couplings[key] = value
    return meta["source"], check(couplings, path)


def coupling(couplings, first, second):
    return couplings.get(pair(first, second), 0.0)
