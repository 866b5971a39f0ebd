"""Write cells/comparator.spice from design/sizes.toml."""
import argparse
import io
import sys
from pathlib import Path

from sizing import sizes as sizes_module
from sizing import schematic

HEADER = (
    "* Generated from design/sizes.toml by `python -m sizing.netlist`.\n"
    "* Do not edit; run `make netlists` instead.\n"
)


def render(sizes, writer):
    buffer = io.StringIO()
    schematic.netlist(sizes, buffer, writer)
    return buffer.getvalue()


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
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--out", default="cells/comparator.spice")
    parser.add_argument("--writer", choices=("auto", "hdl21", "plain"), default="auto")
    args = parser.parse_args(argv)
    try:
        sizes = sizes_module.load(args.sizes)
    except sizes_module.SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    writer = pick_writer(args.writer)
    text = HEADER + render(sizes, writer)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} ({writer} writer)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
