"""Tests of tools/stimulus.py (the benches' pin programs and cell map) and tools/names.py."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stimulus as s  # noqa: E402


def test_cell_map_known_answers():
    # bit b of word w = 2r + a0 is in row r, column 2b + a0
    assert s.cell_of(0, 0) == "x0_0"
    assert s.cell_of(31, 7) == "x15_15"     # the far cell: row 15, column 15
    assert s.cell_of(30, 7) == "x15_14"
    assert s.cell_of(1, 0) == "x0_1"
    assert s.cell_of(2, 3) == "x1_6"


def test_physical_checkerboard_is_a_checkerboard_of_cells():
    cells = {}
    for w in range(32):
        for b in range(8):
            r, c = w >> 1, 2 * b + (w & 1)
            cells[(r, c)] = (s.physical_checkerboard(w) >> b) & 1
    assert len(cells) == 256
    assert all(v == (r + c) % 2 for (r, c), v in cells.items())
    assert all(s.physical_checkerboard(w, True) == s.physical_checkerboard(w) ^ 0xFF for w in range(32))


def test_checkerboard_order_has_a0_slow():
    order = s.checkerboard_order()
    assert sorted(order) == list(range(32))
    assert all(w & 1 == 0 for w in order[:16]) and all(w & 1 for w in order[16:])


def test_distinct_words():
    values = [s.distinct_word(w) for w in range(32)]
    assert len(set(values)) == 32
    assert values[0] == 0xE0 and values[31] == 0x1F and values[5] == 0x45


def test_inputs_change_at_the_clock_fall_before_their_edge():
    program = [{"ce": 1, "we": 1, "a": 3, "d": 0x81}, {"ce": 1, "we": 0, "a": 3}]
    wave = s.waveforms(program, s.rise(2))
    t_a0 = [t for t, v in wave["a0"] if v == 1][0]
    assert t_a0 == pytest.approx(s.rise(0) - s.PERIOD / 2 + 0.5e-9 + s.EDGE)
    falls = [t0 for (t0, v0), (t1, v1) in zip(wave["we"], wave["we"][1:]) if v0 == 1 and v1 == 0]
    assert falls == [pytest.approx(s.rise(1) - s.PERIOD / 2 + 0.5e-9)]   # we starts to fall there
    rises = [t for (t, v), (t0, v0) in zip(wave["clk"][1:], wave["clk"]) if v == 1 and v0 == 0]
    assert rises[s.N_WAKE] == pytest.approx(s.rise(0) + s.EDGE)


def test_sleep_edge_follows_sleep_at():
    program = [{"sleep": 1}, {"sleep": 0, "sleep_at": 5e-9}, {}]
    wave = s.waveforms(program, s.rise(3), wake_first=False)
    assert wave["sleep"][0] == (0.0, 1)
    assert wave["sleep"][1][0] == pytest.approx(s.rise(1) - s.PERIOD / 2 + 5e-9)


def test_initial_content_sets_both_nodes_of_every_cell():
    text = s.initial_content({w: 0xFF for w in range(32)}, ".ic")
    assert text.startswith(".ic ")
    assert text.count("_q)={vdd}") == 256 and text.count("_qb)=0") == 256
    assert "v(xdut.xarr.x15_15_q)" in text


def test_names_reads_benches_and_corners():
    out = subprocess.run([sys.executable, "tools/names.py", "corners", "signoff/erdkeep.toml"],
                         cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert out == ["tt", "ss", "ff", "sf_hot", "fs_cold"]


def test_names_fails_on_a_missing_file():
    done = subprocess.run([sys.executable, "tools/names.py", "benches", "signoff/nokit.toml"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
