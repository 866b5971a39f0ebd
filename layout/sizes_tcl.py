"""Write a cell's devices and sizes as a Tcl file for its layout script."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import cells, placement, schematic  # noqa: E402
from sizing import sizes as sizes_module  # noqa: E402


RAILS = ("VDD", "VSS")


def flat_devices(cell, sizes):
    """Transistors of the schematic as (name, size key, drain, gate, source), dotted hierarchy."""
    found = schematic.flat_devices(cell, separator=".", sizes=sizes)
    return [(name, key, *nets[:3]) for name, (key, nets) in found.items() if key not in schematic.MIMS]


def flat_mims(cell, sizes):
    """MIMs drawn one by one, as (name, size key, top, bottom). The cdac's units are drawn from
    its placement map instead."""
    found = schematic.flat_devices(cell, separator=".", sizes=sizes)
    return [(name, key, *nets) for name, (key, nets) in found.items()
            if key in schematic.MIMS and key != schematic.UNIT]


def flat_wells(cell, sizes):
    """Transistors whose body is no rail, each with its body net, which the layout draws as a well of its own."""
    found = schematic.flat_devices(cell, separator=".", sizes=sizes)
    return [(name, nets[3]) for name, (key, nets) in found.items()
            if key not in schematic.MIMS and nets[3] not in RAILS]


def render(sizes, cell):
    """The Tcl that sets a cell's sizes; for a cell made of parts, each part's as a script in
    part_sizes, which its layout evaluates before drawing that part."""
    if "parts" in sizes:
        lines = ["set part_sizes {}"]
        for part, part_sizes in sizes["parts"].items():
            lines += [f"dict set part_sizes {part} {{", render(part_sizes, part).rstrip("\n"), "}"]
        return "\n".join(lines) + "\n"
    devices = flat_devices(cell, sizes)
    keys = list(sizes["devices"]) + sorted({key for _, key, *_ in devices} - set(sizes["devices"]))
    lines = ["set device_sizes {"]
    for key in keys:
        device = schematic.device_of(sizes, key)
        lines.append(
            f"    {key} {{type {device.type} finger_w {device.finger_w:.3f} "
            f"l {device.l:.3f} fingers {device.fingers}}}"
        )
    lines += ["}", "set device_table {"]
    for name, key, drain, gate, source in devices:
        lines.append(f"    {name} {{{key} {{{drain} {gate} {source}}}}}")
    lines.append("}")
    mims = flat_mims(cell, sizes)
    if mims:
        lines.append("set mim_sizes {")
        for key in dict.fromkeys(key for _, key, *_ in mims):
            mim = schematic.device_of(sizes, key)
            lines.append(f"    {key} {{w {mim.w:.3f} l {mim.l:.3f}}}")
        lines += ["}", "set mim_table {"]
        for name, key, top, bottom in mims:
            lines.append(f"    {name} {{{key} {{{top} {bottom}}}}}")
        lines.append("}")
    wells = flat_wells(cell, sizes)
    if wells:
        lines.append("set device_wells {")
        lines += [f"    {name} {body}" for name, body in wells]
        lines.append("}")
    if "groups" in sizes:
        units = placement.placement(sizes["groups"])
        lines += [f"set unit_um {sizes['unit_um']:.3f}", f"set unit_map {{{placement.tcl_list(units)}}}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/sizes_tcl.py")
    parser.add_argument("--cell", action="append", choices=list(cells.CELLS),
                        help="a cell of the table of cells, or several; every cell by default")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--out", help="the file to write, for one cell; build/layout/CELL_sizes.tcl by default")
    args = parser.parse_args(argv)
    names = args.cell or list(cells.CELLS)
    if args.out and len(names) != 1:
        parser.error("--out needs exactly one --cell")
    try:
        texts = {name: render(sizes_module.load(args.sizes, name), name) for name in names}
    except (sizes_module.SizesError, placement.PlacementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        out = Path(args.out or cells.CELLS[name].layout_sizes)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
