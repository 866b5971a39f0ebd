"""A picture of a GDS layout rendered by KLayout, with the boxes of its top cell and of the cells placed in it."""
import argparse
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/picture.py", description="render a GDS with KLayout's Python "
                                     "module and print the boxes of the top cell and its parts in um")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--layers", type=Path, help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=1200, help="pixels; the height follows the cell")
    parser.add_argument("--margin", type=float, default=1.0, help="um around the cell")
    parser.add_argument("--outline", action="store_true", help="every layer hollow and no labels, for a small PNG")
    args = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError as error:
        print(f"error: this Python has no KLayout module ({error})")
        return 1
    for path in (args.gds, args.layers):
        if path is not None and not path.is_file():
            print(f"error: {path}: no such file")
            return 1
    if args.width < 16:
        print(f"error: a picture {args.width} pixels wide")
        return 1

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    try:
        view.load_layout(str(args.gds), True)
    except RuntimeError as error:
        print(f"error: {args.gds}: KLayout cannot read it ({error})")
        return 1
    if args.layers is not None:
        view.load_layer_props(str(args.layers))
    view.max_hier()
    if args.outline:
        view.set_config("text-visible", "false")
        layer = view.begin_layers()
        while not layer.at_end():
            layer.current().dither_pattern = 1  # hollow in KLayout's table of patterns
            layer.next()
    cell = view.active_cellview().cell
    if cell is None or cell.dbbox().empty():
        print(f"error: {args.gds}: no top cell with shapes")
        return 1

    # Render exactly the cell's box and margin, so that the caller can place the picture in um.
    box = cell.dbbox().enlarged(args.margin, args.margin)
    height = max(16, round(args.width * box.height() / box.width()))
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)
    if not args.png.is_file():
        print(f"error: KLayout wrote no {args.png}")
        return 1

    print(f"view {cell.name} = {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
    for instance in cell.each_inst():
        part = instance.dbbox()
        print(f"part {instance.cell.name} = {part.left:.4f} {part.bottom:.4f} {part.right:.4f} {part.top:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
