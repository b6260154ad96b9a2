"""Tests of the row decoder's drawing (layout/erdkeep_layout.py): pitch-matched to the array block
at the origin, each wordline output lands on its row's wordline, and nothing else reaches the
shared edge."""
import importlib.util
from pathlib import Path

import klayout.db as db   # a missing klayout module fails these tests (.ci/run installs it)
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "erdkeep_layout.py"
spec = importlib.util.spec_from_file_location("erdkeep_layout", SCRIPT)
lay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lay)


@pytest.fixture(scope="module")
def blocks():
    d = lay.Drawing()
    dec = lay.draw_decoder(d)
    bitcell = lay.draw_bitcell(d, "bitcell")
    rcell = lay.draw_bitcell(d, "rcell", "rcell")
    arr = lay.draw_array(d, bitcell, rcell)
    return d, dec, arr


def region(d, cell, ld):
    return db.Region(cell.begin_shapes_rec(d.layer(ld))).merged()


def covers(reg, x, y):
    """The region holds the point (x, y) (a 2 nm box around it, wholly)."""
    p = db.Region(db.Box(lay.um(x) - 1, lay.um(y) - 1, lay.um(x) + 1, lay.um(y) + 1))
    return (p - reg).is_empty()


def test_right_edge_is_the_arrays_left_edge(blocks):
    d, dec, _ = blocks
    assert dec.dbbox().right == pytest.approx(0.0)


@pytest.mark.parametrize("r", range(lay.ROWS))
def test_wordline_lands_on_its_row(blocks, r):
    d, dec, arr = blocks
    y = lay.wordline_y(r)
    m2_dec, m2_arr = region(d, dec, lay.MET2), region(d, arr, lay.MET2)
    # the decoder's output reaches the edge and the array's wordline starts before it
    assert covers(m2_dec, -0.05, y) and covers(m2_arr, -0.05, y)
    # and no other row's wordline is there
    assert not covers(m2_dec, -0.05, y + lay.H / 2)


def test_ports_at_the_rows(blocks):
    d, dec, _ = blocks
    texts = {}
    for ld in (lay.MET2, lay.MET3):
        it = dec.begin_shapes_rec(d.layer(lay.LABEL[ld]))
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text
                texts[t.string] = (ld, t.x * lay.DBU, t.y * lay.DBU)
            it.next()
    for r in range(lay.ROWS):
        ld, _, y = texts[f"wl{r}"]
        assert ld == lay.MET2 and y == pytest.approx(lay.wordline_y(r))
    assert texts["rwl"][0] == lay.MET3


def test_nothing_else_near_the_edge(blocks):
    d, dec, _ = blocks
    strip = db.Region(db.Box(lay.um(-0.48), lay.um(-30), lay.um(0.1), lay.um(30)))
    for ld in set(d.layers) - {lay.MET2, lay.MET3, lay.VIA2, lay.LABEL[lay.MET2],
                               lay.LABEL[lay.MET3], lay.PIN[lay.MET2], lay.PIN[lay.MET3]}:
        assert (region(d, dec, ld) & strip).is_empty(), ld
    # on met2 and met3, only the wordlines and rwl (the replica row's, at y -0.8) come near it
    ys = [lay.wordline_y(r) for r in range(lay.ROWS)] + [lay.Rows.y(-1, 0.8)]
    for ld in (lay.MET2, lay.MET3):
        for poly in (region(d, dec, ld) & strip).each():
            b = poly.bbox()
            yc = (b.top + b.bottom) / 2 * lay.DBU
            assert any(abs(yc - y) < 0.01 for y in ys), (ld, yc)
