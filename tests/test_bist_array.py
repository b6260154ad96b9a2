"""Tests of rtl/tb/erdkeep_array.py, the array model of the BIST's cocotb bench."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "tb"))
import erdkeep_array as m  # noqa: E402


def test_map_known_answers_and_one_to_one():
    # bit b of word w = 2r + a0 is in row r, column 2b + a0 (cells/erdkeep.spice)
    assert m.cell_of(0, 0) == (0, 0)
    assert m.cell_of(31, 7) == (15, 15)
    assert m.cell_of(2, 3) == (1, 6)
    cells = {m.cell_of(w, b) for w in range(m.WORDS) for b in range(m.BITS)}
    assert len(cells) == m.ROWS * m.COLS
    for w in range(m.WORDS):
        for b in range(m.BITS):
            assert m.word_bit_of(*m.cell_of(w, b)) == (w, b)


def test_checkerboard_words_are_physical():
    # DR-9: word 0xFF where r + a0 is odd (the BIST's rule) gives cell (r, c) = (r + c) mod 2
    arr = m.ErdkeepArray()
    for w in range(m.WORDS):
        arr.write(w, 0xFF if ((w >> 1) + (w & 1)) % 2 else 0x00)
    for r in range(m.ROWS):
        for c in range(m.COLS):
            assert arr.cell[r][c] == (r + c) % 2


def test_faults_act():
    arr = m.ErdkeepArray()
    arr.stick(13, 5, 0)
    arr.write(13, 0xFF)
    assert arr.read(13) == 0xFF & ~(1 << 5)
    arr.couple((5, 8), "up", (5, 9), "set0")
    arr.write(11, 0xFF)                     # (5, 9) is word 11 bit 4
    arr.write(10, 0x00)
    arr.write(10, 0xFF)                     # (5, 8) rises
    assert arr.read(11) == 0xFF & ~(1 << 4)
    arr.neighbourhood((6, 6))               # word 12 bit 3, its neighbours in words 10, 14, 13
    for w in range(m.WORDS):
        arr.write(w, 0x00)
    assert arr.read(12) == 0x00
    arr.write(10, 1 << 3)                   # (5, 6)
    arr.write(14, 1 << 3)                   # (7, 6)
    arr.write(13, (1 << 2) | (1 << 3))      # (6, 5) and (6, 7)
    assert arr.read(12) == 1 << 3           # all four opposite: reads as them
