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


def test_launch_moves_only_its_group():
    # cycle 1's address edge 0.3 ns before its clock edge (setup), its data edge 0.4 ns after
    # cycle 0's edge (hold of cycle 0); every other pin at the clock fall + 0.5 ns
    program = [{"ce": 1, "we": 1, "a": 0, "d": 0},
               {"ce": 0, "we": 0, "a": 1, "d": 1, "launch": {"a": -0.3e-9, "d": 0.4e-9 - s.PERIOD}}]
    w = s.waveforms(program, s.rise(2))
    a0_edge = [t for (t, v), (_, v0) in zip(w["a0"][1:], w["a0"][:-1]) if v != v0][0]
    d0_edge = [t for (t, v), (_, v0) in zip(w["d0"][1:], w["d0"][:-1]) if v != v0][0]
    ce_edges = [t for (t, v), (_, v0) in zip(w["ce"][1:], w["ce"][:-1]) if v != v0]
    assert abs(a0_edge - (s.rise(1) - 0.3e-9 + s.EDGE)) < 1e-15
    assert abs(d0_edge - (s.rise(0) + 0.4e-9 + s.EDGE)) < 1e-15
    assert w["a1"] == [(0.0, 0)]                  # a1 stays 0 in both cycles
    assert abs(ce_edges[-1] - (s.rise(1) - s.PERIOD / 2 + 0.5e-9 + s.EDGE)) < 1e-15


def test_pin_ladders_toggle_their_pin_and_keep_words_apart():
    import gen_pins as g
    for group, bit in (("a", "a"), ("d", "d"), ("we", "we"), ("ce", "ce")):
        tests = g.tests_for(group)
        owned = []
        for kind, offset, (c1, c2), writes, guards, reads in tests:
            assert (c1[bit] ^ c2[bit]) & 1, (group, kind, offset)   # a0, d0, we or ce moves
            owned += list(writes) + list(guards)
        assert len(owned) == len(set(owned))            # no word written or guarded twice
        kinds = {kind for kind, *_ in tests}
        for kind in kinds:                              # each ladder runs from the largest offset down
            offs = [o for k, o, *_ in tests if k == kind]
            assert offs == sorted(offs, reverse=True) and len(offs) == 6


def test_pin_decks_compose_no_negative_number():
    # ngspice's compose reads "1 -1" as one expression (1 - 1): a vector of offsets or signs
    # would come out short and wrong
    import gen_pins as g
    for group in ("a", "d", "we", "ce"):
        for line in g.pins_deck(group).splitlines():
            if line.startswith("compose"):
                assert not any(w.startswith("-") for w in line.split()[3:]), line


def test_launch_before_the_last_edge_fails():
    # a hold launch earlier than the previous cycle's own edge of that pin would write a PWL
    # that runs backwards in time
    program = [{"ce": 1, "we": 1, "a": 0, "d": 0, "launch": {"a": -0.2e-9}},
               {"ce": 1, "we": 1, "a": 1, "d": 0},
               {"ce": 1, "we": 1, "a": 0, "d": 0, "launch": {"a": -2 * s.PERIOD}}]
    with pytest.raises(ValueError, match="a0"):
        s.waveforms(program, s.rise(3))
