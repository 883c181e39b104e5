"""A small PNG of a routed layout, drawn by KLayout with the kit's layer colours.

Only the routing layers are drawn (ASAP7 GDS layers 20 to 70, M2 to M7), each in a solid colour
of its own, so the cells' own shapes do not hide the wires.

Runs under the Python that holds the klayout module ($PYTHON_EXE), so it imports nothing else
of the project:

    $PYTHON_EXE kouread/layout_plot.py GDS LYP PNG [--size PIXELS]
"""

import argparse
import sys
from pathlib import Path


# GDS layer: colour (M2 blue, M3 red, M4 green, M5 orange, M6 violet, M7 black)
ROUTING_LAYERS = {20: 0x3060d0, 30: 0xd03030, 40: 0x30a040, 50: 0xe09020, 60: 0x8040c0, 70: 0x202020}


def draw(gds, lyp, png, size):
    import klayout.lay as lay

    for path in (gds, lyp):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = props.source_layer in ROUTING_LAYERS and props.source_datatype == 0
        if props.visible:
            props.fill_color = props.frame_color = ROUTING_LAYERS[props.source_layer]
            props.dither_pattern = 0
            props.transparent = False
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), size, size)
    cell = view.active_cellview().cell
    box = cell.dbbox()
    return cell.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("lyp")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800)
    args = parser.parse_args(argv)
    name, width, height = draw(args.gds, args.lyp, args.png, args.size)
    print(f"layout_plot: {name}, {width:.1f} x {height:.1f} um, into {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
