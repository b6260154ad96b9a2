#!/usr/bin/env python3
"""Standby current, the standby model beside the transistor reference (the model bench's
model_standby_ua and xtor_standby_ua), over temperature or over the supply:

    python3 tools/plot_standby.py temp      ff 1.98 V (--at vdd=1.98) at -40, 0, 27, 55 and 85 C
                                            -> docs/plots/standby_temp.png
    python3 tools/plot_standby.py supply    ff 85 C and tt 27 C at vdd 0.4 to 1.98 V, the
                                            retention supply V_ret and the cell's highest
                                            data-retention voltage marked
                                            -> docs/plots/standby_supply.png
    ... --plot                              plots from the kept runs alone

Each corner is one `signoff sim signoff/erdkeep.toml model --corner C --at NAME=V1,V2,..` (its
points side by side, -j JOBS; each point holds a macro run of ~2.4 GB), into its own folder
build/standby_SWEEP/C (signoff's --out); the figures are read from each point's command.log.
Run outside CI (make standby-temp, make standby-supply)."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402

SWEEPS = {
    "temp": {"corners": ["ff"], "name": "temp", "values": [-40, 0, 27, 55, 85],
             "fixed": "vdd=1.98", "out": "standby_temp.png"},
    "supply": {"corners": ["ff", "tt"], "name": "vdd",
               "values": [0.4, 0.55, 0.7, 0.9, 1.2, 1.5, 1.8, 1.98],
               "out": "standby_supply.png"},
}
# the highest data-retention voltage over the corners and temperatures (hold SNM's mean - 3 sigma
# of 50 samples reaches 0 mV): kit sf at -40 C, from the V_ret grid's recorded run (docs/vret.md,
# make vret-grid at commit 54b6629)
DRV_MAX = 0.455


def keep(sweep, corner):
    return ROOT / "build" / f"standby_{sweep}" / corner


def run(sweep, jobs):
    spec = SWEEPS[sweep]
    for corner in spec["corners"]:
        values = ",".join(f"{v:g}" for v in spec["values"])
        cmd = ["signoff", "sim", "-j", str(jobs), "--out", str(keep(sweep, corner)),
               "signoff/erdkeep.toml", "model", "--corner", corner, "--at", f"{spec['name']}={values}"]
        if "fixed" in spec:
            # the supply named too, so that the rows with a supply of their own (model_standby_ret
            # at V_ret) run no points beside the sweep's
            cmd += ["--at", spec["fixed"]]
        print(" ".join(cmd), flush=True)
        subprocess.run(cmd, cwd=ROOT, check=False)


def figures(path):
    vals = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", path.read_text(), re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return vals


def point_value(folder, name, fixed=None):
    """The swept value from a point's folder name, e.g. ff_vdd_0.6 or ff_temp_-40.0 (with
    fixed="vdd=1.98": ff_temp_-40.0_vdd_1.98); None for a point with another setting too
    (ff_temp_0.0_vdd_0.55: a row's own supply beside the sweep)."""
    tail = ""
    if fixed:
        key, _, val = fixed.partition("=")
        tail = re.escape(f"_{key}_{float(val)}")
    m = re.fullmatch(rf"[a-z_]+?_{name}_(-?[\d.]+){tail}", folder.name)
    return float(m.group(1)) if m else None


def collect(sweep):
    """{corner: [(value, model nA, transistors nA)]} from the kept runs."""
    spec = SWEEPS[sweep]
    out = {}
    for corner in spec["corners"]:
        rows = []
        for log in sorted(keep(sweep, corner).glob("spec/model/*/command.log")):
            x = point_value(log.parent, spec["name"], spec.get("fixed"))
            v = figures(log)
            if x is not None and "model_standby_ua" in v and "xtor_standby_ua" in v:
                rows.append((x, v["model_standby_ua"] * 1e3, v["xtor_standby_ua"] * 1e3,
                             v.get("model_gmin", 1e-18)))
        out[corner] = sorted(rows)
    return out


def plot(sweep):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = SWEEPS[sweep]
    found = collect(sweep)
    if not any(found.values()):
        sys.exit(f"no runs in build/standby_{sweep}")
    fig, ax = plt.subplots(figsize=(5.8, 3.8), dpi=120)
    missing = []
    for corner, rows in found.items():
        have = {r[0] for r in rows}
        missing += [f"{corner} {v:g}" for v in spec["values"] if v not in have]
        if not rows:
            continue
        x, m, t, _ = zip(*rows)
        where = {"ff": "ff 85 C", "tt": "tt 27 C"}[corner] if sweep == "supply" else "ff 1.98 V"
        line, = ax.semilogy(x, t, "o-", label=f"transistors, {where}")
        ax.semilogy(x, m, "s--", color=line.get_color(), label=f"model, {where}")
        for xi, mi, ti, gi in rows:
            gnote = f", gmin {gi:g}" if gi != 1e-18 else ""
            ax.annotate(f"{100 * (mi - ti) / ti:+.1f}%{gnote}", (xi, mi), textcoords="offset points",
                        xytext=(3, 5), fontsize=6)
    if sweep == "supply":
        ax.axvline(stimulus.V_RET, color="k", lw=0.8, ls=":")
        ax.text(stimulus.V_RET, ax.get_ylim()[1], f" V_ret {stimulus.V_RET:g} V", fontsize=7, va="top")
        if DRV_MAX is not None:
            ax.axvline(DRV_MAX, color="r", lw=0.8, ls=":")
            ax.text(DRV_MAX, ax.get_ylim()[0], f" DRV {DRV_MAX:.3g} V", fontsize=7, va="bottom", color="r")
        ax.set_xlabel("supply vdd (V)")
        title = "erdkeep standby against supply, sleep, bitlines floating"
    else:
        ax.set_xlabel("temperature (C)")
        title = "erdkeep standby, ff 1.98 V, bitlines floating"
    ax.set_ylabel("standby current (nA)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fixed = f" --at {spec['fixed']}" if "fixed" in spec else ""
    note = (f"signoff sim signoff/erdkeep.toml model --corner C --at {spec['name']}=...{fixed} "
            f"(tools/plot_standby.py {sweep}); array extracted; gmin 1e-18 unless marked")
    if missing:
        note += "; not run: " + ", ".join(missing)
    import textwrap
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 115)), fontsize=5.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    out = ROOT / "docs" / "plots" / spec["out"]
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    for corner, rows in found.items():
        for x, m, t, g in rows:
            print(f"{corner} {spec['name']}={x:g}: model {m:.5g} nA, transistors {t:.5g} nA, "
                  f"{100 * (m - t) / t:+.2f}%, gmin {g:g}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("sweep", choices=sorted(SWEEPS))
    ap.add_argument("--plot", action="store_true", help="plot the kept runs only")
    ap.add_argument("-j", "--jobs", type=int, default=3, help="points run side by side (default 3)")
    args = ap.parse_args()
    if not args.plot:
        run(args.sweep, args.jobs)
    plot(args.sweep)


if __name__ == "__main__":
    main()
