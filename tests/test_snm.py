"""Tests of benches/snm.py, the read and hold SNM post script (Seevinck's largest square)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "snm.py"
VDD = 1.6


def step(x, trip, gain=2000.0):
    """An inverter of near-infinite gain tripping at `trip`: VDD below, 0 above."""
    return np.clip(VDD / 2 - gain * (x - trip), 0.0, VDD)


def halves(trip_f, trip_g, n=1601):
    sweep = np.linspace(0.0, VDD, n)
    # half 1: q forced, qb = f(q); half 2: qb forced, q = g(qb)
    return sweep, step(sweep, trip_f), sweep, step(sweep, trip_g)


def write(folder, q_f, qb_r, qb_f, q_r):
    for name, forced, read, cols in (("butterfly_fq.txt", q_f, qb_r, "v(xc.q) v(xc.qb)"),
                                     ("butterfly_fqb.txt", qb_f, q_r, "v(xc.qb) v(xc.q)")):
        rows = "\n".join(f"{i:.6e} {a:.9e} {b:.9e}" for i, a, b in zip(forced / VDD, forced, read))
        (folder / name).write_text(f" v-sweep {cols}\n{rows}\n")


def run(folder, *prefix):
    return subprocess.run([sys.executable, str(SCRIPT), *prefix, str(folder)], capture_output=True,
                          text=True)


def figures(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines())}


def test_step_inverters_give_the_rectangles_short_sides():
    # f trips at q = 0.7, g at qb = 0.6: the q = 0 lobe is 0.7 wide and 1.0 tall (square 0.7),
    # the q = 1 lobe 0.9 wide and 0.6 tall (square 0.6); SNM = 0.6 V.
    side_q0, side_q1 = snm.lobes(*halves(0.7, 0.6))
    assert side_q0 == pytest.approx(0.7, abs=3e-3)
    assert side_q1 == pytest.approx(0.6, abs=3e-3)
    assert snm.snm(*halves(0.7, 0.6)) == pytest.approx(0.6, abs=3e-3)


def test_swapped_halves_give_the_same_snm_with_lobes_exchanged():
    q_f, qb_r, qb_f, q_r = halves(0.7, 0.6)
    a = snm.lobes(q_f, qb_r, qb_f, q_r)
    b = snm.lobes(qb_f, q_r, q_f, qb_r)  # the butterfly mirrored about q = qb
    assert b[0] == pytest.approx(a[1], abs=1e-6) and b[1] == pytest.approx(a[0], abs=1e-6)
    assert min(a) == pytest.approx(min(b), abs=1e-6)


def test_the_smaller_lobe_is_taken_in_either_order():
    # unequal lobes, each the smaller one in turn
    assert snm.snm(*halves(0.9, 0.5)) == pytest.approx(0.5, abs=3e-3)   # lobes 0.9 / 0.5
    assert snm.snm(*halves(0.5, 0.9)) == pytest.approx(0.5, abs=3e-3)   # lobes 0.5 / 0.9 (mirrored)


def test_a_monostable_cell_gives_a_negative_snm():
    # both curves trip far apart so that they cross once: one lobe is gone
    sweep = np.linspace(0.0, VDD, 801)
    f = VDD - sweep                              # gain-1 line: no lobes at all
    assert snm.snm(sweep, f, sweep, f * 0.5 + 0.2) < 0


def test_script_prints_the_figure_in_mv(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["rsnm_mv"] == pytest.approx(600.0, abs=3.0)
    assert got["rsnm_q0_mv"] == pytest.approx(700.0, abs=3.0)
    assert got["rsnm_q1_mv"] == pytest.approx(600.0, abs=3.0)


def test_missing_file_fails(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    (tmp_path / "butterfly_fqb.txt").unlink()
    done = run(tmp_path)
    assert done.returncode != 0 and "rsnm_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    path = tmp_path / "butterfly_fq.txt"
    path.write_text(path.read_text().replace("e-01", "e-0x", 3))
    done = run(tmp_path)
    assert done.returncode != 0 and "rsnm_mv" not in done.stdout


def test_truncated_or_swapped_columns_fail(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    path = tmp_path / "butterfly_fq.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5]) + "\n")
    assert run(tmp_path).returncode != 0
    write(tmp_path, *halves(0.7, 0.6))
    path.write_text(path.read_text().replace("v(xc.q) v(xc.qb)", "v(xc.qb) v(xc.q)"))
    assert run(tmp_path).returncode != 0


def test_hold_prefix_names_the_figures_hsnm(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    done = run(tmp_path, "hsnm")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert set(got) == {"hsnm_mv", "hsnm_q0_mv", "hsnm_q1_mv"}
    assert got["hsnm_mv"] == pytest.approx(600.0, abs=3.0)
    assert got["hsnm_q0_mv"] == pytest.approx(700.0, abs=3.0)
    assert got["hsnm_q1_mv"] == pytest.approx(600.0, abs=3.0)


def test_read_prefix_is_the_default_and_can_be_named(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    named = run(tmp_path, "rsnm")
    assert named.returncode == 0, named.stderr
    assert figures(named.stdout) == figures(run(tmp_path).stdout)
    assert set(figures(named.stdout)) == {"rsnm_mv", "rsnm_q0_mv", "rsnm_q1_mv"}


def test_unknown_prefix_or_extra_argument_fails(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    for args in (["wsnm", str(tmp_path)], ["hsnm", str(tmp_path), str(tmp_path)]):
        done = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)
        assert done.returncode != 0 and "snm_mv" not in done.stdout


def stuck(level, n=1601):
    """A half whose read node does not respond: q stays at `level` whatever qb is forced to."""
    sweep = np.linspace(0.0, VDD, n)
    return sweep, np.full(n, level)


def test_a_vanished_lobe_prints_its_negative_side(tmp_path):
    # f trips at q = 0.7; with qb forced, q stays at 0.9 (the q = 0 state can't hold). In the
    # q = 0 lobe f lies 0.2 V left of g: a square of side 0.2 V the wrong way round, -200 mV;
    # the q = 1 lobe is the 0.2 V wide strip between them, +200 mV.
    q_f, qb_r = halves(0.7, 0.6)[:2]
    qb_f, q_r = stuck(0.9)
    write(tmp_path, q_f, qb_r, qb_f, q_r)
    done = run(tmp_path, "hsnm")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["hsnm_q0_mv"] == pytest.approx(-200.0, abs=3.0)
    assert got["hsnm_q1_mv"] == pytest.approx(200.0, abs=3.0)
    assert got["hsnm_mv"] == pytest.approx(-200.0, abs=3.0)


def test_a_lobe_just_closed_prints_zero(tmp_path):
    # q stuck at f's trip point: the q = 0 lobe has closed to a line
    q_f, qb_r = halves(0.7, 0.6)[:2]
    qb_f, q_r = stuck(0.7)
    write(tmp_path, q_f, qb_r, qb_f, q_r)
    done = run(tmp_path, "hsnm")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["hsnm_mv"] == pytest.approx(0.0, abs=3.0)


def test_hold_missing_or_garbled_input_fails(tmp_path):
    write(tmp_path, *halves(0.7, 0.6))
    (tmp_path / "butterfly_fq.txt").unlink()
    done = run(tmp_path, "hsnm")
    assert done.returncode != 0 and "hsnm_mv" not in done.stdout
    write(tmp_path, *halves(0.7, 0.6))
    path = tmp_path / "butterfly_fqb.txt"
    path.write_text(path.read_text().replace("e-01", "nan", 2))
    done = run(tmp_path, "hsnm")
    assert done.returncode != 0 and "hsnm_mv" not in done.stdout
