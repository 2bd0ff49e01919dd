#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renders a GDS top cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"render_floorplan: {error}", file=sys.stderr)
        return 1
    if len(layout.top_cells()) != 1:
        print(f"render_floorplan: {args.gds} has {len(layout.top_cells())} top cells, not one", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
