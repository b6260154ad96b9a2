#!/usr/bin/env python3
"""Where the function bench's run time goes: cuts the deck that `signoff sim signoff/erdkeep.toml
function --corner C` wrote to its first N accesses, measures the same analog figures over them
(power_mw, vddp_droop_mv, pch_after_wl_ns, wl_glitch_mv), adds solver options if asked, and runs
ngspice on it with signoff's init (one thread) and `rusage all` at the end.

    python3 tools/profile_function.py [--corner tt] [--accesses 16] [--option "noopiter"]
                                      [--tmax 2n] [--out build/profile]

The run's log (figures, time points, iterations, load/factor/solve times) is OUT/NAME.log. The
deck signoff wrote must exist (run the signoff command above first); the cut deck keeps its
header, circuit, nodeset and saves as they are."""
import argparse
import os
import subprocess
from pathlib import Path

T_FIRST, PERIOD = 50e-9, 20e-9      # tools/stimulus.py: rise(0) and the 50 MHz period


def control(accesses, tmax):
    """The cut transient and its figures. Accesses 0..15 select rows 0..15 (a0 is the slow address
    bit), so a wordline's unselected stretches are the accesses before and after its own."""
    t_end = T_FIRST + accesses * PERIOD
    n = lambda t: f"{t * 1e9:.3f}n"                               # noqa: E731
    return [
        ".control",
        f"tran 0.2n {n(t_end + 1e-9)} 0 {tmax}",
        f"meas tran iavg avg i(vdd) from={n(T_FIRST)} to={n(t_end)}",
        f"meas tran vddp_min min v(xdut.vddp) from={n(T_FIRST)} to={n(t_end)}",
        "let vsup = v(vdd)[0]",
        "let power_mw = -iavg * vsup * 1000",
        "let vddp_droop_mv = (vsup - vddp_min) * 1000",
        "print power_mw vddp_droop_mv",
        "let lo = 0.1 * vsup",
        "let hi = 0.9 * vsup",
        "let gap_min = 1",
        "let k = 0",
        f"while k lt {accesses}",
        "  let r = k - 16 * floor(k / 16)",
        f"  let tk = {n(T_FIRST)} + k * {n(PERIOD)}",
        "  meas tran twl when v(xdut.wl$&r)=$&lo fall=1 td=$&tk",
        "  meas tran trwl when v(xdut.rwl)=$&lo fall=1 td=$&tk",
        "  meas tran tpc when v(xdut.pch_b)=$&hi fall=1 td=$&tk",
        "  let gap = tpc - twl",
        "  if trwl gt twl",
        "    let gap = tpc - trwl",
        "  end",
        "  if gap lt gap_min",
        "    let gap_min = gap",
        "  end",
        "  let k = k + 1",
        "end",
        "let pch_after_wl_ns = gap_min * 1e9",
        "print pch_after_wl_ns",
        "let wl_glitch = -1",
        "let r = 0",
        f"while r lt {min(accesses, 16)}",
        "  if r gt 0",
        f"    let t1 = {n(T_FIRST)} + r * {n(PERIOD)}",
        f"    meas tran top max v(xdut.wl$&r) from={n(T_FIRST)} to=$&t1",
        "    if top gt wl_glitch",
        "      let wl_glitch = top",
        "    end",
        "  end",
        f"  if r lt {accesses - 1}",
        f"    let t0 = {n(T_FIRST)} + (r + 1) * {n(PERIOD)}",
        f"    meas tran top max v(xdut.wl$&r) from=$&t0 to={n(t_end)}",
        "    if top gt wl_glitch",
        "      let wl_glitch = top",
        "    end",
        "  end",
        "  let r = r + 1",
        "end",
        "let wl_glitch_mv = wl_glitch * 1000",
        "print wl_glitch_mv",
        "rusage all",
        ".endc",
    ]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--accesses", type=int, default=16)
    ap.add_argument("--option", default="", help="extra .option content, e.g. 'noopiter trtol=7'")
    ap.add_argument("--tmax", default="2n")
    ap.add_argument("--out", default="build/profile")
    ap.add_argument("--name", default=None)
    a = ap.parse_args()
    root = Path(__file__).resolve().parent.parent
    run = root / "build/signoff/erdkeep.sim.function"
    deck = run / f"spec/function/{a.corner}/run.sp"
    lines = deck.read_text().splitlines()
    i0 = next(i for i, line in enumerate(lines) if line.strip() == ".control")
    i1 = next(i for i, line in enumerate(lines) if line.strip() == ".endc")
    head = [line.replace(".include cells.spice", f".include {deck.parent / 'cells.spice'}")
            for line in lines[:i0]]
    if a.option:
        head.append(".option " + a.option)
    out = root / a.out
    out.mkdir(parents=True, exist_ok=True)
    name = a.name or f"function_{a.corner}_{a.accesses}"
    cut = out / f"{name}.sp"
    cut.write_text("\n".join(head + control(a.accesses, a.tmax) + lines[i1 + 1:]) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run / "spice"), OMP_NUM_THREADS="1")
    with open(out / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(cut)], cwd=out, env=env, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    print(out / f"{name}.log")


if __name__ == "__main__":
    main()
