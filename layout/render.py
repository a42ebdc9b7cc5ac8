"""Layout picture from a cell's GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers, drawn bottom first, with fill and frame colours
LAYERS = [
    ("nwell", 64, 20, 0xd9d2e9, 0x8e7cc3, 0),
    ("diff", 65, 20, 0x93c47d, 0x38761d, 0),
    ("tap", 65, 44, 0xb6d7a8, 0x38761d, 0),
    ("poly", 66, 20, 0xe06666, 0x990000, 0),
    ("licon", 66, 44, 0x000000, 0x000000, 0),
    ("li", 67, 20, 0x8e7cc3, 0x351c75, 0),
    ("mcon", 67, 44, 0x000000, 0x000000, 0),
    ("met1", 68, 20, 0x6fa8dc, 0x0b5394, 0),
    ("via1", 68, 44, 0x000000, 0x000000, 0),
    ("met2", 69, 20, 0xf6b26b, 0xb45f06, 0),
    ("via2", 69, 44, 0x000000, 0x000000, 0),
    ("met3", 70, 20, 0xffd966, 0xbf9000, 0),
    ("via3", 70, 44, 0x000000, 0x000000, 0),
    ("met4", 71, 20, 0x76a5af, 0x134f5c, 0),
    ("label", 68, 5, 0x000000, 0x000000, 0),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # Read the layout
    if not args.gds.is_file():
        sys.exit(f"render: no GDS at {args.gds}")
    print(f"render: reading {args.gds}")
    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    # Set up a view with the chosen layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), False)
    view.clear_layers()
    for name, layer, datatype, fill, frame, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))

    # Save the picture
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"render: wrote {args.png} ({args.width} x {height} px, "
          f"{box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
