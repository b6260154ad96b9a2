#!/usr/bin/env python3
"""The retention supply V_ret from the hold SNM grid (make vret-grid) -> docs/vret.md.

The grid: bench hold_snm (benches/hold_snm.sp, wordline and bitlines at 0 V) on the extracted
bitcell, 50 mismatch samples and the nominal cell, at every corner's process of
signoff/bitcell.toml at -40 and 85 C, on a 50 mV supply grid. It is one `signoff sim` (three cores);
this script only reads what that run leaves:

  OUT/spec/values.csv   the rows hold_snm_ret (mean - 3 sigma and mean + 3 sigma of the 50
                        samples, sigma with n - 1) and hold_snm_ret_nominal, one line each for
                        every corner, temperature and supply
  OUT.log               the run's printed lines: each condition's least and greatest sample and
                        its sigma (checked against values.csv), and the run's command, commit
                        and wall time, written by this script when it runs the grid

V_ret = the least grid supply at and above which mean - 3 sigma >= 60 mV at every corner and
temperature. DRV (data-retention voltage) of a corner and temperature = the supply at which
mean - 3 sigma reaches 0: the highest grid supply where it is below 0 and the one above it,
interpolated linearly. Below the DRV, samples whose lobe has vanished print sides of zero or below
(benches/snm.py), and sigma grows with them, so mean - 3 sigma need not fall monotonically there.

    python3 tools/vret_grid.py --run build/vret docs/vret.md     runs the grid, then writes
    python3 tools/vret_grid.py build/vret docs/vret.md           writes from a finished run

Exits non-zero when the run fails, a condition is missing or garbled, or V_ret or a DRV is not
bracketed by the grid.
"""
import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/bitcell.toml"
BENCH = "hold_snm"
ROW, NOMINAL = "hold_snm_ret", "hold_snm_ret_nominal"
CORNERS = ["tt", "ss", "ff", "sf_hot", "fs_cold"]
PROCESS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf_hot": "sf", "fs_cold": "fs"}
TEMPS = [-40.0, 85.0]
SUPPLIES = [round(0.10 + 0.05 * i, 2) for i in range(13)]      # 0.10 to 0.70 V
SAMPLES = 50
CORES = 3
LIMIT = 60.0                                                   # mV, mean - 3 sigma

NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SUMMARY = re.compile(rf"^{BENCH} (\S+) (temp=\S+ vdd=\S+) mismatch: .*\bhsnm_mv=({NUM})\.\.({NUM})"
                     rf"\(sigma ({NUM})\)")
META = re.compile(r"^# (command|commit|wall_s): (.+)$")


def command(out):
    return ["signoff", "sim", "-j", str(CORES), CONFIG, BENCH, "--corner", ",".join(CORNERS),
            "--samples", str(SAMPLES), "--at", "vdd=" + ",".join(f"{v:g}" for v in SUPPLIES),
            "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPS), "--out", str(out)]


def key(corner, where):
    """(corner, temp, vdd) from 'temp=-40.0 vdd=0.5'."""
    pairs = dict(tok.split("=", 1) for tok in where.split())
    if set(pairs) != {"temp", "vdd"}:
        raise ValueError(f"condition '{where}' is not temp=T vdd=V")
    return corner, float(pairs["temp"]), round(float(pairs["vdd"]), 3)


def read_values(path):
    """{(corner, temp, vdd): {"lo", "hi", "n", "nominal"}} from signoff's values.csv."""
    cond = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise ValueError(f"{path}: no rows")
    for r in rows:
        if r.get("row") not in (ROW, NOMINAL):
            continue
        where = r["where"]
        stat = re.fullmatch(r"(\S+) (.+?), 3sigma of (\d+) samples", where)
        value = float(r["value"])          # a garbled value raises
        if value != value:
            raise ValueError(f"{path}: {where}: not a number")
        if r["row"] == ROW:
            if not stat:
                raise ValueError(f"{path}: {ROW} line without '3sigma of N samples': {where}")
            c = cond.setdefault(key(stat.group(1), stat.group(2)), {})
            c.setdefault("pm", []).append(value)
            c["n"] = int(stat.group(3))
        else:
            corner, rest = where.split(" ", 1)
            c = cond.setdefault(key(corner, rest), {})
            if "nominal" in c:
                raise ValueError(f"{path}: {where}: two nominal values")
            c["nominal"] = value
    for k, c in cond.items():
        if len(c.get("pm", [])) != 2 or "nominal" not in c:
            raise ValueError(f"{path}: {k}: expected mean - 3 sigma, mean + 3 sigma and nominal")
        c["lo"], c["hi"] = min(c["pm"]), max(c["pm"])
    return cond


def read_log(path):
    """({(corner, temp, vdd): (least, greatest, sigma)}, {command, commit, wall_s})."""
    spread, meta = {}, {}
    for line in Path(path).read_text().splitlines():
        m = SUMMARY.match(line.strip())
        if m:
            spread[key(m.group(1), m.group(2))] = tuple(float(m.group(i)) for i in (3, 4, 5))
        m = META.match(line)
        if m:
            meta[m.group(1)] = m.group(2)
    return spread, meta


def grid(cond, spread, samples=SAMPLES):
    """Joins both sources into {(corner, temp, vdd): figures}; every condition must be there."""
    table = {}
    for corner in CORNERS:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                k = (corner, temp, vdd)
                if k not in cond or k not in spread:
                    raise ValueError(f"no figures for {corner} {temp:g} C {vdd:g} V")
                c, (least, greatest, sig_log) = cond[k], spread[k]
                if c["n"] != samples:
                    raise ValueError(f"{k}: {c['n']} samples, not {samples}")
                mean, sigma = (c["lo"] + c["hi"]) / 2, (c["hi"] - c["lo"]) / 6
                if abs(sigma - sig_log) > 0.01 * abs(sig_log) + 0.01:
                    raise ValueError(f"{k}: sigma {sigma:.3f} in values.csv, {sig_log} printed")
                if not least <= mean <= greatest:
                    raise ValueError(f"{k}: mean {mean:.3f} outside the samples {least}..{greatest}")
                table[k] = {"nominal": c["nominal"], "mean": mean, "sigma": sigma, "m3s": c["lo"],
                            "least": least}
    return table


def vret(table):
    """The least grid supply at and above which every corner and temperature holds the limit."""
    ok = [all(table[(c, t, v)]["m3s"] >= LIMIT for c in CORNERS for t in TEMPS) for v in SUPPLIES]
    if not ok[-1]:
        raise ValueError(f"mean - 3 sigma under {LIMIT:g} mV at the grid's top, {SUPPLIES[-1]} V")
    i = len(ok) - 1
    while i > 0 and ok[i - 1]:
        i -= 1
    if i == 0:
        raise ValueError(f"the limit holds at the grid's foot, {SUPPLIES[0]} V: V_ret not bracketed")
    return SUPPLIES[i]


def drv(table, corner, temp):
    """Supply where mean - 3 sigma reaches 0, between the highest grid supply under 0 and the next."""
    m = [table[(corner, temp, v)]["m3s"] for v in SUPPLIES]
    below = [i for i, x in enumerate(m) if x < 0]
    if not below:
        raise ValueError(f"{corner} {temp:g} C: mean - 3 sigma >= 0 down to {SUPPLIES[0]} V")
    i = below[-1]
    if i == len(m) - 1:
        raise ValueError(f"{corner} {temp:g} C: mean - 3 sigma < 0 at the grid's top")
    v0, v1 = SUPPLIES[i], SUPPLIES[i + 1]
    return v0 + (0 - m[i]) * (v1 - v0) / (m[i + 1] - m[i])


def worst_at(table, v):
    return min(((c, t) for c in CORNERS for t in TEMPS), key=lambda ct: table[(*ct, v)]["m3s"])


def markdown(table, v_ret, drvs, meta):
    below = SUPPLIES[SUPPLIES.index(v_ret) - 1]
    wc, wt = worst_at(table, v_ret)
    bc, bt = worst_at(table, below)
    lines = [
        "# Retention supply V_ret and data-retention voltage (extraction)",
        "",
        "Written by tools/vret_grid.py (`make vret-grid`) from one run:",
        "",
        f"    {meta['command']}",
        "",
        f"at commit {meta['commit']}, {meta['wall_s']} s wall time on three cores. Bench hold_snm "
        "(benches/hold_snm.sp: wordline, bitline and bitline bar at 0 V, the supply swept; "
        "benches/snm.py hsnm, Seevinck's square, the smaller lobe) on the extracted bitcell "
        "(Magic, capacitance only), 50 mismatch samples and the nominal cell at each corner's "
        "process (signoff/bitcell.toml: tt, ss, ff, kit sf for sf_hot, kit fs for fs_cold) at -40 and "
        "85 C. Sample k has the same seed, so the same mismatch draw, at every supply and "
        "temperature. Mean and sigma (n - 1) are those of signoff's 3sigma statistic: "
        "spec/values.csv gives mean - 3 sigma and mean + 3 sigma of row hold_snm_ret; the least "
        "sample is from the run's printed range.",
        "",
        f"**V_ret = {v_ret:.2f} V**: the least supply on the 50 mV grid at and above which mean - "
        f"3 sigma >= {LIMIT:g} mV at every corner's process and both temperatures. At V_ret the "
        f"least is {table[(wc, wt, v_ret)]['m3s']:.1f} mV ({wc}, {wt:g} C); at {below:.2f} V it is "
        f"{table[(bc, bt, below)]['m3s']:.1f} mV ({bc}, {bt:g} C).",
        "",
        "**DRV** (data-retention voltage): the supply at which mean - 3 sigma of the hold SNM "
        "reaches 0, interpolated linearly between the highest grid supply where it is below 0 and "
        "the grid supply above it. Below it, samples whose lobe has vanished read zero or "
        "negative sides and widen sigma, so mean - 3 sigma is not monotonic there.",
        "",
        "| corner (process) | -40 C DRV (V) | 85 C DRV (V) |",
        "|---|---|---|",
    ]
    for c in CORNERS:
        lines.append(f"| {c} ({PROCESS[c]}) | {drvs[(c, -40.0)]:.3f} | {drvs[(c, 85.0)]:.3f} |")
    lines += [
        "",
        "Mean - 3 sigma of the hold SNM (mV), each corner's process and temperature against the "
        "supply:",
        "",
        "| vdd (V) | " + " | ".join(f"{c} {t:g} C" for c in CORNERS for t in TEMPS) + " |",
        "|---|" + "---|" * (len(CORNERS) * len(TEMPS)),
    ]
    for v in SUPPLIES:
        cells = [f"{table[(c, t, v)]['m3s']:.1f}" for c in CORNERS for t in TEMPS]
        mark = " (V_ret)" if v == v_ret else ""
        lines.append(f"| {v:.2f}{mark} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "Every condition (mV; nominal = the cell without mismatch):",
        "",
        "| corner | process | temp (C) | vdd (V) | nominal | mean | sigma | mean - 3 sigma | least sample |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in CORNERS:
        for t in TEMPS:
            for v in SUPPLIES:
                x = table[(c, t, v)]
                lines.append(f"| {c} | {PROCESS[c]} | {t:g} | {v:.2f} | {x['nominal']:.1f} | "
                             f"{x['mean']:.1f} | {x['sigma']:.2f} | {x['m3s']:.1f} | {x['least']:.1f} |")
    return "\n".join(lines) + "\n"


def run(out):
    cmd = command(out)
    log = Path(f"{out}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    if dirty:
        commit += " (with uncommitted changes)"
    print(" ".join(cmd), flush=True)
    start = time.time()
    done = subprocess.run(cmd, capture_output=True, text=True)
    wall = round(time.time() - start)
    log.write_text(done.stdout + done.stderr + f"# command: {' '.join(cmd)}\n# commit: {commit}\n"
                   f"# wall_s: {wall}\n")
    print(f"signoff sim exit {done.returncode}, {wall} s; log {log}")
    # rows under the limit make signoff sim exit non-zero; a run that left no values fails below
    return log


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", action="store_true", help="run the grid first")
    ap.add_argument("out", help="the signoff sim run's folder (its log is OUT.log)")
    ap.add_argument("doc", help="the Markdown file to write")
    args = ap.parse_args(argv[1:])
    log = run(args.out) if args.run else Path(f"{args.out}.log")
    spread, meta = read_log(log)
    if set(meta) != {"command", "commit", "wall_s"}:
        raise ValueError(f"{log}: the run's command, commit or wall time is missing")
    table = grid(read_values(Path(args.out) / "spec" / "values.csv"), spread)
    v_ret = vret(table)
    drvs = {(c, t): drv(table, c, t) for c in CORNERS for t in TEMPS}
    Path(args.doc).write_text(markdown(table, v_ret, drvs, meta))
    print(f"v_ret = {v_ret:.2f}")
    for (c, t), v in drvs.items():
        print(f"drv_{c}_{'m40' if t < 0 else '85'} = {v:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as err:
        sys.exit(f"vret_grid.py: {err}")
