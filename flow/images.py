#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# images.py : layout pictures of the routed top and lane
# ----------------------------------------------------------------------------
# Generates doc/flow_top.png and doc/flow_lane.png from a finished run's GDS:
#   $PYTHON_EXE flow/images.py [RUN_FOLDER]      default: build/flow
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PICTURES = {"gemtwin": ("flow_top.png", 800), "gemtwin_lane": ("flow_lane.png", 500)}

# GDS layer, colour; cell internals below M2 are left out
METALS = [("M2", "20/0", "#4a90d9"), ("M3", "30/0", "#d94a4a"), ("M4", "40/0", "#3fa34d"),
          ("M5", "50/0", "#c98a1b"), ("M6", "60/0", "#8a4ad9"), ("M7", "70/0", "#1bb5c9")]
BOUNDARY = "100/0"


def draw(gds, picture, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for name, source, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@{index + 1}"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), pixels, pixels)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow").resolve()
    missing = 0
    for nickname, (name, pixels) in PICTURES.items():
        gds = run / "results" / "asap7" / nickname / "base" / "6_final.gds"
        if not gds.exists():
            print(f"no layout at {gds}", file=sys.stderr)
            missing += 1
            continue
        draw(gds, ROOT / "doc" / name, pixels)
        print(f"{name}: {(ROOT / 'doc' / name).stat().st_size // 1024} kB")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
