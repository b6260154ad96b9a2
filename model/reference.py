"""The transistor reference: the macro in its sleep state, as the standby bench sets it (sleep
high, every other pin low through kit buffers on a bench supply, each q loaded by a kit inverter
and 10 fF, the physical checkerboard stored, bitlines floating), built from the top level's own
instance lines (cells/erdkeep.spice) with each block's vdd pin on a supply source of its own and
the header's vddp pin on a zero-volt ammeter. These change no node: the deck is the macro, and its total is
the sum of the blocks' vdd pins. The array block comes from
$SIGNOFF_NETLIST, extracted, so only its pins and labelled nets are read (design review DR-16).

Settled start (DR-3): an operating point with .ic on both storage nodes of every cell, then a
transient of T_END; each current is the average over T_AVG..T_END, as the standby bench averages
its current. A run whose VDDP moves more
than 1 mV, or with a cell off its stored state, is no settled sleep state and fails."""
import sys
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402

# the transient only confirms the settled state that the operating point found (its drift is
# checked) and settles what the operating point left off by fA: 3 us, the currents averaged over
# its last third, at most 20 ns a step (at tt 0.55 V the macro's current was still rising from 5.0
# to 9.9 pA between 100 ns and 2 us: docs/failures.md, M5)
T_END = 3e-6
T_AVG = 2e-6
NODES = ["vddp", "rbl", "rblb"] + [f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)]
# a column slice's floating inner nodes (xcs0 is a schematic block in the macro, so its nets are
# reached by name): the write drivers' outputs and the sense latch, which set the slice's
# bitline current in sleep
SLICE_NODES = ["xcs0.wd", "xcs0.wdb", "xcs0.sa", "xcs0.sab"]


def top_instances(root=ROOT):
    """The macro's instance lines, from the erdkeep subcircuit of cells/erdkeep.spice."""
    subs = netlist.subckts((root / "cells" / "erdkeep.spice").read_text())
    ports, body = subs["erdkeep"]
    return ports, [line for line in body if line[0] in "xX"]


def kit_cells(names, have):
    """Kit standard cells that the bench needs and the cells file lacks, from the kit's library."""
    import os
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    subs = netlist.subckts(lib.read_text())
    return [netlist.subckt_text(n, *subs[n]) for n in names if n not in have]


# the blocks whose vddp pin is on an ammeter: the header's (its net feed into the rail, and by its
# own balance its discharge device's current). Ammeters on every block's vddp pin made the
# operating point take 1,638 Newton iterations at ff against 190 (8 minutes against 1): VDDP is
# held only by the discharge device in sleep (docs/failures.md, M6)
VDDP_METERED = ("xhdr",)


def split_supplies(instances):
    """Each instance's vdd and vddp nets renamed to its own. The vdd pin gets a supply source of its
    own, vvdd_NAME from 0 V at {vdd}: the current into the block's vdd pin is -i(vvdd_NAME), and the
    macro's vdd current is their sum. (Zero-volt ammeters in series from one vdd source, the
    first form, stalled the transient's first step at tt 0.55 V: docs/failures.md, M4.) The
    header's vddp pin gets a zero-volt ammeter from the shared rail: i(vvddp_xhdr) > 0 is current
    from the rail into the header's vddp pin (negative while it feeds the rail); the other blocks'
    vddp pins stay on the rail (VDDP_METERED)."""
    lines, blocks = [], []
    for line in instances:
        words = line.split()
        name = words[0].lower()
        supplies = [rail for rail in ("vdd", "vddp") if rail in words[1:-1]
                    and (rail == "vdd" or name in VDDP_METERED)]
        if not supplies:
            lines.append(line)
            continue
        words = [words[0]] + [f"{w}_{name}" if w in supplies else w for w in words[1:-1]] + [words[-1]]
        lines.append(" ".join(words))
        for rail in supplies:
            lines.append(f"vvdd_{name} vdd_{name} 0 {{vdd}}" if rail == "vdd" else
                         f"vvddp_{name} vddp vddp_{name} 0")
            blocks.append((name, rail))
    return lines, blocks


def deck(header, cells, vdd, root=ROOT, gmin=1e-18):
    """The reference deck's text and the (block, rail) ammeters it reads; gmin 1e-18 unless the
    model's periphery solved only at a larger one (model/decks.py, GMIN_LADDER)."""
    have = set(netlist.subckts(Path(cells).read_text()))
    _, instances = top_instances(root)
    body, blocks = split_supplies(instances)
    content = {w: stimulus.physical_checkerboard(w) for w in range(32)}
    lines = [
        "* erdkeep standby model: the transistor reference (written by model/reference.py)",
        f".include {header}",
        f".include {cells}",
        f".include {root / 'cells' / 'wires.spice'}",
        *kit_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"], have),
        f".param vdd={vdd}",
        "* the supply's node, for the cell checks' level (every block's vdd pin has its own source)",
        "vdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vbs vbs 0 {vdd}",
        "* the macro's instances (cells/erdkeep.spice), each supply pin on its own ammeter",
        *body,
        "* each q loaded by a kit inverter and 10 fF",
    ]
    for i in range(8):
        lines += [f"xlq{i} q{i} 0 0 vbs vbs ql{i} sky130_fd_sc_hd__inv_1", f"cq{i} q{i} 0 10f"]
    lines.append("* pins: dc levels through kit buffers on the bench supply vbs: sleep high, the rest low")
    for pin in stimulus.PINS:
        lines.append(f"v{pin}_s {pin}_s 0 {'{vdd}' if pin == 'sleep' else '0'}")
        lines.append(f"xb{pin} {pin}_s 0 0 vbs vbs {pin} sky130_fd_sc_hd__buf_2")
    lines.append("* the stored data: the physical checkerboard, both storage nodes of every cell")
    lines.append(stimulus.initial_content(content, ".ic", block="xarr"))
    saves = ["v(vdd)"] + [f"i(v{rail}_{name})" for name, rail in blocks] + [f"v({n})" for n in NODES + SLICE_NODES]
    lines += stimulus.card_lines(".save", saves, cont=".save")
    cells_q = []
    for word in range(32):
        for bit in range(8):
            one = (content[word] >> bit) & 1
            cell = stimulus.cell_of(word, bit)
            cells_q.append((stimulus.cell_node("xarr", cell, "q"), one))
    lines += stimulus.card_lines(".save", [f"v({n})" for n, _ in cells_q], cont=".save")
    lines += [
        "* gmin 1e-18 and vntol 1e-9 as the standby bench (DR-4); abstol 1e-15 (the standby bench's",
        "* 1e-16 stalled this deck's first time step at 0.6 V, ff: 1 fA against pA a block)",
        f".option klu gmin={gmin:g} abstol=1e-15 vntol=1e-9",
        ".control",
        f"tran 1n {T_END * 1e9:g}n 0 20n",
        "let n = length(time) - 1",
        "let half = length(time) / 2",
        "let vsup = v(vdd)[0]",
        "let cells_ok = 0",
    ]
    for node, one in cells_q:
        lvl = "vsup" if one else "0"
        lines.append(f"let cells_ok = cells_ok + (abs(v({node})[n] - {lvl}) lt 0.1 * vsup)")
    avg_from, avg_to = T_AVG * 1e9, T_END * 1e9
    vdd_blocks = [name for name, rail in blocks if rail == "vdd"]
    # the macro's vdd current, negative as a source's (the sum of the blocks' own supplies)
    lines.append("let itotal = " + " + ".join(f"i(vvdd_{name})" for name in vdd_blocks))
    lines.append(f"meas tran ref_total avg itotal from={avg_from:g}n to={avg_to:g}n")
    for name, rail in blocks:
        if rail == "vdd":
            lines.append(f"let i_{name}_vdd = -i(vvdd_{name})")
            lines.append(f"meas tran ref_{name}_vdd avg i_{name}_vdd from={avg_from:g}n to={avg_to:g}n")
        else:
            lines.append(f"meas tran ref_{name}_{rail} avg i(v{rail}_{name}) from={avg_from:g}n to={avg_to:g}n")
    for node in NODES + SLICE_NODES:
        lines.append(f"meas tran ref_v_{node.replace('.', '_')} find v({node}) at={avg_to:g}n")
    lines += [
        "let ref_vddp_drift = abs(v(vddp)[n] - v(vddp)[0])",
        "echo ref_cells_ok = $&cells_ok",
        "echo ref_vddp_drift = $&ref_vddp_drift",
        "echo ref_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", blocks
