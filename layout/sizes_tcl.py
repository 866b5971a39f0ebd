"""Write the comparator devices and sizes as a Tcl file for layout/comparator.tcl."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import schematic  # noqa: E402
from sizing import sizes as sizes_module  # noqa: E402


def flat_devices():
    """Kit devices of the schematic as (name, size key, drain, gate, source), dotted hierarchy."""
    found = schematic.flat_devices(separator=".")
    return [(name, key, *nets[:3]) for name, (key, nets) in found.items()]


def render(sizes):
    lines = ["set device_sizes {"]
    for name, device in sizes["devices"].items():
        lines.append(
            f"    {name} {{type {device.type} finger_w {device.finger_w:.3f} "
            f"l {device.l:.3f} fingers {device.fingers}}}"
        )
    lines += ["}", "set device_table {"]
    for name, key, drain, gate, source in flat_devices():
        lines.append(f"    {name} {{{key} {{{drain} {gate} {source}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/sizes_tcl.py")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--out", default="build/layout/comparator_sizes.tcl")
    args = parser.parse_args(argv)
    try:
        text = render(sizes_module.load(args.sizes))
    except sizes_module.SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
