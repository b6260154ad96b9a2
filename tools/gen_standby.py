#!/usr/bin/env python3
"""Writes erdkeep's standby bench, benches/standby.sp (python3 tools/gen_standby.py, from the
project's root). The deck is generated; edit this file, not it.

The macro sits in sleep with the physical checkerboard stored; three transients from the settled
sleep state (a converged operating point with .ic on every storage node, design review DR-3), one
for each bitline state (DR-2): floating (the product), held high by a bench keeper, held low by a
bench clamp. The bench devices reach the bitlines through bench resistors that the .control
section switches between 1 ohm (connected) and 1e15 ohm (apart: ~2 fA a bitline), so the floating
run sees no off device of the bench on its bitlines.

Breakdown of the macro's vdd current, from the devices' terminal currents (ngspice BSIM4 outputs
id, igidl, igisl, isub, ibd, ibs, each in the device's own sense: the current into an NMOS drain,
or out of a PMOS drain, is id + igidl + isub - ibd; out of an NMOS bulk igidl + igisl + isub - ibd
- ibs):
- header: the header PMOS's drain current into vddp (its source and n-well are on vdd);
- array, replica: the pull-ups' drain currents (source and n-well on vdd, the only cell devices
  on vdd), which carry every leakage path the cells draw from vdd;
- wake: its current into vss (every NMOS bulk, and the sources on vss), equal to what it draws
  from vdd, since its other nets carry gate currents only;
- ctlvdd: the control's three gates on vdd (pch_b, rsel0_b, rsel1_b), their current into vss;
- rest: the macro's vdd current less these (the n-wells of the periphery's PMOS and kit cells,
  and the bench keepers in the held-high run).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import stimulus as s  # noqa: E402

T_END = 300e-9          # the transient; the current is averaged over its second half
T_AVG = T_END / 2
R_ON, R_OFF = 1, 1e15   # bench resistor to a bitline: connected, apart
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
PFET_HVT = "msky130_fd_pr__pfet_01v8_hvt"
BITLINES = [f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)]
CELLS = [f"xdut.xarr.x{r}_{c}" for r in range(16) for c in range(16)]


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
            c = f"xdut.xarr.{s.cell_of(word, bit)}"
            q, qb = ("vsup", "0") if one else ("0", "vsup")
            checks = [f"(abs(v({c}.{node})[{i}] - {lvl}) lt lim)" for i in ("0", "n")
                      for node, lvl in (("q", q), ("qb", qb))]
            lines.append("let cells_ok = cells_ok + " + " * ".join(checks))
    return lines


def pu_devices():
    """Pull-ups of the array (512) and of the replica column (32): drain currents from vdd."""
    array = [f"m.xdut.xarr.x{r}_{c}.xpu{k}.{PFET}" for r in range(16) for c in range(16) for k in (1, 2)]
    replica = [f"m.xdut.xrep.xr{i}.xpu{k}.{PFET}" for i in range(16) for k in (1, 2)]
    return array, replica


def wake_nfets():
    """The wake block's NMOS as (flat name, source on vss). Every NMOS bulk is on vss."""
    inv = ["xis", "xir", "xih", "xic1", "xic2", "xd1", "xd2", "xo1", "xo2", "xo3"]
    devs = [(f"m.xdut.xwake.{i}.xn.{NFET}", True) for i in inv]
    for f in ("xf1", "xf2"):
        p = f"m.xdut.xwake.{f}"
        devs += [(f"{p}.{i}.xn.{NFET}", True) for i in ("xmfb", "xsfb")]
        devs += [(f"{p}.{t}.xn.{NFET}", False) for t in ("xtmi", "xtmf", "xtsi", "xtsf")]
        devs += [(f"{p}.xmna.xn1.{NFET}", False), (f"{p}.xmna.xn2.{NFET}", True)]
        devs += [(f"{p}.xsno.xn1.{NFET}", True), (f"{p}.xsno.xn2.{NFET}", True)]
    return devs


def control_vdd_nfets():
    """The NMOS of the control's gates on vdd (pch_b, rsel0_b, rsel1_b), as (flat name, source
    on vss); every bulk is on vss and the outputs drive gates only."""
    devs = [(f"m.xdut.xctl.xpb.xn1.{NFET}", False), (f"m.xdut.xctl.xpb.xn2.{NFET}", True)]
    for g in ("xrs0", "xrs1"):
        devs += [(f"m.xdut.xctl.{g}.xn1.{NFET}", False), (f"m.xdut.xctl.{g}.xn2.{NFET}", False),
                 (f"m.xdut.xctl.{g}.xn3.{NFET}", True)]
    return devs


def drain_expr(d):
    """Current into an NMOS drain, or out of a PMOS drain."""
    return f"(@{d}[id] + @{d}[igidl] + @{d}[isub] - @{d}[ibd])"


def bulk_out_expr(d):
    """Current out of an NMOS bulk."""
    return f"(@{d}[igidl] + @{d}[igisl] + @{d}[isub] - @{d}[ibd] - @{d}[ibs])"


def sum_lines(name, exprs):
    lines = [f"let {name} = {exprs[0]}"]
    lines += [f"let {name} = {name} + {e}" for e in exprs[1:]]
    return lines


def saves(devices_params):
    return saves_nodes([f"@{d}[{p}]" for d, ps in devices_params for p in ps])


def saves_nodes(words):
    lines, line = [], ".save"
    for w in words:
        if len(line) + len(w) > 95:
            lines.append(line)
            line = ".save"
        line += " " + w
    lines.append(line)
    return lines


def deck():
    array, replica = pu_devices()
    wake = wake_nfets()
    ctlv = control_vdd_nfets()
    header = f"m.xdut.xhdr.xhdr.{PFET}"
    drain_ps = ("id", "igidl", "isub", "ibd")
    wake_ps = ("id", "igidl", "igisl", "isub", "ibd", "ibs")
    content = {w: s.physical_checkerboard(w) for w in range(32)}
    pins = ["clk", "ce", "we"] + [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(8)] + ["sleep"]
    lines = [
        "* erdkeep standby bench: the macro in sleep (sleep high, clk and every other pin low), the",
        "* physical checkerboard stored (cell(r, c) = (r + c) mod 2), started in the settled sleep state:",
        "* a converged operating point with .ic on both storage nodes of all 256 cells, no uic (design",
        "* review DR-3). Three transients of 300 ns, one for each bitline state in sleep (DR-2):",
        "*   floating (the product: no device holds the bitlines)           istby_ua",
        "*   held high, a bench pfet_01v8 W 0.42 L 1 keeper from vdd, gate on vss, on each of bl0..15,",
        "*   blb0..15                                                       istby_high_ua",
        "*   held low, a bench nfet_01v8 W 0.42 L 1 clamp to vss, gate on vdd, on each  istby_low_ua",
        "* istby = the macro's vdd current (positive, uA), averaged over 150-300 ns. vddp_start_mv,",
        "* vddp_end_mv and vddp_drift_mv = |end - start| of the gated rail (and vddp_high_drift_mv,",
        "* vddp_low_drift_mv); a floating run whose vddp moves over 1 mV is no settled state and prints",
        "* istby_ua = failed (DR-3). Breakdown of each run (istby_*, istby_high_*, istby_low_*, in uA),",
        "* from the devices' terminal currents: header (its drain current, vdd -> vddp), wake (its",
        "* current into vss), array (the 512 pull-ups' drain currents), replica (its 32 pull-ups),",
        "* ctlvdd (the control's three gates on vdd, into vss), rest (= total less these: the n-wells",
        "* of the periphery's PMOS and kit cells, and the bench keepers). A measure that finds nothing",
        "* prints its figures as failed.",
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
    lines += saves_nodes([f"v({n})" for cell in CELLS for n in (f"{cell}.q", f"{cell}.qb")])
    lines += saves([(header, drain_ps)] + [(d, drain_ps) for d in array + replica]
                   + [(d, wake_ps) for d, _ in wake + ctlv])
    lines += [
        ".option klu gmin=1e-18 abstol=1e-16 vntol=1e-9",
        ".control",
    ]
    runs = [("", None), ("high", "rkh"), ("low", "rkl")]
    for k, (state, on) in enumerate(runs):
        pre = f"istby_{state}_" if state else "istby_"
        total = f"istby_{state}_ua" if state else "istby_ua"
        vp = f"vddp_{state}_" if state else "vddp_"
        lines.append(f"* ---- run {k + 1}: bitlines {state or 'floating'}")
        for bl in BITLINES:
            for r in ("rkh", "rkl"):
                lines.append(f"alter {r}_{bl} = {R_ON if r == on else R_OFF:g}")
        # itl1: at ff the held-high operating point (vddp back-fed to ~1.3 V) took 7.6 min of gmin
        # stepping after the default 100 Newton iterations and 0.9 min with 300; the other two took
        # 1 min at 100 and 2 min at 300 (each falls to gmin stepping at either)
        lines.append(f"option itl1={300 if state == 'high' else 100}")
        lines += [
            f"tran 1n {T_END * 1e9:g}n 0 2n",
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
        lines += sum_lines("i_hdr", [drain_expr(header)])
        lines += sum_lines("i_arr", [drain_expr(d) for d in array])
        lines += sum_lines("i_rep", [drain_expr(d) for d in replica])
        lines += sum_lines("i_wake", [drain_expr(d) if src else bulk_out_expr(d) for d, src in wake])
        lines += sum_lines("i_ctlv", [drain_expr(d) if src else bulk_out_expr(d) for d, src in ctlv])
        parts = [("header", "i_hdr"), ("wake", "i_wake"), ("array", "i_arr"), ("replica", "i_rep"),
                 ("ctlvdd", "i_ctlv")]
        for name, vec in parts:
            lines += [f"let p_{name} = 1",
                      f"meas tran p_{name} avg {vec} from={T_AVG * 1e9:g}n to={T_END * 1e9:g}n",
                      f"if p_{name} eq 1", "  let bad = 1", "end"]
        # ngspice gives each device's currents in its own sense (a conducting PMOS has id > 0), so
        # a pull-up's or the header's drain expression is the current out of its drain
        cok = f"cells_ok_{state}" if state else "cells_ok"
        lines += [
            f"let {cok} = cells_ok",
            f"print {cok}",
            "if bad > 0",
            f"  echo {total} = failed",
        ]
        for name, _ in parts + [("rest", None)]:
            lines.append(f"  echo {pre}{name}_ua = failed")
        lines += [
            f"  echo {vp}drift_mv = failed",
            "else",
            f"  let {vp}start_mv = vstart * 1000",
            f"  let {vp}end_mv = vend * 1000",
            f"  let {vp}drift_mv = abs(vend - vstart) * 1000",
            f"  let {pre}header_ua = p_header * 1e6",
            f"  let {pre}array_ua = p_array * 1e6",
            f"  let {pre}replica_ua = p_replica * 1e6",
            f"  let {pre}wake_ua = p_wake * 1e6",
            f"  let {pre}ctlvdd_ua = p_ctlvdd * 1e6",
            f"  let total = -iavg * 1e6",
            f"  let {pre}rest_ua = total - {pre}header_ua - {pre}wake_ua - {pre}array_ua - {pre}replica_ua"
            f" - {pre}ctlvdd_ua",
        ]
        if not state:
            lines += [
                f"  print {vp}start_mv {vp}end_mv {vp}drift_mv",
                f"  if {vp}drift_mv gt 1",
                f"    echo {total} = failed",
                "  else",
                f"    let {total} = total",
                f"    print {total}",
                "  end",
            ]
        else:
            lines += [f"  print {vp}drift_mv", f"  let {total} = total", f"  print {total}"]
        lines += [f"  print {pre}header_ua {pre}wake_ua {pre}array_ua {pre}replica_ua {pre}ctlvdd_ua"
                  f" {pre}rest_ua",
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path("benches/standby.sp").write_text(deck())
