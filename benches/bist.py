#!/usr/bin/env python3
"""The BIST bench: erdkeep_bist (rtl/erdkeep_bist.sv) in Icarus, a logic simulation.

1. Reset test (rtl/tb/bist_reset_tb.sv): output bits x or z after reset, start low and high.
2. cocotb cases (rtl/tb/bist_cases.py) around the Python array model (rtl/tb/erdkeep_array.py):
   a clean array, stuck-at bits, two coupling faults, a neighbourhood fault, and start held
   high (one run, then another after start falls and rises).
Works in $SIGNOFF_DIR (or build/bist), from the project's root. Prints "name = number" lines:
    reset_unknown        output bits unknown, summed over the reset test's samples
    clean_pass           1 if the clean array's run completes and flags nothing
    stuck_found          1 if word 13 bit 5 stuck at 0 is flagged with that address and bit
    CASE_found           the other cases, each 1 if flagged with its victim's address and bit
    run_cycles           rising edges from the one that takes start to the one that raises done
    macro_unknown_pins   rising edges with a macro pin x or z during the runs
    macro_edge_violations  macro-pin changes within half a cycle of a rising edge (DR-13)
and a "miss:" line for each case not flagged. Exits non-zero if a simulation fails or a
figure cannot be read: a check that cannot run prints no pass.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RTL = ROOT / "rtl" / "erdkeep_bist.sv"
TB = ROOT / "rtl" / "tb"
CASES = ["clean", "stuck", "stuck1", "stuck_far", "coupling_id", "coupling_in", "npsf",
         "start_level"]
MISS_WHY = {
    "clean": "the clean array's run did not complete, or flagged a fault",
    "stuck": "word 13 bit 5 stuck at 0 was not flagged with its address and bit",
    "stuck1": "word 22 bit 2 stuck at 1 was not flagged with its address and bit",
    "stuck_far": "word 31 bit 7 stuck at 1 was not flagged with its address and bit",
    "coupling_id": "cell (5,8) rising forcing (5,9) to 0 was not flagged at (5,9)",
    "coupling_in": "cell (9,3) falling inverting (8,3) was not flagged at (8,3)",
    "npsf": "cell (6,6) read wrong under four opposite neighbours was not flagged in the "
            "checkerboard background",
    "start_level": "start held high did not give exactly one clean run, or a new rise after "
                   "its fall did not run again",
}


def fail(msg):
    print(f"bist: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, cwd, env=None):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=300)
    text = Path(log).read_text()
    if r.returncode != 0:
        sys.stderr.write(text[-3000:])
        fail(f"{' '.join(map(str, cmd[:2]))} exited {r.returncode} (log {log})")
    return text


def reset_test(work):
    vvp = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), str(TB / "bist_reset_tb.sv"), str(RTL)],
        work / "reset_build.log", work)
    text = run(["vvp", "-n", str(vvp)], work / "reset.log", work)
    m = re.search(r"^reset_unknown = (\d+)$", text, re.M)
    s = re.search(r"^reset_samples = (\d+)$", text, re.M)
    if not m or not s or int(s.group(1)) == 0:
        fail("the reset test printed no reset_unknown figure")
    return int(m.group(1))


def cocotb_cases(work):
    from cocotb_tools.runner import get_runner

    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    build = work / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="erdkeep_bist", build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=work / "cocotb_build.log")
    sys.path.insert(0, str(TB))           # the runner hands sys.path to the simulation's Python
    env = {"BIST_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1"}
    xml = runner.test(test_module="bist_cases", hdl_toplevel="erdkeep_bist", build_dir=build,
                      test_dir=work, extra_env=env, results_xml=str(work / "results.xml"),
                      log_file=work / "cocotb.log")
    text = Path(xml).read_text()
    if "<error" in text:
        fail(f"a cocotb case raised an error (log {work / 'cocotb.log'})")
    recs = {}
    if results.exists():
        for line in results.read_text().splitlines():
            r = json.loads(line)
            recs[r["case"]] = r
    missing = [c for c in CASES if c not in recs]
    if missing:
        fail(f"no record of the cases {missing} (log {work / 'cocotb.log'})")
    return recs


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not RTL.exists():
        fail(f"{RTL} is missing")

    unknown = reset_test(work)
    recs = cocotb_cases(work)

    print(f"reset_unknown = {unknown}")
    print(f"clean_pass = {recs['clean']['found']}")
    print(f"stuck_found = {recs['stuck']['found']}")
    for c in CASES[2:]:
        print(f"{c}_found = {recs[c]['found']}")
    print(f"run_cycles = {recs['clean']['cycles']}")
    print(f"macro_unknown_pins = {sum(r['unknown_pins'] for r in recs.values())}")
    print(f"macro_edge_violations = {sum(r['edge_violations'] for r in recs.values())}")
    for c in CASES:
        r = recs[c]
        if not r["found"]:
            print(f"miss: bist_case_{c}: {MISS_WHY[c]} (done {r['done']}, fail {r['fail']}, "
                  f"fail_addr {r['fail_addr']}, fail_bits {r['fail_bits']}, "
                  f"flagged after {r['fail_after_accesses']} accesses)")


if __name__ == "__main__":
    main()
