#!/usr/bin/env python3
"""Static noise margin from the butterfly that benches/read_snm.sp or hold_snm.sp writes
(Seevinck's method).

    python3 benches/snm.py [PREFIX] [FOLDER]

PREFIX names the figures: rsnm (read SNM, the default) or hsnm (hold SNM). FOLDER defaults to
$SIGNOFF_DIR. Inputs, written there by ngspice's wrdata with wr_vecnames and wr_singlescale, three
columns each (sweep, forced node, read node):
    butterfly_fq.txt    q forced, qb read:  curve qb = f(q)
    butterfly_fqb.txt   qb forced, q read:  curve q = g(qb)
Both curves are placed in the (q, qb) plane and cut by lines of slope +1 (qb - q = c). Along such a
line the two crossings are the ends of a diagonal of an axis-aligned square inside a lobe; the
largest square of a lobe has side max |s_f - s_g| / sqrt(2), s being the position along the line.
The lobe with q low (c > 0) has the f crossing above g; the lobe with q high (c < 0) the reverse.
A lobe that is missing (a cell that can no longer hold that state, as at a low hold supply) has
s_f - s_g on the wrong side of zero (the curves the wrong way round) all along its side of the
diagonal, so its largest square has a side of zero or below; it is printed as the number it is,
so that the statistics of many samples see the margin fall through zero. SNM is the side of the
smaller lobe's square.
Prints PREFIX_mv, PREFIX_q0_mv (lobe holding q = 0) and PREFIX_q1_mv. Exits non-zero on a missing
or garbled input, or an unknown prefix.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT2 = np.sqrt(2.0)
MIN_POINTS = 20
PREFIXES = ("rsnm", "hsnm")      # read SNM (benches/read_snm.sp), hold SNM (benches/hold_snm.sp)


def read_half(path, forced):
    """Returns (forced, read) voltages from one wrdata file; `forced` is 'q' or 'qb'."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if len(header) != 3 or not header[1].lower().endswith(f".{forced})"):
        raise ValueError(f"{path}: header {header} does not name v(...{forced}) second")
    try:
        data = np.array([[float(t) for t in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < MIN_POINTS:
        raise ValueError(f"{path}: expected at least {MIN_POINTS} rows of 3 numbers")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data[:, 1], data[:, 2]


def lobes(q_forced, qb_read, qb_forced, q_read):
    """Sides (V) of the largest squares in the q = 0 lobe and the q = 1 lobe."""
    # curve f: (q, qb) = (q_forced, qb_read); curve g: (q_read, qb_forced)
    c_f, s_f = qb_read - q_forced, (q_forced + qb_read) / ROOT2
    c_g, s_g = qb_forced - q_read, (q_read + qb_forced) / ROOT2
    order_f, order_g = np.argsort(c_f), np.argsort(c_g)
    c_f, s_f, c_g, s_g = c_f[order_f], s_f[order_f], c_g[order_g], s_g[order_g]
    if np.any(np.diff(c_f) <= 0) or np.any(np.diff(c_g) <= 0):
        raise ValueError("a half of the butterfly folds back on itself (not an inverter curve)")
    lo, hi = max(c_f[0], c_g[0]), min(c_f[-1], c_g[-1])
    if not lo < 0 < hi:
        raise ValueError("the two halves do not overlap across the diagonal q = qb")
    c = np.linspace(lo, hi, 8001)
    d = np.interp(c, c_f, s_f) - np.interp(c, c_g, s_g)
    side_q0 = d[c > 0].max() / ROOT2
    side_q1 = (-d[c < 0]).max() / ROOT2
    return side_q0, side_q1


def snm(q_forced, qb_read, qb_forced, q_read):
    return min(lobes(q_forced, qb_read, qb_forced, q_read))


def arguments(argv):
    """(prefix, folder) from [PREFIX] [FOLDER]."""
    args = list(argv[1:])
    prefix = args.pop(0) if args and args[0] in PREFIXES else "rsnm"
    if len(args) > 1:
        raise ValueError(f"usage: snm.py [{'|'.join(PREFIXES)}] [FOLDER]; got {argv[1:]}")
    return prefix, Path(args[0] if args else os.environ["SIGNOFF_DIR"])


def main(argv):
    prefix, folder = arguments(argv)
    if not folder.is_dir():
        raise ValueError(f"{folder}: not a folder (prefixes: {', '.join(PREFIXES)})")
    q_f, qb_r = read_half(folder / "butterfly_fq.txt", "q")
    qb_f, q_r = read_half(folder / "butterfly_fqb.txt", "qb")
    side_q0, side_q1 = lobes(q_f, qb_r, qb_f, q_r)
    print(f"{prefix}_q0_mv = {side_q0 * 1e3:.3f}")
    print(f"{prefix}_q1_mv = {side_q1 * 1e3:.3f}")
    print(f"{prefix}_mv = {min(side_q0, side_q1) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, KeyError, ValueError) as err:
        sys.exit(f"snm.py: {err}")
