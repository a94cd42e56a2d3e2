"""Layout picture of the drawn core"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's KLayout layer properties")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args(argv)

    # draw every level of the hierarchy with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.load_layer_props(args.layers)
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
