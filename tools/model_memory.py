#!/usr/bin/env python3
"""Memory of the kit's transistors in ngspice: N instances of sky130_fd_pr__nfet_01v8 (W 1, L 0.25,
each with its own source resistor) at one operating point, peak resident memory against N. The
kit's transistor is a subcircuit holding its binned model cards, which ngspice copies into every
instance (docs/failures.md, F20).

    python3 tools/model_memory.py [N ...]      (default 1 10 100 300; writes build/model_memory/)

Uses the kit under PDK_ROOT (tt, continuous models, as signoff's header includes them) and
ngspice with the same init as signoff (hsa mode, one thread)."""
import os
import re
import subprocess
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
HEADER = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
HEADER += [f".include {PDK}/{f}" for f in (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "corners/tt.spice")]
INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def deck(n):
    lines = ["* model memory: N kit nfets", *HEADER, "vd d 0 1.8", "vg g 0 1.8"]
    for i in range(n):
        lines.append(f"x{i} d g s{i} 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.1 as=0.1 pd=1 ps=1")
        lines.append(f"r{i} s{i} 0 1k")
    return "\n".join(lines + [".control", "op", "rusage space", ".endc", ".end"]) + "\n"


def main():
    counts = [int(a) for a in sys.argv[1:]] or [1, 10, 100, 300]
    out = Path(__file__).resolve().parent.parent / "build/model_memory"
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(INIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), OMP_NUM_THREADS="1")
    print("N  peak_MB  MB_per_transistor_over_N=1")
    base = None
    for n in counts:
        (out / f"n{n}.sp").write_text(deck(n))
        r = subprocess.run(["ngspice", "-b", f"n{n}.sp"], cwd=out, env=env,
                           capture_output=True, text=True, check=False)
        m = re.search(r"Maximum ngspice program size =\s*([\d.]+) MB", r.stdout + r.stderr)
        peak = float(m.group(1)) if m else float("nan")
        base = peak if base is None else base
        per = (peak - base) / (n - counts[0]) if n > counts[0] else float("nan")
        print(f"{n:<4} {peak:8.1f}  {per:.3f}")


if __name__ == "__main__":
    main()
