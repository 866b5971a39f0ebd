"""Write the committed schematic netlist of each cell (cells/NAME.spice) from design/sizes.toml."""
import argparse
import sys
from pathlib import Path

from sizing import cells, schematic
from sizing import sizes as sizes_module

HEADER = (
    "* {cell}: generated from design/sizes.toml by `python -m sizing.netlist --cell {cell}`.\n"
    "* Do not edit; run `make netlists` instead.\n"
)


def render(sizes, writer, cell):
    """The whole netlist file of a cell, header included."""
    return HEADER.format(cell=cell) + "\n" + schematic.netlist(sizes, cell, writer)


def pick_writer(choice):
    if choice != "auto":
        return choice
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
    except ImportError:
        return "plain"
    return "hdl21"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.netlist")
    parser.add_argument("--cell", action="append", choices=list(cells.CELLS),
                        help="a cell of the table of cells, or several; every cell by default")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--out", help="the file to write, for one cell; its netlist path by default")
    parser.add_argument("--writer", choices=("auto", "hdl21", "plain"), default="auto")
    args = parser.parse_args(argv)
    names = args.cell or list(cells.CELLS)
    if args.out and len(names) != 1:
        parser.error("--out needs exactly one --cell")
    writer = pick_writer(args.writer)
    try:
        texts = {name: render(sizes_module.load(args.sizes, name), writer, name) for name in names}
    except sizes_module.SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        out = Path(args.out or cells.CELLS[name].netlist)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"wrote {out} ({writer} writer)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
