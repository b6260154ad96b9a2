#!/usr/bin/env python3
"""Turns the cell sweep (benches/cell_sweep.sp) into docs/sweep.md and docs/plots/cell_sweep.png.

For each candidate bitcell: read current (pass gate and pull-down in series, wordline and bitline
at VDD) at ss, -40 C, 1.62 V over the cell's standby current (its share of a 16-cell column in
the sleep state, bitlines floating) at ff, 85 C, 1.98 V. The candidates with the best ratio, whose
ratio is not a lone peak in L (a binned card's dip in off-current), are then run through read_snm
(50 mismatch samples) and write_margin at every corner, each on a scratch copy of the project
with that cell (build/sweep/<tag>/); the best ratio that holds both limits at every corner is
the pick.

    python3 tools/sweep_table.py [--config signoff/erdkeep.toml]   runs everything
    python3 tools/sweep_table.py --logs SS_RUN_LOG FF_RUN_LOG       reads two finished sweep runs
                                 [--no-margins]                     and skips the margin runs

Exits non-zero when a run fails or a figure is missing.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(iread|istby|vbl)_(pd\w+)\s*=\s*([-+0-9.eE]+)\s*$")
TAG = re.compile(r"pd(\w+?)x(\w+?)_pg(\w+?)x(\w+?)_pu(\w+?)x(\w+)$")
ROW = re.compile(r"^row (\w+), ([^:]+): ([-+0-9.eE]+) mV .* at (\w+) ")
CORNERS = ["tt", "ss", "ff", "sf_hot", "fs_cold"]
SHORTLIST = 4          # candidates taken to the margin runs
PEAK = 1.5             # a ratio over PEAK x both its L-neighbours' is a lone peak, not physics
RSNM_MIN, RSNM_AIM = 60.0, 120.0   # read SNM mean - 3 sigma, mV (locked row; aim)
WM_MIN, WM_AIM = 250.0, 400.0      # write margin, mV (locked row; aim)
SAMPLES = 50
DEVICES = ("pd", "pg", "pu")


def untag(text):
    return float(text.replace("p", "."))


def size_of(tag):
    """pd0p84x0p18_pg0p42x0p18_pu0p42x0p5 -> ((0.84, 0.18), (0.42, 0.18), (0.42, 0.5))"""
    m = TAG.match(tag)
    if not m:
        raise ValueError(f"candidate name {tag!r} does not parse")
    v = [untag(x) for x in m.groups()]
    return (v[0], v[1]), (v[2], v[3]), (v[4], v[5])


def label(size):
    return " ".join(f"{d.upper()} {w:g}/{l:g}" for d, (w, l) in zip(DEVICES, size))


def parse_log(path, kinds):
    table = {}
    for line in Path(path).read_text().splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in kinds:
            table.setdefault(size_of(m.group(2)), {})[m.group(1)] = float(m.group(3))
    if not table:
        raise ValueError(f"{path}: no {'/'.join(kinds)} figures")
    return table


def merge(ss, ff):
    rows = {}
    for key in sorted(set(ss) | set(ff)):
        try:
            iread, istby, vbl = ss[key]["iread"], ff[key]["istby"], ff[key]["vbl"]
        except KeyError as err:
            raise ValueError(f"figure {err} missing for {label(key)}") from None
        if iread <= 0 or istby <= 0:
            raise ValueError(f"non-positive current for {label(key)}: read {iread}, standby {istby}")
        rows[key] = {"iread": iread, "istby": istby, "vbl": vbl, "ratio": iread / istby}
    return rows


def axes(rows):
    """The grid of each device's W and L, as swept."""
    grid = {}
    for i, d in enumerate(DEVICES):
        grid[d + "w"] = sorted({k[i][0] for k in rows})
        grid[d + "l"] = sorted({k[i][1] for k in rows})
    return grid


def neighbours(key, rows, grid):
    """{(axis, step): key} of the candidates one grid step away in one device's W or L."""
    out = {}
    for i, d in enumerate(DEVICES):
        for j, ax in enumerate("wl"):
            values = grid[d + ax]
            pos = values.index(key[i][j])
            for step in (-1, 1):
                if 0 <= pos + step < len(values):
                    dev = list(key[i])
                    dev[j] = values[pos + step]
                    other = list(key)
                    other[i] = tuple(dev)
                    other = tuple(other)
                    if other in rows:
                        out[(d + ax, step)] = other
    return out


def lone_peak(key, rows, grid):
    """Names the device whose L-neighbours both lie under 1/PEAK of this ratio, else ''."""
    near = neighbours(key, rows, grid)
    for d in DEVICES:
        lo, hi = near.get((d + "l", -1)), near.get((d + "l", 1))
        if lo and hi and rows[key]["ratio"] > PEAK * max(rows[lo]["ratio"], rows[hi]["ratio"]):
            return d.upper()
    return ""


def shortlist(rows, grid):
    ranked = sorted(rows, key=lambda k: -rows[k]["ratio"])
    picked, peaks = [], []
    for key in ranked:
        peak = lone_peak(key, rows, grid)
        if peak:
            peaks.append((key, peak))
        else:
            picked.append(key)
        if len(picked) == SHORTLIST:
            break
    return picked, peaks


def bitcell_text(text, size):
    """cells/bitcell.spice with the candidate's W and L (junction areas follow W)."""
    prefix = {"pd": "Xpd", "pg": "Xpg", "pu": "Xpu"}
    out = []
    for line in text.splitlines():
        for d, (w, l) in zip(DEVICES, size):
            if line.startswith(prefix[d]):
                line = re.sub(r"\bw=[0-9.]+", f"w={w:g}", line)
                line = re.sub(r"\bl=[0-9.]+", f"l={l:g}", line)
                line = re.sub(r"\ba([ds])=[0-9.]+", lambda m: f"a{m.group(1)}={0.145 * w:.4g}", line)
                line = re.sub(r"\bp([ds])=[0-9.]+", lambda m: f"p{m.group(1)}={w + 0.29:.4g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def margins(key, config):
    """Runs read_snm and write_margin, SAMPLES mismatch samples each, at every corner on a scratch
    copy of the project with this cell; returns {row: (mV, corner)}, the worst corner's mean -
    3 sigma as signoff prints it for rows read_snm and write_margin_mc."""
    tag = "pd{}x{}_pg{}x{}_pu{}x{}".format(*[f"{v:g}".replace(".", "p") for d in key for v in d])
    root = Path("build/sweep") / tag
    if root.exists():
        shutil.rmtree(root)
    for part in ("cells", "benches", "signoff"):
        shutil.copytree(part, root / part)
    cell = root / "cells" / "bitcell.spice"
    cell.write_text(bitcell_text(Path("cells/bitcell.spice").read_text(), key))
    found = {}
    for bench, row in (("read_snm", "read_snm"), ("write_margin", "write_margin_mc")):
        cmd = ["signoff", "sim", config, bench, "--corner", ",".join(CORNERS),
               "--samples", str(SAMPLES)]
        done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
        (root / f"{bench}.out").write_text(done.stdout + done.stderr)
        for line in done.stdout.splitlines():
            m = ROW.match(line)
            if m and m.group(1) == row:
                found[row] = (float(m.group(3)), m.group(4))
        if row not in found:
            raise ValueError(f"{root}/{bench}.out: no row {row} (exit {done.returncode})")
    return found


def write_md(rows, grid, picked, peaks, checks, choice, out, source):
    fmt = lambda k: (f"{rows[k]['iread'] * 1e6:.1f} | {rows[k]['istby'] * 1e12:.2f} | "
                     f"{rows[k]['ratio']:.3g}")
    lines = [f"<!-- generated by tools/sweep_table.py from {source}; do not edit by hand -->",
             "# Bitcell sizing: the cell sweep", "",
             "Generated by `tools/sweep_table.py` (`make sweep`) from `benches/cell_sweep.sp` "
             "(written by `tools/cell_sweep.py`), run by `signoff sim` on schematic devices. "
             f"{len(rows)} candidate 6T cells on the kit's characterised W and L (bin edges); "
             "each is a whole cell:", "",
             "- read current: the cell storing 0 on bl's side, wordline, bl and blb at VDD, pass "
             "gate and pull-down in series, at ss, -40 C, 1.62 V;",
             "- standby current: the cell's share (1/16) of a 16-cell column in the sleep state "
             "(wordline low, bitlines floating, the column slice's off devices on the bitlines, "
             "their far ends on the collapsed gated rail at 0.113 V), cells and slice n-wells from "
             "VDD, at ff, 85 C, 1.98 V, gmin 1e-18. It holds subthreshold, junction and, in the "
             "pfet_01v8 cards, GIDL; the cards carry no gate leakage. The slice's devices and the rail "
             "are the first cut's, on which the cell was chosen: the macro's slice now has "
             "pfet_01v8_hvt precharge, equaliser and read mux and its rail is held near 0 V in "
             "sleep by the header's discharge (docs/datasheet.md); the sweep was not rerun on "
             "them.", "",
             f"Grid: PD W {', '.join(f'{v:g}' for v in grid['pdw'])}; PG W "
             f"{', '.join(f'{v:g}' for v in grid['pgw'])}; PU W "
             f"{', '.join(f'{v:g}' for v in grid['puw'])}; L of PD and PG "
             f"{', '.join(f'{v:g}' for v in grid['pdl'])}; L of PU "
             f"{', '.join(f'{v:g}' for v in grid['pul'])} (um); cell ratio (W/L of PD over PG) "
             "1 to 4.", "",
             "## Best ratios", "",
             "| cell | read ss (uA) | standby ff (pA) | ratio | |",
             "|---|---|---|---|---|"]
    for key, dev in peaks:
        lines.append(f"| {label(key)} | {fmt(key)} | lone peak in {dev} L: set aside |")
    for key in picked:
        lines.append(f"| {label(key)} | {fmt(key)} | shortlisted |")
    lines += ["", "A candidate whose ratio is more than "
              f"{PEAK:g} times both of its neighbours' one L step away (of one device) is set "
              "aside as a binned card's dip, not physics.", "",
              "## Neighbours of the shortlist, one grid step away", ""]
    for key in picked:
        lines += [f"**{label(key)}**: ratio {rows[key]['ratio']:.3g}", "",
                  "| step | cell | read ss (uA) | standby ff (pA) | ratio |", "|---|---|---|---|---|"]
        for (ax, step), other in sorted(neighbours(key, rows, grid).items()):
            lines.append(f"| {ax[:2].upper()} {ax[2].upper()} {'+' if step > 0 else '-'} | "
                         f"{label(other)} | {fmt(other)} |")
        lines.append("")
    if checks:
        lines += ["## Read SNM and write margin of the shortlist", "",
                  f"Both under mismatch, {SAMPLES} samples at each of {', '.join(CORNERS)}: mean "
                  f"- 3 sigma at the worst corner, as signoff prints rows read_snm (limit "
                  f"{RSNM_MIN:g} mV, aim {RSNM_AIM:g}) and write_margin_mc (limit {WM_MIN:g} mV, "
                  f"aim {WM_AIM:g}). Runs: `signoff sim signoff/erdkeep.toml read_snm --corner "
                  f"{','.join(CORNERS)} --samples {SAMPLES}` and the same for write_margin, on "
                  "build/sweep/<cell>/, a copy of the project with that cell; schematic.", "",
                  "| cell | ratio | read SNM (mV) | write margin (mV) | holds |",
                  "|---|---|---|---|---|"]
        for key in picked:
            (r, rc), (w, wc) = checks[key]["read_snm"], checks[key]["write_margin_mc"]
            holds = "yes" if r >= RSNM_MIN and w >= WM_MIN else "no"
            lines.append(f"| {label(key)} | {rows[key]['ratio']:.3g} | {r:.1f} ({rc}) | "
                         f"{w:.1f} ({wc}) | {holds} |")
        lines.append("")
    if choice:
        lines += ["## Pick", "", f"{label(choice)}: the best ratio of the shortlist that holds "
                  "read SNM and write margin at every corner."]
        for key in picked:
            if rows[key]["ratio"] > rows[choice]["ratio"]:
                (r, rc), (w, wc) = checks[key]["read_snm"], checks[key]["write_margin_mc"]
                lines.append(f"{label(key)} (ratio {rows[key]['ratio']:.3g}) is ruled out by "
                             f"read SNM {r:.1f} mV ({rc}) / write margin {w:.1f} mV ({wc}).")
        lines.append("")
    lines += ["![read current against standby current](plots/cell_sweep.png)", ""]
    Path(out).write_text("\n".join(lines))


def write_plot(rows, picked, choice, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for pul, mark in zip(sorted({k[2][1] for k in rows}), "os^vd"):
        keys = [k for k in rows if k[2][1] == pul]
        ax.loglog([rows[k]["istby"] * 1e12 for k in keys], [rows[k]["iread"] * 1e6 for k in keys],
                  mark, ms=3, alpha=0.6, label=f"PU L {pul:g}")
    for key in picked:
        ax.loglog(rows[key]["istby"] * 1e12, rows[key]["iread"] * 1e6, "k+", ms=9)
    if choice:
        ax.loglog(rows[choice]["istby"] * 1e12, rows[choice]["iread"] * 1e6, "r*", ms=12,
                  label="pick")
    ax.set_xlabel("cell standby current, ff 85 C 1.98 V (pA)")
    ax.set_ylabel("cell read current, ss -40 C 1.62 V (uA)")
    ax.set_title("cell sweep, schematic (generated by tools/sweep_table.py)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def run_logs(config):
    cmd = ["signoff", "sim", config, "cell_sweep", "--corner", "ss,ff"]
    done = subprocess.run(cmd)
    if done.returncode != 0:
        raise SystemExit(f"{' '.join(cmd)} exited {done.returncode}")
    base = Path("build/signoff") / "erdkeep.sim.cell_sweep" / "spec" / "cell_sweep"
    return base / "ss" / "run.log", base / "ff" / "run.log"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="signoff/erdkeep.toml")
    ap.add_argument("--logs", nargs=2, metavar=("SS_LOG", "FF_LOG"))
    ap.add_argument("--no-margins", action="store_true")
    ap.add_argument("--md", default="docs/sweep.md")
    ap.add_argument("--png", default="docs/plots/cell_sweep.png")
    args = ap.parse_args(argv)
    ss_log, ff_log = args.logs if args.logs else run_logs(args.config)
    rows = merge(parse_log(ss_log, ("iread",)), parse_log(ff_log, ("istby", "vbl")))
    grid = axes(rows)
    picked, peaks = shortlist(rows, grid)
    checks, choice = {}, None
    if not args.no_margins:
        for key in picked:
            checks[key] = margins(key, args.config)
            (r, rc), (w, wc) = checks[key]["read_snm"], checks[key]["write_margin_mc"]
            print(f"{label(key)}: ratio {rows[key]['ratio']:.3g}, read SNM {r:.1f} mV at {rc}, "
                  f"write margin {w:.1f} mV at {wc}", flush=True)
        holding = [k for k in picked if checks[k]["read_snm"][0] >= RSNM_MIN
                   and checks[k]["write_margin_mc"][0] >= WM_MIN]
        choice = max(holding, key=lambda k: rows[k]["ratio"]) if holding else None
    source = "signoff sim cell_sweep --corner ss,ff" + ("" if args.no_margins else
                                                       ", read_snm and write_margin per candidate")
    write_md(rows, grid, picked, peaks, checks, choice, args.md, source)
    write_plot(rows, picked, choice, args.png)
    print(f"pick: {label(choice)}" if choice else "pick: none of the shortlist holds both limits")
    return 0 if (choice or args.no_margins) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as err:
        sys.exit(f"sweep_table: {err}")
