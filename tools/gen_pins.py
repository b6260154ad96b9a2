#!/usr/bin/env python3
"""Writes erdkeep's pin-timing benches, benches/pins_a.sp, pins_d.sp, pins_we.sp and pins_ce.sp
(make pin-benches): the shortest setup and hold of each input pin group to the rising clock edge
that still writes and reads right. The decks are generated; edit this file, not them.

Each bench runs one pin group through a ladder of tests. A test is two cycles: for a setup test
the group's edge into the second cycle comes ts before that cycle's clock edge (ts from SETUP,
down to after the edge); for a hold test the group's edge into the second cycle comes th after
the first cycle's clock edge (th from HOLD). Every other pin moves at the clock fall, 9.5 ns from
either edge. A test passes when, read from the cells 1 ns before the clock edges around its two
cycles (no wordline open), the words it writes hold the written byte after them, the words it
must leave alone hold after them what they held before, and each of its reads gives on q the
byte its cells held before the read. Each
kind of test (a write or a read, a rising or falling edge) gives the least offset from which every
larger one passed; the pin's setup (hold) is the largest of those over its kinds.

The cells start from .ic with a byte of their own in every word (stimulus.distinct_word), the
periphery collapsed (as the retention bench), and the macro wakes in the first two clock edges.
Words that a test writes or must leave alone belong to that test alone; reads of the spare words
(never written, or written with their own byte) are shared. A failing test's write can land in
any word (a row half decoded), so every check compares with the cells as they were, never with
the start's bytes: a spoiled word spoils no later test's verdict.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import stimulus as s  # noqa: E402
from gen_benches import GMIN_ACCESS, HEAD, compose, knobs  # noqa: E402

HEAD = HEAD.replace("tools/gen_benches.py", "tools/gen_pins.py").replace("make benches", "make pin-benches")
SETUP = [1.0e-9, 0.5e-9, 0.25e-9, 0.0, -0.25e-9, -0.5e-9]   # edge before the clock's (s)
HOLD = [1.2e-9, 0.8e-9, 0.6e-9, 0.4e-9, 0.2e-9, 0.0]         # edge after the clock's (s)
IDLE = {"ce": 0, "we": 0, "a": 0, "d": 0}


def content(w):
    return s.distinct_word(w)


def flip(w):
    return content(w) ^ 0xFF


def read(w, **kw):
    return {"ce": 1, "we": 0, "a": w, "d": 0} | kw


def write(w, d, **kw):
    return {"ce": 1, "we": 1, "a": w, "d": d} | kw


class Ladder:
    """Words handed out once each (written or guarded by one test), and spare words to read."""

    def __init__(self, spare):
        self.spare = list(spare)
        self.free = [w for w in range(32) if w not in self.spare]

    def own(self, far_from=None):
        if far_from is None:
            return self.free.pop(0)
        # a word in another row and the other column of its pair: every address bit differs
        # where it can, so the old row and the new are far apart in the decoder
        best = max(self.free, key=lambda w: bin(w ^ far_from).count("1"))
        self.free.remove(best)
        return best


def tests_for(group):
    """[(kind, offset, [c1, c2], writes {w: byte}, guards {w: byte}, reads [(cycle 0/1, w)])]"""
    out = []
    if group == "a":
        lad = Ladder(spare=[26, 5, 21, 10])     # read pairs 26/5 and 21/10: all five bits differ
        for ts in SETUP:
            w = lad.own()
            p = lad.own(far_from=w)
            out.append(("write setup", ts, [read(p), write(w, flip(w), launch={"a": -ts})],
                        {w: flip(w)}, {p: content(p)}, [(0, p)]))
        for ts in SETUP:
            out.append(("read setup", ts, [read(26), read(5, launch={"a": -ts})], {}, {}, [(1, 5)]))
        for th in HOLD:
            w = lad.own()
            p = lad.own(far_from=w)
            out.append(("write hold", th, [write(w, flip(w)), IDLE | {"a": p, "launch": {"a": th - s.PERIOD}}],
                        {w: flip(w)}, {p: content(p)}, []))
        for th in HOLD:
            out.append(("read hold", th, [read(21), IDLE | {"a": 10, "launch": {"a": th - s.PERIOD}}],
                        {}, {}, [(0, 21)]))
    elif group == "d":
        lad = Ladder(spare=[])
        for ts in SETUP:
            w = lad.own()
            out.append(("write setup", ts, [IDLE | {"d": content(w)}, write(w, flip(w), launch={"d": -ts})],
                        {w: flip(w)}, {}, []))
        for th in HOLD:
            w = lad.own()
            out.append(("write hold", th, [write(w, flip(w)), IDLE | {"d": content(w), "launch": {"d": th - s.PERIOD}}],
                        {w: flip(w)}, {}, []))
    elif group == "we":
        spare = [28, 29, 30, 31]
        lad = Ladder(spare=spare)
        for i, ts in enumerate(SETUP):     # read to write: we rises late
            w = lad.own()
            out.append(("rising setup", ts, [read(spare[i % 4]), write(w, flip(w), launch={"we": -ts})],
                        {w: flip(w)}, {}, [(0, spare[i % 4])]))
        for i, ts in enumerate(SETUP):     # write to read: we falls late; d would corrupt the word
            w = lad.own()
            y = spare[i % 4]
            out.append(("falling setup", ts, [write(y, content(y)), read(w, d=flip(w), launch={"we": -ts})],
                        {}, {w: content(w)}, [(1, w)]))
        for i, th in enumerate(HOLD):      # a write, then we falls early
            w = lad.own()
            out.append(("falling hold", th, [write(w, flip(w)), read(spare[i % 4], launch={"we": th - s.PERIOD})],
                        {w: flip(w)}, {}, []))
        for i, th in enumerate(HOLD):      # a read, then we rises early; d would corrupt the word
            w = lad.own()
            y = spare[i % 4]
            out.append(("rising hold", th, [read(w, d=flip(w)), write(y, content(y), launch={"we": th - s.PERIOD})],
                        {}, {w: content(w)}, [(0, w)]))
    elif group == "ce":
        spare = [28, 29, 30, 31]
        lad = Ladder(spare=spare)
        for ts in SETUP:                   # idle to write: ce rises late
            w = lad.own()
            out.append(("rising setup", ts, [write(w, flip(w), ce=0), write(w, flip(w), launch={"ce": -ts})],
                        {w: flip(w)}, {}, []))
        for i, ts in enumerate(SETUP):     # write to idle: ce falls late; the idle cycle's pins would corrupt
            w = lad.own()
            y = spare[i % 4]
            out.append(("falling setup", ts, [write(y, content(y)), write(w, flip(w), ce=0, launch={"ce": -ts})],
                        {}, {w: content(w)}, []))
        for th in HOLD:                    # a write, then ce falls early
            w = lad.own()
            out.append(("falling hold", th, [write(w, flip(w)), write(w, flip(w), ce=0, launch={"ce": th - s.PERIOD})],
                        {w: flip(w)}, {}, []))
        for i, th in enumerate(HOLD):      # idle with a corrupting write on the pins, then ce rises early
            w = lad.own()
            y = spare[i % 4]
            out.append(("rising hold", th, [write(w, flip(w), ce=0), write(y, content(y), launch={"ce": th - s.PERIOD})],
                        {}, {w: content(w)}, []))
    return out


def pins_deck(group):
    tests = tests_for(group)
    program = [dict(IDLE)]                 # one idle access after the wake
    for _, _, cycles, _, _, _ in tests:
        program += cycles
    t_end = s.rise(len(program)) + 1e-9
    pin = {"a": "a0", "d": "d0", "we": "we", "ce": "ce"}[group]
    kinds = list(dict.fromkeys(kind for kind, *_ in tests))
    # the test's reference edge: the second cycle's for setup, the first cycle's for hold
    k_first = [1 + 2 * i for i in range(len(tests))]
    t_ref = [s.rise(k + (1 if "setup" in kind else 0)) for k, (kind, *_) in zip(k_first, tests)]
    t_launch = [s.rise(k + 1) + cycles[1]["launch"][group] for k, (_, _, cycles, *_) in zip(k_first, tests)]
    # 1 for a hold test (its offset is the pin's edge less the clock's); compose reads "1 -1" as
    # one expression, so the vector holds no negative number
    hold = [0 if "setup" in kind else 1 for kind, *_ in tests]
    touched = sorted({w for *_, writes, guards, rd in tests for w in [*writes, *guards, *(w for _, w in rd)]})
    cells = [s.cell_node("xdut.xarr", s.cell_of(w, b), "q") for w in touched for b in range(8)]
    q = " ".join(f"v(q{i})" for i in range(8))
    lines = [
        f"* erdkeep pin-timing bench, pin group {group}: the least setup and hold to the rising clock edge",
        HEAD,
        "* that still write and read right (tools/gen_pins.py says how). Printed: for each test its",
        f"* offset at the macro's pins (setup: clk's rise less {pin}'s edge, both through kit buffers",
        "* crossing vdd/2; hold: the reverse) and its wrong bits; for each kind of test the least offset",
        f"* from which every larger one passed; setup_{group}_ns and hold_{group}_ns, the largest of those",
        "* over the kinds (the figure is 'failed' where even the largest offset tried failed, and carries",
        f"* _bound = 1 where even the least offset tried passed). Tests: {len(tests)}, {len(program)} accesses.",
        ".include ../cells/erdkeep.spice",
        ".param vdd=1.8",
        s.macro_and_loads(),
        s.pin_drivers(program, t_end),
        "* every cell holds a byte of its own; the gated rail and the periphery start collapsed",
        s.initial_content({w: content(w) for w in range(32)}, ".ic"),
        ".ic v(xdut.vddp)=0 v(xdut.hdr_off)={vdd} v(xdut.slp)={vdd} v(xdut.ready)=0 v(sleep)={vdd}",
        "* only the nodes that the checks read are kept",
        *s.card_lines(".save", ["v(vdd)", "v(clk)", f"v({pin})", *[f"v({c})" for c in cells], *q.split()], ".save"),
        *GMIN_ACCESS,
        *knobs(t_end, "uic"),
        "let vsup = v(vdd)[0]",
        "let half = vsup / 2",
        f"let errs = vector({len(tests)}) * 0",
        "* each test's words, read from the cells 1 ns before the clock edges around it (no wordline is",
        "* open then): a word it writes must hold the written byte after its two cycles, a word it",
        "* guards the byte it held before them, and each read's q the byte its cells held before the read",
        "* (so a word that a failed test elsewhere spoiled spoils no other test's verdict)",
    ]

    # the checks, one record a bit: kind 0 a written bit (its byte's bit after the test), 1 a guarded
    # bit (after as before), 2 a read bit (q against the cell before the read); val is the
    # written bit or the q pin's index
    ck = {"test": [], "kind": [], "row": [], "col": [], "t0": [], "t1": [], "val": []}

    def check(i, kind, w, b, t0, t1, val):
        row, col = w >> 1, 2 * b + (w & 1)
        assert s.cell_of(w, b) == f"x{row}_{col}"
        for key, v in zip(ck, (i, kind, row, col, t0, t1, val)):
            ck[key].append(v)

    for i, (_, _, _, writes, guards, rd) in enumerate(tests):
        k = k_first[i]
        before, after = s.rise(k) - 1e-9, s.rise(k + 2) - 1e-9
        for w, byte in writes.items():
            for b in range(8):
                check(i, 0, w, b, after, after, (byte >> b) & 1)
        for w in guards:
            for b in range(8):
                check(i, 1, w, b, before, after, 0)
        for c, w in rd:
            for b in range(8):
                check(i, 2, w, b, s.rise(k + c) - 1e-9, s.rise(k + c) + s.PERIOD - 1e-9, b)
    node = s.cell_node("xdut.xarr", "x{$&r}_{$&c}", "q")
    lines += [*(compose(f"ck_{key}", values) for key, values in ck.items()),
              "let bad = 0",
              "let j = 0",
              f"while j lt {len(ck['test'])}",
              "  let r = ck_row[j]",
              "  let c = ck_col[j]",
              "  let t0 = ck_t0[j]",
              "  let t1 = ck_t1[j]",
              "  let ti = ck_test[j]",
              "  let kd = ck_kind[j]",
              "  let c0 = -1",
              "  let c1 = -1",
              f"  meas tran c0 find v({node}) at=$&t0",
              f"  meas tran c1 find v({node}) at=$&t1",
              "  if c0 lt -0.5 or c1 lt -0.5",
              "    let bad = bad + 1",
              "  end",
              "  if kd eq 0",
              "    let errs[ti] = errs[ti] + ((c1 gt half) ne ck_val[j])",
              "  end",
              "  if kd eq 1",
              "    let errs[ti] = errs[ti] + ((c1 gt half) ne (c0 gt half))",
              "  end",
              "  if kd eq 2",
              "    let qb = ck_val[j]",
              "    let qv = -1",
              "    meas tran qv find v(q{$&qb}) at=$&t1",
              "    if qv lt -0.5",
              "      let bad = bad + 1",
              "    end",
              "    let errs[ti] = errs[ti] + ((qv gt half) ne (c0 gt half))",
              "  end",
              "  let j = j + 1",
              "end"]
    lines += [
        f"* each test's offset at the pins: the clock's rise at its reference edge and {pin}'s edge",
        compose("t_ref", t_ref),
        compose("t_launch", t_launch),
        compose("is_hold", hold),
        f"let off = vector({len(tests)}) * 0",
        "let i = 0",
        f"while i lt {len(tests)}",
        "  let t0 = t_ref[i] - 1n",
        "  let t1 = t_launch[i] - 0.3n",
        "  let tc = -1",
        "  let tp = -1",
        "  meas tran tc when v(clk)=$&half rise=1 td=$&t0",
        f"  meas tran tp when v({pin})=$&half cross=1 td=$&t1",
        "  if tc lt 0 or tp lt 0",
        "    let bad = bad + 1",
        "  end",
        "  let off[i] = (1 - 2 * is_hold[i]) * (tc - tp) * 1e9",
        "  let i = i + 1",
        "end",
        "if bad gt 0",
        f"  echo setup_{group}_ns = failed",
        f"  echo hold_{group}_ns = failed",
        "  quit 1",
        "end",
        "let i = 0",
        f"while i lt {len(tests)}",
        "  let off_ns = off[i]",
        "  let wrong = errs[i]",
        "  echo test $&i: offset $&off_ns ns, wrong bits $&wrong",
        "  let i = i + 1",
        "end",
    ]
    for which in ("setup", "hold"):
        lines += [f"let {which}_worst = -99", f"let {which}_failed = 0", f"let {which}_bound = 1"]
    for kind in kinds:
        idx = [i for i, (k, *_) in enumerate(tests) if k == kind]   # largest offset first
        assert len(idx) > 1, "compose makes a scalar of one value, which the loop cannot index"
        which = "setup" if "setup" in kind else "hold"
        name = kind.replace(" ", "_")
        lines += [f"* {kind}: the least offset from which every larger one passed",
                  compose("ladder", idx),
                  "let run = 1",
                  "let least = 99",
                  "let j = 0",
                  f"while j lt {len(idx)}",
                  "  let ti = ladder[j]",
                  "  if run gt 0 and errs[ti] eq 0",
                  "    let least = off[ti]",
                  "  else",
                  "    let run = 0",
                  "  end",
                  "  let j = j + 1",
                  "end",
                  "if least gt 98",
                  f"  let {which}_failed = 1",
                  f"  echo {name}_ns = failed",
                  "else",
                  f"  let {name}_ns = least",
                  f"  print {name}_ns",
                  f"  if least gt {which}_worst",
                  f"    let {which}_worst = least",
                  "  end",
                  "end",
                  "if run eq 0",
                  f"  let {which}_bound = 0",
                  "end"]
    for which in ("setup", "hold"):
        lines += [f"if {which}_failed gt 0",
                  f"  echo {which}_{group}_ns = failed",
                  "else",
                  f"  let {which}_{group}_ns = {which}_worst",
                  f"  print {which}_{group}_ns",
                  "end",
                  f"let {which}_{group}_bound = {which}_bound",
                  f"print {which}_{group}_bound"]
    lines += [".endc", ".end"]
    return "\n".join(line for line in lines if line != "") + "\n"


if __name__ == "__main__":
    for group in ("a", "d", "we", "ce"):
        Path(f"benches/pins_{group}.sp").write_text(pins_deck(group))
