"""erdkeep standby model: the macro's standby current from its parts at one corner.

    I_standby = sum over cells of I_cell(state, V_bl, V_blb)            (array and replica, vdd)
              + I_header,vdd(V_ddp)                                    (the off header)
              + I_nwell(V_ddp)                                         (periphery blocks' vdd pins)
              + I_always_on                                            (the wake block)
    I_discharge(V_ddp) = -I_header,vss(V_ddp): what the header block's discharge device sinks from
      the rail to vss (the rail's balance puts it there; it adds nothing to the vdd current)

  I_cell(state, V_bl, V_blb): the cell's vdd-pin current, the sum over its six devices of the
      current into every terminal on vdd or on the storage node that the on pull-up holds (cell
      tables, full terminal currents of on and off devices, each device read at the voltage of the
      bitline it touches). The physical checkerboard puts 8 cells of each state on every bitline,
      so 128 cells are in state 0 and 128 in state 1, at the bl and blb voltages; the replica's 16
      cells are in state 0 (q held at 0 by a pull-down whose gate is on vdd, its pull-up off with
      its gate on vdd: the biases of a state-0 cell) at the rbl and rblb voltages.
  V_bl, V_blb, V_rbl, V_rblb: the floating bitlines' voltages, where the cells' current from the
      bitline (cell tables) and the periphery's balance; the periphery deck solves this node
      equation at every point of its rail sweep, the cells on each bitline being table sources
      (model/decks.py), and the model reads them at V_ddp.
  I_nwell(V): each periphery block's vdd-pin current: the PMOS n-wells that stay on vdd (those
      with a diffusion on a bitline or on the sense latch, which the open read mux joins to the
      bitlines), junction leakage from the wells into their diffusions at the rail and the
      bitlines; printed block by block (wells(): decoder, control, column slices, registers). No
      gate of the periphery is on vdd: pch_b and the read-mux selects come from gates on vddp.
  V_ddp solves the rail's balance, I_header(V) = I_periphery(V) (design review DR-15): the off
      header feeds the rail from vdd, the n-wells' junctions feed it too (through the periphery's
      vddp pins, whose current is then negative), and the header block's own discharge device
      (DR-21, gated by hdr_off) sinks all of it to vss, holding the rail within uV of 0 V. By each
      block's own current balance this is the rail node's: I_header(V) = sum of the blocks'
      vddp-pin currents, where I_header is the header block's net feed into the rail (its PMOS's
      current less its discharge's), which the model solves with brentq on the tables (linear
      between their points, 1 mV apart).
Signs: every table current is positive into the device terminal or block pin. The header's vddp
pin current is negative (it feeds the rail), so I_header = -header.vddp; at V = 0 the periphery
draws nothing from the rail and the header feeds it, so the balance starts positive and falls."""
from dataclasses import dataclass, field

from scipy.optimize import brentq

from .tables import TableError

N_ARRAY_STATE = {0: 128, 1: 128}     # array cells in each state (physical checkerboard)
N_REPLICA = 16                       # replica cells, state 0
COUNTS = {"xcs0": 8, "xcr0": 8}      # blocks held once in the periphery deck, eight in the macro
ARRAY_PERIPHERY = {"xcs0": 1, "xrep": 1}   # of those, the drawn array block holds bit 7's slice
ALWAYS_ON = ("xwake",)


class ModelError(ValueError):
    pass


@dataclass
class Result:
    vddp: float
    vbits: dict
    parts: dict = field(default_factory=dict)    # A
    wells: dict = field(default_factory=dict)    # A, each periphery block's vdd pin
    cell: dict = field(default_factory=dict)     # A, per cell by state
    total: float = 0.0


def rail_root(f, lo, hi, what="the VDDP balance"):
    """brentq on [lo, hi], with a clear error when the bracket holds no change of sign."""
    flo, fhi = f(lo), f(hi)
    if flo == 0:
        return lo
    if fhi == 0:
        return hi
    if (flo > 0) == (fhi > 0):
        raise ModelError(f"{what} has no root in {lo:.4g}..{hi:.4g} V "
                         f"(f = {flo:.4g} and {fhi:.4g}: the same sign)")
    return brentq(f, lo, hi, xtol=1e-15, rtol=1e-12, maxiter=400)


def blocks(periphery):
    """The periphery table's blocks and their rails: {block: set of rails}."""
    out = {}
    for col in periphery.columns:
        if col.startswith("v."):
            continue
        name, _, rail = col.partition(".")
        out.setdefault(name, set()).add(rail)
    return out


def count(block):
    return COUNTS.get(block, 1)


def header_current(header, v):
    """I_header(V): the header block's net current into the rail (its off PMOS's feed less what
    its discharge device sinks)."""
    return -header.at("header.vddp", v)


def wells(periphery, v):
    """I_nwell(V) block by block: {block: its vdd-pin current times its count in the macro}."""
    return {b: count(b) * periphery.at(f"{b}.vdd", v)
            for b, rails in blocks(periphery).items() if "vdd" in rails and b not in ALWAYS_ON}


def rail_pins(periphery, v):
    """sum of the blocks' vddp-pin currents at rail voltage v."""
    return sum(count(b) * periphery.at(f"{b}.vddp", v)
               for b, rails in blocks(periphery).items() if "vddp" in rails)


def nwell(periphery, v, which=None):
    """I_nwell(V): the periphery blocks' vdd-pin currents (the always-on part apart)."""
    return sum(count(b) * periphery.at(f"{b}.vdd", v)
               for b, rails in blocks(periphery).items()
               if "vdd" in rails and b not in ALWAYS_ON and (which is None or b in which))


def solve_rail(header, periphery):
    lo = max(header.v[0], periphery.v[0])
    hi = min(header.v[-1], periphery.v[-1])
    return rail_root(lambda v: header_current(header, v) - rail_pins(periphery, v), lo, hi)


def cell_vdd(cells, state, vbl, vblb):
    return cells[state].cell_pin("vdd", vbl, vblb)


def standby(cells, header, periphery):
    """The model's standby current and its parts, from the tables at one corner.
    cells: {0: CellTable, 1: CellTable}; header, periphery: Table."""
    for state in (0, 1):
        if state not in cells:
            raise TableError(f"table cell_state{state} is missing")
    vddp = solve_rail(header, periphery)
    vb = {k: periphery.at(f"v.{k}", vddp) for k in ("blx", "blbx", "rbl", "rblb")}
    r = Result(vddp=vddp, vbits=vb)
    r.cell = {s: cell_vdd(cells, s, vb["blx"], vb["blbx"]) for s in (0, 1)}
    r.cell["replica"] = cell_vdd(cells, 0, vb["rbl"], vb["rblb"])
    cells_total = sum(N_ARRAY_STATE[s] * r.cell[s] for s in (0, 1)) + N_REPLICA * r.cell["replica"]
    r.parts = {
        "cells": cells_total,
        "array_periphery": sum(n * periphery.at(f"{b}.vdd", vddp) for b, n in ARRAY_PERIPHERY.items()),
        "header": header.at("header.vdd", vddp),
        "nwell": 0.0,
        "always_on": sum(periphery.at(f"{b}.vdd", vddp) for b in ALWAYS_ON),
        "rail": header_current(header, vddp),
        "discharge": -header.at("header.vss", vddp),
    }
    r.wells = wells(periphery, vddp)
    r.parts["nwell"] = nwell(periphery, vddp) - r.parts["array_periphery"]
    r.parts["array_block"] = r.parts["cells"] + r.parts["array_periphery"]
    r.total = (r.parts["cells"] + r.parts["array_periphery"] + r.parts["header"]
               + r.parts["nwell"] + r.parts["always_on"])
    return r
