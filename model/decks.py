"""The block simulations that make the model's tables at the run's corner, and ngspice.

Each deck includes $SIGNOFF_HEADER (the kit's models at the corner, its temperature) and
$SIGNOFF_NETLIST (the blocks as signoff hands them over: the bitcell and the array from their
extraction, the rest from their schematics), sets gmin 1e-18 as the leakage benches do (at tt 27 C
an off device leaks ~0.1 pA against 1.8 pA of gmin x V at ngspice's default, design review DR-4),
and writes its tables with wrdata; tables.py turns them into the model's named columns.

Every current is read by a zero-volt ammeter in series with one terminal or pin: i(vNAME) > 0 is
current flowing from the bias into that terminal (into the device, or into the block).

  cells      each device of the bitcell alone, with its own W, L and junction areas from the cell
             that the macro simulates, all four terminals on ammeters at the state's voltages
             (0 or VDD; the bitline terminals on a source swept 0..VDD), for state 0 (q = 0) and
             state 1 (q = VDD), wordline at 0: the full terminal currents, on and off devices alike
             (design review DR-5: on devices' junctions and the pass gate at Vds = 0 included)
  header     the header alone, off (gate at VDD), its vddp pin swept 0..VMAX
  periphery  every block of the macro but the cells and the header, connected as the top level
             connects them (the column slice of bit 7 and the replica column's own devices, which
             the drawn array block holds, from their schematics), the pins at their sleep levels;
             the rail vddp swept 0..VMAX with the bitlines held, then each bitline group swept
             0..VDD with vddp held: its blocks' vdd, vddp and vss pins and its bitline pins"""
import os
import re
import subprocess
from pathlib import Path

from . import netlist
from .reference import ROOT, top_instances

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
OPTIONS = ".option gmin=1e-18 abstol=1e-17 vntol=1e-9"
STEPS = 400                 # points of a sweep: 5 mV steps over 0..1.98 V
VMAX_FRACTION = 0.6         # the rail's sweep: 0..0.6 VDD (it settles at 0.12 V at ff, 0.47 V at tt)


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


def cell_devices(cells_text):
    """The bitcell's devices as the macro simulates them, each named by its role: pd1/pd2
    (pull-downs of q/qb), pg1/pg2 (pass gates on bl/blb), pu1/pu2 (pull-ups of q/qb); a device
    drawn as several fingers gets one name each (pd1, pd1_2, ...)."""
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
        name, k = role, 1
        while name in named:
            k += 1
            name = f"{role}_{k}"
        named[name] = dev
    for role in ("pd1", "pd2", "pg1", "pg2", "pu1", "pu2"):
        if role not in named:
            raise SimulationError(f"the bitcell has no device in the role {role}: {devs}")
    return named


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
    vmax = VMAX_FRACTION * vdd
    lines = ["* erdkeep standby model: the header alone, off, its vddp pin swept (model/decks.py)",
             f".include {header}", f".include {cells}", f".param vdd={vdd}", "vdd nvdd 0 {vdd}", "vvddp nvddp 0 0",
             "vavdd nvdd hvdd 0", "vavddp nvddp hvddp 0", "vavss 0 hvss 0",
             "xhdr hvdd hvddp nvdd hvss header", OPTIONS,
             ".control", f"dc vvddp 0 {vmax:.6g} {vdd / STEPS:.6g}"]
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


def periphery_deck(header, cells, vdd, cell_tables, root=ROOT):
    """The periphery with the cells' bitline currents as table sources, the rail vddp swept: each
    bitline settles where the cells' current and the periphery's balance (its floating voltage),
    at every point of the rail."""
    vmax = VMAX_FRACTION * vdd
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
    # itl2: Newton iterations a sweep point may take from the last before gmin stepping starts
    # afresh (which may settle the sense latches, bistable in sleep, in the other state)
    lines += [OPTIONS, ".option itl1=500 itl2=500", ".control",
              f"dc vvddp 0 {vmax:.6g} {vdd / STEPS:.6g}"]
    lines += wrdata_lines("periphery.raw.txt", [v for v, _ in cols])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", cols
