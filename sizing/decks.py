"""Testbench circuits as module tables, netlisted by Hdl21 or by the plain writer."""
import io
import re
from dataclasses import dataclass, field
from pathlib import Path

from sizing.sizes import KITS

MOS_PARAMS = (
    "nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' "
    "pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' "
    "nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' "
)


@dataclass(frozen=True)
class Mos:
    type: str  # a key of sizing.sizes.KITS
    w: float  # um
    l: float  # um


@dataclass(frozen=True)
class Mim:
    w: float  # um, the kit's MIM on metal3, top plate first
    l: float


@dataclass(frozen=True)
class Vdc:
    dc: str  # a .param name or a number, as written


@dataclass(frozen=True)
class Idc:
    dc: str  # flows from the first net through the source to the second


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)  # (name, cell, nets in port order)

    def add(self, name, cell, *nets):
        self.instances.append((name, cell, list(nets)))


PORTS = {Mos: ("d", "g", "s", "b"), Mim: ("p", "n"), Vdc: ("p", "n"), Idc: ("p", "n")}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def _ordered(modules, top):
    # children before parents, in order of first use, as vlsirtools writes them
    by_name = {m.name: m for m in modules}
    done = []

    def visit(name):
        for _, cell, _ in by_name[name].instances:
            if isinstance(cell, str) and cell in by_name and by_name[cell] not in done:
                visit(cell)
        done.append(by_name[name])

    visit(top)
    return done


def _number(value):
    return f"{value:g}"


def plain(modules, top):
    lines = []
    for module in _ordered(modules, top):
        lines += [f".SUBCKT {module.name}", f"+ {' '.join(module.ports)} ", "* No parameters", ""]
        for name, cell, nets in module.instances:
            connections = f"+ {' '.join(nets)} "
            if isinstance(cell, Mos):
                lines += [
                    f"x{name}", connections, f"+ {KITS['sky130A'][cell.type]}",
                    f"+ w='{_number(cell.w)}' l='{_number(cell.l)}' " + MOS_PARAMS, "",
                ]
            elif isinstance(cell, Mim):
                lines += [f"x{name}", connections, f"+ {MIM_MODEL}",
                          f"+ w='{_number(cell.w)}' l='{_number(cell.l)}' mf='1' ", ""]
            elif isinstance(cell, Vdc):
                lines += [f"v{name}", connections, f"+ dc '{cell.dc}' ", "+ ac '0' ", "* No parameters", "", ""]
            elif isinstance(cell, Idc):
                lines += [f"i{name}", connections, f"+ {cell.dc}", "* No parameters", "", ""]
            else:
                lines += [f"x{name}", connections, f"+ {cell}", "* No parameters", "", ""]
        lines += [".ENDS", ""]
    return "\n".join(lines) + "\n"


def hdl21(modules, top):
    import hdl21 as h
    import sky130_hdl21
    from sky130_hdl21 import Sky130MimParams, Sky130MosParams
    from sky130_hdl21.primitives import MIM_M3, NMOS_1p8V_LOW, NMOS_1p8V_STD, PMOS_1p8V_LOW, PMOS_1p8V_STD

    primitives = {"nfet_01v8": NMOS_1p8V_STD, "pfet_01v8": PMOS_1p8V_STD,
                  "nfet_01v8_lvt": NMOS_1p8V_LOW, "pfet_01v8_lvt": PMOS_1p8V_LOW}
    built = {}
    for module in _ordered(modules, top):
        hm = h.Module(name=module.name)
        nets = {port: hm.add(h.Port(name=port)) for port in module.ports}
        for name, cell, names in module.instances:
            for net in names:
                if net not in nets:
                    nets[net] = hm.add(h.Signal(name=net))
            if isinstance(cell, Mos):
                generator, ports = primitives[cell.type](Sky130MosParams(w=cell.w, l=cell.l)), PORTS[Mos]
            elif isinstance(cell, Mim):
                generator, ports = MIM_M3(Sky130MimParams(w=cell.w, l=cell.l)), PORTS[Mim]
            elif isinstance(cell, Vdc):
                generator, ports = h.Vdc(dc=h.Literal(cell.dc)), PORTS[Vdc]
            elif isinstance(cell, Idc):
                generator, ports = h.Idc(dc=h.Literal(cell.dc)), PORTS[Idc]
            else:
                generator, ports = built[cell], module_ports(modules, cell)
            hm.add(generator(**{port: nets[net] for port, net in zip(ports, names)}), name=name)
        built[module.name] = hm
    sky130_hdl21.compile(built[top])
    buffer = io.StringIO()
    h.netlist(built[top], buffer, fmt="spice")
    # drop the netlister's own comment lines ahead of the first subcircuit
    text = buffer.getvalue()
    return text[text.index(".SUBCKT"):]


def module_ports(modules, name):
    return next(m.ports for m in modules if m.name == name)


def render(modules, top, writer):
    if writer == "hdl21":
        return hdl21(modules, top)
    if writer == "plain":
        return plain(modules, top)
    raise ValueError(f"unknown writer {writer!r}")


INCLUDE = re.compile(r"""^[ \t]*\.inc\w*[ \t]+["']?([^"'\s]+)["']?(?:[ \t]+[$;].*)?[ \t]*$""", re.IGNORECASE)


def inlined(path, parents=()):
    """The deck's text with every relative .include replaced by the file that it names, found
    beside the file that includes it, as sign-off reads a deck. Absolute includes are left alone."""
    path = Path(path).resolve()
    if path in parents:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match or Path(match[1]).is_absolute():
            lines.append(line)
            continue
        other = path.parent / match[1]
        if not other.is_file():
            raise FileNotFoundError(f"{path}: '{line.strip()}' names no file")
        lines.append(inlined(other, (*parents, path)).rstrip("\n"))
    return "\n".join(lines) + "\n"
