"""Each cell as a table of instances, netlisted by Hdl21 or by the plain writer and drawn by the layout."""
import re

from sizing import cells, decks, placement
from sizing.sizes import Device, SizesError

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

# CDAC

# the input that each select puts on the P and on the N side's bottom plates
SELECTED = {"VCM": ("VCM", "VCM"), "IPOS": ("IP", "IN"), "INEG": ("IN", "IP"), "QPOS": ("QP", "QN"),
            "QNEG": ("QN", "QP")}
SIDES = (("p", "TOPP"), ("n", "TOPN"))
UNIT = "unit"  # the MIM unit of [cdac], unit_um square
MIMS = {UNIT: "unit_um", "hold": "hold_um", "bypass": "bypass_um"}  # square MIMs, by the side that sizes them
SCALED = re.compile(r"^(\w+)_x(\d+)$")  # a device of [cdac] at that many times its width


def cdac_table(groups):
    """The DAC with the given units a group. A group's switches are one gate a select and side,
    as wide as its units' shares together, so that every group settles with the same time constant."""
    units = []
    for group, count in enumerate(groups, 1):
        for side, top in SIDES:
            units += [(f"c{side}{group}_{index}", UNIT, f"{top} bot_{side}{group}") for index in range(count)]
    switches = []
    for group, count in enumerate(groups, 1):
        for select in cells.SELECTS:
            name = f"{group}_{select.lower()}"
            on, off = f"SEL_{group}_{select}", f"sel_{name}_b"
            switches.append((f"inv_{name}", "cdac_inv", f"{on} {off} VDD VSS"))
            for (side, _), source in zip(SIDES, SELECTED[select]):
                switches += [
                    (f"mn{side}_{name}", f"switch_n_x{count}", f"bot_{side}{group} {on} {source} VSS"),
                    (f"mp{side}_{name}", f"switch_p_x{count}", f"bot_{side}{group} {off} {source} VDD"),
                ]
    reset = [("inv_rst", "cdac_inv", "RST rst_b VDD VSS")]
    for side, top in SIDES:
        reset += [(f"mn{side}_rst", "reset_n", f"{top} RST VCM VSS"),
                  (f"mp{side}_rst", "reset_p", f"{top} rst_b VCM VDD")]
    return [
        ("cdac_inv", "a y vdd vss", [
            ("mn", "logic_n", "y a vss vss"),
            ("mp", "logic_p", "y a vdd vdd"),
        ]),
        ("cdac", " ".join(cells.CELLS["cdac"].ports), units + switches + reset),
    ]


# FRONT END

# The comparator's inputs on the top plates, which stay nets of the front end.
COMPARATOR_NETS = {"INP": "TOPP", "INN": "TOPN"}


def frontend_table():
    connections = {
        "comparator": " ".join(COMPARATOR_NETS.get(port, port) for port in cells.CELLS["comparator"].ports),
        "cdac": " ".join(cells.CELLS["cdac"].ports),
    }
    instances = [(part, part, connections[part]) for part in cells.CELLS["phase_frontend"].parts]
    return [("phase_frontend", " ".join(cells.CELLS["phase_frontend"].ports), instances)]


# TRACK AND HOLD

# One side: the sampling switch and its half-size dummy on the hold node, the hold MIM, and the
# push-pull follower with its replica. EN low pulls the bias diode's gate to VDD and node A to
# VSS, which turns every follower current off; node A then recharges through the mirror.
TRACK_HOLD = GATES[:1] + [
    ("track_hold_side", "in out h pb track trackb enb vdd vss", [
        ("msw", "switch", "in track h vss"),
        ("mdum", "dummy", "h trackb h vss"),
        ("chold", "hold", "h vss"),
        ("msrc", "source", "a pb vdd vdd"),
        ("mrn", "replica_n", "a a x vss"),
        ("mrp", "replica_p", "vss h x x"),
        ("mpu", "pull_up", "vdd a out vss"),
        ("mpd", "pull_down", "vss h out out"),
        ("cbyp", "bypass", "a vss"),
        ("moff", "en_pull", "a enb vss vss"),
    ]),
    ("track_hold", " ".join(cells.CELLS["track_hold"].ports), [
        ("mb", "bias", "IBIAS IBIAS VDD VDD"),
        ("mboff", "en_bias", "IBIAS EN VDD VDD"),
        ("en_inv", "inv", "EN enb VDD VSS"),
        ("track_inv", "inv", "TRACK trackb VDD VSS"),
        ("sp", "track_hold_side", "INP OUTP hp IBIAS TRACK trackb enb VDD VSS"),
        ("sn", "track_hold_side", "INN OUTN hn IBIAS TRACK trackb enb VDD VSS"),
    ]),
]

TABLES = {"comparator": lambda sizes: COMPARATOR, "cdac": lambda sizes: cdac_table(cdac_groups(sizes)),
          "phase_frontend": lambda sizes: frontend_table(), "track_hold": lambda sizes: TRACK_HOLD}


def cdac_groups(sizes):
    if sizes is None:
        raise SizesError("the cdac's table follows its groups, so it needs the sizes")
    try:
        return placement.check_groups(sizes.get("groups"))
    except placement.PlacementError as error:
        raise SizesError(f"[cdac] {error}") from None


def table_of(cell, sizes=None):
    if cell not in TABLES:
        raise KeyError(f"no schematic of {cell!r}; there are {', '.join(TABLES)}")
    return TABLES[cell](sizes)


def size_key(key):
    """The key of design/sizes.toml behind a key of a table."""
    scaled = SCALED.match(key)
    return scaled.group(1) if scaled else key


def device_of(sizes, key):
    """The size of a key of a table: a device of the sizes, one of them scaled, or the MIM unit."""
    devices = sizes["devices"]
    if key in MIMS:
        side = MIMS[key]
        if side not in sizes:
            raise SizesError(f"the sizes hold no {side} for the {key} MIM")
        return decks.Mim(sizes[side], sizes[side])
    scaled = SCALED.match(key)
    name, times = (scaled.group(1), int(scaled.group(2))) if scaled else (key, 1)
    if name not in devices:
        raise SizesError(f"the sizes hold no {name}")
    device = devices[name]
    if times == 1:
        return device
    if device.fingers != 1:
        raise SizesError(f"{name} is scaled for a group, so it must be one finger")
    return Device(key, device.type, device.w * times, device.l, 1)


def flat_devices(cell, separator="/", table=None, sizes=None):
    """Kit devices of a cell as {path: (size key, nets)}, nets named at the top and inner nets by
    their path (lat/xn); a transistor's are (drain, gate, source, bulk) and a MIM's (top, bottom).
    `table` replaces the cell's own. The devices of a cell made of parts keep their part's size keys,
    which only that part's section resolves."""
    if cells.parts_of(cell) and table is None:
        devices = {}
        for instance, part, nets in table_of(cell)[0][2]:
            binding = dict(zip(cells.CELLS[part].ports, nets.split()))
            inner = flat_devices(part, separator, sizes=None if sizes is None else sizes["parts"][part])
            for path, (key, found) in inner.items():
                named = tuple(binding.get(net, f"{instance}{separator}{net}") for net in found)
                devices[f"{instance}{separator}{path}"] = (key, named)
        return devices
    table = table_of(cell, sizes) if table is None else table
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
    An instance may also name a subcircuit of the comparator, for decks that wrap a part of it."""
    subcircuits = {name for name, _, _ in [*table, *COMPARATOR]}
    built = []
    for name, ports, instances in table:
        module = decks.Module(name, ports.split())
        for instance, cell, nets in instances:
            if cell in subcircuits:
                module.add(instance, cell, *nets.split())
                continue
            try:
                device = device_of(sizes, cell)
            except SizesError as error:
                raise SizesError(f"{name}/{instance}: {error}") from None
            if isinstance(device, decks.Mim):
                module.add(instance, device, *nets.split())
                continue
            mos = decks.Mos(device.type, device.finger_w, device.l)
            if device.fingers == 1:
                module.add(instance, mos, *nets.split())
            else:
                for finger in range(device.fingers):
                    module.add(f"{instance}_{finger}", mos, *nets.split())
        built.append(module)
    return built


def cell_modules(sizes, cell):
    """Netlist modules of a cell, a cell made of parts after every part's own."""
    if not cells.parts_of(cell):
        return modules(sizes, table_of(cell, sizes))
    built = []
    for part in cells.parts_of(cell):
        built += cell_modules(sizes["parts"][part], part)
    name, ports, instances = table_of(cell)[0]
    top = decks.Module(name, ports.split())
    for instance, part, nets in instances:
        top.add(instance, part, *nets.split())
    return built + [top]


def netlist(sizes, cell, writer="plain"):
    return decks.render(cell_modules(sizes, cell), cell, writer)
