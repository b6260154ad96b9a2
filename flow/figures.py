"""Figures of the erdkeep BIST flow for the bist_flow bench, read from the slack judge's logs
(flow/judge.tcl, one a Liberty view) and the detailed router's DRC report.

Prints "name = number" lines: period_ns, setup/hold_slack_{slow,fast}_ns, route_violations, and the
cell count (taps, fills and decaps aside), their area and the die's. Exits 1 when a figure can't be read, so no figure
is printed that was not read.
"""
import argparse
import re
import sys


def fail(msg):
    print(f"bist_flow: {msg}", file=sys.stderr)
    sys.exit(1)


def judge(path):
    try:
        text = open(path).read()
    except OSError as e:
        fail(f"can't read {path}: {e}")
    vals = dict(re.findall(r"^JUDGE (\w+) = (\S+)$", text, re.M))
    for key in ("corner", "period_ns", "setup_slack_ns", "hold_slack_ns"):
        if key not in vals:
            fail(f"{path} has no {key}")
    for key in ("period_ns", "setup_slack_ns", "hold_slack_ns"):
        try:
            x = float(vals[key])
        except ValueError:
            fail(f"{path}: {key} = {vals[key]} is not a number")
        if abs(x) > 1e6:  # OpenSTA's infinite slack: nothing timed
            fail(f"{path}: {key} = {vals[key]}: no timed path")
    m = re.search(r"^JUDGE check_setup begin$(.*?)^JUDGE check_setup end$", text, re.M | re.S)
    if not m:
        fail(f"{path} has no check_setup result")
    if m.group(1).strip():
        fail(f"{path}: the constraints leave paths untimed:\n{m.group(1).strip()}")
    return vals


def route_violations(rpt, log):
    """The detailed router's final count: its last 'Number of violations' in the route log, which
    must agree with the violations listed in 5_route_drc.rpt."""
    try:
        logtext = open(log).read()
    except OSError as e:
        fail(f"can't read {log}: {e}")
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", logtext)
    if not counts:
        fail(f"{log} has no violation count from the detailed router")
    n = int(counts[-1])
    try:
        listed = len(re.findall(r"^\s*violation type:", open(rpt).read(), re.M))
    except OSError as e:
        fail(f"can't read {rpt}: {e}")
    if listed != n:
        fail(f"the router's log counts {n} violations, {rpt} lists {listed}")
    return n


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--judge", nargs=2, required=True, metavar=("SLOW_LOG", "FAST_LOG"))
    ap.add_argument("--drc", required=True)
    ap.add_argument("--route-log", required=True)
    a = ap.parse_args()

    slow, fast = judge(a.judge[0]), judge(a.judge[1])
    if (slow["corner"], fast["corner"]) != ("slow", "fast"):
        fail("the judge's logs are not the slow and the fast view")
    if float(slow["period_ns"]) != float(fast["period_ns"]):
        fail("the two views read different clock periods")
    viol = route_violations(a.drc, a.route_log)

    print(f"period_ns = {float(slow['period_ns']):g}")
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']}")
    print(f"route_violations = {viol}")
    for key in ("cell_count", "cell_area_um2", "die_area_um2"):
        if key not in slow:
            fail(f"{a.judge[0]} has no {key}")
        print(f"{key} = {slow[key]}")


if __name__ == "__main__":
    main()
