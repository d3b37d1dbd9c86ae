"""Picture of a drawn cell"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# layers shown, bottom first, with fill colours
SHOWN = [
    ((31, 0), 0xc8e6c8, "NWell"),
    ((1, 0), 0x2e8b57, "Activ"),
    ((14, 0), 0xe8c070, "pSD"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3050d0, "Metal1"),
    ((10, 0), 0xa040c0, "Metal2"),
    ((30, 0), 0x20a0a0, "Metal3"),
    ((50, 0), 0xd08020, "Metal4"),
    ((67, 0), 0x808080, "Metal5"),
    ((50, 2), 0x000000, "Metal4.pin"),
]


def render(gds, png, width, height):
    import klayout.lay as lay

    if not gds.is_file():
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    for (layer, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in (50, 67) or datatype else 0
        props.visible = True
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    size = os.path.getsize(png)
    print(f"wrote {png}: {width} by {height} pixels, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"{png} is over 200 kB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "gm_cell.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "gm_cell_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args()
    render(args.gds, args.out, args.width, args.height)


if __name__ == "__main__":
    main()
