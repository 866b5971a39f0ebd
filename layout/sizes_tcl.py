"""Write the comparator device sizes as a Tcl file for layout/comparator.tcl."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import sizes as sizes_module  # noqa: E402


def render(sizes):
    lines = ["set device_sizes {"]
    for name, device in sizes["devices"].items():
        lines.append(
            f"    {name} {{type {device.type} finger_w {device.finger_w:.3f} "
            f"l {device.l:.3f} fingers {device.fingers}}}"
        )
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
