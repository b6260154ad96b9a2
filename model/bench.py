"""The model's command bench (signoff/erdkeep.toml, bench "model"): python3 -m model.bench.

At the run's corner (SIGNOFF_CORNER, _VDD, _TEMP; the models in $SIGNOFF_HEADER, the blocks in
$SIGNOFF_NETLIST) it starts the transistor reference (model/reference.py, the macro in sleep with
the array block extracted, ~7 min at ff), and beside it makes the tables (model/decks.py: the
cell's devices, the header, the periphery), solves the model (model/standby.py) and the read error
probability (model/readerr.py), and prints, as "name = number":
  model_standby_ua, xtor_standby_ua, standby_error_pct = |model - transistors| / transistors
  the parts, model beside transistors, in pA (part_NAME_model_pa, part_NAME_xtor_pa):
    array_block  the drawn array block's vdd pin: the 272 cells and its periphery's n-wells
    cells        the 272 cells alone (model only: the extracted block shows its pin alone)
    header       the header's vdd pin, off
    rail         the header block's net current into VDDP (its PMOS's feed less its discharge's
                 sink; = the periphery's net draw from the rail)
    discharge    what the header block's discharge device sinks from VDDP to vss (its vss pin)
    nwell        the periphery blocks' vdd pins outside the array block (the n-wells that stay on
                 vdd), and block by block: well_xdec, well_xctl, well_xcs (the seven column
                 slices outside the array block), well_xcr (the eight column registers)
    always_on    the wake block
  vddp_model_mv, vddp_xtor_mv; the bitlines' voltages likewise
  cell_state0_pa, cell_state1_pa, cell_replica_pa: the model's current a cell in each state
  read_error_prob, with its split and sigma (not at a supply under 1.62 V, such as the retention
  supply, where the macro holds its data and reads nothing)
It works in $SIGNOFF_DIR and writes no cache: every table is made again each run. Any failed
simulation, or a table missing or garbled, exits non-zero."""
import os
import re
import sys
import time
from pathlib import Path

from . import decks, readerr, reference, standby, tables


V_READ_MIN = 1.62     # the least supply at which the macro reads (datasheet); below it, no read error


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model bench: {name} is not set (run it through signoff)")
    return value


def ref_values(log):
    vals = {}
    for m in re.finditer(r"^(ref_\w+)\s*=\s*(\S+)", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return vals


def make_tables(header, cells, vdd, where):
    text, cols = decks.cell_deck(header, cells, vdd, where)
    decks.run(text, "cells", where)
    cell_tables = {}
    for state in (0, 1):
        path = where / f"cell_state{state}.tsv"
        tables.from_wrdata(where / f"cell_state{state}.raw.txt", path,
                           f"cell state {state}: terminal currents (A) against the bitlines' voltage",
                           [(v, n) for v, n in cols[state]])
        cell_tables[state] = tables.read_cell(path)
    text, cols = decks.header_deck(header, cells, vdd, where)
    decks.run(text, "header", where)
    tables.from_wrdata(where / "header.raw.txt", where / "header.tsv",
                       "the header, off: pin currents (A) against the rail", cols)
    hdr = tables.read(where / "header.tsv")
    for gmin in decks.GMIN_LADDER:
        text, cols = decks.periphery_deck(header, cells, vdd, cell_tables, gmin=gmin)
        if decks.UNSOLVED not in decks.run(text, "periphery", where):
            break
    else:
        raise standby.ModelError("the periphery's operating point: no DC method solved it at "
                                 f"any gmin of {decks.GMIN_LADDER}")
    tables.from_wrdata(where / "periphery.raw.txt", where / "periphery.tsv",
                       "the periphery in sleep: pin currents (A) and bitline voltages against the rail", cols)
    per = tables.read(where / "periphery.tsv")
    return cell_tables, hdr, per, gmin


def fmt(x):
    return f"{x:.6g}"


def main():
    t0 = time.time()
    where = Path(env("SIGNOFF_DIR"))
    header, cells = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    ref_text, ref_blocks = reference.deck(header, cells, vdd)
    ref_proc = decks.start(ref_text, "reference", where)
    try:
        cell_tables, hdr, per, gmin = make_tables(header, cells, vdd, where)
        res = standby.standby(cell_tables, hdr, per)
        # no read happens below the operating range (the retention supply holds data only)
        rerr = readerr.read_error(header, cells, vdd, where) if vdd >= V_READ_MIN else {}
    except Exception:
        ref_proc[0].kill()
        raise
    if gmin != decks.GMIN_LADDER[0]:
        # the periphery solved only at a larger gmin (at ff -40 C: 1e-15); there the reference's
        # operating point at 1e-18 fails too (ngspice's transient op flipped 124 of its 256 cells),
        # so the reference is run afresh at the periphery's gmin: model and transistors alike
        ref_proc[0].kill()
        ref_proc[0].wait()
        ref_proc[1].close()
        ref_text, ref_blocks = reference.deck(header, cells, vdd, gmin=gmin)
        ref_proc = decks.start(ref_text, "reference", where)
    ref_log = decks.finish(ref_proc, "reference", where, timeout=3600)
    if decks.UNSOLVED in ref_log:
        raise SystemExit(f"model bench: no DC method solved the reference's operating point at "
                         f"gmin {gmin:g}")
    ref = ref_values(ref_log)
    if ref.get("ref_done") != 1 or "ref_total" not in ref:
        raise SystemExit("model bench: the reference run printed no total")
    if ref.get("ref_cells_ok") != 256:
        raise SystemExit(f"model bench: the reference lost its stored state "
                         f"({ref.get('ref_cells_ok')} of 256 cells held)")
    if ref.get("ref_vddp_drift", 1) > 1e-3:
        raise SystemExit(f"model bench: the reference's VDDP moved {ref['ref_vddp_drift'] * 1e3:.3g} mV: "
                         "no settled sleep state (DR-3)")

    def rsum(names, rail="vdd"):
        return sum(ref[f"ref_{n}_{rail}"] for n in names)

    outside = [n for n, r in ref_blocks if r == "vdd" and n not in ("xwake", "xhdr", "xarr")]
    xtor = {
        "array_block": ref["ref_xarr_vdd"],
        "header": ref["ref_xhdr_vdd"],
        "rail": -ref["ref_xhdr_vddp"],
        # the header block's vss pin, by its own balance (no ammeter on it: a zero-volt source in
        # series with the decap's vss side stalled the transient's first step at ff)
        "discharge": ref["ref_xhdr_vdd"] + ref["ref_xhdr_vddp"],
        "nwell": rsum(outside),
        "always_on": ref["ref_xwake_vdd"],
    }
    # the periphery's wells block by block: the model holds one column slice and one register for
    # the eight (bit 7's slice is in the array block); the reference has each instance
    groups = {"xdec": (["xdec"], "xdec", 1), "xctl": (["xctl"], "xctl", 1),
              "xcs": ([f"xcs{i}" for i in range(7)], "xcs0", 7),
              "xcr": ([f"xcr{i}" for i in range(8)], "xcr0", 8)}
    xtor_total = -ref["ref_total"]
    err = 100 * abs(res.total - xtor_total) / xtor_total
    print(f"model_standby_ua = {fmt(res.total * 1e6)}")
    print(f"xtor_standby_ua = {fmt(xtor_total * 1e6)}")
    print(f"standby_error_pct = {fmt(err)}")
    for part in ("array_block", "header", "rail", "discharge", "nwell", "always_on"):
        print(f"part_{part}_model_pa = {fmt(res.parts[part] * 1e12)}")
        print(f"part_{part}_xtor_pa = {fmt(xtor[part] * 1e12)}")
    for key, (names, block, n) in groups.items():
        print(f"part_well_{key}_model_pa = {fmt(n * per.at(f'{block}.vdd', res.vddp) * 1e12)}")
        print(f"part_well_{key}_xtor_pa = {fmt(rsum(names) * 1e12)}")
    print(f"part_cells_model_pa = {fmt(res.parts['cells'] * 1e12)}")
    print(f"part_array_periphery_model_pa = {fmt(res.parts['array_periphery'] * 1e12)}")
    print(f"vddp_model_mv = {fmt(res.vddp * 1e3)}")
    print(f"vddp_xtor_mv = {fmt(ref['ref_v_vddp'] * 1e3)}")
    for key, nets in (("bl", [f"bl{c}" for c in range(16)]), ("blb", [f"blb{c}" for c in range(16)]),
                      ("rbl", ["rbl"]), ("rblb", ["rblb"])):
        mkey = {"bl": "blx", "blb": "blbx"}.get(key, key)
        print(f"v{key}_model_mv = {fmt(res.vbits[mkey] * 1e3)}")
        print(f"v{key}_xtor_mv = {fmt(sum(ref[f'ref_v_{n}'] for n in nets) / len(nets) * 1e3)}")
    for node in reference.SLICE_NODES:
        key = node.replace(".", "_")
        print(f"v_{key}_model_mv = {fmt(per.at(f'v.{key}', res.vddp) * 1e3)}")
        print(f"v_{key}_xtor_mv = {fmt(ref[f'ref_v_{key}'] * 1e3)}")
    for state in (0, 1, "replica"):
        print(f"cell_state{state}_pa = {fmt(res.cell[state] * 1e12)}" if state != "replica"
              else f"cell_replica_pa = {fmt(res.cell[state] * 1e12)}")
    for k, v in rerr.items():
        print(f"{k} = {fmt(v)}")
    print(f"model_gmin = {gmin:g}")   # the periphery's and the reference's
    print(f"model_run_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (tables.TableError, standby.ModelError, decks.SimulationError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
