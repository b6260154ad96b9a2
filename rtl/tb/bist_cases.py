"""cocotb cases of erdkeep_bist on Icarus, around the Python model of the array (erdkeep_array).

The macro model samples ce, we, a and d at the rising clock edge, like the macro, and drives q
3 ns (tacc) after the rising edge of a read, holding it until the next read. A monitor counts
macro-pin changes closer than half a cycle to a rising edge (DR-13: setup and hold of 10 ns).
Each case writes one JSON line to $BIST_RESULTS; a case that misses its fault is recorded, not
raised, so that every case runs (benches/bist.py reads the records and prints the figures).
"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from erdkeep_array import ErdkeepArray, word_bit_of

PERIOD_NS = 20
TACC_NS = 3
MAX_CYCLES = 800              # a run is 640 accesses and a few cycles around them
SOLID_ACCESSES = 320          # accesses of the first (solid) background


def _int(sig):
    v = sig.value
    return int(v) if v.is_resolvable else None


async def _macro(dut, arr, log):
    """The macro: samples at the rising edge; a read's q follows TACC_NS later."""
    async def drive_q(value):
        await Timer(TACC_NS, unit="ns")
        dut.q.value = value

    while True:
        await RisingEdge(dut.clk)
        ce, we, a, d = _int(dut.ce), _int(dut.we), _int(dut.a), _int(dut.d)
        if None in (ce, we, a, d):
            log["unknown_pins"] += 1
            continue
        if not ce:
            continue
        log["accesses"] += 1
        if we:
            arr.write(a, d)
        else:
            cocotb.start_soon(drive_q(arr.read(a)))


async def _edges(dut, log):
    """DR-13: no macro input changes within half a cycle before or after a rising clock edge."""
    half = PERIOD_NS / 2
    t = {"rise": None, "change": None}

    async def rises():
        while True:
            await RisingEdge(dut.clk)
            t["rise"] = get_sim_time(unit="ns")
            if t["change"] is not None and t["rise"] - t["change"] < half:
                log["edge_violations"] += 1               # setup

    cocotb.start_soon(rises())
    while True:
        await First(ValueChange(dut.ce), ValueChange(dut.we), ValueChange(dut.a), ValueChange(dut.d))
        t["change"] = get_sim_time(unit="ns")
        if t["rise"] is not None and t["change"] - t["rise"] < half:
            log["edge_violations"] += 1                   # hold


async def _reset_with_macro(dut, arr, log):
    """Reset with start and q low and the clock running, then the array model on the pins."""
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.q.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    await Timer(2 * PERIOD_NS + 5, unit="ns")
    dut.rst_n.value = 1
    cocotb.start_soon(_macro(dut, arr, log))


async def run_case(dut, name, setup, expect, checkerboard_only=False):
    """Run one March C- pass over a model with the faults `setup` sets; record the outcome.
    expect: None for a clean array, else (word, bits) that the BIST must name."""
    arr = ErdkeepArray(seed=1)
    setup(arr)
    log = {"accesses": 0, "unknown_pins": 0, "edge_violations": 0}

    await _reset_with_macro(dut, arr, log)
    cocotb.start_soon(_edges(dut, log))
    await FallingEdge(dut.clk)
    dut.start.value = 1                   # a one-cycle pulse
    await RisingEdge(dut.clk)             # the edge that takes start
    await FallingEdge(dut.clk)
    dut.start.value = 0

    cycles, fail_at = 0, None             # rising edges after the one that took start
    while cycles < MAX_CYCLES:
        await RisingEdge(dut.clk)
        await ReadOnly()                  # the values this edge gave
        cycles += 1
        if fail_at is None and _int(dut.fail) == 1:
            fail_at = log["accesses"]
        if _int(dut.done) == 1:
            break

    done, fail = _int(dut.done), _int(dut.fail)
    faddr, fbits = _int(dut.fail_addr), _int(dut.fail_bits)
    if expect is None:
        found = int(done == 1 and fail == 0)
    else:
        found = int(done == 1 and fail == 1 and (faddr, fbits) == tuple(expect))
        if checkerboard_only:
            found = int(found and fail_at is not None and fail_at > SOLID_ACCESSES)
    rec = {"case": name, "found": found, "done": done, "fail": fail, "fail_addr": faddr,
           "fail_bits": fbits, "expect": expect, "cycles": cycles,
           "fail_after_accesses": fail_at, **log}
    dut._log.info("case %s: %s", name, rec)
    path = os.environ.get("BIST_RESULTS")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps(rec) + "\n")


@cocotb.test()
async def clean(dut):
    """A fault-free array: the run completes and flags nothing."""
    await run_case(dut, "clean", lambda arr: None, None)


@cocotb.test()
async def stuck(dut):
    """Word 13 bit 5 (row 6, column 11) stuck at 0."""
    await run_case(dut, "stuck", lambda arr: arr.stick(13, 5, 0), (13, 1 << 5))


@cocotb.test()
async def stuck1(dut):
    """Word 22 bit 2 (row 11, column 4) stuck at 1."""
    await run_case(dut, "stuck1", lambda arr: arr.stick(22, 2, 1), (22, 1 << 2))


@cocotb.test()
async def stuck_far(dut):
    """Word 31 bit 7 (row 15, column 15, the far cell) stuck at 1: the last address."""
    await run_case(dut, "stuck_far", lambda arr: arr.stick(31, 7, 1), (31, 1 << 7))


@cocotb.test()
async def coupling_id(dut):
    """Idempotent coupling in a row: cell (5,8) rising forces its neighbour (5,9) to 0."""
    w, b = word_bit_of(5, 9)
    await run_case(dut, "coupling_id", lambda arr: arr.couple((5, 8), "up", (5, 9), "set0"),
                   (w, 1 << b))


@cocotb.test()
async def coupling_in(dut):
    """Inversion coupling in a column: cell (9,3) falling inverts the cell above, (8,3)."""
    w, b = word_bit_of(8, 3)
    await run_case(dut, "coupling_in", lambda arr: arr.couple((9, 3), "down", (8, 3), "inv"),
                   (w, 1 << b))


@cocotb.test()
async def npsf(dut):
    """Cell (6,6) reads as its four neighbours' value when all four hold its opposite: only the
    physical checkerboard sets that up, so the case must be flagged in the second background.
    (No stuck bit is found by the checkerboard alone: the solid pass reads every cell as 0 and 1.)"""
    w, b = word_bit_of(6, 6)
    await run_case(dut, "npsf", lambda arr: arr.neighbourhood((6, 6)), (w, 1 << b),
                   checkerboard_only=True)


@cocotb.test()
async def start_level(dut):
    """start held high gives one run, not a loop; after start falls, a rise runs again."""
    arr = ErdkeepArray(seed=2)
    log = {"accesses": 0, "unknown_pins": 0, "edge_violations": 0}
    await _reset_with_macro(dut, arr, log)
    await FallingEdge(dut.clk)
    dut.start.value = 1                   # held high

    async def until_done(n0):
        for n in range(n0, MAX_CYCLES + 1):   # n: edges after the one that took start
            await RisingEdge(dut.clk)
            await ReadOnly()
            if _int(dut.done) == 1:
                return n
        return None

    first = await until_done(0)
    idle_ok = True
    for _ in range(50):                   # start still high: no second run
        await RisingEdge(dut.clk)
        idle_ok &= _int(dut.busy) == 0 and _int(dut.done) == 1 and _int(dut.ce) == 0
    accesses_first = log["accesses"]
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    restarted = _int(dut.busy) == 1 and _int(dut.done) == 0
    second = await until_done(1)      # the edge that took start is behind
    found = int(first is not None and second is not None and idle_ok and restarted
                and accesses_first == 640 and log["accesses"] == 1280 and _int(dut.fail) == 0)
    rec = {"case": "start_level", "found": found, "done": _int(dut.done), "fail": _int(dut.fail),
           "fail_addr": _int(dut.fail_addr), "fail_bits": _int(dut.fail_bits), "expect": None,
           "cycles": second, "fail_after_accesses": None, "first_run_cycles": first,
           "idle_while_start_high": idle_ok, "restarted": restarted, **log}
    dut._log.info("case start_level: %s", rec)
    path = os.environ.get("BIST_RESULTS")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps(rec) + "\n")
