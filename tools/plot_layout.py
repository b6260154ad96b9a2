#!/usr/bin/env python3
"""Renders the drawn blocks to small PNGs for the datasheet (make layout-plots):
docs/plots/bitcell_layout.png (one cell), docs/plots/array_layout.png (the whole block),
docs/plots/header_layout.png (the header block), docs/plots/decoder_layout.png (the row decoder),
docs/plots/colslice_layout.png (the column slice tile) and docs/plots/core_layout.png (the drawn
blocks placed beside one another, build/gds/core_view.gds: the decoder abutting the array's left
edge, its wordline and rwl pins on the array's, the seven tiles of bits 0 to 6 under the array's
band with their columns under columns 0 to 13, the header to the left of the decoder; no top-level
drawing joins them yet, so the bitlines between the band and the tiles and the rails are not
drawn).
Needs the klayout module ($PYTHON_EXE) and the GDS of `make layout`. Each PNG carries a tEXt
chunk naming this tool."""
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# (layer, datatype) -> fill colour; the rest is hidden
COLOURS = {(64, 20): 0x9fd89f, (65, 20): 0x00a000, (65, 44): 0x00a0a0, (66, 20): 0xe02020,
           (66, 44): 0x202020, (67, 20): 0x7070ff, (68, 20): 0x2040ff, (68, 44): 0x602080,
           (69, 20): 0xe040e0, (70, 20): 0x40c0c0, (78, 44): 0xff8000}
# KLayout's stipple numbers: 1 hollow, 2 dense dots, 5..8 hatches, 9..12 lines
STIPPLE = {(64, 20): 1, (65, 20): 2, (65, 44): 2, (66, 20): 2, (66, 44): 0, (67, 20): 9,
           (68, 20): 5, (68, 44): 0, (69, 20): 7, (70, 20): 8, (78, 44): 1}


def render(gds, png, width, height, layers=None, tool="tools/plot_layout.py"):
    """Draws the layers of `layers` ((layer, datatype) -> (fill colour, stipple); by default this
    file's COLOURS and STIPPLE) and hides the rest; the PNG's tEXt chunk names `tool`."""
    layers = layers or {key: (COLOURS[key], STIPPLE[key]) for key in COLOURS}
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in layers
        if props.visible:
            props.fill_color = props.frame_color = layers[key][0]
            props.dither_pattern = layers[key][1]
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    tag(png, "Software", f"{tool} (erdkeep)")


def tag(png, key, text):
    """Insert a tEXt chunk after the PNG header chunk."""
    data = Path(png).read_bytes()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4                     # signature, IHDR
    Path(png).write_bytes(data[:end] + chunk + data[end:])


def core_view(gds, out):
    """Writes `out`: the array, the decoder, the seven tiles and the header placed as the
    docstring says, each block's own drawing copied in whole."""
    view = db.Layout()
    view.dbu = 0.001
    top = view.create_cell("core_view")
    boxes = {}
    for name in ("array", "decoder", "colslices", "header"):
        src = db.Layout()
        src.read(str(gds / f"{name}.gds"))
        cell = view.create_cell(f"{name}_view")
        cell.copy_tree(src.top_cell())
        boxes[name] = cell.dbbox()
        boxes[name + "_index"] = cell.cell_index()
    arr, hdr, tiles = boxes["array"], boxes["header"], boxes["colslices"]
    at = {"array": (0, 0), "decoder": (0, 0),
          "colslices": (0, arr.bottom - 2.0 - tiles.top),
          "header": (boxes["decoder"].left - 4.0 - hdr.right, arr.top - hdr.top)}
    for name, (x, y) in at.items():
        top.insert(db.DCellInstArray(boxes[name + "_index"], db.DTrans(x, y)))
    view.write(str(out))
    return out


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "docs/plots")
    render(gds / "bitcell.gds", out / "bitcell_layout.png", 640, 300)
    render(gds / "array.gds", out / "array_layout.png", 900, 440)
    render(gds / "header.gds", out / "header_layout.png", 560, 700)
    render(gds / "decoder.gds", out / "decoder_layout.png", 420, 1000)
    render(gds / "colslice.gds", out / "colslice_layout.png", 320, 880)
    render(core_view(gds, gds / "core_view.gds"), out / "core_layout.png", 1000, 700)
