"""The model's tables: read, checked, and looked up.

A table is a text file: '#' lines are comments; the first other line names the columns, the first
of them the swept voltage 'v'; each further line holds one number a column. Currents are in A,
positive into the device terminal or block pin that the column names. A table that is missing,
has a short or non-numeric row, a repeated or missing column, a repeated voltage, a non-finite
number or fewer than two rows is refused with an error that names it. Rows may come in any order
(they are sorted by v) and so may columns (they are looked up by name).

Cell tables name their columns DEVICE.TERMINAL@PIN: the device's role (pd1, pg2, ...), its
terminal (d, g, s or b) and the cell pin that supplies that terminal's net in the table's state
(a storage node is the pin of the rail that holds it)."""
import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


class Table:
    def __init__(self, name, v, columns):
        self.name, self.v, self.columns = name, v, columns

    def __getitem__(self, column):
        if column not in self.columns:
            raise TableError(f"table {self.name}: no column '{column}'")
        return self.columns[column]

    def at(self, column, x):
        """The column at voltage x, linear between rows; x outside the swept range is refused."""
        if not (self.v[0] - 1e-12 <= x <= self.v[-1] + 1e-12):
            raise TableError(f"table {self.name}: {x:.4g} V is outside its sweep "
                             f"{self.v[0]:.4g}..{self.v[-1]:.4g} V")
        return float(np.interp(x, self.v, self[column]))


def read(path, name=None):
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise TableError(f"table {name} is missing ({path})")
    rows, header = [], None
    for k, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if header is None:
            header = words
            if header[0] != "v" or len(set(header)) != len(header) or len(header) < 2:
                raise TableError(f"table {name} is garbled: its header '{line.strip()}' must be "
                                 f"'v' and distinct column names")
            continue
        if len(words) != len(header):
            raise TableError(f"table {name} is garbled: line {k} has {len(words)} fields, "
                             f"its header {len(header)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise TableError(f"table {name} is garbled: line {k} is not all numbers") from None
        if not all(math.isfinite(x) for x in row):
            raise TableError(f"table {name} is garbled: line {k} holds a non-finite number")
        rows.append(row)
    if header is None or len(rows) < 2:
        raise TableError(f"table {name} is garbled: fewer than two rows")
    data = np.array(sorted(rows))
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TableError(f"table {name} is garbled: a voltage is repeated")
    return Table(name, data[:, 0], {h: data[:, j] for j, h in enumerate(header) if j})


def write(path, title, names, data):
    """A table file from a header line of names and rows of numbers (the first column is v)."""
    lines = [f"# {title}", "\t".join(names)]
    lines += ["\t".join(f"{x:.10e}" for x in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def from_wrdata(raw, path, title, columns):
    """Turns a wrdata file (a header of vector names, one scale column) into a table whose
    columns take the model's names: columns = [(vector, name), ...]."""
    raw = Path(raw)
    if not raw.is_file():
        raise TableError(f"table {Path(path).stem} is missing: ngspice wrote no {raw.name}")
    text = raw.read_text().splitlines()
    vecs = text[0].split()
    want = [vecs.index(v) if v in vecs else None for v, _ in columns]
    if None in want:
        missing = [v for (v, _), w in zip(columns, want) if w is None]
        raise TableError(f"table {Path(path).stem}: ngspice wrote no vector {missing}")
    data = np.loadtxt(raw, skiprows=1, ndmin=2)
    write(path, title, ["v"] + [n for _, n in columns], np.column_stack([data[:, 0]] + [data[:, j] for j in want]))


class CellTable(Table):
    """One state's table of the cell's devices: every terminal's current against the bitline
    voltage (both bitlines at v)."""

    def terminals(self):
        out = []
        for col in self.columns:
            dev_term, _, pin = col.partition("@")
            dev, _, term = dev_term.partition(".")
            if not pin or term not in ("d", "g", "s", "b"):
                raise TableError(f"table {self.name}: column '{col}' is not DEVICE.TERMINAL@PIN")
            out.append((col, dev, term, pin))
        return out

    def devices(self):
        """{device: the bitline its terminals touch ('bl', 'blb' or None)}."""
        touch = {}
        for _, dev, _, pin in self.terminals():
            if pin in ("bl", "blb"):
                if touch.get(dev) not in (None, pin):
                    raise TableError(f"table {self.name}: device {dev} touches both bitlines")
                touch[dev] = pin
            else:
                touch.setdefault(dev, None)
        return touch

    def pin_current(self, pin):
        """(v, the current into the cell at pin against v): both bitlines at v."""
        cols = [c for c, _, _, p in self.terminals() if p == pin]
        return self.v, sum((self.columns[c] for c in cols), np.zeros_like(self.v))

    def cell_pin(self, pin, vbl, vblb):
        """The current into the cell at pin with its bitlines at vbl and vblb: each device is
        read at the voltage of the bitline it touches (a device touching none is constant along
        the sweep, and is read at vbl)."""
        touch = self.devices()
        total = 0.0
        for col, dev, _, p in self.terminals():
            if p == pin:
                total += self.at(col, vblb if touch[dev] == "blb" else vbl)
        return total

    def device_terms(self, dev, vbl, vblb):
        touch = self.devices()
        x = vblb if touch.get(dev) == "blb" else vbl
        return {f"{term}@{p}": self.at(col, x) for col, d, term, p in self.terminals() if d == dev}


def read_cell(path, name=None):
    t = read(path, name)
    table = CellTable(t.name, t.v, t.columns)
    table.devices()
    return table
