import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "ctrl" / "base" / "6_final.gds"
PLOT = ROOT / "doc" / "plots" / "flow_layout.png"

# routing layers of the ASAP7 GDS (layer, datatype), drawn from the bottom up
LAYERS = [
    ("M2", 20, 0xa8c8f0),
    ("M3", 30, 0xf0a0a0),
    ("M4", 40, 0x80c880),
    ("M5", 50, 0xe8b040),
    ("M6", 60, 0xb088d8),
    ("M7", 70, 0x606060),
]


def plot(gds, output, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, color in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.name = name
        layer.source = f"{number}/0@{index + 1}"
        layer.fill_color = color
        layer.frame_color = color
        layer.dither_pattern = 0
        layer.width = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), size, size, 0, 1, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=PLOT)
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"layout_plot: no layout {args.gds}, run make flow first", file=sys.stderr)
        return 1
    plot(args.gds, args.output, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
