#!/usr/bin/env python3
"""How CI's time divides among the benches: minutes of one core per bench, read from the run
folders that `signoff run` leaves under build/signoff/NAME/ (python3 tools/ci_times.py [build/signoff]).

Each run of a bench at a corner, supply, temperature or mismatch sample has a folder of its own
(spec/BENCH/POINT/, and faults/FAULT/run/spec/BENCH/POINT/ for a planted fault's rerun); the run's
time is the span of its files' modification times, from the netlist written before the simulator
starts to the last line of its log. A run folder holds one simulator process on one core (ngspice
runs one thread), so a bench's core-minutes are the sum over its folders. Folders of the drawn
blocks' checks (cells/NAME/: DRC, LVS, extraction) are summed the same way. Folders of `signoff
sim` (NAME.sim.BENCH) are not CI's and are left out.

Prints one line a bench: configuration, bench (or "fault NAME: BENCH", "layout NAME"), runs,
core-minutes, the longest run's minutes; then each configuration's sum and the sum of all. A
build/signoff that holds no run folder is an error (exit 1): CI ran nothing, or ran elsewhere."""
import sys
from collections import defaultdict
from pathlib import Path


def run_span(folder):
    """Seconds from the first file written in the folder to the last; None for a folder with no
    file of its own."""
    times = [f.stat().st_mtime for f in folder.iterdir() if f.is_file()]
    return max(times) - min(times) if times else None


def group_of(rel):
    """The (bench, kind) a run folder counts to, from its path under the configuration's folder:
    spec/BENCH/POINT, faults/FAULT/run/spec/BENCH/POINT, cells/NAME/...; None for other folders."""
    parts = rel.parts
    if len(parts) == 3 and parts[0] == "spec":
        return parts[1]
    if len(parts) == 6 and parts[0] == "faults" and parts[2:4] == ("run", "spec"):
        return f"fault {parts[1]}: {parts[4]}"
    if len(parts) >= 2 and parts[0] == "cells":
        return f"layout {parts[1]}"
    return None


def collect(root):
    """{configuration: {group: [seconds of each run]}} under root (build/signoff)."""
    out = defaultdict(lambda: defaultdict(list))
    for config in sorted(p for p in Path(root).iterdir() if p.is_dir() and ".sim." not in p.name):
        for folder in sorted(p for p in config.rglob("*") if p.is_dir()):
            group = group_of(folder.relative_to(config))
            span = run_span(folder) if group else None
            if span is not None:
                out[config.name][group].append(span)
    return out


def report(found):
    lines = [f"{'configuration':14} {'bench':40} {'runs':>5} {'core-min':>9} {'longest':>8}"]
    total = 0.0
    for config, groups in found.items():
        csum = 0.0
        for group, spans in sorted(groups.items(), key=lambda kv: -sum(kv[1])):
            minutes = sum(spans) / 60
            csum += minutes
            lines.append(f"{config:14} {group:40} {len(spans):5d} {minutes:9.1f} {max(spans) / 60:8.1f}")
        lines.append(f"{config:14} {'(all of it)':40} {'':5} {csum:9.1f}")
        total += csum
    lines.append(f"{'all':14} {'core-minutes in run folders':40} {'':5} {total:9.1f}")
    return "\n".join(lines), total


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    if not root.is_dir():
        sys.exit(f"ci_times: {root} is missing: no sign-off ran here")
    found = collect(root)
    if not found:
        sys.exit(f"ci_times: {root} holds no run folder of a configuration")
    text, _ = report(found)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
