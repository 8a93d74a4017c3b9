import argparse
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("65/20", "#6fb06f", "diff"),
    ("65/44", "#6fb06f", "tap"),
    ("64/20", "#d0d0ff", "nwell"),
    ("66/20", "#d04040", "poly"),
    ("67/20", "#a080c0", "li1"),
    ("68/20", "#4060ff", "met1"),
    ("69/20", "#e0a000", "met2"),
    ("70/20", "#00a0a0", "met3"),
    ("71/20", "#c000c0", "met4"),
    ("89/44", "#606060", "capm"),
    ("72/20", "#ff8080", "met5"),
]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"{args.gds}: no top cell")
    view.clear_layers()
    for spec, colour, name in LAYERS:
        layer, datatype = (int(v) for v in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
