#!/usr/bin/env python3
"""Draws the datasheet's curves as small PNGs (make curve-plots):

  docs/plots/butterfly_sf_hot.png   the read butterfly of the extracted bitcell at sf_hot, the
                                    corner of the least read SNM, from the two wrdata files that
                                    `signoff sim signoff/erdkeep.toml read_snm --corner sf_hot
                                    --samples 0` leaves in its run folder (given as an argument)
  docs/plots/read_access.png        read access, clk to loaded q7, over the five processes at the
                                    four supply and temperature crossings: the figures of
                                    docs/datasheet.md's crossings table (read_access runs named
                                    there, extraction), typed in below

  docs/plots/hold_butterfly_vret.png
                                    the hold butterfly of the extracted bitcell at the retention
                                    supply V_ret, at the corner and temperature of its least
                                    margin (docs/vret.md), from a hold_snm run folder of
                                    `signoff sim signoff/bitcell.toml hold_snm --samples 0`
                                    (make hold-plot)

Usage: python3 tools/plot_curves.py RUN_FOLDER_OF_READ_SNM docs/plots
       python3 tools/plot_curves.py --hold RUN_FOLDER_OF_HOLD_SNM PNG "CONDITION"
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

# read access (ns, the later of the read of a 1 and of a 0), from docs/datasheet.md, Supply and
# temperature crossings: signoff sim signoff/erdkeep.toml read_access --corner C --at vdd=1.62,1.98
# --at temp=-40,85, commit 22d5b6b, the array from its extraction
CROSSINGS = ["-40 C 1.62 V", "-40 C 1.98 V", "85 C 1.62 V", "85 C 1.98 V"]
ACCESS_NS = {
    "ss": [2.896, 1.839, 2.679, 1.894],
    "tt": [2.375, 1.520, 2.242, 1.590],
    "ff": [1.952, 1.334, 1.899, 1.398],
    "sf": [2.547, 1.572, 2.198, 1.581],
    "fs": [2.360, 1.528, 2.301, 1.593],
}


def butterfly(run, png, what="read butterfly, sf_hot, extracted cell",
              source="read_snm --corner sf_hot --samples 0"):
    q_f, qb_r = snm.read_half(Path(run) / "butterfly_fq.txt", "q")
    qb_f, q_r = snm.read_half(Path(run) / "butterfly_fqb.txt", "qb")
    side = snm.snm(q_f, qb_r, qb_f, q_r)
    fig, ax = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    ax.plot(q_f, qb_r, label="qb read, q forced")
    ax.plot(q_r, qb_f, label="q read, qb forced")
    ax.set_xlabel("q (V)")
    ax.set_ylabel("qb (V)")
    title = f"{what}\nSNM {side * 1000:.1f} mV (nominal, no mismatch)"
    ax.set_title(title, fontsize=9)
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.01, f"tools/plot_curves.py; {source}", fontsize=6)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def access(png):
    fig, ax = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    x = range(len(CROSSINGS))
    for process, values in ACCESS_NS.items():
        ax.plot(x, values, marker="o", label=process)
    ax.axhline(4.0, color="grey", linestyle="--", linewidth=0.8)
    ax.text(0, 4.05, "stretch 4 ns (at ss)", fontsize=7, color="grey")
    ax.set_xticks(list(x))
    ax.set_xticklabels(CROSSINGS, fontsize=7)
    ax.set_ylabel("clk to q7 (ns)")
    ax.set_ylim(0, 4.5)
    ax.set_title("read access over process, supply and temperature (extracted array)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=5, loc="lower center")
    fig.text(0.01, 0.01, "tools/plot_curves.py; read_access --at crossings, commit 22d5b6b", fontsize=6)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--hold":
        # the hold butterfly: wordline and bitlines at 0 V; CONDITION names process, temperature
        # and supply, e.g. "kit sf, -40 C, V_ret 0.55 V"
        Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
        butterfly(sys.argv[2], sys.argv[3], f"hold butterfly, extracted cell\n{sys.argv[4]}",
                  f"hold_snm --samples 0, {sys.argv[4]}")
        sys.exit(0)
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    out = Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    butterfly(sys.argv[1], out / "butterfly_sf_hot.png")
    access(out / "read_access.png")
