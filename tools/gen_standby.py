#!/usr/bin/env python3
"""Writes erdkeep's standby bench, benches/standby.sp (python3 tools/gen_standby.py, from the
project's root). The deck is generated; edit this file, not it.

The macro sits in sleep with the physical checkerboard stored; three transients from the settled
sleep state (a converged operating point with .ic on every storage node, design review DR-3), one
for each bitline state (DR-2): floating (the product), held high by a bench keeper, held low by a
bench clamp. The bench devices reach the bitlines through bench resistors that the .control
section switches between 1 ohm (connected) and 1e15 ohm (apart: ~2 fA a bitline), so the floating
run sees no off device of the bench on its bitlines.

The figures come from the macro's vdd current, i(vdd), and the gated rail, v(xdut.vddp), alone:
no device probes, so the same deck runs on the schematic and on an extracted core, whose devices
are flat and renumbered (design review DR-16). The per-part breakdown of the standby current is
the standby model's (model/).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import stimulus as s  # noqa: E402

# The transient and the window its current is averaged over: at tt 0.55 V the macro's current
# still rose from 6.8 pA (150-300 ns) to 9.7 pA (1-2 us) and 9.8 pA (2-3 us) after the settled
# start, while the bitlines and storage nodes held to uV (docs/failures.md, M5); at ff it settles
# within 100 ns. The step is capped at 20 ns: nothing switches in sleep.
T_END = 3e-6
T_AVG = 2e-6
T_MAX = 20e-9
R_ON, R_OFF = 1, 1e15   # bench resistor to a bitline: connected, apart
BITLINES = [f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)]
CELLS = [f"x{r}_{c}" for r in range(16) for c in range(16)]   # the array block's cells


def ic_lines(content):
    """.ic on both storage nodes of every cell (content maps word -> byte). A .nodeset only guides
    the operating point: in this sleep state it left the cells at their metastable point
    (q = qb = 0.79 V at ff, 405 uA), so the state is held by .ic."""
    return s.initial_content(content, ".ic")


def cells_ok_lines(content):
    """cells_ok: cells whose q and qb are within 10% of vdd of the stored bit at the start and at
    the end of the transient (a missed .ic leaves a cell at its metastable point). The relations
    are written lt/gt: in a let line ngspice takes < and > as redirections."""
    lines = ["let vsup = v(vdd)[0]", "let lim = 0.1 * vsup", "let n = length(time) - 1",
             "let cells_ok = 0"]
    for word in range(32):
        for bit in range(8):
            one = (content[word] >> bit) & 1
            c = s.cell_of(word, bit)
            q, qb = ("vsup", "0") if one else ("0", "vsup")
            checks = [f"(abs(v({s.cell_node('xdut.xarr', c, node)})[{i}] - {lvl}) lt lim)" for i in ("0", "n")
                      for node, lvl in (("q", q), ("qb", qb))]
            lines.append("let cells_ok = cells_ok + " + " * ".join(checks))
    return lines


def deck(states):
    """The deck for the given bitline states: [""] (floating, benches/standby.sp) or ["high", "low"]
    (benches/standby_states.sp)."""
    content = {w: s.physical_checkerboard(w) for w in range(32)}
    pins = ["clk", "ce", "we"] + [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(8)] + ["sleep"]
    which = ("standby bench: the product's bitline state, floating" if states == [""] else
             "standby_states bench: the two bitline states set aside, held high and held low")
    lines = [
        f"* erdkeep {which}.",
        "* The macro in sleep (sleep high, clk and every other pin low), the physical checkerboard",
        "* stored (cell(r, c) = (r + c) mod 2), started in the settled sleep state:",
        "* a converged operating point with .ic on both storage nodes of all 256 cells, no uic (design",
        "* review DR-3). A transient of 3 us for each bitline state in sleep (DR-2); the three states",
        "* are split over two decks, since the held-high state's operating point (VDDP back-fed to",
        "* ~1.3 V) runs for tens of minutes at ff on the extracted array and carries no row:",
        "*   floating (the product: no device holds the bitlines)           istby_ua (standby.sp)",
        "*   held high, a bench pfet_01v8 W 0.42 L 1 keeper from vdd, gate on vss, on each of bl0..15,",
        "*   blb0..15                                                       istby_high_ua (standby_states.sp)",
        "*   held low, a bench nfet_01v8 W 0.42 L 1 clamp to vss, gate on vdd, on each  istby_low_ua (same)",
        "* istby = the macro's vdd current (positive, uA), averaged over 2-3 us (at tt 0.55 V it is still",
        "* rising at 300 ns: docs/failures.md, M5); pstby_nw = vdd x",
        "* istby_ua, the standby power (nW), for the retention supply's figures. vddp_start_mv,",
        "* vddp_end_mv and vddp_drift_mv = |end - start| of the gated rail (and vddp_high_drift_mv,",
        "* vddp_low_drift_mv); a floating run whose vddp moves over 1 mV is no settled state and prints",
        "* istby_ua = failed (DR-3). The figures read i(vdd) and v(xdut.vddp) alone, no device probes",
        "* (DR-16); the per-part breakdown is the standby model's. A measure that finds nothing, or a",
        "* cell that leaves its stored state, prints the run's figures as failed.",
        "* gmin 1e-18: at tt 27 C an off device leaks ~0.1 pA, against 1.8 pA of gmin x V on a junction at",
        "* ngspice's default 1e-12 (DR-4); at 1e-18 gmin x V is ~2e-18 A. abstol 1e-16 and vntol 1e-9 hold",
        "* the solution's current error below the fA-pA device currents that add up to the figure.",
        "* Generated by tools/gen_standby.py from tools/stimulus.py; do not edit by hand.",
        ".include ../cells/erdkeep.spice",
        ".param vdd=1.8",
        s.macro_and_loads(),
        "* pins: dc levels through kit buffers on the bench supply vbs: sleep high, the rest low",
    ]
    for pin in pins:
        lines.append(f"v{pin}_s {pin}_s 0 {'{vdd}' if pin == 'sleep' else '0'}")
        lines.append(f"xb{pin} {pin}_s 0 0 vbs vbs {pin} sky130_fd_sc_hd__buf_2")
    lines += [
        "* bitline states: a keeper (held high) and a clamp (held low) on each bitline, each through",
        "* a bench resistor: 1 ohm connects it, 1e15 ohm leaves the bitline floating",
    ]
    for bl in BITLINES:
        lines += [
            f"rkh_{bl} xdut.{bl} kh_{bl} {R_OFF:g}",
            f"xkh_{bl} kh_{bl} 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42",
            f"rkl_{bl} xdut.{bl} kl_{bl} {R_OFF:g}",
            f"xkl_{bl} kl_{bl} vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        ]
    lines += [
        "* the stored data: the physical checkerboard",
        ic_lines(content),
        ".save i(vdd) v(vdd) v(xdut.vddp) v(xdut.bl0) v(xdut.blb0) v(xdut.bl15) v(xdut.blb15)",
    ]
    lines += s.card_lines(".save", [f"v({s.cell_node('xdut.xarr', cell, n)})" for cell in CELLS
                                    for n in ("q", "qb")], cont=".save")
    lines += [
        ".option klu gmin=1e-18 abstol=1e-16 vntol=1e-9",
        ".control",
    ]
    runs = [(st, {"": None, "high": "rkh", "low": "rkl"}[st]) for st in states]
    held = {"rkh": R_OFF, "rkl": R_OFF}   # the bench resistors' values as the deck defines them
    for k, (state, on) in enumerate(runs):
        total = f"istby_{state}_ua" if state else "istby_ua"
        vp = f"vddp_{state}_" if state else "vddp_"
        lines.append(f"* ---- run {k + 1}: bitlines {state or 'floating'}")
        for r in ("rkh", "rkl"):
            value = R_ON if r == on else R_OFF
            if value != held[r]:
                lines += [f"alter {r}_{bl} = {value:g}" for bl in BITLINES]
                held[r] = value
        # itl1: at ff the held-high operating point (vddp back-fed to ~1.3 V) took 7.6 min of gmin
        # stepping after the default 100 Newton iterations and 0.9 min with 300; the other two took
        # 1 min at 100 and 2 min at 300 (each falls to gmin stepping at either)
        lines.append(f"option itl1={300 if state == 'high' else 100}")
        lines += [
            f"tran 1n {T_END * 1e9:g}n 0 {T_MAX * 1e9:g}n",
            "let bad = 0",
            "let iavg = 1",
            f"meas tran iavg avg i(vdd) from={T_AVG * 1e9:g}n to={T_END * 1e9:g}n",
            "let vend = -1",
            f"meas tran vend find v(xdut.vddp) at={T_END * 1e9:g}n",
            "let vstart = v(xdut.vddp)[0]",
            "if iavg gt 0 or vend lt 0",
            "  let bad = 1",
            "end",
        ]
        lines += cells_ok_lines(content)
        lines += ["if cells_ok lt 256", "  let bad = 1", "end"]
        cok = f"cells_ok_{state}" if state else "cells_ok"
        lines += [
            f"let {cok} = cells_ok",
            f"print {cok}",
            "if bad > 0",
            f"  echo {total} = failed",
        ]
        lines += [
            f"  echo {vp}drift_mv = failed",
            "else",
            f"  let {vp}start_mv = vstart * 1000",
            f"  let {vp}end_mv = vend * 1000",
            f"  let {vp}drift_mv = abs(vend - vstart) * 1000",
            f"  let total = -iavg * 1e6",
        ]
        if not state:
            lines += [
                f"  print {vp}start_mv {vp}end_mv {vp}drift_mv",
                f"  if {vp}drift_mv gt 1",
                f"    echo {total} = failed",
                "  else",
                f"    let {total} = total",
                "    let pstby_nw = total * vsup * 1000",
                f"    print {total} pstby_nw",
                "  end",
            ]
        else:
            lines += [f"  print {vp}drift_mv", f"  let {total} = total", f"  print {total}"]
        lines += ["end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path("benches/standby.sp").write_text(deck([""]))
    Path("benches/standby_states.sp").write_text(deck(["high", "low"]))
