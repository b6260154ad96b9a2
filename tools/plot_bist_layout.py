#!/usr/bin/env python3
"""Renders the routed BIST controller (the flow's 6_final.gds from `make flow`) to a small PNG for
the datasheet, docs/plots/bist_layout.png (make flow-plot). Needs the klayout module ($PYTHON_EXE).
Usage: plot_bist_layout.py [GDS] [PNG]. The PNG carries a tEXt chunk naming this tool."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_layout import render  # noqa: E402

# sky130 (layer, datatype) drawn -> fill colour, stipple (KLayout's: 1 hollow, 2 dots, 5..8 hatches)
LAYERS = {(64, 20): (0x9fd89f, 1),   # nwell
          (67, 20): (0x7070ff, 2),   # li1
          (68, 20): (0x2040ff, 5),   # met1
          (69, 20): (0xe040e0, 7),   # met2
          (70, 20): (0x40c0c0, 8),   # met3
          (71, 20): (0xe0a020, 6),   # met4
          (72, 20): (0x808080, 1)}   # met5

GDS = "build/flow/flow/results/sky130hd/erdkeep_bist/base/6_final.gds"


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else GDS)
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "docs/plots/bist_layout.png")
    render(gds, png, 600, 600, LAYERS, "tools/plot_bist_layout.py")
