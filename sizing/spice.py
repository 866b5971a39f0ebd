"""Reader of the flat subset of SPICE that the netlist writers produce."""
import re
from dataclasses import dataclass, field
from pathlib import Path


TOKEN = re.compile(r"""[^\s=]+='[^']*'|\S+""")


class SpiceError(ValueError):
    pass


# NUMBERS
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)


def number(text):
    """A SPICE value such as 2.58807e-15, 2.5f or 2.5fF, in SI units."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise SpiceError(f"{text!r} is not a SPICE number")
    value, scale, _ = found.groups()
    return float(value) * SCALES.get((scale or "").lower(), 1.0)


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def netlist_cards(path):
    """(line number, text) of every card of an extracted netlist, with continuation lines joined and
    comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise SpiceError(f"{path}: cannot read the extracted netlist ({failure.strerror})") from None
    text = "\n".join(re.split(r"\s\$|;", line, maxsplit=1)[0] for line in text.splitlines())
    try:
        return logical_lines(text)
    except SpiceError as error:
        raise SpiceError(f"{path}: {error}") from None


def logical_lines(text):
    """(line number, card) of every card, continuation lines joined and comment lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _params(tokens, number):
    params = {}
    for token in tokens:
        key, sep, value = token.partition("=")
        if not sep or not key:
            raise SpiceError(f"line {number}: expected name=value, got {token!r}")
        params[key.lower()] = value.strip("'")
    return params


def parse(text):
    subckts = {}
    current = None
    for number, line in logical_lines(text):
        # quoted expressions hold spaces
        line = re.sub(r"\s*=\s*", "=", line)
        if line.count("'") % 2:
            raise SpiceError(f"line {number}: unbalanced quote")
        tokens = TOKEN.findall(line)
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise SpiceError(f"line {number}: .SUBCKT inside {current.name}")
            if len(tokens) < 2:
                raise SpiceError(f"line {number}: .SUBCKT without a name")
            current = Subckt(tokens[1], tokens[2:])
        elif word == ".ends":
            if current is None:
                raise SpiceError(f"line {number}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif word.startswith("x"):
            if current is None:
                raise SpiceError(f"line {number}: instance outside a subcircuit")
            first_named = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
            positional, named = tokens[1:first_named], tokens[first_named:]
            if len(positional) < 2:
                raise SpiceError(f"line {number}: instance {tokens[0]} has no cell")
            params = _params(named, number)
            current.instances.append(Instance(tokens[0], positional[:-1], positional[-1], params))
        elif word.startswith("."):
            continue
        else:
            raise SpiceError(f"line {number}: cannot read {tokens[0]!r}")
    if current is not None:
        raise SpiceError(f".SUBCKT {current.name} has no .ENDS")
    return subckts


def flatten(subckts, top):
    """Kit devices of `top` as {path: (cell, nets, w, l)} with nets named at the top."""
    if top not in subckts:
        raise SpiceError(f"no subcircuit {top!r}")
    devices = {}

    def walk(name, path, binding, depth):
        if depth > 20:
            raise SpiceError(f"subcircuit {name!r} instantiates itself")
        cell = subckts[name]
        for instance in cell.instances:
            nets = [binding.get(net, f"{path}{net}") for net in instance.nets]
            where = f"{path}{instance.name}"
            if instance.cell in subckts:
                child = subckts[instance.cell]
                if len(child.ports) != len(nets):
                    raise SpiceError(f"{where}: {len(nets)} nets for {len(child.ports)} ports of {child.name}")
                walk(instance.cell, where + "/", dict(zip(child.ports, nets)), depth + 1)
            else:
                try:
                    w, l = float(instance.params["w"]), float(instance.params["l"])
                except (KeyError, ValueError):
                    raise SpiceError(f"{where}: kit device without numeric w and l") from None
                devices[where] = (instance.cell, tuple(nets), w, l)

    walk(top, "", {port: port for port in subckts[top].ports}, 0)
    return devices
