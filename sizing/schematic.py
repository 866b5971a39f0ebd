"""Each cell as a table of instances, netlisted by Hdl21 or by the plain writer and drawn by the layout."""
from sizing import cells, decks
from sizing.sizes import SizesError

# Each instance is (name, cell, connections in port order). A cell is a key of
# design/sizes.toml for a kit transistor (d g s b), or a subcircuit below.
GATES = [
    ("inv", "a y vdd vss", [
        ("mn", "logic_n", "y a vss vss"),
        ("mp", "logic_p", "y a vdd vdd"),
    ]),
    ("nand2", "a b y vdd vss", [
        ("mna", "logic_n", "y a mid vss"),
        ("mnb", "logic_n", "mid b vss vss"),
        ("mpa", "logic_p", "y a vdd vdd"),
        ("mpb", "logic_p", "y b vdd vdd"),
    ]),
    ("nor2", "a b y vdd vss", [
        ("mna", "logic_n", "y a vss vss"),
        ("mnb", "logic_n", "y b vss vss"),
        ("mpa", "logic_p", "mid a vdd vdd"),
        ("mpb", "logic_p", "y b mid vdd"),
    ]),
]

COMPARATOR = GATES + [
    ("preamp", "inp inn outp outn bias en vdd vss", [
        ("m1", "input_pair", "outn inp tail vss"),
        ("m2", "input_pair", "outp inn tail vss"),
        ("ml1", "load", "outn outn vdd vdd"),
        ("ml2", "load", "outp outp vdd vdd"),
        ("mt", "tail", "tail bias sink vss"),
        ("ms", "en_switch", "sink en vss vss"),
    ]),
    ("latch", "inp inn clk outp outn vdd vss", [
        ("mt", "latch_tail", "tail clk vdd vdd"),
        ("mi1", "latch_input", "xn inp tail vdd"),
        ("mi2", "latch_input", "xp inn tail vdd"),
        ("mp1", "latch_pcross", "outn outp xn vdd"),
        ("mp2", "latch_pcross", "outp outn xp vdd"),
        ("mn1", "latch_ncross", "outn outp vss vss"),
        ("mn2", "latch_ncross", "outp outn vss vss"),
        ("mr1", "latch_reset", "outn clk vss vss"),
        ("mr2", "latch_reset", "outp clk vss vss"),
        ("mr3", "latch_reset", "xn clk vss vss"),
        ("mr4", "latch_reset", "xp clk vss vss"),
    ]),
    ("comparator", " ".join(cells.CELLS["comparator"].ports), [
        ("mb", "bias_diode", "IBIAS IBIAS VSS VSS"),
        ("pre", "preamp", "INP INN pap pan IBIAS EN VDD VSS"),
        ("clk_inv", "inv", "CLK clkb VDD VSS"),
        ("lat", "latch", "pap pan CLK latp latn VDD VSS"),
        ("setb_nand", "nand2", "latp clkb setb VDD VSS"),
        ("set_inv", "inv", "setb set_ VDD VSS"),
        ("resetb_nand", "nand2", "latn clkb resetb VDD VSS"),
        ("reset_inv", "inv", "resetb reset VDD VSS"),
        ("norp", "nor2", "reset OUTN OUTP VDD VSS"),
        ("norn", "nor2", "set_ OUTP OUTN VDD VSS"),
    ]),
]

TABLES = {"comparator": COMPARATOR}


def table_of(cell):
    if cell not in TABLES:
        raise KeyError(f"no schematic of {cell!r}; there are {', '.join(TABLES)}")
    return TABLES[cell]


def flat_devices(cell, separator="/", table=None):
    """Kit devices of a cell as {path: (size key, (drain, gate, source, bulk))}, nets named at
    the top and inner nets by their path (lat/xn). `table` replaces the cell's own."""
    table = table_of(cell) if table is None else table
    modules_by_name = {name: (ports.split(), instances) for name, ports, instances in table}
    devices = {}

    def walk(name, prefix, binding):
        for instance, child, nets in modules_by_name[name][1]:
            nets = tuple(binding.get(net, prefix + net) for net in nets.split())
            if child in modules_by_name:
                walk(child, f"{prefix}{instance}{separator}", dict(zip(modules_by_name[child][0], nets)))
            else:
                devices[prefix + instance] = (child, nets)

    walk(cell, "", {port: port for port in modules_by_name[cell][0]})
    return devices


def device_keys(table):
    """Size keys that the instances of a table use, in order of first use."""
    subcircuits = {name for name, _, _ in table}
    keys = []
    for _, _, instances in table:
        for _, child, _ in instances:
            if child not in subcircuits and child not in keys:
                keys.append(child)
    return keys


def modules(sizes, table):
    """The table as netlist modules. A device of several fingers is written as one instance a
    finger, as the layout draws and extracts it, so that the schematic runs on the same devices.
    An instance may also name a subcircuit of any cell's table, for decks that wrap a part of one."""
    devices = sizes["devices"]
    subcircuits = {name for each in [table, *TABLES.values()] for name, _, _ in each}
    built = []
    for name, ports, instances in table:
        module = decks.Module(name, ports.split())
        for instance, cell, nets in instances:
            if cell in subcircuits:
                module.add(instance, cell, *nets.split())
                continue
            if cell not in devices:
                raise SizesError(f"{name}/{instance}: the sizes hold no {cell}")
            device = devices[cell]
            mos = decks.Mos(device.type, device.finger_w, device.l)
            if device.fingers == 1:
                module.add(instance, mos, *nets.split())
            else:
                for finger in range(device.fingers):
                    module.add(f"{instance}_{finger}", mos, *nets.split())
        built.append(module)
    return built


def netlist(sizes, cell, writer="plain"):
    return decks.render(modules(sizes, table_of(cell)), cell, writer)
