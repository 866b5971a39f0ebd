import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizing import cells

KITS = {"sky130A": {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}}
MIN_W = 0.42
MIN_L = 0.15
MIN_LENGTHS = {"pfet_01v8_lvt": 0.35}


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    fingers: int

    @property
    def model(self):
        return KITS["sky130A"][self.type]

    @property
    def finger_w(self):
        return self.w / self.fingers


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}: '{key}' must be a finite number, got {value!r}")
    return float(value)


def device(name, table, where):
    if not isinstance(table, dict):
        raise SizesError(f"{where}: expected a table")
    unknown = set(table) - {"type", "w", "l", "fingers"}
    if unknown:
        raise SizesError(f"{where}: unknown keys {sorted(unknown)}")
    kind = table.get("type")
    if kind not in KITS["sky130A"]:
        raise SizesError(f"{where}: type must be one of {sorted(KITS['sky130A'])}, got {kind!r}")
    w = number(table, "w", where)
    l = number(table, "l", where)
    fingers = table.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"{where}: fingers must be a positive integer, got {fingers!r}")
    if w <= 0 or l <= 0:
        raise SizesError(f"{where}: w and l must be positive, got w={w} l={l}")
    if w / fingers < MIN_W - 1e-9:
        raise SizesError(f"{where}: finger width {w / fingers:g} um is below the kit minimum of {MIN_W} um")
    shortest = MIN_LENGTHS.get(kind, MIN_L)
    if l < shortest - 1e-9:
        raise SizesError(f"{where}: length {l:g} um is below the kit minimum of {shortest} um")
    # The kit's generator centres a device on the 5 nm grid, so a finger width
    # or length of an odd number of 5 nm steps is drawn 5 nm larger.
    for label, value in (("finger width", w / fingers), ("length", l)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise SizesError(f"{where}: {label} {value:g} um is off the 10 nm grid")
    return Device(name, kind, w, l, fingers)


def check_kit(kit):
    if kit not in KITS:
        raise SizesError(f"unknown kit {kit!r}; this tool knows {sorted(KITS)}")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise SizesError(f"kit {kit!r} has no models at {models}")


SIZES_HEADER = (
    "# Generated from the device tables by `python -m sizing.comparator search --write` ([comparator]),\n"
    "# `python -m sizing.capdac search --write` ([cdac]) and `python -m sizing.trackhold search --write`\n"
    "# ([track_hold], with the hold capacitor from `python -m sizing.trackhold_hold --write`); do not edit.\n"
    "# Device sizes of the phase ADC front end, in um. w is the total width of a device; the\n"
    "# layout and the netlist split it into `fingers` equal devices of w / fingers.\n"
)
SECTION_ORDER = ("comparator", "cdac", "track_hold")
SECTION = re.compile(r"^\[(\w+)(?:\.[\w.]+)?\]\s*(?:#.*)?$")


def sections(text):
    """Each top-level table of a sizes file with its sub-tables, as text, by name."""
    found = {}
    name = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            found.setdefault(name, [])
        if name is not None:
            found[name].append(line)
    return {key: "\n".join(lines).strip("\n") + "\n" for key, lines in found.items()}


def file_text(kit, blocks):
    names = [n for n in SECTION_ORDER if n in blocks] + sorted(set(blocks) - set(SECTION_ORDER))
    return SIZES_HEADER + f'\nkit = "{kit}"\n' + "".join("\n" + blocks[n] for n in names)


def write_section(path, name, block, kit):
    """Replace one top-level table of a sizes file and keep the others."""
    path = Path(path)
    blocks = sections(path.read_text()) if path.exists() else {}
    blocks[name] = block
    path.write_text(file_text(kit, blocks))


def parameter(value, where):
    """A positive number, or a list of them, of a cell's section."""
    values = value if isinstance(value, list) else [value]
    for item in values:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item <= 0:
            raise SizesError(f"{where} must be a positive number or a list of them, got {value!r}")
    return value


def section(name, table, where):
    """One cell's sizes: every sub-table a device, every other entry a parameter. A cell of the
    table of cells must hold exactly its devices and parameters."""
    devices = {}
    found = {}
    for key, value in table.items():
        if isinstance(value, dict):
            devices[key] = device(key, value, f"{where}: [{name}.{key}]")
        else:
            found[key] = parameter(value, f"{where}: [{name}] {key}")
    cell = cells.CELLS.get(name)
    if cell is not None:
        for key in cell.devices:
            if key not in devices:
                raise SizesError(f"{where}: [{name}.{key}] is missing")
        for key in cell.parameters:
            if key not in found:
                raise SizesError(f"{where}: [{name}] has no {key}")
        unknown = (set(devices) - set(cell.devices)) | (set(found) - set(cell.parameters))
        if unknown:
            raise SizesError(f"{where}: unknown {name} entries {sorted(unknown)}")
    return {"devices": devices, **found}


def load(path, cell):
    """One cell's section of a sizes file, as {"kit", "devices", and its parameters}. A cell made of
    parts has no section of its own and reads as {"kit", "devices": {}, "parts": {part: its section}}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None
    kit = data.get("kit")
    check_kit(kit)
    parts = cells.parts_of(cell)
    if parts:
        if cell in data:
            raise SizesError(f"{path}: [{cell}] is made of {', '.join(parts)}, whose sections give its sizes")
        return {"kit": kit, "devices": {}, "parts": {part: section_of(data, part, kit, path) for part in parts}}
    return section_of(data, cell, kit, path)


def section_of(data, cell, kit, path):
    table = data.get(cell)
    if not isinstance(table, dict):
        raise SizesError(f"{path}: no [{cell}] table")
    return {"kit": kit, **section(cell, table, str(path))}
