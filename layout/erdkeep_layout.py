#!/usr/bin/env python3
"""erdkeep layout: the bitcell and the array block (16 x 16 cells, the replica column and the
column slice of bit 7), drawn with klayout.db under the ordinary sky130 logic rules.

    $PYTHON_EXE layout/erdkeep_layout.py build/gds      (make layout)

writes build/gds/bitcell.gds and build/gds/array.gds; the top cells carry the port labels of
cells/bitcell.spice and cells/array.spice on metal.

Bitcell (W x H = 5.84 x 1.60 um): two inverter halves, the right half the left half turned by
180 degrees about the centre, so each half's storage node reaches the other half's gate pad in
the middle without crossing. Left half: NMOS strip A (pull-down PD1 below, pass gate PG1 above),
PMOS strip B (pull-up PU1) in the n-well in the middle. The array mirrors the cell in x and y,
so the supply, bitline, wordline and tap contacts on its edges are shared with its neighbours.
Wires: bl, blb, vdd and two vss lines run up the cell in met1; the wordline runs across in met2
(the poly gates reach it at each edge, so no poly carries the wordline); a met2 vss strap on the
lower edge joins the two vss lines and meshes the array's ground.
"""
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

DBU = 0.001
W, H = 5.84, 1.60          # bitcell pitch
W2 = W / 2


def um(v):
    return int(round(v / DBU))


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.layers = {}

    def layer(self, ld):
        if ld not in self.layers:
            self.layers[ld] = self.ly.layer(ld[0], ld[1])
        return self.layers[ld]

    def box(self, cell, ld, x0, y0, x1, y1):
        cell.shapes(self.layer(ld)).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def label(self, cell, ld, text, x, y, w=0.14, h=0.14):
        """A port: label text on the drawing layer's label purpose and a pin box."""
        cell.shapes(self.layer(LABEL[ld])).insert(db.Text(text, db.Trans(um(x), um(y))))
        self.box(cell, PIN[ld], x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# ------------------------------------------------------------------------------------------
# bitcell
# ------------------------------------------------------------------------------------------
def half_cell(kind):
    """Shapes of the left half (layer, x0, y0, x1, y1); the right half is their 180-degree image.
    kind: "cell" (bitcell), "rcell" (replica: the left gate pad on vdd, qb's wire to it cut).
    Sizes: PD1 W 1.0 L 0.25, PG1 W 0.55 L 0.15, PU1 W 0.42 L 0.5 (cells/bitcell.spice)."""
    s = [
        # strip A: PD1 1.0 wide (vss end at the lower edge, shared with the cell below), then a
        # 0.17 neck that keeps node q small, then PG1 0.55 wide with bl's end on the upper edge
        (DIFF, 0.50, -0.145, 1.50, 0.655), (DIFF, 1.33, 0.655, 1.50, 1.06),
        (DIFF, 0.95, 1.06, 1.50, 1.745),
        # strip B: PU1 0.42 wide, vdd end on the lower edge, drain (q) above the gate
        (DIFF, 2.02, -0.145, 2.44, 0.905),
        # taps: substrate on the lower-left corner, n-well under vdd on the lower edge (each
        # shared by the four cells that meet there)
        (TAP, -0.205, -0.125, 0.205, 0.125), (TAP, W2 - 0.205, -0.125, W2 + 0.205, 0.125),
        # gate qb: PD1 (L 0.25 over A), PU1 (L 0.5 over B), then up to its pad in the middle
        (POLY, 0.37, 0.14, 2.02, 0.39), (POLY, 1.89, 0.14, 2.57, 0.64),
        (POLY, 2.57, 0.315, W2 + 0.135, 0.645),
        # PG1 gate (L 0.15) and the wordline pad on the left edge, shared with the neighbour
        (POLY, -0.165, 1.31, 1.63, 1.46), (POLY, -0.165, 1.14, 0.165, 1.46),
        (NPC, -0.185, 1.09, 0.185, 1.46),
        # contacts: vss (3 on PD1's source), q (2), PU1 source and drain, bl, taps, gate pads
        (LICON, 0.56, -0.085, 0.73, 0.085), (LICON, 0.915, -0.085, 1.085, 0.085),
        (LICON, 1.27, -0.085, 1.44, 0.085),
        (LICON, 0.64, 0.445, 0.81, 0.615), (LICON, 1.19, 0.445, 1.36, 0.615),
        (LICON, 2.145, -0.085, 2.315, 0.085), (LICON, 2.145, 0.695, 2.315, 0.865),
        (LICON, 1.14, 1.515, 1.31, 1.685),
        (LICON, -0.085, -0.085, 0.085, 0.085), (LICON, W2 - 0.085, -0.085, W2 + 0.085, 0.085),
        (LICON, W2 - 0.085, 0.395, W2 + 0.085, 0.565), (LICON, -0.085, 1.19, 0.085, 1.36),
        # li: vss strap (tap and PD1 source), vdd strap (PU1 source and n-tap), bl pad, wl pad
        (LI, -0.165, -0.085, 1.52, 0.085), (LI, 2.065, -0.085, W2 + 0.165, 0.085),
        (LI, 1.14, 1.435, 1.31, 1.765), (LI, -0.085, 1.11, 0.085, 1.44),
        # li: node q, from PD1 along the bottom, up past PU1's drain, over to the right gate pad
        (LI, 0.56, 0.445, 2.315, 0.615), (LI, 2.145, 0.445, 2.315, 1.205),
        (LI, 2.145, 1.035, W2 + 0.165, 1.205),
        # mcon: vss, vdd, bl, wl
        (MCON, 0.56, -0.085, 0.73, 0.085), (MCON, W2 - 0.085, -0.085, W2 + 0.085, 0.085),
        (MCON, 1.14, 1.515, 1.31, 1.685), (MCON, -0.085, 1.19, 0.085, 1.36),
        # met1: vss line, bl line, wordline stub down to the met2 wordline
        (MET1, 0.485, -0.16, 0.805, H + 0.16), (MET1, 1.11, -0.145, 1.34, H + 0.145),
        (MET1, -0.16, 0.64, 0.16, 1.42),
        (VIA1, -0.075, 0.725, 0.075, 0.875),
        # implants: n+ over strip A, p+ over the substrate tap
        (NSDM, 0.33, -0.27, 1.84, H + 0.27), (PSDM, -0.33, -0.33, 0.33, 0.33),
        (NSDM, W2 - 0.33, -0.33, W2 + 0.33, 0.33),
    ]
    if kind == "rcell":
        # replica: the left gate pad (PD1, PU1) goes down to the vdd strap, so q holds 0
        s += [(LI, W2 - 0.085, 0.0, W2 + 0.085, 0.48)]
    return s


# qb's wire on to the left gate pad: the image of the right half's last li piece
QB_TO_PAD = (LI, 2.145, 1.035, W2 + 0.165, 1.205)


def image(shape):
    ld, x0, y0, x1, y1 = shape
    return (ld, W - x1, H - y1, W - x0, H - y0)


def draw_bitcell(d, name, kind="cell"):
    c = d.ly.create_cell(name)
    left = half_cell(kind)
    right = [image(s) for s in half_cell("cell")]
    if kind == "rcell":
        right.remove(image(QB_TO_PAD))
    for s in left + right:
        d.box(c, *s)
    # shapes on the centre line, drawn once
    d.box(c, NWELL, 1.84, -0.4, W - 1.84, H + 0.4)
    d.box(c, NPC, W2 - 0.185, 0.295, W2 + 0.185, H - 0.295)
    d.box(c, MET1, W2 - 0.115, -0.145, W2 + 0.115, H + 0.145)              # vdd line
    # p+ over the n-well, but for the two n-tap windows
    d.box(c, PSDM, 1.84, -0.27, W2 - 0.33, H + 0.27)
    d.box(c, PSDM, W2 + 0.33, -0.27, W - 1.84, H + 0.27)
    d.box(c, PSDM, W2 - 0.33, 0.33, W2 + 0.33, H - 0.33)
    # met2: the wordline across the cell, the vss strap on the lower edge joining both vss lines
    d.box(c, MET2, -0.16, 0.64, W + 0.16, 0.96)
    d.box(c, MET2, -0.16, -0.16, W + 0.16, 0.16)
    d.box(c, VIA1, W - 0.075, 0.725, W + 0.075, 0.875)
    d.box(c, VIA1, 0.57, -0.075, 0.72, 0.075)
    d.box(c, VIA1, W - 0.72, -0.075, W - 0.57, 0.075)
    return c


# where the ports of a bitcell lie (cell coordinates, unmirrored)
BITCELL_PORTS = {"bl": (MET1, 1.225, 0.4), "blb": (MET1, W - 1.225, 1.2),
                 "vdd": (MET1, W2, H / 2), "vss": (MET1, 0.645, H / 2),
                 "wl": (MET2, W2, 0.8)}


def write_bitcell(path):
    d = Drawing()
    c = draw_bitcell(d, "bitcell")
    for name, (ld, x, y) in BITCELL_PORTS.items():
        d.label(c, ld, name, x, y)
    d.ly.write(str(path))


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    write_bitcell(out / "bitcell.gds")
