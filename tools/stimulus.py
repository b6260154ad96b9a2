#!/usr/bin/env python3
"""Pin stimulus for erdkeep's transient benches, and the decks that carry it.

A program is a list of cycles; each cycle is a dict with the pins' values for that access
(ce, we, a = word address 0..31, d = data byte, sleep). Inputs for cycle k change at the clock
fall before its rising edge (setup and hold of half a period), as the BIST launches them; sleep
changes only while clk is low. A cycle with "clk": 0 has no clock pulse: the clock stays low through
it (a stopped clock, as in the retention supply's sleep). Every pin is a PWL source with 100 ps
edges on the bench supply, through a kit buffer (sky130_fd_sc_hd__buf_2) into the macro's pin.

Timing: clk rises at T_FIRST + k * PERIOD for k = -N_WAKE .. (cycles before the first access
are the wake: sleep falls at T_SLEEP_FALL, ready rises at the second clk fall after it).
"""

PERIOD = 20e-9          # 50 MHz
EDGE = 100e-12          # 100 ps pin edges
N_WAKE = 2              # clk rises before the first access, during the wake
T_SLEEP_FALL = 5e-9
T_FIRST = 10e-9 + N_WAKE * PERIOD   # first access edge
# The retention supply mode (datasheet, Sleep and wake): while sleep is high, vdd may fall to V_RET,
# no sooner than T_RET after sleep rises, in ramps of T_RAMP or slower, and must be back within
# 1.62-1.98 V before sleep falls; sleep follows the supply. V_RET is the least supply on a 50 mV grid
# at which the extracted cell's hold SNM holds 60 mV (mean - 3 sigma of 50 samples) at every corner
# and at -40 and 85 C (make vret-grid, docs/vret.md); T_RET covers the rail's discharge at ss -40 C
# (cells/header.spice).
V_RET = 0.55
T_RET = 100e-9
T_RAMP = 100e-9
PINS = ["clk", "ce", "we"] + [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(8)] + ["sleep"]


def rise(k):
    """Time of the rising clock edge of access k (k may be negative: the wake cycles)."""
    return T_FIRST + k * PERIOD


def word_bits(cycle):
    a, d = cycle.get("a", 0), cycle.get("d", 0)
    bits = {"ce": cycle.get("ce", 0), "we": cycle.get("we", 0), "sleep": cycle.get("sleep", 0)}
    bits |= {f"a{i}": (a >> i) & 1 for i in range(5)}
    bits |= {f"d{i}": (d >> i) & 1 for i in range(8)}
    return bits


def waveforms(program, t_end, wake_first=True):
    """{pin: [(time, level 0/1)]} with a point before and after each edge.

    wake_first: the macro starts asleep and sleep falls at T_SLEEP_FALL, N_WAKE clock edges before
    access 0. Otherwise sleep follows the cycles' own 'sleep' values from the start; a cycle's
    'sleep_at' (seconds after the clock fall before its edge, default 0.5 ns) places its sleep edge
    within the low half of the clock, where sleep may change. A cycle's 'launch' maps pin groups
    (ce, we, a, d) to their edge's time from the cycle's own rising edge, for the pin-timing
    benches: -0.2e-9 is 0.2 ns of setup; 0.3e-9 - PERIOD launches the value 0.3 ns after the
    previous cycle's edge (0.3 ns of hold for that cycle)."""
    levels = {pin: [(0.0, 0)] for pin in PINS}
    if wake_first:
        levels["sleep"] = [(0.0, 1), (T_SLEEP_FALL, 1), (T_SLEEP_FALL + EDGE, 0)]
    else:
        levels["sleep"] = [(0.0, program[0].get("sleep", 0))]
    # the clock: low at 0, first rise at rise(-N_WAKE); none in a cycle with "clk": 0
    k = -N_WAKE
    while rise(k) + PERIOD / 2 < t_end:
        t = rise(k)
        if not (0 <= k < len(program) and program[k].get("clk", 1) == 0):
            levels["clk"] += [(t, 0), (t + EDGE, 1), (t + PERIOD / 2, 1), (t + PERIOD / 2 + EDGE, 0)]
        k += 1
    for k, cycle in enumerate(program):
        fall = rise(k) - PERIOD / 2
        for pin, value in word_bits(cycle).items():
            if pin == "sleep" and (k == 0 or wake_first and "sleep" not in cycle):
                continue
            t = fall + (cycle.get("sleep_at", 0.5e-9) if pin == "sleep" else 0.5e-9)
            group = pin.rstrip("01234567")
            if group in cycle.get("launch", {}):
                t = rise(k) + cycle["launch"][group]
            last = levels[pin][-1][1]
            if value != last:
                if t < levels[pin][-1][0]:
                    raise ValueError(f"{pin}: cycle {k}'s edge at {t * 1e9:.3f} ns comes before the "
                                     f"pin's last point ({levels[pin][-1][0] * 1e9:.3f} ns)")
                levels[pin] += [(t, last), (t + EDGE, value)]
    return levels


def pwl(points):
    words = []
    for t, v in points:
        words.append(f"{t * 1e9:.4f}n {'{vdd}' if v else '0'}")
    lines, line = [], "+ PWL("
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def pin_drivers(program, t_end, wake_first=True):
    """SPICE lines: a PWL source and a kit buffer for each pin, on the bench supply vbs."""
    lines = ["* pins: PWL sources (100 ps edges) through kit buffers on the bench supply vbs"]
    for pin, points in waveforms(program, t_end, wake_first).items():
        lines.append(f"v{pin}_s {pin}_s 0")
        lines.append(pwl(points))
        lines.append(f"xb{pin} {pin}_s 0 0 vbs vbs {pin} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def supply_pwl(points):
    """A supply's source value: "{vdd}" when it holds, else a PWL through (time, level) points,
    the level "{vdd}" or a number of volts."""
    if not points:
        return "{vdd}"
    words = [f"{t * 1e9:.4f}n {v if isinstance(v, str) else f'{v:.4g}'}" for t, v in points]
    return "pwl(" + " ".join(words) + ")"


def macro_and_loads(supply=None):
    """The macro and its q loads. supply: (time, level) points of the supply (supply_pwl), which
    the bench supply then follows too, so that the pins' high level is the macro's supply, as on
    one rail; None holds both at {vdd}."""
    q = " ".join(f"q{i}" for i in range(8))
    d = " ".join(f"d{i}" for i in range(8))
    head = ("* the macro on its own supply vdd; the bench supply vbs is apart" if supply is None else
            "* the macro on its own supply vdd; the bench supply vbs apart follows the same ramps")
    lines = [head,
             f"vdd vdd 0 {supply_pwl(supply)}",
             f"vbs vbs 0 {supply_pwl(supply)}",
             f"xdut clk ce we a0 a1 a2 a3 a4 {d} {q} sleep vdd 0 erdkeep",
             "* each q loaded by a kit inverter and 10 fF"]
    for i in range(8):
        lines.append(f"xlq{i} q{i} 0 0 vbs vbs ql{i} sky130_fd_sc_hd__inv_1")
        lines.append(f"cq{i} q{i} 0 10f")
    return "\n".join(lines)


def physical_checkerboard(word, inverse=False):
    """cell(r, c) = (r + c) mod 2: word 2r + a0 is 0xFF where r + a0 is odd (columns 2b + a0)."""
    r, a0 = word >> 1, word & 1
    value = 0xFF if (r + a0) % 2 else 0x00
    return value ^ 0xFF if inverse else value


def checkerboard_order():
    """a0 is the slow address bit: words 0, 2, .., 30, then 1, 3, .., 31."""
    return [2 * r + a0 for a0 in (0, 1) for r in range(16)]


def cell_of(word, bit):
    """The array instance that holds bit b of word w: row w >> 1, column 2b + (w & 1)."""
    return f"x{word >> 1}_{2 * bit + (word & 1)}"


def cell_node(block, cell, node):
    """A storage node of the drawn array block as the decks name it. The block is simulated from
    its extraction, flat, where the schematic's x0_0/q is the net x0_0_q; signoff renames such a
    path only when the extracted block is the deck's own instance (xdut.x0_0.q), not inside the
    macro (xdut.xarr.x0_0.q), so the decks use the extracted name. A --schematic run of a
    macro deck therefore does not find these nodes."""
    return f"{block}.{cell}_{node}"


def card_lines(card, words, cont="+"):
    """A card's words (.ic, .save, ...) wrapped to lines of about 95 characters; each further line
    starts with cont ("+" continues the card, ".save" starts another)."""
    lines, line = [], card
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = cont
        line += " " + word
    lines.append(line)
    return lines


def initial_content(content, card=".nodeset", block="xdut.xarr"):
    """Lines that start every cell of the array: content maps word -> byte.

    ".nodeset" guides the first operating point toward each cell's state and then lets go: fast,
    but not binding (at ff it once settled every cell at 1: docs/failures.md, F8), so it serves
    benches that write before they read. ".ic" with `tran ... uic` binds: the run then starts from
    these values and 0 V on every node that no source or other .ic sets. block: the array
    block's instance path in the deck."""
    words = []
    for word in range(32):
        for bit in range(8):
            one = (content[word] >> bit) & 1
            cell = cell_of(word, bit)
            words += [f"v({cell_node(block, cell, 'q')})={'{vdd}' if one else '0'}",
                      f"v({cell_node(block, cell, 'qb')})={'0' if one else '{vdd}'}"]
    return "\n".join(card_lines(card, words))


def distinct_word(word):
    """A value of its own for every word: bits 4..0 = a4..a0, bits 7..5 = not a2..a0. Rows of the
    same parity and the bits of a word differ, so an aliased row, a doubly selected row or swapped
    data pins lose bits, which the checkerboard's equal rows and equal bits hide."""
    return (word & 0x1F) | ((~word & 0x7) << 5)
