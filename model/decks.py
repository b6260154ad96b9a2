"""The block simulations that make the model's tables at the run's corner, and ngspice.

Each deck includes $SIGNOFF_HEADER (the kit's models at the corner, its temperature) and
$SIGNOFF_NETLIST (the blocks as signoff hands them over: the bitcell and the array from their
extraction, the rest from their schematics), sets gmin 1e-18 as the leakage benches do (at tt 27 C
an off device leaks ~0.1 pA against 1.8 pA of gmin x V at ngspice's default, design review DR-4;
the periphery, and with it the reference, at a larger one where ngspice solves it at no smaller:
GMIN_LADDER),
and writes its tables with wrdata; tables.py turns them into the model's named columns.

Every current is read by a zero-volt ammeter in series with one terminal or pin: i(vNAME) > 0 is
current flowing from the bias into that terminal (into the device, or into the block).

  cells      each device of the cell alone, with its W, L and junction areas as the macro
             simulates it (the array block's extraction: cell_devices), all four terminals on
             ammeters at the state's voltages (0 or VDD; the bitline terminals on a source swept
             0..VDD), for state 0 (q = 0) and
             state 1 (q = VDD), wordline at 0: the full terminal currents, on and off devices alike
             (design review DR-5: on devices' junctions and the pass gate at Vds = 0 included)
  header     the header alone, off (gate at VDD), with its discharge device on, its vddp pin swept
             0..RAIL_SPAN
  periphery  every block of the macro but the cells and the header, connected as the top level
             connects them (one column slice and one column register standing for the eight
             alike; the replica column's own devices, which the drawn array block holds, from
             its schematic), the pins at their sleep levels, the cells on each bitline as table
             sources from the cell tables: the rail vddp swept 0..RAIL_SPAN, each bitline floating
             where the cells' current and the periphery's balance at every point; its blocks'
             vdd, vddp and vss pins and the bitlines' voltages
"""
import re
import subprocess
from pathlib import Path

from . import netlist
from .reference import ROOT, SLICE_NODES, top_instances

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
# abstol 1e-16 as the standby bench: at 1e-17 the periphery's sweep fell to gmin stepping at
# nearly every point (101 of 121 at tt) and took 6 minutes
OPTIONS_GMIN = ".option gmin={gmin:g} abstol=1e-16 vntol=1e-9"
OPTIONS = OPTIONS_GMIN.format(gmin=1e-18)
STEPS = 400                 # points of a bitline sweep: 5 mV steps over 0..1.98 V
# The rail's sweep, header and periphery alike: the header's discharge device holds the rail
# within a few uV of 0 V in sleep (it settled at 0.12 V at ff and 0.47 V at tt before it, swept
# then to 0.6 VDD in 10 mV steps, minutes a deck: docs/failures.md, M2), so 0..5 mV in 1 mV steps
# brackets the balance with a thousandfold room (the discharge sinks uA at 1 mV); a root outside
# it is an error of the model (standby.rail_root). At -40 C every point of the periphery's sweep
# takes true gmin stepping (~20 s), so the sweep is kept short.
RAIL_SPAN = 0.005
RAIL_STEP = 0.001
# The periphery's gmin ladder. At ff -40 C no DC method of ngspice finds the periphery's operating
# point at gmin 1e-18, 1e-17 or 1e-16 (dynamic and true gmin stepping and source stepping fail at
# every point; the transient op that ngspice falls back to leaves uA of unsettled current on the
# pins, where the settled periphery draws pA); at 1e-15 each point solves in ~10 s. The deck is
# run at the first gmin of the ladder whose every point solves, the reference at the same, and the
# bench prints it (model_gmin); at the rows' corners (tt 27 C, ff 85 C) that is the first, 1e-18.
GMIN_LADDER = (1e-18, 1e-17, 1e-16, 1e-15)
# ngspice's last resort, in the log of a point that no DC method solved
UNSOLVED = "Transient op started"


class SimulationError(RuntimeError):
    pass


def run(deck_text, name, where, timeout=1200):
    """Writes where/NAME.sp, runs ngspice in batch on it (one thread), returns its log's text.
    A run that exits non-zero, or whose log names an error, fails."""
    where = Path(where)
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / f"{name}.sp").write_text(deck_text)
    log = where / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=out,
                             stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    check_log(text, rc, name)
    return text


def start(deck_text, name, where):
    """As run(), in the background: returns the process; finish() waits for it."""
    where = Path(where)
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / f"{name}.sp").write_text(deck_text)
    out = open(where / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=out,
                            stderr=subprocess.STDOUT), out


def finish(proc, name, where, timeout=1200):
    p, out = proc
    rc = p.wait(timeout=timeout)
    out.close()
    text = (Path(where) / f"{name}.log").read_text(errors="replace")
    check_log(text, rc, name)
    return text


_ERROR = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses: .*failed|"
                    r"Timestep too small|singular matrix|iteration limit reached|"
                    r"no such vector|could not find", re.M)


def check_log(text, rc, name):
    if rc != 0:
        raise SimulationError(f"ngspice run {name} exited with {rc}")
    m = _ERROR.search(text)
    if m:
        raise SimulationError(f"ngspice run {name}: '{m.group(0)}' in its log")


def wrdata_lines(path, vectors):
    """Control lines that write the vectors, with a header of names and one scale column."""
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"wrdata {path} " + " ".join(vectors)]


# ---- the cell's devices
CELL_PINS = ("bl", "blb", "wl", "vdd", "vss")


def bitcell_devices(cells_text):
    """The bitcell subcircuit's devices, each named by its role: pd1/pd2 (pull-downs of q/qb),
    pg1/pg2 (pass gates on bl/blb), pu1/pu2 (pull-ups of q/qb)."""
    subs = netlist.subckts(cells_text)
    if "bitcell" not in subs:
        raise SimulationError("the cells netlist has no bitcell subcircuit")
    devs = netlist.mos_devices(subs["bitcell"][1])
    named = {}
    for dev in devs:
        ends = {dev.d, dev.s}
        if dev.is_p:
            role = "pu1" if "q" in ends else "pu2"
        elif dev.g == "wl":
            role = "pg1" if "bl" in ends else "pg2"
        else:
            role = "pd1" if "q" in ends else "pd2"
        if role in named:
            raise SimulationError(f"the bitcell has two devices in the role {role}")
        named[role] = dev
    return check_roles(named, "the bitcell")


def check_roles(named, where):
    for role in ("pd1", "pd2", "pg1", "pg2", "pu1", "pu2"):
        if role not in named:
            raise SimulationError(f"{where} has no device in the role {role}")
    return named


_CELL_NODE = re.compile(r"^(x\d+_\d+)_(qb|q)$")
OTHER_END = {"pd": "vss", "pu": "vdd"}


def array_cell_devices(cells_text):
    """The cell's six devices as the array block's extraction draws them, each role's junction
    areas and perimeters the mean over the 256 cells of the array (a shared diffusion's area is
    split between the cells that share it there, where the bitcell drawn alone holds it whole;
    junction currents are linear in area and perimeter, so the mean gives the array's sum).
    Each device is written with its drain on the storage node. None when the array block is not
    an extraction (a schematic array holds bitcell instances, no devices of its own)."""
    subs = netlist.subckts(cells_text)
    if "array" not in subs:
        return None
    seen = {}
    for dev in netlist.mos_devices(subs["array"][1]):
        node = [e for e in (dev.d, dev.s) if _CELL_NODE.match(e)]
        if len(node) != 1:
            continue
        cell, side = _CELL_NODE.match(node[0]).groups()
        other = dev.s if node[0] == dev.d else dev.d
        k = "1" if side == "q" else "2"
        if dev.is_p:
            role, far = "pu" + k, "vdd"
        elif dev.g.startswith("wl"):
            role, far = "pg" + k, "bl" if side == "q" else "blb"
        else:
            role, far = "pd" + k, "vss"
        if role in ("pd1", "pd2", "pu1", "pu2") and other != far:
            raise SimulationError(f"array device {dev.name}: {role} of {cell} ends on {other}")
        drain_first = node[0] == dev.d
        a_node = dev.params["ad" if drain_first else "as"]
        p_node = dev.params["pd" if drain_first else "ps"]
        a_far = dev.params["as" if drain_first else "ad"]
        p_far = dev.params["ps" if drain_first else "pd"]
        gate = "wl" if role.startswith("pg") else ("qb" if side == "q" else "q")
        seen.setdefault(role, {}).setdefault(cell, []).append(
            (dev.model, dev.params["w"], dev.params["l"], a_node, p_node, a_far, p_far, side, gate, far, dev.b))
    if not seen:
        return None
    named = {}
    for role, cells in seen.items():
        if len(cells) != 256 or any(len(v) != 1 for v in cells.values()):
            raise SimulationError(f"the array's extraction has {len(cells)} cells with a {role}, "
                                  f"not 256 with one each")
        rows = [v[0] for v in cells.values()]
        model, w, l = rows[0][:3]
        if any((r[0], r[1], r[2]) != (model, w, l) for r in rows):
            raise SimulationError(f"the array's {role} devices differ in model, W or L")
        mean = [sum(r[k] for r in rows) / len(rows) for k in (3, 4, 5, 6)]
        side, gate, far, bulk = rows[0][7], rows[0][8], rows[0][9], rows[0][10]
        named[role] = netlist.Mos(role, side, gate, far, "vdd" if bulk == "vdd" else "vss", model,
                                  {"w": w, "l": l, "ad": mean[0], "pd": mean[1], "as": mean[2], "ps": mean[3]})
    return check_roles(named, "the array's extraction")


def cell_devices(cells_text):
    """The cell's devices as the macro simulates them: the array block's (mean over its cells)
    when it is an extraction, else the bitcell's."""
    return array_cell_devices(cells_text) or bitcell_devices(cells_text)


def state_nets(state):
    """Each net of the cell in a state: (the bias node of the deck, the cell pin that supplies
    it). A storage node is held by its on device from a rail, so its current is that rail's:
    the high node's from vdd (through the on pull-up), the low node's from vss (the on pull-down)."""
    hi, lo = ("nvdd", "vdd"), ("0", "vss")
    q, qb = (lo, hi) if state == 0 else (hi, lo)
    return {"vdd": hi, "vss": lo, "wl": ("0", "wl"), "bl": ("nbl", "bl"), "blb": ("nbl", "blb"),
            "q": q, "qb": qb}


def cell_deck(header, cells, vdd, where):
    devices = cell_devices(Path(cells).read_text())
    lines = ["* erdkeep standby model: the bitcell's devices alone, states 0 and 1 (model/decks.py)",
             f".include {header}", f".param vdd={vdd}",
             "vdd nvdd 0 {vdd}", "vbl nbl 0 0", OPTIONS]
    columns = {0: [], 1: []}
    for state in (0, 1):
        nets = state_nets(state)
        for role, dev in sorted(devices.items()):
            terms = []
            for t, net in zip("dgsb", (dev.d, dev.g, dev.s, dev.b)):
                if net not in nets:
                    raise SimulationError(f"bitcell device {dev.name} has a terminal on net {net}")
                bias, pin = nets[net]
                node = f"t{state}_{role}_{t}"
                lines.append(f"va{state}_{role}_{t} {bias} {node} 0")
                columns[state].append((f"i(va{state}_{role}_{t})", f"{role}.{t}@{pin}"))
                terms.append(node)
            lines.append(dev.card(f"x{state}_{role}", *terms))
    lines += [".control", f"dc vbl 0 {vdd} {vdd / STEPS:.6g}"]
    for state in (0, 1):
        lines += wrdata_lines(f"cell_state{state}.raw.txt", [v for v, _ in columns[state]])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", columns


# ---- the header
def header_deck(header, cells, vdd, where):
    lines = ["* erdkeep standby model: the header alone, off, its vddp pin swept (model/decks.py)",
             f".include {header}", f".include {cells}", f".param vdd={vdd}", "vdd nvdd 0 {vdd}", "vvddp nvddp 0 0",
             "vavdd nvdd hvdd 0", "vavddp nvddp hvddp 0", "vavss 0 hvss 0",
             "xhdr hvdd hvddp nvdd hvss header", OPTIONS,
             ".control", f"dc vvddp 0 {RAIL_SPAN:g} {RAIL_STEP:g}"]
    cols = [("i(vavdd)", "header.vdd"), ("i(vavddp)", "header.vddp"), ("i(vavss)", "header.vss")]
    lines += wrdata_lines("header.raw.txt", [v for v, _ in cols]) + [".endc", ".end"]
    return "\n".join(lines) + "\n", cols


# ---- the periphery
PINS_LOW = ["clk", "ce", "we"] + [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(8)]
# The column slices and the column registers are eight alike, each at the same bias in sleep (every
# bitline group at one voltage): the deck holds one of each and the model counts it eight times.
COUNTS = {"xcs0": 8, "xcr0": 8}
DROPPED = {f"xcs{i}" for i in range(1, 8)} | {f"xcr{i}" for i in range(1, 8)} | {"xarr", "xhdr"}
# The cells on each bitline net of the deck, from the bitline's side: the bl net of the one column
# slice joins its two columns' bl (2 columns x 16 cells, 8 of each state by the checkerboard), as
# does blb; rbl and rblb each carry the replica column's 16 cells, all in state 0 (q, on rbl's
# side, held at 0; qb at VDD; wordline rwl at 0: the biases of a state-0 cell).
BITLINE_CELLS = {"blx": {0: 16, 1: 16}, "blbx": {0: 16, 1: 16}, "rbl": {0: 16}, "rblb": {0: 16}}
BITLINE_PIN = {"blx": "bl", "blbx": "blb", "rbl": "bl", "rblb": "blb"}


def replica_periphery(root=ROOT):
    """The replica column's own devices (cells/replica.spice less its 16 cells, which the model
    counts among the cells): precharge, equaliser, dummy mux devices, the sense-enable chain and
    the rbl holder, on the replica's ports."""
    ports, body = netlist.subckts((root / "cells" / "replica.spice").read_text())["replica"]
    kept = [line for line in body if not line.split()[-1].lower() == "rcell"]
    return netlist.subckt_text("replica_periph", ports, kept)


def periphery_instances(root=ROOT):
    """The top level's instances less the array block, the header and the repeated slices and
    registers, with the array block's replica devices (cells/array.spice's xrep) in its place."""
    _, top = top_instances(root)
    _, arr = netlist.subckts((root / "cells" / "array.spice").read_text())["array"]
    inner = [re.sub(r" replica$", " replica_periph", line) for line in arr
             if line.split()[-1].lower() == "replica"]
    return [line for line in top if line.split()[0].lower() not in DROPPED] + inner


def split_pins(line):
    """An instance line with its vdd, vddp and vss nets on nets of its own, each bitline on its
    group's net; returns the line, the block's name and its rails."""
    words = line.split()
    name = words[0].lower()
    out, rails = [words[0]], []
    for w in words[1:-1]:
        if w in ("vdd", "vddp", "vss"):
            out.append(f"{w}_{name}")
            rails.append(w)
        elif re.fullmatch(r"bl\d+", w):
            out.append("blx")
        elif re.fullmatch(r"blb\d+", w):
            out.append("blbx")
        else:
            out.append(w)
    return " ".join(out + [words[-1]]), name, rails


def cell_source(net, cell_tables):
    """A table source for the cells on a bitline net: the current they draw from it, the sum over
    their devices' terminals on that bitline (cell tables, linear between the 5 mV points)."""
    total = None
    for state, n in BITLINE_CELLS[net].items():
        v, i = cell_tables[state].pin_current(BITLINE_PIN[net])
        total = n * i if total is None else total + n * i
    pts = ", ".join(f"{a:.6g}, {b:.6e}" for a, b in zip(v, total))
    return f"bc_{net} {net} 0 i = pwl(v({net}), {pts})"


def periphery_deck(header, cells, vdd, cell_tables, root=ROOT, gmin=GMIN_LADDER[0]):
    """The periphery with the cells' bitline currents as table sources, the rail vddp swept: each
    bitline settles where the cells' current and the periphery's balance (its floating voltage),
    at every point of the rail. gmin: one step of GMIN_LADDER."""
    bias = {"vdd": "nvdd", "vddp": "nvddp", "vss": "0"}
    lines = ["* erdkeep standby model: the periphery in sleep, the rail swept (model/decks.py)",
             f".include {header}", f".include {cells}",
             f".include {root / 'cells' / 'wires.spice'}",
             replica_periphery(root),
             f".param vdd={vdd}", "vdd nvdd 0 {vdd}", "vvddp nvddp 0 0",
             "* pins: sleep high, the rest low"]
    lines += [f"vpin_{p} {p} 0 0" for p in PINS_LOW] + ["vpin_sleep sleep 0 {vdd}"]
    lines.append("* the cells on each bitline net, from the cell tables")
    lines += [cell_source(net, cell_tables) for net in BITLINE_CELLS]
    cols = []
    for line in periphery_instances(root):
        text, name, rails = split_pins(line)
        lines.append(text)
        for rail in rails:
            lines.append(f"va{rail}_{name} {bias[rail]} {rail}_{name} 0")
            cols.append((f"i(va{rail}_{name})", f"{name}.{rail}"))
    cols += [(f"v({net})", f"v.{net}") for net in BITLINE_CELLS]
    cols += [(f"v({n})", f"v.{n.replace('.', '_')}") for n in SLICE_NODES]
    # itl2: Newton iterations a sweep point may take from the last before gmin stepping starts
    # afresh (which may settle the sense latches, bistable in sleep, in the other state)
    lines += [OPTIONS_GMIN.format(gmin=gmin), ".option itl1=500 itl2=500", ".control",
              f"dc vvddp 0 {RAIL_SPAN:g} {RAIL_STEP:g}"]
    lines += wrdata_lines("periphery.raw.txt", [v for v, _ in cols])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", cols
