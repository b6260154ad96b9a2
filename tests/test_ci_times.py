"""tools/ci_times.py: a bench's core-minutes are the sum of its run folders' spans."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ci_times  # noqa: E402


def run_folder(path, start, end):
    """A run folder whose first file was written at start and last at end (seconds)."""
    path.mkdir(parents=True)
    for name, t in (("cells.spice", start), ("run.sp", start + 1), ("run.log", end)):
        (path / name).write_text("x")
        os.utime(path / name, (t, t))


def test_known_sums(tmp_path):
    root = tmp_path / "signoff"
    run_folder(root / "erdkeep/spec/function/tt", 1000, 1000 + 1200)       # 20 minutes
    run_folder(root / "erdkeep/spec/function/ss", 5000, 5000 + 600)        # 10 minutes
    run_folder(root / "erdkeep/spec/read_snm/tt_seed_1", 0, 30)            # 0.5 minutes
    run_folder(root / "erdkeep/faults/f1/run/spec/read_snm/tt_seed_1", 0, 90)
    run_folder(root / "erdkeep.sim.function/spec/function/tt", 0, 99999)   # signoff sim: not CI's
    found = ci_times.collect(root)
    assert set(found) == {"erdkeep"}
    assert sorted(found["erdkeep"]["function"]) == [600, 1200]
    assert found["erdkeep"]["fault f1: read_snm"] == [90]
    text, total = ci_times.report(found)
    assert total == pytest.approx(30 + 0.5 + 1.5)
    # the largest bench first, with its longest run
    first = text.splitlines()[1].split()
    assert first[1] == "function" and float(first[-2]) == pytest.approx(30) and float(first[-1]) == pytest.approx(20)


def test_order_of_files_does_not_matter(tmp_path):
    run_folder(tmp_path / "a", 50, 10)          # the "last" file older than the first
    assert ci_times.run_span(tmp_path / "a") == 41


def test_nothing_ran(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(SystemExit):
        ci_times.main(["ci_times", str(tmp_path / "signoff")])
    with pytest.raises(SystemExit):
        ci_times.main(["ci_times", str(tmp_path / "missing")])
