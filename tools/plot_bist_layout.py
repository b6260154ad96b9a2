#!/usr/bin/env python3
"""Renders the routed BIST controller (the flow's 6_final.gds from `make flow`) to a small PNG for
the datasheet, docs/plots/bist_layout.png (make flow-plot). Needs the klayout module ($PYTHON_EXE).
Usage: plot_bist_layout.py [GDS] [PNG]. The PNG carries a tEXt chunk naming this tool."""
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_layout import tag  # noqa: E402

# sky130 (layer, datatype) drawn -> fill colour, stipple (KLayout's: 1 hollow, 2 dots, 5..8 hatches)
LAYERS = {(64, 20): (0x9fd89f, 1),   # nwell
          (67, 20): (0x7070ff, 2),   # li1
          (68, 20): (0x2040ff, 5),   # met1
          (69, 20): (0xe040e0, 7),   # met2
          (70, 20): (0x40c0c0, 8),   # met3
          (71, 20): (0xe0a020, 6),   # met4
          (72, 20): (0x808080, 1)}   # met5

GDS = "build/flow/flow/results/sky130hd/erdkeep_bist/base/6_final.gds"


def render(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in LAYERS
        if props.visible:
            props.fill_color = props.frame_color = LAYERS[key][0]
            props.dither_pattern = LAYERS[key][1]
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), size, size)
    tag(png, "Software", "tools/plot_bist_layout.py (erdkeep)")


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else GDS)
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "docs/plots/bist_layout.png")
    render(gds, png, 600)
