#!/usr/bin/env python3
"""Standby current against temperature at ff, 1.98 V: the standby model beside the transistor
reference (the model bench's model_standby_ua and xtor_standby_ua) -> docs/plots/standby_temp.png.

    python3 tools/plot_standby.py            runs the model bench once a temperature, the hot ones
                                             first (signoff sim
                                             signoff/erdkeep.toml model --corner ff --at temp=T, one
                                             after another: each holds a macro run of ~2.4 GB), keeps
                                             each run's output in build/standby_temp/, then plots
    python3 tools/plot_standby.py --plot     plots from build/standby_temp/ alone

Run outside CI (make standby-temp): five runs of 8-20 minutes each."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPS = [-40, 0, 27, 55, 85]
KEEP = ROOT / "build" / "standby_temp"
OUT = ROOT / "docs" / "plots" / "standby_temp.png"


def run(temp):
    cmd = ["signoff", "sim", "signoff/erdkeep.toml", "model", "--corner", "ff", "--at", f"temp={temp}"]
    print(" ".join(cmd), flush=True)
    subprocess.run(cmd, cwd=ROOT, check=False)
    logs = sorted((ROOT / "build/signoff/erdkeep.sim.model/spec/model").glob("*/command.log"))
    if not logs:
        sys.exit(f"no command.log of the model bench at {temp} C")
    KEEP.mkdir(parents=True, exist_ok=True)
    shutil.copy(logs[-1], KEEP / f"ff_1.98V_{temp}C.log")


def figures(path):
    vals = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", path.read_text(), re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return vals


def plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = []
    for t in TEMPS:
        p = KEEP / f"ff_1.98V_{t}C.log"
        if p.is_file():
            v = figures(p)
            if "model_standby_ua" in v and "xtor_standby_ua" in v:
                rows.append((t, v["model_standby_ua"] * 1e3, v["xtor_standby_ua"] * 1e3))
    if not rows:
        sys.exit("no runs in build/standby_temp")
    missing = [t for t in TEMPS if t not in {r[0] for r in rows}]
    t, m, x = zip(*rows)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=120)
    ax.semilogy(t, x, "o-", label="transistors (array extracted)")
    ax.semilogy(t, m, "s--", label="model")
    for ti, mi, xi in rows:
        ax.annotate(f"{100 * (mi - xi) / xi:+.1f}%", (ti, mi), textcoords="offset points",
                    xytext=(4, 6), fontsize=7)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("standby current (nA)")
    ax.set_title("erdkeep standby, ff 1.98 V, bitlines floating", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    note = "signoff sim signoff/erdkeep.toml model --corner ff --at temp=T (tools/plot_standby.py)"
    if missing:
        note += "; not run: " + ", ".join(f"{t} C" for t in missing)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"wrote {OUT}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", action="store_true", help="plot the kept runs only")
    args = ap.parse_args()
    if not args.plot:
        for t in sorted(TEMPS, reverse=True):
            run(t)
    plot()


if __name__ == "__main__":
    main()
