#!/usr/bin/env python3
"""Writes benches/cell_sweep.sp: the cell-level sweep that sizes erdkeep's bitcell (make sweep).

The technique: size the 6T cell at the best ratio of its read current (ss, -40 C, 1.62 V) to its
standby current (ff, 85 C, 1.98 V). Every candidate is a whole cell, on the kit's characterised
drawn sizes (the bin edges of nfet_01v8 and pfet_01v8), pull-down (PD), pass gate (PG) and pull-up
(PU) each its own W and L:

- read current: one cell storing 0 on bl's side, wordline, bl and blb at vdd, so PG and PD conduct
  in series against the read-disturb level of q; the current out of bl's source;
- standby current: one column in the chosen sleep state: 16 cells (8 storing each value, as the
  checkerboard leaves them), wordline at vss, bitlines floating, with the column slice's off devices
  on each bitline (precharge and equaliser PMOS and read-mux PMOS, gates at vdd, n-wells at vdd;
  write-mux NMOS, gate at vss), their far ends on the collapsed gated rail; the current from vdd of
  the cells and of those n-wells, over 16.

Each cell is held in its state with its cross-coupled gates tied to the rails (the side storing 0
has its pull-down's and pull-up's gates on vdd, the other side's on vss): the cards carry no gate
current, so a held cell draws the same currents as a latched one in that state, and one operating
point (no transient, no .ic) finds every candidate's currents and its floating bitlines' level.

The same deck runs at ss and at ff (signoff sim cell_sweep --corner ss,ff); tools/sweep_table.py
takes the read current from the ss run and the standby current from the ff run. It prints
'iread_<tag> = A' and 'istby_<tag> = A' (a column's current over 16), and 'vbl_<tag> = V' (where
the floating bitline settles). <tag> is pd<W>x<L>_pg<W>x<L>_pu<W>x<L>, with p for the point.
"""
import sys
from itertools import product
from pathlib import Path

# the kit's characterised points (bin edges) within the cell's reach
NFET_W = [0.42, 0.55, 0.64, 0.84, 1.0]
PG_W = [0.42, 0.55]
N_L = [0.15, 0.18, 0.25, 0.5, 1.0]
PU_W = [0.42]
# the pull-up carries no read current; at L 0.15 and 0.18 its own off-current (3.7 nA and 0.63 nA,
# ff, 85 C, 1.98 V, docs/sweep.md of the device sweep) is the cell's whole budget, so it starts at 0.25
PU_L = [0.25, 0.5, 1.0]
# cell ratio (W/L of PD over W/L of PG) kept in the sweep: below 1 the read disturb flips a cell
# at the slow corners, above 4 the cell is larger for no read current
BETA = (1.0, 4.0)
# the collapsed gated rail in sleep, where the slice's far ends sit: 113 mV at ff (bench standby,
# schematic, first cut); the sweep ranks cells, the standby bench judges the macro
# (the slice's pfet_01v8 devices below are also the first cut's: the macro's are hvt now)
V_COLLAPSED = 0.113


def tag(v):
    return f"{v:g}".replace(".", "p")


def name(c):
    (pdw, pdl), (pgw, pgl), (puw, pul) = c
    return f"pd{tag(pdw)}x{tag(pdl)}_pg{tag(pgw)}x{tag(pgl)}_pu{tag(puw)}x{tag(pul)}"


def candidates():
    out = []
    for pd, pg, pu in product(product(NFET_W, N_L), product(PG_W, N_L), product(PU_W, PU_L)):
        beta = (pd[0] / pd[1]) / (pg[0] / pg[1])
        if BETA[0] <= beta <= BETA[1]:
            out.append((pd, pg, pu))
    return out


def junction(w):
    """Each end of a cell device is half of a contacted diffusion 0.29 um deep that it shares."""
    return f"ad={0.145 * w:.4g} as={0.145 * w:.4g} pd={w + 0.29:.4g} ps={w + 0.29:.4g}"


def cell(prefix, bl, blb, wl, vdd, m=1):
    """One candidate cell holding 0 on bl's side (q = 0, qb = vdd): the gates of the q side's
    pull-down and pull-up on vdd (qb's level), the qb side's on vss (q's level). Its sizes are the
    deck's parameters, which the control loop alters between operating points."""
    q, qb = f"{prefix}q", f"{prefix}qb"
    dev = [("pd1", q, vdd, "0", "0", "n", "pd"), ("pd2", qb, "0", "0", "0", "n", "pd"),
           ("pg1", bl, wl, q, "0", "n", "pg"), ("pg2", blb, wl, qb, "0", "n", "pg"),
           ("pu1", q, vdd, vdd, vdd, "p", "pu"), ("pu2", qb, "0", vdd, vdd, "p", "pu")]
    return [f"X{prefix}{n} {d} {g} {s} {b} sky130_fd_pr__{t}fet_01v8 w={{{k}w}} l={{{k}l}} "
            f"ad={{0.145*{k}w}} as={{0.145*{k}w}} pd={{{k}w+0.29}} ps={{{k}w+0.29}} m={m}"
            for n, d, g, s, b, t, k in dev]


CELL = """\
* the column slice's devices on one bitline pair in sleep (cells/colslice.spice sizes): precharge,
* equaliser and read mux PMOS with gates and n-wells on vdd; write-mux NMOS with gate at vss; far
* ends on the collapsed rail
.subckt slice bl blb far nw vss
Xp0 bl nw far nw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp1 blb nw far nw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xe bl nw blb nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xr0 bl nw far nw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xr1 blb nw far nw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xw0 bl vss far vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xw1 blb vss far vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slice
"""


def deck():
    cands = candidates()
    (pdw, pdl), (pgw, pgl), (puw, pul) = cands[0]
    lines = ["* cell_sweep: generated by tools/cell_sweep.py (make sweep); do not edit by hand",
             f"* {len(cands)} candidate bitcells: read current (run at ss) and a column's standby "
             "current over 16 (run at ff)",
             "* one read cell and one column whose sizes are parameters; the control block alters",
             "* them and finds one operating point per candidate (one circuit, so the deck's time",
             "* grows with the candidates, not with their square as a netlist of them all does)",
             f".param pdw={pdw} pdl={pdl} pgw={pgw} pgl={pgl} puw={puw} pul={pul}",
             CELL,
             "vdd vdd 0 {vdd}",
             f"vfar far 0 {V_COLLAPSED}",
             "* read: q = 0 on bl's side; wordline and both bitlines at vdd",
             "vr vdd rbl 0"]
    lines += cell("r_", "rbl", "vdd", "vdd", "vdd")
    lines += ["* standby: a column, bitlines floating; cells and slice n-wells each on a sense source",
              "vc vdd vc 0",
              "vn vdd vn 0",
              "xs bl blb far vn 0 slice",
              "* 8 cells storing each value (m = 8), the second with its bitlines swapped"]
    lines += cell("a_", "bl", "blb", "0", "vc", 8)
    lines += cell("b_", "blb", "bl", "0", "vc", 8)
    lines += ["* gmin far below the currents it would mask (benches/gmin.sp); abstol for pA",
              ".option gmin=1e-18 abstol=1e-17",
              ".control"]
    for c in cands:
        n = name(c)
        (pdw, pdl), (pgw, pgl), (puw, pul) = c
        # alterparam takes one parameter a line (a second one on the line is dropped)
        lines += [f"alterparam {k}={v}" for k, v in
                  (("pdw", pdw), ("pdl", pdl), ("pgw", pgw), ("pgl", pgl), ("puw", puw), ("pul", pul))]
        lines += ["reset",
                  "op",
                  f"let iread_{n} = i(vr)",
                  f"let istby_{n} = (i(vc) + i(vn)) / 16",
                  f"let vbl_{n} = v(bl)",
                  f"print iread_{n} istby_{n} vbl_{n}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/cell_sweep.sp")
    out.write_text(deck())
    print(f"{out}: {len(candidates())} candidates")
