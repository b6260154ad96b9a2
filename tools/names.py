#!/usr/bin/env python3
"""Prints the bench or corner names of a signoff configuration (with its included files), for the
Makefile's checks of BENCH= and CORNER=. Exits non-zero when the file can't be read."""
import sys
import tomllib
from pathlib import Path


def load(path):
    data = tomllib.loads(Path(path).read_text())
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more = load(other)
        for key in ("bench", "corner"):
            data[key] = more.get(key, []) + data.get(key, [])
    return data


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("benches", "corners"):
        sys.exit("usage: names.py benches|corners CONFIG")
    key = {"benches": "bench", "corners": "corner"}[sys.argv[1]]
    print(" ".join(entry["name"] for entry in load(sys.argv[2]).get(key, [])))
