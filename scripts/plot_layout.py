#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

DESIGN = Path("results/asap7/wurrel_dig/base/6_final.gds")
SIZE = 800

# ROUTING LAYERS
# Name, GDS layer, datatype and colour, bottom up. The front-end layers and the cells'
# boundaries are left out because they hide the wires at this scale.
LAYERS = (
    ("M1", 19, 0, 0x9e9e9e),
    ("M2", 20, 0, 0x1f77b4),
    ("M3", 30, 0, 0x2ca02c),
    ("M4", 40, 0, 0xd62728),
    ("M5", 50, 0, 0xff7f0e),
    ("M6", 60, 0, 0x9467bd),
    ("M7", 70, 0, 0x8c564b),
)


class LayoutError(Exception):
    pass


def find_gds(folder):
    """The routed GDS under a flow run folder, as run.tcl or the flow bench leaves it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LayoutError(f"{folder}: no such run folder")
    for candidate in (folder / DESIGN, folder / "orfs" / DESIGN):
        if candidate.is_file():
            return candidate
    raise LayoutError(f"{folder}: no {DESIGN} in it or in its orfs/ folder")


def plot(gds, output):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(output), SIZE, SIZE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the routed layout of a flow run as a PNG.")
    parser.add_argument("run", help="flow run folder (the OUT of flow/run.tcl, or the flow bench's folder)")
    parser.add_argument("--output", default="doc/layout.png", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        gds = find_gds(args.run)
        plot(gds, args.output)
    except LayoutError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    if not Path(args.output).is_file():
        print(f"plot_layout: KLayout wrote no {args.output}", file=sys.stderr)
        return 1
    print(f"plot_layout: {gds} drawn in {args.output} ({Path(args.output).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
