#!/usr/bin/env python3
"""erdkeep layout: the bitcell, the array block (16 x 16 cells, the replica column and the
column slice of bit 7), the header block, the row decoder and the column slice as a tile two
cell columns wide, drawn with klayout.db under the ordinary sky130 logic rules.

    $PYTHON_EXE layout/erdkeep_layout.py build/gds      (make layout)

writes build/gds/bitcell.gds, build/gds/array.gds, build/gds/header.gds, build/gds/decoder.gds
(the row decoder of cells/decoder.spice pitch-matched to the array's rows), build/gds/colslice.gds
(the tile) and build/gds/colslices.gds (seven tiles abutted, bits 0 to 6); the top cells carry
the port labels of their cells/*.spice subcircuits on metal.

Bitcell (W x H = 5.84 x 1.60 um): two inverter halves, the right half the left half turned by
180 degrees about the centre, so each half's storage node reaches the other half's gate pad in
the middle without crossing. Left half: NMOS strip A (pull-down PD1 below, pass gate PG1 above),
PMOS strip B (pull-up PU1) in the n-well in the middle. The array mirrors the cell in x and y,
so the supply, bitline, wordline and tap contacts on its edges are shared with its neighbours.
Wires: bl, blb, vdd and two vss lines run up the cell in met1; the wordline runs across in met2
(the poly gates reach it at each edge, so no poly carries the wordline); a met2 vss strap on the
lower edge joins the two vss lines and meshes the array's ground.

Array block: the 16 x 16 cells; 1.2 um to their right the replica column, 16 replica cells whose
wordline straps all reach a met3 rwl line up the column, one via2 each; the line turns under row
0 and runs left along the array's lower edge to the decoder's rwl pin at the left edge. A met2
vdd strap over the top joins the columns' vdd lines. Under the cells one band holds bit 7's
slice and the replica column's own devices with the sense enable they fire: a p row in three
n-wells (vddp, vdd, vddp: P_WELLS), its pfet_01v8_hvt (HVT) under one hvtp region, and an n row,
each device (or finger of a wide one) on its own diffusion, every terminal in met1 straight up
or down to a met2 track of its net (see Band).

Header block (33.69 x 43.115 um): the header's 60 fingers in one row in their n-well along the
upper edge, the hdr_off bar under them, the VDDP discharge, and VDDP's decap in five rows of six
gates below; vdd and vddp on met2 and met3 straps across the block (see the header's section)."""
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, HVTP = (93, 44), (94, 20), (95, 20), (78, 44)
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
        s += [(LI, W2 - 0.085, 0.0, W2 + 0.085, 0.645)]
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


# ------------------------------------------------------------------------------------------
# the array block: 16 x 16 cells, the replica column, and below them one periphery band that
# holds bit 7's column slice (columns 14 and 15) and the replica column's own devices
# ------------------------------------------------------------------------------------------
ROWS = COLS = 16
GAP = 1.2                  # between column 15 and the replica column: their wordlines differ
X_REP = COLS * W + GAP     # the replica column's left edge
TOP = ROWS * H             # the array's upper edge


def place(r, c, x0=0.0):
    """Cell (r, c): odd columns mirrored in x, odd rows in y, so neighbours share edges."""
    mx, my = c % 2, r % 2
    x = x0 + (c + mx) * W
    y = (r + my) * H
    rot = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0,
           (1, 1): db.Trans.R180}[(mx, my)]
    return db.Trans(rot, um(x), um(y))


def bitline_x(c, x0=0.0):
    """Where column c's bl and blb met1 lines run."""
    if c % 2:
        return x0 + (c + 1) * W - 1.225, x0 + c * W + 1.225
    return x0 + c * W + 1.225, x0 + (c + 1) * W - 1.225


def wordline_y(r):
    return r * H + (H - 0.8 if r % 2 else 0.8)


# --- Band: the periphery devices. Each is drawn on its own diffusion with the current across x
# and the gate in poly up the middle: source column | gate | drain column. In the p row
# (n-wells, on top) source and drain reach down and the gate up; in the n row (below) the other
# way round. Each well has its own n-taps: a vdd well's reach up to the vdd track over the row, a
# vddp well's down to the vddp track under it; wells of different nets stand WELL_GAP apart, and
# every well is more than 1.27 um below the cells' n-wells (the channel over the p row lies
# between). Every terminal leaves in met1 straight up or down to a met2 track of its net, and
# the tracks run across in met2 in three channels (over the p row, between the rows, under the
# n row), one a net in each channel it needs, and nets whose spans in x do not meet share a
# track (pack_tracks); a net in two channels has a met1 riser at a free x. Two met1
# columns of different nets never come within COLUMN of each other where they overlap in y, so
# met1 and met2 meet only at a via of one net. The rows are filled left to right, each device
# at the first x where its columns are free.
TRACK = 0.42               # met2 track pitch (0.28 wide + 0.14)
TW = 0.28                  # met2 track width (via1 0.15 with 0.065 each side)
COLUMN = 0.42              # least distance between two met1 columns of different nets
PAD = 0.13                 # half width of a met1 column (0.26: via1 with 0.055 each side)


def device_columns(x, l):
    """x of the source, gate and drain columns of a device whose diffusion starts at x."""
    return x + 0.145, x + 0.285 + l / 2, x + 0.425 + l


def licon_rows(y0, w):
    """Lower edges of the contacts up a diffusion w tall: as many as fit at 0.17 spacing with
    0.04 of diffusion past the end ones, centred."""
    n = max(1, int((w - 0.08 + 0.17 + 1e-9) / 0.34))
    span = n * 0.17 + (n - 1) * 0.17
    first = y0 + (w - span) / 2
    return [first + 0.34 * i for i in range(n)]


def draw_mos(d, c, kind, x, yb, w, l, up=None):
    """One transistor, diffusion x .. x+0.57+l, yb .. yb+w. Returns the (x, y) of its source,
    gate and drain met1 landing (source and drain on the licon nearest the channel). up: the
    gate pad above and the contacts landing below (default: a p device so, an n device not)."""
    up = kind == "p" if up is None else up  # p: gate pad above, contacts land below
    dx = 0.57 + l
    d.box(c, DIFF, x, yb, x + dx, yb + w)
    xs, xg, xd = device_columns(x, l)
    rows = licon_rows(yb, w)
    land = rows[0] if up else rows[-1]
    for xc in (xs, xd):
        for y in rows:
            d.box(c, LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
        d.box(c, LI, xc - 0.085, rows[0] - 0.09, xc + 0.085, rows[-1] + 0.17 + 0.09)
        d.box(c, MCON, xc - 0.085, land, xc + 0.085, land + 0.17)
        d.box(c, MET1, xc - PAD, land - 0.03, xc + PAD, land + 0.2)
    # gate and its pad, 0.33 past the diffusion so the pad's li clears the contact columns
    g0, g1 = x + 0.285, x + 0.285 + l
    half = max(0.135, l / 2)
    if up:
        y0 = yb + w + 0.33
        d.box(c, POLY, g0, yb - 0.13, g1, y0)
    else:
        y0 = yb - 0.33 - 0.17
        d.box(c, POLY, g0, y0 + 0.17, g1, yb + w + 0.13)
    d.box(c, POLY, xg - half, y0 - 0.08, xg + half, y0 + 0.25)
    d.box(c, LICON, xg - 0.085, y0, xg + 0.085, y0 + 0.17)
    d.box(c, NPC, xg - 0.185, y0 - 0.1, xg + 0.185, y0 + 0.27)
    d.box(c, LI, xg - 0.085, y0 - 0.09, xg + 0.085, y0 + 0.26)
    d.box(c, MCON, xg - 0.085, y0, xg + 0.085, y0 + 0.17)
    d.box(c, MET1, xg - PAD, y0 - 0.03, xg + PAD, y0 + 0.2)
    return (xs, land + 0.085), (xg, y0 + 0.085), (xd, land + 0.085)


def draw_tap(d, c, kind, x, yb, h, up):
    """A tap strip 0.41 wide (p+ in the substrate, n+ in the n-well), landing up or down."""
    d.box(c, TAP, x, yb, x + 0.41, yb + h)
    xc = x + 0.205
    rows = licon_rows(yb, h)
    for y in rows:
        d.box(c, LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
    d.box(c, LI, xc - 0.085, rows[0] - 0.09, xc + 0.085, rows[-1] + 0.26)
    land = rows[-1] if up else rows[0]
    d.box(c, MCON, xc - 0.085, land, xc + 0.085, land + 0.17)
    d.box(c, MET1, xc - PAD, land - 0.03, xc + PAD, land + 0.2)
    d.box(c, NSDM if kind == "n" else PSDM, x - 0.125, yb - 0.125, x + 0.535, yb + h + 0.125)
    return xc, land + 0.085


# The slice (cells/colslice.spice; bl0 blb0 bl1 blb1 are bl14 blb14 bl15 blb15 here, dq, dout and
# doutb are dq7, dout7 and doutb7) and the replica column's devices (cells/replica.spice), left to
# right, at the schematics' sizes (their reasons are given there).
# (name, w, l, source, gate, drain); a list is a group placed as one. The sense amplifier's
# latch pairs are such groups: side by side, each pair the mirror image of itself about its
# middle (drains outside, shared net inside), so both halves see the same orientation and
# wiring. A device wider than its row is drawn as fingers (fingers()), which LVS merges.
WP_MAX, WN_MAX = 1.5, 2.0  # the rows' heights: the widest finger of each


def fingers(name, w, l, s, g, dn, wmax):
    """A device of width w as n equal parallel fingers no wider than wmax, n the least for which
    w / n lies on the 5 nm grid; every second finger turned, so like terminals face each other."""
    n0 = max(1, -(-round(w * 1000) // round(wmax * 1000)))
    n = next((k for k in range(n0, n0 + 4) if round(w * 1000) % (5 * k) == 0), n0)
    wf = round(w / n / 0.005) * 0.005
    return [(f"{name}{chr(97 + i)}" if n > 1 else name, wf, l, *((s, g, dn) if i % 2 == 0 else
            (dn, g, s))) for i in range(n)]


# The p row stands in n-wells by net, left to right (net of the well and its n-taps, its units).
# A PMOS's well is on vdd where one of its diffusions can sit above vddp in sleep, at sleep entry or
# while vddp rises at wake: on a bitline, on rbl/rblb, or on the latch nodes sa/sab, which the read
# mux, open in sleep, joins to the bitlines (cells/colslice.spice, cells/replica.spice). Every
# other PMOS's well is on vddp, which is 0 V in sleep. Three wells: vddp, vdd, vddp. In the vdd
# well the latch pair sp1/sp2 (pfet_01v8) stands at the left end, so the pfet_01v8_hvt after it
# (HVT) lie side by side under one hvtp region.
P_WELLS = [
    # the slice's write driver and output inverters: diffusions on vddp, dqb, wd, wdb, dout7 and
    # doutb7, all driven only from vddp
    ("vddp", [
        ("wp1", 0.84, 0.15, "vddp", "dq7", "dqb"), ("wp2", 1.0, 0.15, "vddp", "dqb", "wd"),
        ("wp3", 1.0, 0.15, "vddp", "dq7", "wdb"),
        ("op1", 0.84, 0.15, "vddp", "sa", "doutb7"), ("op2", 0.84, 0.15, "vddp", "sab", "dout7"),
    ]),
    # the slice's latch PMOS pair (pfet_01v8) and the latch precharge (on sa/sab), its read mux,
    # precharge and equalisers (on the bitlines); then the replica column's precharge, equaliser
    # and dummy read mux (on rbl/rblb; the dummies' gates on vddp, as a column's read select)
    ("vdd", [
        [("sp1", 1.5, 0.2, "sa", "sab", "vddp"), ("sp2", 1.5, 0.2, "vddp", "sa", "sab")],
        ("sq1", 0.42, 0.15, "vddp", "pch_b", "sa"), ("sq3", 0.42, 0.15, "sa", "pch_b", "sab"),
        ("sq2", 0.42, 0.15, "sab", "pch_b", "vddp"),
        ("r0a", 0.84, 0.15, "sa", "rsel0_b", "bl14"),
        ("r0b", 0.84, 0.15, "sab", "rsel0_b", "blb14"),
        ("p0a", 0.84, 0.15, "vddp", "pch_b", "bl14"), ("e0", 0.42, 0.15, "bl14", "pch_b", "blb14"),
        ("p0b", 0.84, 0.15, "blb14", "pch_b", "vddp"),
        ("p1b", 0.84, 0.15, "vddp", "pch_b", "blb15"), ("e1", 0.42, 0.15, "blb15", "pch_b", "bl15"),
        ("p1a", 0.84, 0.15, "bl15", "pch_b", "vddp"),
        ("r1b", 0.84, 0.15, "blb15", "rsel1_b", "sab"),
        ("r1a", 0.84, 0.15, "bl15", "rsel1_b", "sa"),
        ("pc1", 0.84, 0.15, "vddp", "pch_b", "rbl"), ("eq", 0.42, 0.15, "rbl", "pch_b", "rblb"),
        ("pc2", 0.84, 0.15, "rblb", "pch_b", "vddp"),
        ("dr", 0.84, 0.15, "rbl", "vddp", "vddp"), ("drb", 0.84, 0.15, "vddp", "vddp", "rblb"),
    ]),
    # the replica's sense enable, from the sae driver back to the detector: the driver's PMOS,
    # saeb = nand(det, sen), the read gate sen = not sen_b, det = not rbl; then the rbl holder's
    # npc and NOR PMOS. Diffusions on vddp, sae, saeb, sen, det, npc, hn and hold
    ("vddp", [
        *fingers("e4", 12.0, 0.15, "vddp", "saeb", "sae", WP_MAX),
        ("e2", 1.5, 0.15, "vddp", "det", "saeb"), ("e6", 1.5, 0.15, "saeb", "sen", "vddp"),
        ("g2", 0.84, 0.15, "vddp", "sen_b", "sen"),
        *fingers("d1", 3.0, 0.15, "vddp", "rbl", "det", WP_MAX),
        ("hi2", 0.42, 0.15, "vddp", "pch_b", "npc"),
        ("hp1", 0.84, 0.15, "vddp", "npc", "hn"), ("hp2", 0.84, 0.15, "hn", "rbl", "hold"),
    ]),
]
P_ROW = [unit for _, units in P_WELLS for unit in units]
# the pfet_01v8_hvt of the p row (cells/colslice.spice, cells/replica.spice: no sink on a floating
# bitline in sleep): under hvtp (78/44), which Magic extracts as pfet_01v8_hvt. Neighbours share
# one region that encloses their diffusions by HVTP_ENC (hvtp.3 asks 0.18 around the gate), with
# the taps between them; a pfet_01v8 gate stays HVTP_ENC or more outside it (hvtp.4).
HVT = {"sq1", "sq2", "sq3", "r0a", "r0b", "r1a", "r1b", "p0a", "p0b", "p1a", "p1b", "e0", "e1",
       "pc1", "pc2", "eq", "dr", "drb"}
HVTP_ENC = 0.18
N_ROW = [
    # the slice's write driver and write mux
    ("wn1", 0.42, 0.15, "vss", "dq7", "dqb"), ("wn2", 2.0, 0.15, "vss", "dqb", "wd"),
    ("wn3", 2.0, 0.15, "vss", "dq7", "wdb"),
    ("w0a", 1.0, 0.25, "bl14", "wsel0", "wd"), ("w0b", 1.0, 0.25, "blb14", "wsel0", "wdb"),
    ("w1b", 1.0, 0.25, "blb15", "wsel1", "wdb"), ("w1a", 1.0, 0.25, "bl15", "wsel1", "wd"),
    # the sae driver's NMOS (four fingers of 1.25) in two halves around the latch, its foot
    # and its output inverters: with the latch NMOS at W 3.5 as fingers, the n row in its old
    # order (the latch between the output inverters, then the foot, then the driver) ran 2.5 um
    # further and past the block's edge (failures CT4)
    *fingers("e3", 5.0, 0.15, "vss", "saeb", "sae", WN_MAX)[:2],
    *fingers("sf", 4.0, 0.15, "vss", "sae", "foot", WN_MAX),
    ("on2", 0.42, 0.15, "vss", "sab", "dout7"),
    # the latch NMOS pair, W 3.5 each as two fingers of 1.75 (the row is 2.0 tall), sn1's and
    # sn2's in turn, so the group is its own mirror image with each net of the pair for the
    # other; sab's inverter on2 before it and sa's on1 after it. With sn1's two fingers first
    # and on1 first, sab's tracks reached further right than sa's in both channels under the
    # pair: sab's wiring 1.69 fF over sa's (0.70 so, `signoff extract signoff/array.toml array`)
    [("sn1a", 1.75, 0.3, "sa", "sab", "foot"), ("sn2b", 1.75, 0.3, "foot", "sa", "sab"),
     ("sn1b", 1.75, 0.3, "sa", "sab", "foot"), ("sn2a", 1.75, 0.3, "foot", "sa", "sab")],
    ("on1", 0.42, 0.15, "vss", "sa", "doutb7"),
    # the rest of the sense enable: the sae driver's other half, saeb's series pair, the read
    # gate and the detector
    *fingers("e3", 5.0, 0.15, "vss", "saeb", "sae", WN_MAX)[2:],
    *fingers("e1", 4.0, 0.15, "saeb", "det", "n1", WN_MAX),
    *fingers("e5", 4.0, 0.15, "n1", "sen", "vss", WN_MAX),
    ("g1", 0.42, 0.15, "vss", "sen_b", "sen"),
    ("d3", 0.42, 0.15, "vss", "rbl", "det"),
    # the replica column: its dummy write devices, the rbl holder (npc, the NOR's NMOS, the
    # holder)
    ("dw", 1.0, 0.25, "rbl", "vss", "vss"), ("dwb", 1.0, 0.25, "vss", "vss", "rblb"),
    ("hi1", 0.42, 0.15, "vss", "pch_b", "npc"),
    ("hn1", 0.42, 0.15, "vss", "rbl", "hold"), ("hn2", 0.42, 0.15, "hold", "npc", "vss"),
    *fingers("hd", 3.0, 0.15, "vss", "hold", "rbl", WN_MAX),
]
# where each row starts: so that the rows end under the replica column. The p row: the slice's
# vddp well under column 6, the vdd well (the slice, then the replica's precharge and dummy mux)
# under columns 7..11, the vddp well (the sense enable, the rbl holder) from column 12 to the
# replica column; the n row: the slice under columns 8..11, with the sae driver's NMOS in two
# halves, one before the slice's foot and one after its output inverters, the rest of the sense
# enable under columns 12..14, the replica column's own devices under column 15 and the replica
# column. The n row starts 0.7 um left of column 8: with the
# write mux at L 0.25, starts 0.1 to 0.7 um left pack the band's tracks the tightest (at column
# 8's edge the placement took three tracks more, 1.26 um of height), and of those 0.7 keeps the
# wiring of the latch nodes sa and sab within 0.8 fF of each other (2.3 fF at 0.1 to 0.6)
ROW_START = {"p": 6 * W, "n": 8 * W - 0.7}
# met1 lines that come down out of the array into the band: (x, net)
ENTRIES = [(14 * W + 0.645, "vss"), (14 * W + W2, "vdd")] + \
    [(x, n) for c in (14, 15) for x, n in zip(bitline_x(c), (f"bl{c}", f"blb{c}"))] + \
    [(X_REP + 1.225, "rbl"), (X_REP + W - 1.225, "rblb")]
# x ranges kept free of devices in both rows, for the met1 risers of the sense enable's nets
# (det, sen, sen_b, saeb), which join tracks over the p row to tracks under the n row
RISER_GAPS = [(14 * W + 0.6, 14 * W + 3.4)]
TAP_EVERY = 6              # a tap after every six devices: p diffusion within 15 um of an n-tap
WELL_END = 0.5             # a well's edge past its end taps
WELL_GAP = 1.27            # between two wells of the p row (nwell.2a)
# met2 tracks of the band, top to bottom: over the p row (its gates), between the rows (the
# sources and drains; p-only nets high, n-only nets low) and under the n row (its gates). Nets
# of one channel whose spans do not meet in x share a track (pack_tracks).
TRACKS = {
    "top": ["vdd", "pch_b", "rsel0_b", "rsel1_b", "sa", "sab", "dq7", "dqb", "rbl", "npc",
            "sen_b", "det", "sen", "saeb", "vddp"],
    "mid": ["vddp", "hn", "dout7", "doutb7", "sa", "sab", "bl14", "blb14", "bl15", "blb15",
            "rbl", "rblb", "npc", "hold", "det", "sen", "saeb", "sae", "n1", "dqb", "wd", "wdb",
            "foot", "vss"],
    "bot": ["sa", "sab", "sae", "dq7", "dqb", "wsel0", "wsel1", "rbl", "pch_b", "npc", "hold",
            "det", "sen_b", "sen", "saeb", "vss"],
}
# least x distance between the end vias of two nets on one track: each track reaches 0.2 past
# its end via, then met2 spacing 0.14
TRACK_GAP = 0.6


def devices(row):
    """The row's devices, groups opened."""
    return [dev for unit in row for dev in (unit if isinstance(unit, list) else [unit])]


def with_taps(devs, net):
    """The units with a tap of the well's (or the substrate's) net first, after every TAP_EVERY
    devices and last."""
    out = []
    for i, dev in enumerate(devs):
        if i % TAP_EVERY == 0:
            out.append(("tap", net))
        out.append(dev)
    return out + [("tap", net)]


def segments(row):
    """The row in pieces, each (net, units): the p row's wells, the n row one piece on vss."""
    return P_WELLS if row == "p" else [("vss", N_ROW)]


class Column:
    """A met1 column of one net at x from y0 to y1."""

    def __init__(self, x, ya, yb, net):
        self.x, self.y0, self.y1, self.net = x, min(ya, yb) - 0.2, max(ya, yb) + 0.2, net

    def clashes(self, other):
        # columns of one net may lie on one another, but not side by side (their vias)
        near = abs(self.x - other.x) < COLUMN and not (
            self.net == other.net and abs(self.x - other.x) < 0.001)
        return near and self.y0 < other.y1 + 0.14 and other.y0 < self.y1 + 0.14


def band_geometry(slots):
    """The y of each (net, zone) track and of the two rows, for the track slots {(net, zone): k}
    (k: the track's place in its channel, from the top)."""
    hp = max(w for _, w, *_ in devices(P_ROW))
    hn = max(w for _, w, *_ in devices(N_ROW))
    track, y, rows = {}, -1.0, {}
    for zone in ("top", "mid", "bot"):
        if zone == "mid":
            rows["p"] = y - 0.3 - hp - 0.6    # p diffusions stand on yp, gate pads above
            y = rows["p"] - 0.5
        if zone == "bot":
            rows["n"] = y - 0.3               # n diffusions hang from yn, gate pads below
            y = rows["n"] - hn - 0.9
        n = 1 + max(k for (_, z), k in slots.items() if z == zone)
        for (net, z), k in slots.items():
            if z == zone:
                track[(net, z)] = y - k * TRACK
        y -= n * TRACK
    return track, rows, hp, hn, y


def place_band(track, rows):
    """Places the rows' devices and taps left to right, each at the first x where its met1
    columns are free, then a riser for each net on more than one track. Returns the items of
    each row [(device, x, width)], the p row's wells [(net, x0, x1)] (their items' span) and the
    joins [(x, y, net, zone)]: a met1 column from y down or up to the net's track in zone. A tap
    of a vdd well reaches up to vdd over the p row, one of a vddp well down to vddp between the
    rows (where the vddp sources land), one of the n row down to vss between the rows."""
    yp, yn = rows["p"], rows["n"]
    columns = [Column(x, -0.1, track[(net, "top" if net == "vdd" else "mid")], net)
               for x, net in ENTRIES]
    joins = [(x, -0.1, n, "top" if n == "vdd" else "mid") for x, n in ENTRIES]

    def fits(cols):
        return not any(a.clashes(b) for a in cols for b in columns)

    def wanted(row, dev, x):
        """The met1 columns that a device or tap at x needs, and its width."""
        if dev[0] == "tap":
            yl = (yp + 0.4) if row == "p" else (yn - 0.4)
            net = dev[1]
            return [(x + 0.205, yl, net, "top" if net == "vdd" else "mid")], 0.41
        name, w, l, s, g, dn = dev
        yb = yp if row == "p" else yn - w
        rows_ = licon_rows(yb, w)
        land = (rows_[0] if row == "p" else rows_[-1]) + 0.085
        ypad = (yb + w + 0.33 if row == "p" else yb - 0.5) + 0.085
        xs, xg, xd = device_columns(x, l)
        zg = "top" if row == "p" else "bot"
        return [(xs, land, s, "mid"), (xg, ypad, g, zg), (xd, land, dn, "mid")], 0.57 + l

    items, wells = {}, []
    for row in ("p", "n"):
        x, items[row] = ROW_START[row], []
        for k, (net, devs) in enumerate(segments(row)):
            if k:                          # the next well: its end taps WELL_GAP from this one's
                x += 2 * WELL_END + WELL_GAP - 0.35
            first = len(items[row])
            for unit in with_taps(devs, net):
                group = unit if isinstance(unit, list) else [unit]
                while True:
                    x = round(x, 2)
                    want, spots, xi = [], [], x
                    for dev in group:
                        cols_, width = wanted(row, dev, xi)
                        want += cols_
                        spots.append((dev, xi, width))
                        xi += width + 0.35
                    cols = [Column(xw, yw, track[(n, z)], n) for xw, yw, n, z in want]
                    free = not any(xs < b + 0.5 and xs + w_ > a - 0.5
                                   for _, xs, w_ in spots for a, b in RISER_GAPS)
                    if free and fits(cols):
                        break
                    x += 0.01
                columns += cols
                joins += want
                items[row] += spots
                x = xi
            if row == "p":
                its = items[row][first:]
                wells.append((net, its[0][1], its[-1][1] + its[-1][2]))
    # nets on more than one track: a met1 riser at the free x nearest their joins' mean joins them
    for net in sorted(set(n for n, _ in track)):
        zones = [z for (n, z) in track if n == net]
        if len(zones) < 2:
            continue
        ys = [track[(net, z)] for z in zones]
        mean = sum(j[0] for j in joins if j[2] == net) / max(1, sum(j[2] == net for j in joins))
        for x in [round(mean + sign * k * 0.01, 2) for k in range(0, 6000) for sign in (1, -1)]:
            col = Column(x, max(ys), min(ys), net)
            if fits([col]):
                break
        columns.append(col)
        joins += [(x, max(ys), net, z) for z in zones]
    return items, wells, joins


def spans_of(joins):
    """Each track's x span: from its leftmost via to its rightmost."""
    spans = {}
    for x, _, net, zone in joins:
        a, b = spans.get((net, zone), (x, x))
        spans[(net, zone)] = (min(a, x), max(b, x))
    return spans


def conflicts_of(spans):
    """Pairs of tracks of one channel whose spans come within TRACK_GAP of each other in x."""
    out = set()
    for (n, z), (a, b) in spans.items():
        for (m, y), (c, e) in spans.items():
            if z == y and n < m and a - e < TRACK_GAP and c - b < TRACK_GAP:
                out.add((z, n, m))
    return out


def track_groups(zone):
    """A channel's nets in the groups that keep their order from the top: in the middle channel
    the nets reached from above only (the p row, the array), then those reached from both sides,
    then those from the n row only, so the p row's columns down and the n row's up overlap in y
    as little as they can; the gate channels are one group. Each group in TRACKS order."""
    nets = TRACKS[zone]
    if zone != "mid":
        return [nets]
    above = {n for _, _, _, s, _, dn in devices(P_ROW) for n in (s, dn)} | \
        {n for _, n in ENTRIES}
    below = {n for _, _, _, s, _, dn in devices(N_ROW) for n in (s, dn)}
    return [[n for n in nets if n in above and n not in below],
            [n for n in nets if n in above and n in below],
            [n for n in nets if n in below and n not in above]]


def pack_tracks(spans, conflicts):
    """Each group of a channel onto as few tracks as the conflicts allow, the groups one under
    the other: the nets in TRACKS order, each to the first track of its group that holds no net
    it conflicts with."""
    slots = {}
    for zone in TRACKS:
        base = 0
        for nets in track_groups(zone):
            base += pack_group([n for n in nets if (n, zone) in spans], zone, conflicts, slots, base)
    return slots


def pack_group(nets, zone, conflicts, slots, base):
    """One group of a channel's nets onto as few tracks as the conflicts allow, from track base
    on: each net, in order, to the first track that holds no net it conflicts with (into slots);
    returns the number of tracks the group took."""
    held = []
    for n in nets:
        k = next((k for k, ms in enumerate(held)
                  if not any((zone, min(n, m), max(n, m)) in conflicts for m in ms)), len(held))
        if k == len(held):
            held.append([])
        held[k].append(n)
        slots[(n, zone)] = base + k
    return len(held)


def plan_band():
    """Track slots, geometry and placement of the band. Placement depends on where the tracks
    lie and packing on where the devices lie: the spans of each placement add their conflicts to
    those already seen, and the band is packed again, until a packing holds for the placement it
    gave (the conflicts only grow, so this ends); failing that, one track a net."""
    alone = {(n, z): i for z, nets in TRACKS.items() for i, n in enumerate(nets)}
    slots, conflicts = alone, set()
    for _ in range(40):
        geometry = band_geometry(slots)
        items, wells, joins = place_band(*geometry[:2])
        spans = spans_of(joins)
        unused = [key for key in slots if key not in spans]
        if unused:
            raise SystemExit(f"tracks with no via: {unused}")
        seen = conflicts_of(spans)
        if slots is not alone and all(slots[(n, z)] != slots[(m, z)] for z, n, m in seen):
            return geometry, items, wells, joins, spans
        conflicts |= seen
        slots = pack_tracks(spans, conflicts)
    geometry = band_geometry(alone)
    items, wells, joins = place_band(*geometry[:2])
    return geometry, items, wells, joins, spans_of(joins)


def hvt_regions(its):
    """The x spans of hvtp over the p row's items [(device, x, width)]: each run of HVT devices,
    with the taps between them, HVTP_ENC past its end diffusions (signoff's DRC judges hvtp)."""
    runs, run = [], None
    for dev, x, w in its:
        if dev[0] in HVT:
            run = [x, x + w] if run is None else [run[0], x + w]
        elif dev[0] != "tap" and run is not None:
            runs.append(run)
            run = None
    if run is not None:
        runs.append(run)
    return [(round(a - HVTP_ENC, 3), round(b + HVTP_ENC, 3)) for a, b in runs]


def draw_band(d, c):
    """The band under the array. Returns the met2 tracks {(net, zone): y}, their x spans and the
    band's lower edge."""
    (track, rows, hp, hn, bottom), items, wells, joins, spans = plan_band()
    yp, yn = rows["p"], rows["n"]

    def well_of(row, xi):
        return next((k for k, (_, a, b) in enumerate(wells) if a <= xi <= b), None) \
            if row == "p" else 0

    for row in ("p", "n"):
        its = items[row]
        # draw the row; each item's implant reaches halfway to its neighbours in its well, 0.3
        # past the well's end items
        for i, (dev, xi, wi) in enumerate(its):
            k = well_of(row, xi)
            before = i and well_of(row, its[i - 1][1]) == k
            after = i + 1 < len(its) and well_of(row, its[i + 1][1]) == k
            left = (its[i - 1][1] + its[i - 1][2] + xi) / 2 if before else xi - 0.3
            right = (xi + wi + its[i + 1][1]) / 2 if after else xi + wi + 0.3
            left, right = round(left * 200) / 200, round(right * 200) / 200
            tap = dev[0] == "tap"
            if row == "p":
                y0, y1 = yp - 0.13, yp + hp + 0.13
                d.box(c, NSDM if tap else PSDM, left, y0, right, y1)
                if tap:
                    draw_tap(d, c, "n", xi, yp + 0.215, 0.37, up=True)
                else:
                    draw_mos(d, c, "p", xi, yp, dev[1], dev[2])
            else:
                y0, y1 = yn - hn - 0.13, yn + 0.13
                d.box(c, PSDM if tap else NSDM, left, y0, right, y1)
                if tap:
                    draw_tap(d, c, "p", xi, yn - 0.585, 0.37, up=True)
                else:
                    draw_mos(d, c, "n", xi, yn - dev[1], dev[1], dev[2])
    # the p row's n-wells, each WELL_END past its end taps
    for _, a, b in wells:
        d.box(c, NWELL, a - WELL_END, yp - 0.45, b + WELL_END, yp + hp + 0.3)
    # hvtp over the hvt PMOS: one region for each run of them (taps do not end a run)
    for a, b in hvt_regions(items["p"]):
        d.box(c, HVTP, a, yp - HVTP_ENC, b, yp + hp + HVTP_ENC)
    draw_tracks(d, c, joins, track, spans)
    return track, spans, bottom


def draw_tracks(d, c, joins, track, spans):
    """The met1 columns, each with a via on its net's track, and the met2 tracks over their spans."""
    for x, y0, net, zone in joins:
        yt = track[(net, zone)]
        col = Column(x, y0, yt, net)
        d.box(c, MET1, x - PAD, col.y0, x + PAD, col.y1)
        d.box(c, VIA1, x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
    for (net, zone), (a, b) in spans.items():
        yt = track[(net, zone)]
        d.box(c, MET2, a - 0.2, yt - TW / 2, b + 0.2, yt + TW / 2)


def draw_array(d, bitcell, rcell):
    c = d.ly.create_cell("array")
    for r in range(ROWS):
        for col in range(COLS):
            c.insert(db.CellInstArray(bitcell.cell_index(), place(r, col)))
        c.insert(db.CellInstArray(rcell.cell_index(), place(r, 0, X_REP)))
    # vdd: each column's met1 line runs up to one met2 strap over the array
    ys = TOP + 0.5
    for x in [col * W + W2 for col in range(COLS)] + [X_REP + W2]:
        d.box(c, MET1, x - 0.13, TOP, x + 0.13, ys + 0.385)
        d.box(c, VIA1, x - 0.075, ys + 0.075, x + 0.075, ys + 0.225)
    d.box(c, MET2, -0.16, ys, X_REP + W + 0.16, ys + 0.3)
    # vss: the array's met2 straps on every second row edge go on across to the replica column
    for r in range(0, ROWS + 1, 2):
        d.box(c, MET2, COLS * W, r * H - 0.16, X_REP, r * H + 0.16)
    # rwl: a met3 spine up the replica column, with a via to each replica cell's wordline strap
    xr = X_REP + W2
    for r in range(ROWS):
        rwl_via(d, c, xr, wordline_y(r))
    # ... and down below row 0, then left along the array's lower edge in met3 (over the band's
    # met2) to the left edge, where the decoder's replica-row driver has its met3 rwl pin (x
    # -0.75 to 0, y RWL_Y -+ 0.165 in the decoder's drawing, which abuts the array at x = 0)
    d.box(c, MET3, xr - 0.2, RWL_Y - 0.165, xr + 0.2, wordline_y(ROWS - 1) + 0.25)
    d.box(c, MET3, -0.2, RWL_Y - 0.165, xr + 0.2, RWL_Y + 0.165)
    track, spans, bottom = draw_band(d, c)
    # ports
    for col in range(COLS):
        xb, xbb = bitline_x(col)
        d.label(c, MET1, f"bl{col}", xb, TOP - 0.8)
        d.label(c, MET1, f"blb{col}", xbb, TOP - 0.8)
    for r in range(ROWS):
        d.label(c, MET2, f"wl{r}", 0.3, wordline_y(r))
    d.label(c, MET3, "rwl", 0.1, RWL_Y)
    d.label(c, MET1, "rbl", X_REP + 1.225, TOP - 0.8)
    d.label(c, MET1, "rblb", X_REP + W - 1.225, TOP - 0.8)
    d.label(c, MET2, "vdd", 0.3, ys + 0.15)
    d.label(c, MET2, "vss", 0.3, 0.0)
    for net in ("sen_b", "pch_b", "rsel0_b", "rsel1_b", "wsel0", "wsel1", "sae", "dq7",
                "dout7", "doutb7", "vddp"):
        zone = next(z for z in ("top", "mid", "bot") if (net, z) in spans)
        a, _ = spans[(net, zone)]
        d.label(c, MET2, net, a, track[(net, zone)])
    return c


RWL_Y = -0.8               # the rwl line along the array's lower edge: the decoder's row -1 midline


def rwl_via(d, c, x, y):
    """A via2 from the met3 rwl spine down to one replica cell's met2 wordline strap."""
    d.box(c, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def write_array(path):
    d = Drawing()
    bitcell = draw_bitcell(d, "bitcell")
    rcell = draw_bitcell(d, "rcell", "rcell")
    draw_array(d, bitcell, rcell)
    d.ly.write(str(path))


# ------------------------------------------------------------------------------------------
# the header block (cells/header.spice): the pfet_01v8_hvt header from vdd to the gated rail
# vddp (W 600 L 0.25, 60 fingers of 10 um), the VDDP discharge nfet_01v8 (W 4 L 0.25) and VDDP's
# decap (30 nfet_01v8 gates W 5 L 5 on vddp, drain, source and body on vss)
# ------------------------------------------------------------------------------------------
# A rectangle HD_W x HD_H with its ports on its edges: vdd and vddp on met3 straps across the
# whole width (both side edges), hdr_off on a met1 bar across the whole width (both side edges),
# vss on a met2 strap along the lower edge. Bottom to top: the decap, five rows of six gates
# (p-taps on vss under the rows' contact strips), the discharge NMOS, the hdr_off bar, the header
# in its n-well (n-tap row on vdd along the upper edge).
#
# Current: the header carries the periphery's active current, 14-28 mA peak at wake (the in-rush
# into VDDP's ~5 pF, benches/header.sp at ss and ff) and a few mA in a cycle. The kit's figures at
# Tj 90 C (sky130_fd_sc_hd techlef): met1 and met2 2.8 mA/um average and 6.1 mA/um rms, met3 6.8
# and 14.9; mcon 0.36 mA, via1 0.29 mA, via2 0.48 mA each (average). So:
# - vdd and vddp each run across the block as a met2 strap 4.6 um wide under a met3 strap of the
#   same width, joined by via2 on a 0.6 um grid (448 a strap): 4.6 x (2.8 + 6.8) = 44 mA average
#   from one side edge, over the 28 mA peak; the rms limit alone (4.6 x (6.1 + 14.9) = 97 mA) is
#   far over it.
# - each of the 61 drain and source strips is a met1 strip 0.26 um wide up its 10 um finger edge,
#   on ~27 mcon and ~29 licon, with 14 via1 (4.1 mA) up to its own strap: a strip carries two
#   fingers' share, 0.93 mA at the 28 mA peak, 0.2 mA at 5 mA (met1 0.26 um: 0.73 mA average,
#   1.6 mA rms).
# - VDDP's decap takes most of the in-rush: six met2 risers 1.0 um wide from the vddp strap down
#   to its three gate bars (3 via1 each a bar), six vss risers to the p-tap bars under the rows;
#   the in-rush is a ~10 ns event at wake, its average nil.
HD_NF, HD_WF, HD_L = 60, 10.0, 0.25   # header fingers: 60 x W 10 L 0.25
SDW = 0.29                 # a drain or source strip between two gates: licon 0.17, 0.06 each side
HD_X0 = 0.5                # the header's diffusion from the left edge
HD_PW = HD_NF * (HD_L + SDW) + SDW    # its width: 32.69
HD_W = round(2 * HD_X0 + HD_PW, 3)    # the block's width
DC_N, DC_ROWS, DC_W, DC_L = 6, 5, 5.0, 5.0   # decap: five rows of six gates W 5 L 5
DC_RW = DC_N * DC_L + (DC_N + 1) * SDW       # a decap row's width: 32.03
DC_X0 = round((HD_W - DC_RW) / 2, 3)
DIS_W, DIS_L = 4.0, 0.25   # the VDDP discharge
PAD_GAP = 0.83             # between two decap rows whose gates meet over one vddp bar
TAP_SP = 0.34              # diffusion to a tap strip
TAP_H = 0.41               # tap strip height
STRAP_GAP = 0.4            # between the vddp and vdd straps


def snap(v):
    return round(v / 0.005) * 0.005


def cuts(a, b, size, space, margin):
    """Lower edges of as many cuts of size at pitch size + space as fit in a .. b with margin at
    each end, centred (the first one on the 5 nm grid)."""
    n = max(1, int((b - a - 2 * margin + space + 1e-9) // (size + space)))
    first = snap(a + (b - a - n * size - (n - 1) * space) / 2)
    return [round(first + i * (size + space), 3) for i in range(n)]


def sd_strip(d, c, x, y0, y1):
    """A drain or source strip at x (0.29 wide) on a diffusion y0 .. y1: licon and mcon up it,
    li, and a met1 strip 0.26 wide over the mcon."""
    xc = x + SDW / 2
    lic = cuts(y0, y1, 0.17, 0.17, 0.06)
    for y in lic:
        d.box(c, LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
    mc = cuts(y0, y1, 0.17, 0.19, 0.06)
    d.box(c, LI, xc - 0.085, min(lic[0] - 0.08, mc[0]), xc + 0.085, max(lic[-1] + 0.25, mc[-1] + 0.17))
    for y in mc:
        d.box(c, MCON, xc - 0.085, y, xc + 0.085, y + 0.17)
    d.box(c, MET1, xc - 0.13, mc[0] - 0.06, xc + 0.13, mc[-1] + 0.23)
    return xc


def contact_bar(d, c, x0, x1, y):
    """A row of licon (y .. y + 0.17) along x0 .. x1 (0.06 inside its ends) under an li bar, and
    mcon along the bar (the met1 over them is the caller's)."""
    lic = cuts(x0, x1, 0.17, 0.17, 0.06)
    for x in lic:
        d.box(c, LICON, x, y, x + 0.17, y + 0.17)
    d.box(c, LI, lic[0] - 0.08, y, lic[-1] + 0.25, y + 0.17)
    for x in cuts(lic[0] - 0.08, lic[-1] + 0.25, 0.17, 0.19, 0.0):
        d.box(c, MCON, x, y, x + 0.17, y + 0.17)
    return lic


def via1_grid(d, c, x0, x1, y0, y1):
    """via1 over the overlap x0 .. x1, y0 .. y1 of a met1 and a met2 shape (enclosure 0.085)."""
    n = 0
    for x in cuts(x0, x1, 0.15, 0.17, 0.085):
        for y in cuts(y0, y1, 0.15, 0.17, 0.085):
            d.box(c, VIA1, x, y, x + 0.15, y + 0.15)
            n += 1
    return n


def via2_grid(d, c, x0, x1, y0, y1, space=0.4):
    n = 0
    for x in cuts(x0, x1, 0.2, space, 0.1):
        for y in cuts(y0, y1, 0.2, space, 0.1):
            d.box(c, VIA2, x, y, x + 0.2, y + 0.2)
            n += 1
    return n


def p_tap_row(d, c, x0, x1, y):
    """A p-tap strip y .. y + TAP_H under a vss met1 bar 0.05 past it."""
    d.box(c, TAP, x0, y, x1, y + TAP_H)
    d.box(c, PSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_H + 0.125)
    contact_bar(d, c, x0, x1, y + (TAP_H - 0.17) / 2)
    d.box(c, MET1, x0, y - 0.05, x1, y + TAP_H + 0.05)


def draw_header(d):
    """The header block; returns its cell and its height."""
    c = d.ly.create_cell("header")
    # --- decap: rows of six gates on one diffusion each, seven contact strips on vss. Odd rows
    # (1, 3, 5 from the bottom) have their strips' met1 down to the p-tap bar under them and
    # their gates' contacts above; even rows the other way, so rows 1-2 and 3-4 share a vddp
    # bar between them (their gates one poly) and rows 2-3 and 4-5 a p-tap bar on vss
    y = 0.125                           # the lowest p-tap's p+ implant on the lower edge
    taps = [y]                          # lower edges of the p-tap strips
    rows = []
    y += TAP_H + TAP_SP
    for k in range(DC_ROWS):
        rows.append(y)
        y += DC_W
        if k % 2 == 0 and k + 1 < DC_ROWS:
            y += PAD_GAP
        elif k + 1 < DC_ROWS:
            taps.append(y + TAP_SP)
            y += 2 * TAP_SP + TAP_H
    xg = [round(DC_X0 + SDW + j * (DC_L + SDW), 3) for j in range(DC_N)]    # gate left edges
    xs = [round(DC_X0 + j * (DC_L + SDW), 3) for j in range(DC_N + 1)]      # strip left edges
    for t in taps:
        p_tap_row(d, c, DC_X0, DC_X0 + DC_RW, t)
    vddp_bars = []
    for k, yb in enumerate(rows):
        yt = yb + DC_W
        d.box(c, DIFF, DC_X0, yb, DC_X0 + DC_RW, yt)
        d.box(c, NSDM, DC_X0 - 0.125, yb - 0.125, DC_X0 + DC_RW + 0.125, yt + 0.125)
        down = k % 2 == 0
        tap = taps[k // 2] if down else taps[k // 2 + 1]
        for x in xs:
            m1 = (tap, yt - 0.06 - 0.0) if down else (yb + 0.06, tap + TAP_H)
            sd_strip(d, c, x, yb, yt)
            d.box(c, MET1, x + SDW / 2 - 0.13, m1[0], x + SDW / 2 + 0.13, m1[1])
        if down:                        # gates' contacts above this row
            ylic = yt + 0.33
            top = rows[k + 1] + DC_W + 0.13 if k + 1 < DC_ROWS else ylic + 0.25
            for x in xg:
                d.box(c, POLY, x, yb - 0.13, x + DC_L, top)
                for xl in cuts(x, x + DC_L, 0.17, 0.17, 0.08):
                    d.box(c, LICON, xl, ylic, xl + 0.17, ylic + 0.17)
            d.box(c, NPC, DC_X0, ylic - 0.1, DC_X0 + DC_RW, ylic + 0.27)
            d.box(c, LI, xg[0] + 0.0, ylic, xg[-1] + DC_L, ylic + 0.17)
            for xm in cuts(xg[0], xg[-1] + DC_L, 0.17, 0.19, 0.0):
                d.box(c, MCON, xm, ylic, xm + 0.17, ylic + 0.17)
            bar = (ylic - 0.06, ylic + 0.23)
            d.box(c, MET1, DC_X0, bar[0], DC_X0 + DC_RW, bar[1])
            vddp_bars.append(bar)
    t5 = rows[-1] + DC_W
    # --- the VDDP discharge: W 4 across x, its gate along x, drain (vddp) below on the top vddp
    # bar, source (vss) above; its gate's pad right of it, in met1 up to the hdr_off bar
    xd0, xd1 = DC_X0 + 0.1, DC_X0 + 0.1 + DIS_W
    yd = snap(t5 + 0.85)
    d.box(c, DIFF, xd0, yd, xd1, yd + 2 * SDW + DIS_L)
    d.box(c, NSDM, xd0 - 0.125, yd - 0.125, xd1 + 0.125, yd + 2 * SDW + DIS_L + 0.125)
    contact_bar(d, c, xd0, xd1, yd + 0.06)                          # drain
    d.box(c, MET1, xd0, vddp_bars[-1][0], xd1, yd + 0.29)
    ysrc = yd + SDW + DIS_L
    contact_bar(d, c, xd0, xd1, ysrc + 0.06)                        # source
    src = (ysrc + 0.005, ysrc + 0.295)
    d.box(c, MET1, xd0, src[0], xd1, src[1])
    yg = yd + SDW
    xp = xd1 + 0.33                                                 # gate pad's licon
    d.box(c, POLY, xd0 - 0.13, yg, xp + 0.25, yg + DIS_L)
    ypc = snap(yg + DIS_L / 2 - 0.085)
    d.box(c, POLY, xd1 + 0.2, ypc - 0.05, xp + 0.25, ypc + 0.22)
    d.box(c, LICON, xp, ypc, xp + 0.17, ypc + 0.17)
    d.box(c, NPC, xp - 0.1, ypc - 0.1, xp + 0.27, ypc + 0.27)
    d.box(c, LI, xp - 0.08, ypc - 0.05, xp + 0.25, ypc + 0.22)
    d.box(c, MCON, xp, ypc, xp + 0.17, ypc + 0.17)
    # --- the header: 60 fingers, strip 0 (left) a source; sources on vdd, drains on vddp
    yp = snap(yd + 2 * SDW + DIS_L + 0.77)
    ytop = yp + HD_WF
    x0 = HD_X0
    d.box(c, DIFF, x0, yp, x0 + HD_PW, ytop)
    d.box(c, PSDM, x0 - 0.125, yp - 0.125, x0 + HD_PW + 0.125, ytop + 0.17)
    d.box(c, HVTP, x0 - 0.18, yp - 0.18, x0 + HD_PW + 0.18, ytop + 0.18)
    # the hdr_off bar under the fingers: poly, licon at each finger, li, mcon, met1 across the block
    ylg = yp - 0.5
    d.box(c, POLY, x0 + SDW - 0.1, ylg - 0.08, x0 + HD_PW - SDW + 0.1, ylg + 0.25)
    d.box(c, NPC, x0 + SDW - 0.2, ylg - 0.1, x0 + HD_PW - SDW + 0.2, ylg + 0.27)
    gx = [round(x0 + SDW + i * (HD_L + SDW), 3) for i in range(HD_NF)]
    for x in gx:
        d.box(c, POLY, x, ylg, x + HD_L, ytop + 0.13)
        xl = snap(x + HD_L / 2 - 0.085)
        d.box(c, LICON, xl, ylg, xl + 0.17, ylg + 0.17)
    d.box(c, LI, gx[0] - 0.05, ylg, gx[-1] + HD_L + 0.05, ylg + 0.17)
    for xm in cuts(gx[0], gx[-1] + HD_L, 0.17, 0.19, 0.0):
        d.box(c, MCON, xm, ylg, xm + 0.17, ylg + 0.17)
    hbar = (ylg - 0.06, ylg + 0.23)
    d.box(c, MET1, 0, hbar[0], HD_W, hbar[1])
    d.box(c, MET1, xp + 0.085 - 0.13, ypc - 0.06, xp + 0.085 + 0.13, hbar[1])   # discharge gate
    # the n-tap row along the upper edge, on vdd
    ynt = ytop + TAP_SP
    d.box(c, TAP, x0, ynt, x0 + HD_PW, ynt + TAP_H)
    d.box(c, NSDM, x0 - 0.125, ytop + 0.17, x0 + HD_PW + 0.125, ynt + TAP_H + 0.125)
    contact_bar(d, c, x0, x0 + HD_PW, ynt + (TAP_H - 0.17) / 2)
    ntbar = (ynt - 0.05, ynt + TAP_H + 0.05)
    d.box(c, MET1, x0, ntbar[0], x0 + HD_PW, ntbar[1])
    hd_h = round(ynt + TAP_H + 0.2, 3)  # the n-well's upper edge is the block's
    d.box(c, NWELL, x0 - 0.2, yp - 0.2, x0 + HD_PW + 0.2, hd_h)
    # straps: vddp over the fingers' lower half, vdd over the upper half, met2 under met3
    s_vddp = (yp + 0.2, yp + HD_WF / 2 - STRAP_GAP / 2)
    s_vdd = (yp + HD_WF / 2 + STRAP_GAP / 2, ytop - 0.2)
    for s in (s_vddp, s_vdd):
        d.box(c, MET2, 0, s[0], HD_W, s[1])
        d.box(c, MET3, 0, s[0], HD_W, s[1])
        via2_grid(d, c, 0, HD_W, s[0], s[1])
    for s in range(HD_NF + 1):
        xsd = round(x0 + s * (HD_L + SDW), 3)
        source = s % 2 == 0
        xc = xsd + SDW / 2
        sd_strip(d, c, xsd, yp, ytop)
        if source:                      # up to the n-tap bar
            d.box(c, MET1, xc - 0.13, yp + 0.06, xc + 0.13, ntbar[1])
        strap = s_vdd if source else s_vddp
        via1_grid(d, c, xc - 0.13, xc + 0.13, strap[0], strap[1])
    # risers over the decap: vss (even) and vddp (odd) met2 columns 1.0 um wide, twelve across
    d.box(c, MET2, 0, 0, HD_W, taps[0] + TAP_H + 0.05)                 # vss along the lower edge
    via1_grid(d, c, DC_X0, DC_X0 + DC_RW, taps[0] - 0.05, taps[0] + TAP_H + 0.05)
    pitch = HD_W / 12
    for k in range(12):
        xa = 1.0 if k == 0 else snap(pitch * (k + 0.5) - 0.5)
        xb = xa + 1.0
        if k % 2 == 0:                  # vss: from the lower strap to the p-tap bars (and the first
            y1 = src[1] if k == 0 else taps[-1] + TAP_H + 0.05      # one to the discharge source)
            d.box(c, MET2, xa, taps[0], xb, y1)
            for t in taps[1:]:
                via1_grid(d, c, xa, xb, t - 0.05, t + TAP_H + 0.05)
            if k == 0:
                via1_grid(d, c, xa, xb, *src)
        else:                           # vddp: from the lowest gate bar up into the vddp strap
            d.box(c, MET2, xa, vddp_bars[0][0], xb, s_vddp[0] + 0.5)
            for bar in vddp_bars:
                via1_grid(d, c, xa, xb, *bar)
    # ports on the edges
    d.label(c, MET3, "vdd", 0.3, (s_vdd[0] + s_vdd[1]) / 2)
    d.label(c, MET3, "vddp", 0.3, (s_vddp[0] + s_vddp[1]) / 2)
    d.label(c, MET1, "hdr_off", 0.3, (hbar[0] + hbar[1]) / 2)
    d.label(c, MET2, "vss", 0.3, taps[0] + TAP_H / 2)
    return c, hd_h


def write_header(path):
    d = Drawing()
    c, h = draw_header(d)
    d.ly.write(str(path))
    return c, h
# the row decoder (cells/decoder.spice), pitch-matched to the array's rows
# ------------------------------------------------------------------------------------------
# The decoder's right edge is x = 0 and its rows are the array's: placed at the origin beside
# the array block (also at the origin), it abuts the array's left edge and each row's met2
# wordline output lands on that row's met2 wordline (wordline_y). Every device is drawn with
# its gate across x and its width along x, so a row's height holds a device's contacts and gate
# and its width can grow: each row is a line of diffusion columns, n-wells up the block in
# two columns. Row r is mirrored in y when r is odd, as the array's cells are: local y 0 lies on
# the rows' shared edge (3.2 um apart), where the sources sit, shared with the mirrored
# neighbour. Left to right: the met2 rails (pa0-3, pb0-3, en_b, the address lines and wl_en),
# the NOR3's input pads, its NMOS (vss | pa | s | pb | vss | en_b | s up the row), n-well 1 with
# its PMOS stack (vddp | pa | pb | en_b | s, the series nodes not contacted) and the first
# inverter's PMOS, the first inverter's NMOS, the driver's NMOS, n-well 2 with the driver's PMOS
# (two fingers stacked up the row: source | gate | wl | gate | source), the slp clamp and the
# met1 slp rail. The replica row (row -1, under row 0) is a row like the others with both
# predecode inputs on vss; under it the enable driver, the eight predecode NAND2s and the four
# address inverters, one a slot of 1.6 um, in the NOR's columns, with tap slots between them.
# Every wire within a row is li (the wordline then goes up to met2 for the edge); supplies are
# met1 lines up the columns; the inputs reach their pads by met1 taps from the met2 rails.
# x of the columns (left, right); every device's width lies along x
XN_R = -11.42                             # the NOR's and the predecode's NMOS end here
XP_L = -10.82                             # the NOR's and the predecode's PMOS start here
N_NOR = (XN_R - 0.42, XN_R)               # NOR3 NMOS, W 0.42 (each of three)
P_NOR = (XP_L, XP_L + 1.26)               # NOR3 PMOS stack, W 1.26
P_INV = (-8.60, -7.50)                    # first inverter, PMOS W 1.1
N_INV = (-6.90, -6.35)                    # first inverter, NMOS W 0.55
N_DRV = (-5.65, -4.90)                    # driver NMOS, two stacked fingers of 0.75 (W 1.5)
P_DRV = (-4.29, -2.79)                    # driver PMOS, two stacked fingers of 1.5 (W 3.0)
N_CLAMP = (-1.79, -0.95)                  # slp clamp, W 0.84
NWELL1 = (XP_L - 0.24, -7.25)             # the NOR's, first inverter's and predecode's PMOS
NWELL2 = (P_DRV[0] - 0.25, P_DRV[1] + 0.25)
X_INV_PAD = -9.05                         # the first inverter's gate pad (s)
X_SB_PAD = -5.95                          # the driver's gate pad (sb), on its two gates' joint
X_SLP = -0.67                             # the slp rail (met1) over the clamp's gate pad
X_WL_VIA = -2.29                          # where each wordline goes up to met2
# met1 supply lines up the columns: vss over the NMOS, vddp over the PMOS
VSS_X = {"nor": -11.63, "inv": -6.625, "drv": -5.275, "clamp": -1.37}
VDDP_X = {"nor": -10.40, "inv": -8.05, "drv": -3.54}
# local y of the NOR's contact rows and gates, 0.43 apart (gate 0.15, licon 0.17, 0.055 between)
C_ROWS = (0.0, 0.46, 0.89, 1.32)
G_ROWS = (0.245, 0.675, 1.105)
# met2 rails, right to left from X_RAIL0, 0.46 apart, one track each; the lines a3, a3b, a4, a4b
# run only up to the pb NAND2s and pa0..pa3 only down to the pa NAND2s above them, so each pair
# shares a track (draw_decoder checks that their spans do not meet)
RAIL_TRACKS = [["en_b"], ["pa0", "a3"], ["pa1", "a3b"], ["pa2", "a4"], ["pa3", "a4b"],
               ["pb0"], ["pb1"], ["pb2"], ["pb3"], ["a1"], ["a1b"], ["a2"], ["a2b"], ["wl_en"]]
RAILS = [n for t in RAIL_TRACKS for n in t]
X_RAIL0 = -13.8
RAIL_PITCH = 0.46
EN_B_GAP = 0.9             # en_b, the one rail that moves with wl_en, stands apart from the rest
DEC_PINS = ["a1", "a2", "a3", "a4", "wl_en"]
# the slots under the replica row, top to bottom: (kind, inputs, output)
PREDECODE = [("tap",), ("enb", ["wl_en"], "en_b"),
             ("nand", ["a1b", "a2b"], "pa0"), ("nand", ["a1", "a2b"], "pa1"),
             ("nand", ["a1b", "a2"], "pa2"), ("nand", ["a1", "a2"], "pa3"),
             ("nand", ["a3b", "a4b"], "pb0"), ("nand", ["a3", "a4b"], "pb1"),
             ("nand", ["a3b", "a4"], "pb2"), ("nand", ["a3", "a4"], "pb3"), ("tap",),
             ("inv", ["a1"], "a1b"), ("inv", ["a2"], "a2b"), ("inv", ["a3"], "a3b"),
             ("inv", ["a4"], "a4b"), ("tap",)]
# (NMOS W, PMOS W) of the predecode's gates (cells/decoder.spice)
SLOT_W = {"nand": (0.84, 0.84), "inv": (0.42, 0.84), "enb": (1.5, 3.0)}


def rail_x(net):
    k = next(i for i, t in enumerate(RAIL_TRACKS) if net in t)
    return X_RAIL0 - (0 if k == 0 else EN_B_GAP + RAIL_PITCH * (k - 1))


class Rows:
    """Draws in row r's local frame: x as it is, y from the row's shared edge (mirrored rows
    count down from their upper edge)."""

    def __init__(self, d, c):
        self.d, self.c = d, c
        self.taps = {n: [] for n in RAILS}       # y of each rail's vias

    @staticmethod
    def y(r, ly):
        return r * H + ly if r % 2 == 0 else (r + 1) * H - ly

    def box(self, r, ld, x0, ly0, x1, ly1):
        self.d.box(self.c, ld, x0, self.y(r, ly0), x1, self.y(r, ly1))

    def diff(self, r, x, ly0, ly1):
        self.box(r, DIFF, x[0], ly0, x[1], ly1)

    def contacts(self, r, x, ly, mcons=(), reach=()):
        """A contact row across column x at local y: licons 0.34 apart (0.06 or more of
        diffusion past the end ones), li over them 0.08 past the ends (and on to each x in
        reach and mcons), an mcon at each x in mcons."""
        w = x[1] - x[0]
        n = max(1, int((w - 0.12 + 0.17 + 1e-9) / 0.34))
        first = round((x[0] + (w - (0.34 * n - 0.17)) / 2) * 200) / 200
        for i in range(n):
            xl = first + 0.34 * i
            self.box(r, LICON, xl, ly - 0.085, xl + 0.17, ly + 0.085)
        a, b = first - 0.08, first + 0.34 * (n - 1) + 0.17 + 0.08
        for xm in list(mcons) + list(reach):
            a, b = min(a, xm - 0.085), max(b, xm + 0.085)
        self.box(r, LI, a, ly - 0.085, b, ly + 0.085)
        for xm in mcons:
            self.box(r, MCON, xm - 0.085, ly - 0.085, xm + 0.085, ly + 0.085)

    def gate(self, r, x0, x1, ly):
        self.box(r, POLY, x0, ly - 0.075, x1, ly + 0.075)

    def pad(self, r, x, ly, li="h"):
        """A poly contact at (x, ly): poly 0.33 x 0.27, li 0.08 past the licon in x ("h") or
        in y ("v"). The npc over it is drawn by the caller."""
        self.box(r, POLY, x - 0.165, ly - 0.135, x + 0.165, ly + 0.135)
        self.box(r, LICON, x - 0.085, ly - 0.085, x + 0.085, ly + 0.085)
        if li == "h":
            self.box(r, LI, x - 0.165, ly - 0.085, x + 0.165, ly + 0.085)
        else:
            self.box(r, LI, x - 0.085, ly - 0.175, x + 0.085, ly + 0.175)

    def mcon_m1(self, r, x, ly, to=None):
        """An mcon at (x, ly) with its met1, run left to x = to (a rail's via) if given."""
        self.box(r, MCON, x - 0.085, ly - 0.085, x + 0.085, ly + 0.085)
        x0 = x - 0.145 if to is None else to - 0.16
        self.box(r, MET1, x0, ly - 0.13, x + 0.145, ly + 0.13)

    def tap_to(self, r, net, x, ly):
        """A met1 tap from the pad at x to rail net, with its via1."""
        self.mcon_m1(r, x, ly, rail_x(net))
        self.taps[net].append(self.y(r, ly))

    def implant(self, r, ld, x, hi=1.6):
        self.box(r, ld, x[0] - 0.125, -0.27, x[1] + 0.125, hi)


def draw_row(rw, r, pa, pb, out_layer=MET2):
    """One wordline row: NOR3 (pa, pb, en_b), two inverters, the slp clamp. pa or pb None:
    that gate on vss (the replica row)."""
    x_b = N_NOR[0] - 0.3                    # the pb pad, nearest the NMOS
    x_a = x_b - 0.52                        # the pa and en_b pads, staggered
    c0, c1, c2, c3 = C_ROWS
    # NOR3 NMOS: vss | pa | s | pb | vss | en_b | s
    rw.diff(r, N_NOR, -0.145, c3 + 0.125)
    rw.contacts(r, N_NOR, c0, mcons=[VSS_X["nor"]])
    rw.contacts(r, N_NOR, c2, mcons=[VSS_X["nor"]])
    x_s = XN_R + 0.145                      # s runs up the gap between the NOR's NMOS and PMOS
    rw.contacts(r, N_NOR, c1, reach=[x_s + 0.17])
    rw.box(r, LI, x_s, c1 - 0.085, x_s + 0.17, c3 + 0.085)
    # NOR3 PMOS stack: vddp | pa | m1 | pb | m2 | en_b | s (m1, m2 not contacted)
    rw.diff(r, P_NOR, -0.145, c3 + 0.125)
    rw.contacts(r, P_NOR, c0, mcons=[VDDP_X["nor"]])
    # s: the NMOS's upper row, the stack's drain and on to the first inverter's pad
    rw.contacts(r, N_NOR, c3, reach=[X_INV_PAD])
    rw.contacts(r, P_NOR, c3)
    rw.box(r, LI, X_INV_PAD - 0.085, G_ROWS[0], X_INV_PAD + 0.085, c3 + 0.085)
    for ly, xp in zip(G_ROWS, (x_a, x_b, x_a)):
        rw.gate(r, xp - 0.165, P_NOR[1] + 0.13, ly)
        rw.pad(r, xp, ly)
    rw.box(r, NPC, x_a - 0.185, 0.0, x_b + 0.185, G_ROWS[2] + 0.185)
    for net, ly, xp in zip((pa, pb, "en_b"), G_ROWS, (x_a, x_b, x_a)):
        if net is None:                     # the replica row: this input on vss
            rw.mcon_m1(r, xp, ly)
            rw.box(r, MET1, xp, ly - 0.13, VSS_X["nor"], ly + 0.13)
        else:
            rw.tap_to(r, net, xp, ly)
    # first inverter (s -> sb): source on the shared edge, gate, drain at 0.46
    g, dr = G_ROWS[0], C_ROWS[1]
    for x in (P_INV, N_INV):
        rw.diff(r, x, -0.145, dr + 0.125)
    rw.contacts(r, P_INV, c0, mcons=[VDDP_X["inv"]])
    rw.contacts(r, N_INV, c0, mcons=[VSS_X["inv"]])
    rw.contacts(r, P_INV, dr, reach=[X_SB_PAD])
    rw.contacts(r, N_INV, dr)
    rw.gate(r, X_INV_PAD - 0.165, N_INV[1] + 0.13, g)
    rw.pad(r, X_INV_PAD, g)
    rw.box(r, NPC, X_INV_PAD - 0.185, 0.0, X_INV_PAD + 0.185, g + 0.185)
    # driver (sb -> wl): two fingers stacked, gates at 0.5 and 1.1 joined by poly at its pad
    for x in (N_DRV, P_DRV):
        rw.diff(r, x, -0.145, 1.745)
    for ly in (0.0, 1.6):
        rw.contacts(r, N_DRV, ly, mcons=[VSS_X["drv"]])
        rw.contacts(r, P_DRV, ly, mcons=[VDDP_X["drv"]])
    for ly in (0.5, 1.1):
        rw.gate(r, X_SB_PAD - 0.075, P_DRV[1] + 0.13, ly)
    rw.box(r, POLY, X_SB_PAD - 0.075, 0.425, X_SB_PAD + 0.165, 1.175)
    rw.pad(r, X_SB_PAD, 0.8, li="v")
    rw.box(r, NPC, X_SB_PAD - 0.185, 0.615, X_SB_PAD + 0.185, 0.985)
    rw.box(r, LI, X_SB_PAD - 0.085, dr - 0.085, X_SB_PAD + 0.085, 0.8)
    # clamp (slp): source on the shared edge, gate at 0.5, drain (wl) at 0.8
    rw.diff(r, N_CLAMP, -0.145, 0.8 + 0.125)
    rw.contacts(r, N_CLAMP, c0, mcons=[VSS_X["clamp"]])
    rw.gate(r, N_CLAMP[0] - 0.13, X_SLP, 0.5)
    rw.pad(r, X_SLP, 0.5)
    rw.box(r, MCON, X_SLP - 0.085, 0.415, X_SLP + 0.085, 0.585)
    rw.box(r, NPC, X_SLP - 0.185, 0.315, X_SLP + 0.185, 0.685)
    # wl: the driver's drains and the clamp's drain on one li row, up to met2 at X_WL_VIA
    rw.contacts(r, N_DRV, 0.8, reach=[N_CLAMP[1] - 0.1])
    rw.contacts(r, P_DRV, 0.8)
    rw.contacts(r, N_CLAMP, 0.8)
    rw.box(r, MCON, X_WL_VIA - 0.085, 0.715, X_WL_VIA + 0.085, 0.885)
    rw.box(r, MET1, X_WL_VIA - 0.13, 0.635, X_WL_VIA + 0.13, 0.965)
    rw.box(r, VIA1, X_WL_VIA - 0.075, 0.725, X_WL_VIA + 0.075, 0.875)
    if out_layer == MET2:
        rw.box(r, MET2, X_WL_VIA - 0.16, 0.64, 0.0, 0.96)
    else:                                   # rwl: on to met3 at the right edge
        rw.box(r, MET2, X_WL_VIA - 0.16, 0.64, -0.215, 0.96)
        rw.box(r, VIA2, -0.5, 0.7, -0.3, 0.9)
        rw.box(r, MET3, -0.75, 0.635, 0.0, 0.965)
    # implants: each column's over the row, to the shared edge and 0.27 past it
    for x in (N_NOR, N_INV, N_CLAMP):
        rw.implant(r, NSDM, x)
    for x in (P_NOR, P_INV):
        rw.implant(r, PSDM, x)
    rw.implant(r, NSDM, N_DRV, 1.87)
    rw.implant(r, PSDM, P_DRV, 1.87)


def draw_slot(rw, r, kind, ins, out):
    """A predecode slot in the NOR's columns: NAND2 (N series, P parallel) or an inverter."""
    wn, wp = SLOT_W[kind]
    xn, xp = (XN_R - wn, XN_R), (XP_L, XP_L + wp)
    c0, c1, c2, _ = C_ROWS
    x_b = xn[0] - 0.3
    x_a = x_b - 0.52
    x_o = XN_R + 0.145                      # the output's li up the gap
    top = c2 if kind == "nand" else c1
    for x in (xn, xp):
        rw.diff(r, x, -0.145, top + 0.125)
    rw.contacts(r, xn, c0, mcons=[VSS_X["nor"]])
    rw.contacts(r, xp, c0, mcons=[VDDP_X["nor"]])
    if kind == "nand":                      # N: vss | b | n1 | a | y; P: vddp | b | y | a | vddp
        rw.contacts(r, xn, c2, reach=[x_o + 0.17])
        rw.contacts(r, xp, c1, reach=[x_o])
        rw.contacts(r, xp, c2, mcons=[VDDP_X["nor"]])
        # b next to vss and a next to y, as the schematic's series pair
        pads = [(G_ROWS[0], x_a), (G_ROWS[1], x_b)]
        ins = [ins[1], ins[0]]
    else:                                   # vss | a | y and vddp | a | y
        rw.contacts(r, xn, c1, reach=[x_o + 0.17])
        rw.contacts(r, xp, c1, reach=[x_o])
        pads = [(G_ROWS[0], x_b)]
    for (ly, x), net in zip(pads, ins):
        rw.gate(r, x - 0.165, xp[1] + 0.13, ly)
        rw.pad(r, x, ly)
        rw.tap_to(r, net, x, ly)
    rw.box(r, NPC, min(x for _, x in pads) - 0.185, 0.0, x_b + 0.185, pads[-1][0] + 0.185)
    # the output: up the gap to 1.25, back over the NMOS to its tap beside the pads
    rw.box(r, LI, x_o, c1 - 0.085, x_o + 0.17, 1.335)
    rw.box(r, LI, x_b - 0.175, 1.165, x_o + 0.17, 1.335)
    rw.tap_to(r, out, x_b, 1.25)
    rw.implant(r, NSDM, xn)
    rw.implant(r, PSDM, xp)


def draw_tap_slot(rw, r, ly, rows_too):
    """Substrate taps (vss) under the NMOS columns and n-taps (vddp) in the n-wells, on a strip
    0.41 tall at local y ly; rows_too: also under the columns that only the rows have."""
    strips = [(TAP, PSDM, (XN_R - 1.5, XN_R - 0.13), [VSS_X["nor"]]),
              (TAP, NSDM, (XP_L + 0.22, P_INV[1] - 0.2),
               [VDDP_X["nor"]] + ([VDDP_X["inv"]] if rows_too else []))]
    if rows_too:
        strips += [(TAP, PSDM, (N_INV[0] + 0.2, N_DRV[1] - 0.2), [VSS_X["inv"], VSS_X["drv"]]),
                   (TAP, NSDM, (P_DRV[0] + 0.19, P_DRV[1] - 0.19), [VDDP_X["drv"]]),
                   (TAP, PSDM, N_CLAMP, [VSS_X["clamp"]])]
    for ld, imp, x, mcons in strips:
        rw.box(r, ld, x[0], ly - 0.205, x[1], ly + 0.205)
        rw.box(r, imp, x[0] - 0.125, ly - 0.33, x[1] + 0.125, ly + 0.33)
        rw.contacts(r, x, ly, mcons=mcons)


def draw_decoder(d):
    c = d.ly.create_cell("decoder")
    rw = Rows(d, c)
    for r in range(ROWS):
        draw_row(rw, r, f"pa{r % 4}", f"pb{r // 4}")
    draw_row(rw, -1, None, None, out_layer=MET3)
    draw_tap_slot(rw, ROWS, 0.64, True)
    r = -2
    for slot in PREDECODE:
        if slot[0] == "tap":
            # the first one under the replica row: clear of its driver's far sources
            draw_tap_slot(rw, r, 0.9 if r == -2 else 0.64 if r % 2 else 0.8, r == -2)
        else:
            draw_slot(rw, r, *slot)
        r -= 1
    bottom = min(Rows.y(r + 1, 0.0), Rows.y(r + 1, 1.6))
    top = (ROWS + 1) * H
    y_tap_top = Rows.y(ROWS, 0.64)
    y_tap_low = Rows.y(-2, 0.9)
    # n-wells: well 1 from the lowest slot to the top tap strip, well 2 over the rows' taps
    d.box(c, NWELL, NWELL1[0], bottom - 0.3, NWELL1[1], y_tap_top + 0.45)
    d.box(c, NWELL, NWELL2[0], y_tap_low - 0.45, NWELL2[1], y_tap_top + 0.45)
    # met1 supply lines up the columns, joined by met2 straps over the top tap strip
    y_vss, y_vddp = top + 0.3, top + 0.8
    lines = [(x, "vss", bottom - 0.2) for x in (VSS_X["nor"],)] + \
        [(x, "vss", y_tap_low - 0.3) for k, x in VSS_X.items() if k != "nor"] + \
        [(VDDP_X["nor"], "vddp", bottom - 0.2)] + \
        [(x, "vddp", y_tap_low - 0.3) for k, x in VDDP_X.items() if k != "nor"]
    for x, net, y0 in lines:
        yv = y_vss if net == "vss" else y_vddp
        d.box(c, MET1, x - 0.13, y0, x + 0.13, yv + 0.16)
        d.box(c, VIA1, x - 0.075, yv - 0.075, x + 0.075, yv + 0.075)
    xs = [x for x, _, _ in lines]
    for yv, net in ((y_vss, "vss"), (y_vddp, "vddp")):
        d.box(c, MET2, min(xs) - 0.2, yv - 0.16, max(xs) + 0.2, yv + 0.16)
        d.label(c, MET2, net, min(xs), yv)
    # slp: a met1 rail up the clamps' gate pads
    d.box(c, MET1, X_SLP - 0.13, Rows.y(-1, 0.5) - 0.3, X_SLP + 0.13, Rows.y(ROWS - 1, 0.5) + 0.3)
    d.label(c, MET1, "slp", X_SLP, Rows.y(-1, 0.5))
    # the met2 rails, each from its lowest via to its highest; the inputs on to the bottom
    spans = {net: (bottom if net in DEC_PINS else min(ys) - 0.2, max(ys) + 0.2)
             for net, ys in rw.taps.items()}
    for track in RAIL_TRACKS:
        for m, n in zip(track, track[1:]):
            (a0, a1), (b0, b1) = spans[m], spans[n]
            if a0 < b1 + 0.14 and b0 < a1 + 0.14:
                raise SystemExit(f"rails {m} and {n} share a track but meet")
    for net, ys in rw.taps.items():
        x = rail_x(net)
        lo, hi = spans[net]
        d.box(c, MET2, x - 0.13, lo, x + 0.13, hi)
        for y in ys:
            d.box(c, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if net in DEC_PINS:
            d.label(c, MET2, net, x, bottom + 0.2)
    # ports: the wordlines at the right edge, rwl on met3, vdd (no device: the macro's supply)
    for r in range(ROWS):
        d.label(c, MET2, f"wl{r}", -0.1, wordline_y(r))
    d.label(c, MET3, "rwl", -0.15, Rows.y(-1, 0.8))
    d.box(c, MET2, VSS_X["nor"] - 0.2, top + 1.3, VSS_X["nor"] + 0.4, top + 1.6)
    d.label(c, MET2, "vdd", VSS_X["nor"], top + 1.45)
    return c


def write_decoder(path):
    d = Drawing()
    draw_decoder(d)
    d.ly.write(str(path))


# the column slice as a tile (cells/colslice.spice's colslice): two cell columns wide, so the
# slices of a word abut under the array; bl0 blb0 bl1 blb1 enter at the top edge at the cell
# columns' bitline x, the control nets and the rails cross it edge to edge in met2, dq, dout
# and doutb leave at the bottom edge
# ------------------------------------------------------------------------------------------
TILE_W = 2 * W             # 11.68
# Rows from the top: (name, kind, gate side up, n-well net, hvt, symmetric, units). Each device
# (name, w, l, source, gate, drain) stands on its own diffusion as in the band (draw_mos); its
# source and drain leave in met1 to the channel on its contact side, its gate to the channel on
# the other, and ("tap", net) is a tap of the row's well or of the substrate. A symmetric row is
# its own mirror image about the tile's centre line, each net of a pair for the other (TILE_PAIR):
# its units are the left half from the edge inwards, and ("centre", unit) one on the centre line;
# the others (P1) are filled left to right, each unit at the first x where its met1 columns are
# free. Top to bottom:
#   P1, P2: the bitline PMOS, pfet_01v8_hvt under one hvtp region, in the vdd well (a diffusion
#     on a bitline or on sa/sab, which the read mux, open in sleep, joins to the bitlines);
#     P1 the precharge and equalisers, P2 the read mux and the latch precharge (sq3 on the
#     centre line), both landing in the channel between them, where the bitlines, sa and sab
#     have their tracks.
#   P3: the latch PMOS pair (pfet_01v8, vdd well), each half the other's mirror image, with a
#     dummy at each end of the row.
#   N1: the latch NMOS pair, the foot as two fingers (W 2.0 each, one a side), a dummy at each
#     end: gates down with the sense enable, sources and drains up with P3's.
#   N2: the write mux (L 0.25), its gates up with N1's; its bitline ends down with the drivers'.
#   N3: the output inverters' and the write driver's NMOS (dq's inverter on the centre line).
#   P4: their PMOS, in a vddp well (diffusions on vddp, dqb, wd, wdb, dout and doutb only).
# A dummy has gate, source and drain on its body's rail (vss for an nfet, vdd for a pfet in the
# vdd well), as cells/colslice.spice has it: no bias across it, no current.
TILE_ROWS = [
    ("P1", "p", True, "vdd", True, False, [
        ("tap", "vdd"), ("p0a", 0.84, 0.15, "vddp", "pch_b", "bl0"),
        ("e0", 0.42, 0.15, "bl0", "pch_b", "blb0"), ("p0b", 0.84, 0.15, "blb0", "pch_b", "vddp"),
        ("tap", "vdd"), ("p1b", 0.84, 0.15, "vddp", "pch_b", "blb1"),
        ("e1", 0.42, 0.15, "blb1", "pch_b", "bl1"), ("p1a", 0.84, 0.15, "bl1", "pch_b", "vddp"),
        ("tap", "vdd")]),
    ("P2", "p", False, "vdd", True, True, [
        ("tap", "vdd"), ("r0a", 0.84, 0.15, "bl0", "rsel0_b", "sa"),
        ("r1a", 0.84, 0.15, "bl1", "rsel1_b", "sa"), ("sq1", 0.42, 0.15, "vddp", "pch_b", "sa"),
        ("centre", ("sq3", 0.42, 0.15, "sa", "pch_b", "sab"))]),
    ("P3", "p", True, "vdd", False, True, [
        ("tap", "vdd"), ("dp1", 1.5, 0.2, "vdd", "vdd", "vdd"),
        ("sp1", 1.5, 0.2, "sa", "sab", "vddp")]),
    ("N1", "n", False, None, False, True, [
        ("tap", "vss"), ("dn1", 3.5, 0.3, "vss", "vss", "vss"),
        ("sfa", 2.0, 0.15, "vss", "sae", "foot"), ("sn1", 3.5, 0.3, "sa", "sab", "foot")]),
    ("N2", "n", True, None, False, True, [
        ("tap", "vss"), ("w0a", 1.0, 0.25, "bl0", "wsel0", "wd"),
        ("w1a", 1.0, 0.25, "bl1", "wsel1", "wd"), ("tap", "vss")]),
    ("N3", "n", False, None, False, True, [
        ("tap", "vss"), ("on1", 0.42, 0.15, "vss", "sa", "doutb"),
        ("wn2", 2.0, 0.15, "vss", "dqb", "wd"),
        ("centre", ("wn1", 0.42, 0.15, "vss", "dq", "dqb"))]),
    ("P4", "p", True, "vddp", False, True, [
        ("tap", "vddp"), ("op1", 0.84, 0.15, "vddp", "sa", "doutb"),
        ("wp2", 1.0, 0.15, "vddp", "dqb", "wd"),
        ("centre", ("wp1", 0.84, 0.15, "vddp", "dq", "dqb"))]),
]
# nets that cross the tile edge to edge on every track they have, so that abutted tiles join
TILE_THROUGH = {"pch_b", "rsel0_b", "rsel1_b", "wsel0", "wsel1", "sae", "vdd", "vddp", "vss"}
TILE_TOP = ("bl0", "blb0", "bl1", "blb1")      # ports at the top edge (met1), at bitline_x
TILE_BOTTOM = ("dq", "dout", "doutb")          # ports at the bottom edge (met3)
TILE_EDGE = 0.2            # a row's end diffusions (taps) this far in from the tile's sides
GAP_GATE = 1.0             # from a row's diffusion edge to the nearest track on its gate side
GAP_CONTACT = 0.65         # ... on its contact side
SPINE = 0.4                # met3 spine width (via2 0.2 with 0.1 each side)
SPINE_PITCH = 0.7          # least x between spines whose y ranges meet (0.3 spacing)
ENTRY_Y = -0.3             # the bitlines' met1-met2-met3 stack under the top edge
# The latch nodes sa and sab carry the sense amplifier's input: the latch decides on the split
# between them, and at tt each fF that one carries over the other shifts its offset by ~13 mV
# (failures CT1). So every row that touches them is symmetric, its right half the image of its
# left with each net of a pair for the other (sa | sab, bl0 | blb0, bl1 | blb1, wd | wdb,
# dq | dqb, dout | doutb); their spines stand at mirrored x with the same y extent, and each of
# their tracks spans the image of the other's. What is left: the bitlines enter at the cells'
# x (bl0 and bl1 outside, blb0 and blb1 inside), so a bitline's track to its mux differs from
# its partner's; and where the pair's gates cross (the latch's two gate channels) sa's track
# lies over sab's.
TILE_PAIR = {"sa": "sab", "bl0": "blb0", "bl1": "blb1", "wd": "wdb", "dq": "dqb",
             "dout": "doutb"}
TILE_PAIR.update({v: k for k, v in list(TILE_PAIR.items())})
# the order of each channel's tracks from the top, within the groups of tile_groups: the rails
# beside the latch nodes, moving nets (sae, the bitlines) a track away from them where they can be
TILE_ORDER = ["bl0", "blb0", "bl1", "blb1", "rsel0_b", "rsel1_b", "pch_b", "vdd", "vddp", "sa",
              "sab", "foot", "vss", "sae", "wsel0", "wsel1", "wd", "wdb", "dq", "dqb", "dout",
              "doutb"]


def tile_mirror(dev):
    """A unit's image about the centre line: source and drain exchanged, and each net of a pair
    for the other (the image of sp1, sa | sab | vddp, is sp2, vddp | sa | sab)."""
    if dev[0] == "tap":
        return dev
    name, w, l, s, g, dn = dev
    return (name + "m", w, l, *(TILE_PAIR.get(n, n) for n in (dn, g, s)))


def tile_units(row):
    """A row's units from left to right, a symmetric row's centre unit and mirrored half
    included."""
    units = row[6]
    if not row[5]:
        return units
    half = [u for u in units if u[0] != "centre"]
    centre = [u[1] for u in units if u[0] == "centre"]
    return half + centre + [tile_mirror(dev) for dev in reversed(half)]


def tile_unit_width(dev):
    return 0.41 if dev[0] == "tap" else 0.57 + dev[2]


def tile_geometry(slots):
    """y of each (net, channel) track, of each row's diffusion reference and the tile's lower
    edge, for track slots {(net, channel): k}. Channel i lies over row i (channel len(rows)
    under the last). A row's reference is its diffusions' lower edge when its contacts land
    below (gate up), their upper edge when they land above."""
    nrows = len(TILE_ROWS)
    track, ref, y = {}, {}, -1.0
    for ch in range(nrows + 1):
        n = 1 + max([k for (_, c), k in slots.items() if c == ch] + [-1])
        for (net, c), k in slots.items():
            if c == ch:
                track[(net, c)] = y - k * TRACK
        ylast = y - (n - 1) * TRACK if n else y + TRACK
        if ch == nrows:
            return track, ref, ylast - 0.6
        name, up = TILE_ROWS[ch][0], TILE_ROWS[ch][2]
        h = tile_row_h(TILE_ROWS[ch])
        top = ylast - (GAP_GATE if up else GAP_CONTACT)
        bot = top - h
        ref[name] = bot if up else top
        y = bot - (GAP_CONTACT if up else GAP_GATE)


def tile_row_h(row):
    """The row's height: its widest device."""
    return max(dev[1] for dev in tile_units(row) if dev[0] != "tap")


def tile_wanted(row, dev, x, ref, track):
    """The met1 columns [(x, y, net, channel)] that a unit at x needs, and its width."""
    k = [r[0] for r in TILE_ROWS].index(row[0])
    name, kind, up, _, _, _, units = row
    cc, gc = (k + 1, k) if up else (k, k + 1)       # contact and gate channels
    if dev[0] == "tap":
        yt = ref + 0.215 if up else ref - 0.585
        return [(x + 0.205, yt + 0.185, dev[1], cc)], 0.41
    _, w, l, s, g, dn = dev
    yb = ref if up else ref - w
    rows_ = licon_rows(yb, w)
    land = (rows_[0] if up else rows_[-1]) + 0.085
    ypad = (yb + w + 0.33 if up else yb - 0.5) + 0.085
    xs, xg, xd = device_columns(x, l)
    return [(xs, land, s, cc), (xg, ypad, g, gc), (xd, land, dn, cc)], 0.57 + l


def tile_place(track, ref):
    """Places the rows (the symmetric ones first, each from the centre line out, then the
    others left to right) and returns their items {row: [(device, x, width)]} and the met1 joins
    [(x, y, net, channel)]."""
    columns, joins, items = [], [], {}

    def cols_of(want):
        return [Column(xw, yw, track[(n, ch)], n) for xw, yw, n, ch in want]

    def fits(cols):
        return not any(a.clashes(b) for a in cols for b in columns)

    # the symmetric rows' centre units first, then their halves, then the other rows
    for row in TILE_ROWS:
        for unit in (row[6] if row[5] else []):
            if unit[0] == "centre":
                x = round(TILE_W / 2 - tile_unit_width(unit[1]) / 2, 3)
                cols = cols_of(tile_wanted(row, unit[1], x, ref[row[0]], track)[0])
                if not fits(cols):
                    raise SystemExit(f"tile: row {row[0]}'s centre unit clashes")
                columns.extend(cols)
    order = sorted(TILE_ROWS, key=lambda r: not r[5])
    for row in order:
        name, units = row[0], row[6]
        if row[5]:
            # the centre unit on the centre line, then the half from the middle out, each unit
            # at the first x (leftwards, 0.35 or more from its neighbour) where its columns and
            # those of its image are free
            half = [u for u in units if u[0] != "centre"]
            centre = [u[1] for u in units if u[0] == "centre"]
            placed = []
            if centre:
                wc = tile_unit_width(centre[0])
                placed.append((centre[0], round(TILE_W / 2 - wc / 2, 3)))
                edge = TILE_W / 2 - wc / 2 - 0.35
            else:
                edge = TILE_W / 2 - 0.175
            for dev in reversed(half):
                wi = tile_unit_width(dev)
                x = edge - wi
                while True:
                    x = round(x, 3)
                    xm = round(TILE_W - x - wi, 3)
                    cols = cols_of(tile_wanted(row, dev, x, ref[name], track)[0])
                    mcols = cols_of(tile_wanted(row, tile_mirror(dev), xm, ref[name], track)[0])
                    if x < TILE_EDGE:
                        raise SystemExit(f"tile: row {name}'s {dev[0]} finds no place")
                    if fits(cols) and fits(mcols) and \
                            not any(a.clashes(b) for a in cols for b in mcols):
                        break
                    x -= 0.005
                placed += [(dev, x), (tile_mirror(dev), xm)]
                columns.extend(cols + mcols)
                edge = x - 0.35
            items[name] = []
            for dev, x in sorted(placed, key=lambda t: t[1]):
                want, wi = tile_wanted(row, dev, x, ref[name], track)
                joins.extend(want)
                items[name].append((dev, x, wi))
            continue
        x, items[name] = TILE_EDGE, []
        for dev in units:
            while True:
                x = round(x, 2)
                want, wi = tile_wanted(row, dev, x, ref[name], track)
                cols = cols_of(want)
                if fits(cols):
                    break
                x += 0.01
            columns.extend(cols)
            joins.extend(want)
            items[name].append((dev, x, wi))
            x += wi + 0.35
        if x - 0.35 > TILE_W - TILE_EDGE + 1e-6:
            raise SystemExit(f"tile: row {name} runs to x {x - 0.35:.2f}, past the tile")
    return items, joins


TILE_LATCH = ("sa", "sab")   # placed as a pair: mirrored spines, mirrored tracks


def tile_spines(track, joins, bottom):
    """A met3 spine for each net with tracks in more than one channel, or with a port on an
    edge: [(net, x, y_top, y_bottom, [track y])]. The bitlines' lie at their cells' bitline x
    and start at the top edge's stack; sa's and sab's at mirrored x, sa's left, over the union
    of their y ranges; the others at the free x nearest their joins' mean."""
    spines = []
    bx = dict(zip(("bl0", "blb0"), bitline_x(0)))
    bx.update(zip(("bl1", "blb1"), bitline_x(1)))
    nets = sorted({n for n, _ in track},
                  key=lambda n: (n not in bx, n not in TILE_LATCH, n))

    def extent(net):
        ys = sorted(track[(n, c)] for (n, c) in track if n == net)
        y0, y1 = max(ys) + 0.2, min(ys) - 0.2
        if net in TILE_TOP:
            y0 = ENTRY_Y + 0.2
        if net in TILE_BOTTOM:
            y1 = bottom
        return ys, y0, y1

    def free(x, y0, y1):
        return 0.45 <= x <= TILE_W - 0.45 and not any(
            abs(x - sx) < SPINE_PITCH and y1 < sy0 + 0.3 and sy1 < y0 + 0.3
            for _, sx, sy0, sy1, _ in spines)

    for net in nets:
        if net == "sab":
            continue
        ys, y0, y1 = extent(net)
        if len(ys) + (net in TILE_TOP) + (net in TILE_BOTTOM) < 2:
            continue
        if net == "sa":
            # midway between column 0's two bitline spines (sab's between column 1's), a vddp
            # spine each side as a shield: a bitline falls in a read, and sa beside one
            # bitline's spine (0.3 um of met3 apart) took 2.1 fF from it (failures CT1)
            ysb, y0b, y1b = extent("sab")
            y0, y1 = max(y0, y0b), min(y1, y1b)
            x = round(sum(bitline_x(0)) / 2, 3)
            spines.append(("sa", x, y0, y1, ys))
            spines.append(("sab", round(TILE_W - x, 3), y0, y1, ysb))
            yv, v0, v1 = extent("vddp")
            for xs in (x - SPINE_PITCH - 0.01, x + SPINE_PITCH + 0.01):
                for xv in (round(xs, 3), round(TILE_W - xs, 3)):
                    if not free(xv, v0, v1) or v0 < y0 or v1 > y1:
                        raise SystemExit(f"tile: no shield for the latch spines at {xv}")
                    spines.append(("vddp", xv, v0, v1, yv))
            continue
        if net == "vddp" and any(sp[0] == "vddp" for sp in spines):
            continue
        if net in bx:
            x = bx[net]
            if not free(x, y0, y1):
                raise SystemExit(f"tile: spine {net} not free at {x}")
        else:
            js = [j[0] for j in joins if j[2] == net]
            mean = sum(js) / len(js)
            x = next(x for x in (round(mean + sg * k * 0.01, 2) for k in range(2000)
                                 for sg in (1, -1)) if free(x, y0, y1))
        spines.append((net, x, y0, y1, ys))
    return spines


def tile_spans(track, joins, spines):
    """Each track's x span: its vias (the met1 joins and the spine's); a through net's from edge
    to edge; sa's and sab's each the union of its own and the image of the other's."""
    spans = spans_of(joins)
    for net, x, _, _, ys in spines:
        for (n, ch), yt in track.items():
            if n == net and yt in ys:
                a, b = spans.get((n, ch), (x, x))
                spans[(n, ch)] = (min(a, x), max(b, x))
    for (n, ch) in list(spans):
        if n in TILE_THROUGH:
            spans[(n, ch)] = (0.2, TILE_W - 0.2)
    for (n, ch), (a, b) in list(spans.items()):
        if n == "sa" and ("sab", ch) in spans:
            c, e = spans[("sab", ch)]
            lo, hi = min(a, TILE_W - e), max(b, TILE_W - c)
            spans[("sa", ch)] = (round(lo, 3), round(hi, 3))
            spans[("sab", ch)] = (round(TILE_W - hi, 3), round(TILE_W - lo, 3))
    return spans


def tile_groups(ch, nets):
    """A channel's nets in three groups from the top: reached from the row above only, from both,
    from the row below only, so that the columns down and up overlap in y as little as they can;
    each group in the order given."""
    above, below = set(), set()
    for k, row in enumerate(TILE_ROWS):
        up = row[2]
        cc, gc = (k + 1, k) if up else (k, k + 1)
        for dev in tile_units(row):
            if dev[0] == "tap":
                ns = {(dev[1], cc)}
            else:
                ns = {(dev[3], cc), (dev[5], cc), (dev[4], gc)}
            for n, c in ns:
                if c == ch:
                    (above if k == ch - 1 else below).add(n)
    return [[n for n in nets if n in above and n not in below],
            [n for n in nets if n in above and n in below],
            [n for n in nets if n in below and n not in above]]


def tile_nets():
    """{channel: [nets]} from the rows, in TILE_ORDER."""
    out = {}
    for k, row in enumerate(TILE_ROWS):
        up = row[2]
        cc, gc = (k + 1, k) if up else (k, k + 1)
        for dev in tile_units(row):
            pairs = [(dev[1], cc)] if dev[0] == "tap" else \
                [(dev[3], cc), (dev[4], gc), (dev[5], cc)]
            for n, c in pairs:
                lst = out.setdefault(c, [])
                if n not in lst:
                    lst.append(n)
    return {c: sorted(ns, key=TILE_ORDER.index) for c, ns in out.items()}


def tile_pack(spans, conflicts):
    slots = {}
    for ch, nets in tile_nets().items():
        base = 0
        for group in tile_groups(ch, nets):
            base += pack_group(group, ch, conflicts, slots, base)
    return slots


def plan_tile():
    """As plan_band: pack the channels' tracks, place, and pack again with the conflicts seen,
    until a packing holds for the placement it gave; failing that, one track a net."""
    alone = {}
    for ch, nets in tile_nets().items():
        base = 0
        for group in tile_groups(ch, nets):
            for n in group:
                alone[(n, ch)] = base
                base += 1
    slots, conflicts = alone, set()
    for _ in range(40):
        track, ref, bottom = tile_geometry(slots)
        items, joins = tile_place(track, ref)
        spines = tile_spines(track, joins, bottom)
        spans = tile_spans(track, joins, spines)
        seen = conflicts_of(spans)   # the band's test: two tracks of a channel too near in x
        if slots is not alone and all(slots[(n, c)] != slots[(m, c)] for c, n, m in seen):
            return track, ref, bottom, items, joins, spines, spans
        conflicts |= seen
        slots = tile_pack(spans, conflicts)
    track, ref, bottom = tile_geometry(alone)
    items, joins = tile_place(track, ref)
    spines = tile_spines(track, joins, bottom)
    return track, ref, bottom, items, joins, spines, tile_spans(track, joins, spines)


def draw_colslice(d, name="colslice", labels=True):
    """The tile as cell name. Returns it, its lower edge and its ports [(layer, net, x, y)],
    which it labels if labels (the leaf of seven labels them in its own top cell)."""
    c = d.ly.create_cell(name)
    track, ref, bottom, items, joins, spines, spans = plan_tile()
    for row in TILE_ROWS:
        name, kind, up = row[:3]
        its = sorted(items[name], key=lambda t: t[1])
        h = tile_row_h(row)
        yb = ref[name] if up else ref[name] - h
        for i, (dev, xi, wi) in enumerate(its):
            left = (its[i - 1][1] + its[i - 1][2] + xi) / 2 if i else 0.0
            right = (xi + wi + its[i + 1][1]) / 2 if i + 1 < len(its) else TILE_W
            left, right = round(left * 200) / 200, round(right * 200) / 200
            tap = dev[0] == "tap"
            p = kind == "p"
            d.box(c, (NSDM if tap else PSDM) if p else (PSDM if tap else NSDM),
                  left, yb - 0.13, right, yb + h + 0.13)
            if tap:
                yt = ref[name] + 0.215 if up else ref[name] - 0.585
                draw_tap(d, c, "n" if p else "p", xi, yt, 0.37, up=True)
            else:
                ydev = ref[name] if up else ref[name] - dev[1]
                draw_mos(d, c, kind, xi, ydev, dev[1], dev[2], up=up)
    # n-wells: each run of p rows on one net, edge to edge so that abutted tiles share it;
    # hvtp over each run of hvt rows, HVTP_ENC past their diffusions
    def extent(name):
        row = next(r for r in TILE_ROWS if r[0] == name)
        h = tile_row_h(row)
        yb = ref[name] if row[2] else ref[name] - h
        return yb, yb + h
    for attr, enc, layer in ((3, 0.35, NWELL), (4, HVTP_ENC, HVTP)):
        run = None
        for row in TILE_ROWS + [(None,) * 7]:
            key = row[attr] if row[0] is not None and row[1] == "p" else None
            if run and run[0] == key:
                run[2] = extent(row[0])[0]
                continue
            if run and run[0]:
                d.box(c, layer, 0.0, run[2] - enc, TILE_W, run[1] + enc)
            run = [key, *reversed(extent(row[0]))] if key else None
            if run:
                run = [key, run[1], run[2]]
    # met1 columns with a via on their track, the tracks (as the band's), the spines
    draw_tracks(d, c, joins, track, spans)
    for net, x, y0, y1, ys in spines:
        d.box(c, MET3, x - SPINE / 2, y1, x + SPINE / 2, y0)
        for y in ys:
            d.box(c, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    # the bitlines' entries: met1 from the top edge, via1, a met2 pad, via2 to the spine
    entries = list(zip(("bl0", "blb0"), bitline_x(0))) + list(zip(("bl1", "blb1"), bitline_x(1)))
    for net, x in entries:
        d.box(c, MET1, x - PAD, ENTRY_Y - 0.2, x + PAD, 0.0)
        d.box(c, VIA1, x - 0.075, ENTRY_Y - 0.075, x + 0.075, ENTRY_Y + 0.075)
        d.box(c, MET2, x - 0.2, ENTRY_Y - 0.2, x + 0.2, ENTRY_Y + 0.2)
        d.box(c, VIA2, x - 0.1, ENTRY_Y - 0.1, x + 0.1, ENTRY_Y + 0.1)
    # ports: the bitlines on met1 at the top edge, the through nets on met2 at the left end of
    # their first track, dq, dout and doutb on met3 at the bottom edge
    ports = [(MET1, net, x, -0.1) for net, x in entries]
    for net in sorted(TILE_THROUGH):
        ch = min(c_ for (n, c_) in track if n == net)
        ports.append((MET2, net, 0.3, track[(net, ch)]))
    ports += [(MET3, net, x, bottom + 0.1) for net, x, _, _, _ in spines if net in TILE_BOTTOM]
    if labels:
        for ld, net, x, y in ports:
            d.label(c, ld, net, x, y)
    return c, bottom, ports


def write_colslice(path):
    d = Drawing()
    draw_colslice(d)
    d.ly.write(str(path))


# the leaf of seven abutted tiles, bits 0 to 6 (cells/colslices.spice): tile k under columns 2k
# and 2k+1, its ports renamed to the word's (bl0 -> bl<2k>, dq -> dq<k>); the control nets and
# the rails join at the tiles' edges
SLICES = 7


def write_colslices(path):
    d = Drawing()
    tile, _, ports = draw_colslice(d, "colslice", labels=False)
    c = d.ly.create_cell("colslices")
    for k in range(SLICES):
        c.insert(db.CellInstArray(tile.cell_index(), db.Trans(um(k * TILE_W), 0)))
    for k in range(SLICES):
        for ld, net, x, y in ports:
            if net in TILE_THROUGH:
                if k == 0:
                    d.label(c, ld, net, x, y)
                continue
            col = {"bl0": ("bl", 0), "blb0": ("blb", 0), "bl1": ("bl", 1), "blb1": ("blb", 1)}
            name = f"{col[net][0]}{2 * k + col[net][1]}" if net in col else f"{net}{k}"
            d.label(c, ld, name, k * TILE_W + x, y)
    d.ly.write(str(path))


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    write_bitcell(out / "bitcell.gds")
    write_array(out / "array.gds")
    write_header(out / "header.gds")
    write_decoder(out / "decoder.gds")
    write_colslice(out / "colslice.gds")
    write_colslices(out / "colslices.gds")
