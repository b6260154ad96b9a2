#!/usr/bin/env python3
"""The header's on/off sweep: on-resistance at ss (-40 C, 1.62 V) against off-current at ff (85 C,
1.98 V), pfet_01v8 and pfet_01v8_hvt at each L, in the header's 10 um fingers, with lines of equal
product (ohm*um x pA/um) -> docs/plots/header_sweep.png.

    python3 tools/plot_header_sweep.py RUNDIR [OUT]

RUNDIR holds ss/run.log and ff/run.log of `signoff sim signoff/erdkeep.toml header_sweep --corner
ss,ff` (make header-plot runs both)."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIG = re.compile(r"^(ron|ioff)_([ph]\d+p\d+)_(ohm_um|pa_um)\s+=\s+(\S+)\s*$", re.M)
NAMES = {"p": "pfet_01v8", "h": "pfet_01v8_hvt"}


def figures(path):
    """{device tag: value} for ron and ioff of the 10 um-finger devices in one run's log."""
    out = {"ron": {}, "ioff": {}}
    text = path.read_text()
    for kind, tag, _, value in FIG.findall(text):
        out[kind][tag] = float(value)
    if not out["ron"] or not out["ioff"]:
        sys.exit(f"{path}: no ron_/ioff_ figures (a failed run?)")
    return out


def length(tag):
    return float(tag[1:].replace("p", "."))


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "docs" / "plots" / "header_sweep.png"
    ss, ff = figures(run / "ss" / "run.log"), figures(run / "ff" / "run.log")
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for flavour, colour, shift in (("p", "tab:blue", (6, -10)), ("h", "tab:red", (-40, 2))):
        tags = sorted((t for t in ss["ron"] if t[0] == flavour and length(t) >= 0.18), key=length)
        x = [ff["ioff"][t] for t in tags]
        y = [ss["ron"][t] for t in tags]
        ax.plot(x, y, "o-", color=colour, label=NAMES[flavour])
        for t, xi, yi in zip(tags, x, y):
            ax.annotate(f"L {length(t):g}", (xi, yi), textcoords="offset points", xytext=shift, fontsize=8)
    for i, product in enumerate((500, 1000, 2000, 5000)):
        xs = [10 ** (k / 20) for k in range(-40, 61)]
        ax.plot(xs, [product / v for v in xs], ":", color="grey", linewidth=0.8,
                label="equal ron x ioff (500-5000 ohm*pA)" if i == 0 else None)
        ax.annotate(f"{product}", (product / 3400 * 1.04, 3300), fontsize=7, color="grey")
    ax.plot([ff["ioff"]["h0p25"]], [ss["ron"]["h0p25"]], "s", markersize=12, markerfacecolor="none",
            color="black", label="header: hvt L 0.25")
    ax.set_xscale("log")
    ax.set_xlim(0.05, 300)
    ax.set_ylim(3000, 17000)
    ax.set_xlabel("off-current at ff, 85 C, 1.98 V, VDDP at 0 V (pA/um)")
    ax.set_ylabel("on-resistance at ss, -40 C, 1.62 V (ohm*um)")
    ax.set_title("erdkeep header sweep, 10 um fingers (schematic)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
