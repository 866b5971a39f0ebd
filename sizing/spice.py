"""Reader of the flat subset of SPICE that the netlist writers produce."""
import re
from dataclasses import dataclass, field


TOKEN = re.compile(r"""[^\s=]+='[^']*'|\S+""")


class SpiceError(ValueError):
    pass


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
