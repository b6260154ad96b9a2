"""The erdkeep array as the BIST sees it: 16 rows x 16 columns of cells, 32 words x 8 bits.

Address map (cells/erdkeep.spice, DR-9): bit b of word w = 2r + a0 sits in row r, column 2b + a0.
A write stores the word; a read returns the stored word. Faults that a test sets:
- stuck-at: a cell that always holds (and reads) 0 or 1;
- coupling: a transition of an aggressor cell acts on a victim cell, idempotent (forces the
  victim to a value) or inversion (inverts it);
- neighbourhood: a victim cell that reads as its four neighbours' value when all four hold the
  opposite of it (a read disturb that only a physical checkerboard sets up).
"""

import random

ROWS = 16
COLS = 16
WORDS = 32
BITS = 8


def cell_of(word, bit):
    """(row, column) of bit `bit` of word `word`."""
    return word >> 1, 2 * bit + (word & 1)


def word_bit_of(row, col):
    """(word, bit) held by the cell at (row, column)."""
    return 2 * row + (col & 1), col >> 1


class ErdkeepArray:
    def __init__(self, seed=1):
        rng = random.Random(seed)            # the power-up content: fixed seed, arbitrary data
        self.cell = [[rng.randint(0, 1) for _ in range(COLS)] for _ in range(ROWS)]
        self.stuck = {}                      # (row, col) -> 0 or 1
        self.coupling = []                   # (aggressor, edge 'up'/'down', victim, 'set0'/'set1'/'inv')
        self.npsf = []                       # victims (row, col) of the neighbourhood fault
        self._settle()

    # ---- faults
    def stick(self, word, bit, value):
        self.stuck[cell_of(word, bit)] = value
        self._settle()

    def couple(self, aggressor, edge, victim, effect):
        assert edge in ("up", "down") and effect in ("set0", "set1", "inv")
        self.coupling.append((tuple(aggressor), edge, tuple(victim), effect))

    def neighbourhood(self, victim):
        r, c = victim
        assert 0 < r < ROWS - 1 and 0 < c < COLS - 1, "the victim needs four neighbours"
        self.npsf.append(tuple(victim))

    # ---- access
    def write(self, word, data):
        for b in range(BITS):
            r, c = cell_of(word, b)
            self._set(r, c, (data >> b) & 1)

    def read(self, word):
        data = 0
        for b in range(BITS):
            r, c = cell_of(word, b)
            v = self.cell[r][c]
            if (r, c) in self.npsf:
                around = {self.cell[r - 1][c], self.cell[r + 1][c],
                          self.cell[r][c - 1], self.cell[r][c + 1]}
                if around == {1 - v}:
                    v = 1 - v
            data |= v << b
        return data

    # ---- inside
    def _set(self, r, c, v):
        v = self.stuck.get((r, c), v)
        old = self.cell[r][c]
        self.cell[r][c] = v
        if v == old:
            return
        edge = "up" if v else "down"
        for agg, e, vic, effect in self.coupling:
            if agg == (r, c) and e == edge:
                vr, vc = vic
                new = {"set0": 0, "set1": 1, "inv": 1 - self.cell[vr][vc]}[effect]
                self.cell[vr][vc] = self.stuck.get((vr, vc), new)

    def _settle(self):
        for (r, c), v in self.stuck.items():
            self.cell[r][c] = v
