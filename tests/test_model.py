"""Tests of the standby model's equations and tables (model/), on hand-built tables in
tests/cases/model/ (each says so in its first lines)."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import readerr, standby, tables

CASES = Path(__file__).parent / "cases" / "model"


def load(where=CASES):
    cells = {s: tables.read_cell(where / f"cell_state{s}.tsv") for s in (0, 1)}
    return cells, tables.read(where / "header.tsv"), tables.read(where / "periphery.tsv")


def test_known_sum():
    # By hand. Rail: the header feeds 100 pA; the decoder draws 200 pA/V: V_ddp = 0.5 V.
    # Bitlines all at 0.5 V (periphery table). A cell in state 0 draws from vdd pu2.s + pu2.b +
    # pg2.d(0.5 V) = 2 + 1 + 2 = 5 pA; state 1 mirrors it: 5 pA; the replica cells (state 0 at
    # rbl = rblb = 0.5 V) 5 pA. Cells: (128 + 128 + 16) x 5 = 1360 pA.
    # Header's vdd pin 100 pA. Array block's periphery: one column slice 5 + replica 3 = 8 pA.
    # n-wells outside the array block: decoder 20 + 7 slices x 5 = 55 pA. Wake 10 pA.
    # Total 1360 + 8 + 100 + 55 + 10 = 1533 pA.
    r = standby.standby(*load())
    assert r.vddp == pytest.approx(0.5, abs=1e-9)
    assert r.cell[0] == pytest.approx(5e-12, rel=1e-9)
    assert r.cell[1] == pytest.approx(5e-12, rel=1e-9)
    assert r.cell["replica"] == pytest.approx(5e-12, rel=1e-9)
    assert r.parts["cells"] == pytest.approx(1360e-12, rel=1e-9)
    assert r.parts["array_periphery"] == pytest.approx(8e-12, rel=1e-9)
    assert r.parts["header"] == pytest.approx(100e-12, rel=1e-9)
    assert r.parts["nwell"] == pytest.approx(55e-12, rel=1e-9)
    assert r.parts["always_on"] == pytest.approx(10e-12, rel=1e-9)
    assert r.parts["rail"] == pytest.approx(100e-12, rel=1e-9)
    assert r.parts["discharge"] == 0
    assert r.total == pytest.approx(1533e-12, rel=1e-9)
    # the wells block by block: the decoder 20, the column slice 5 a slice (eight of them), the
    # replica 3 (a part of the array block's), the wake block apart
    assert r.wells["xdec"] == pytest.approx(20e-12, rel=1e-9)
    assert r.wells["xcs0"] == pytest.approx(40e-12, rel=1e-9)
    assert "xwake" not in r.wells


def test_discharge_holds_the_rail():
    # By hand. The header feeds 100 pA; its discharge sinks 1 mS x V; the decoder draws 200 pA/V:
    # 100 pA = V (1 mS + 200 pA/V), V = 99.99998 nV; the discharge takes 1 mS x V = 99.99998 pA
    # and the decoder 20 aA. The vdd current is the same parts as without the discharge: the
    # header's vdd pin still carries 100 pA, now into vss. The bitlines (0.5 V) and the n-wells
    # (constant) do not move: total 1533 pA.
    cells, _, per = load()
    r = standby.standby(cells, tables.read(CASES / "header_discharge.tsv"), per)
    assert r.vddp == pytest.approx(1e-10 / (1e-3 + 2e-10), rel=1e-6)
    assert r.parts["discharge"] == pytest.approx(1e-3 * r.vddp, rel=1e-6)
    assert r.parts["rail"] == pytest.approx(200e-12 * r.vddp, rel=1e-3)
    assert r.total == pytest.approx(1533e-12, rel=1e-9)


def permuted(src, dst, reverse_rows=True, seed=1):
    """The table with its columns (after v) in another order and its rows reversed."""
    lines = [l for l in src.read_text().splitlines() if l and not l.startswith("#")]
    head, rows = lines[0].split("\t"), [l.split("\t") for l in lines[1:]]
    order = [0] + list(np.random.default_rng(seed).permutation(range(1, len(head))))
    rows = rows[::-1] if reverse_rows else rows
    out = ["# permuted copy of " + src.name] + ["\t".join(r[k] for k in order) for r in [head] + rows]
    dst.write_text("\n".join(out) + "\n")


def test_device_order_does_not_matter(tmp_path):
    for name in ("cell_state0", "cell_state1", "header", "periphery"):
        permuted(CASES / f"{name}.tsv", tmp_path / f"{name}.tsv")
    assert standby.standby(*load(tmp_path)).total == pytest.approx(1533e-12, rel=1e-9)


def test_swapped_states_same_total_other_cells(tmp_path):
    # the two states' tables exchanged: the cells are a mirror, so the sum holds
    shutil.copy(CASES / "cell_state0.tsv", tmp_path / "cell_state1.tsv")
    shutil.copy(CASES / "cell_state1.tsv", tmp_path / "cell_state0.tsv")
    for name in ("header", "periphery"):
        shutil.copy(CASES / f"{name}.tsv", tmp_path / f"{name}.tsv")
    assert standby.standby(*load(tmp_path)).total == pytest.approx(1533e-12, rel=1e-9)


def test_missing_off_current_table(tmp_path):
    with pytest.raises(tables.TableError, match="cell_state0 is missing"):
        tables.read_cell(tmp_path / "cell_state0.tsv")


def test_missing_state_in_model():
    cells, hdr, per = load()
    del cells[1]
    with pytest.raises(tables.TableError, match="cell_state1 is missing"):
        standby.standby(cells, hdr, per)


@pytest.mark.parametrize("garble, why", [
    (lambda t: t.replace("6e-12\t-6e-12", "6e-12\tabc", 1), "not all numbers"),
    (lambda t: t.replace("6e-12\t-6e-12", "6e-12", 1), "fields"),
    (lambda t: t.replace("0.5\t", "0.0\t", 1), "repeated"),
    (lambda t: t.replace("pg1.d@bl", "pg1.d", 1), "DEVICE.TERMINAL@PIN"),
    (lambda t: t.replace("6e-12\t-6e-12", "6e-12\tnan", 1), "non-finite"),
])
def test_garbled_table(tmp_path, garble, why):
    path = tmp_path / "cell_state0.tsv"
    path.write_text(garble((CASES / "cell_state0.tsv").read_text()))
    with pytest.raises(tables.TableError, match=why) as err:
        tables.read_cell(path)
    assert "cell_state0" in str(err.value)


def test_rail_without_root(tmp_path):
    # the header feeds 300 pA, more than the periphery draws anywhere on 0..1 V (200 pA at most)
    for name in ("cell_state0", "cell_state1", "periphery"):
        shutil.copy(CASES / f"{name}.tsv", tmp_path / f"{name}.tsv")
    text = (CASES / "header.tsv").read_text().replace("-1e-10", "-3e-10")
    (tmp_path / "header.tsv").write_text(text)
    with pytest.raises(standby.ModelError, match="no root"):
        standby.standby(*load(tmp_path))


def test_header_sign():
    # the header's vddp pin current is negative (it feeds the rail): taken with the wrong sign
    # the balance would have no root; read right it is +100 pA into the rail
    _, hdr, _ = load()
    assert standby.header_current(hdr, 0.3) == pytest.approx(100e-12)


def test_read_error_probability():
    # Q(3) = 1.3499e-3, Q(6) = 9.866e-10 (normal tables); split and sigma in the same unit
    assert readerr.probability(30e-3, 10e-3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert readerr.probability(60e-3, 10e-3) == pytest.approx(9.866e-10, rel=1e-3)
    assert readerr.probability(10e-3, 30e-3) > 0.3
    # log10 Q(3) = log10(1.3499e-3) = -2.8697; at 70 sigma the probability underflows, its log
    # does not: log10 Q(70) = -1066.27 (Q(x) ~ phi(x)/x: -(70^2/2)/ln 10 - log10(70 sqrt(2 pi))
    # = -1064.03 - 2.244)
    assert readerr.log10_probability(30e-3, 10e-3) == pytest.approx(-2.8697, abs=1e-3)
    assert readerr.probability(0.7, 0.01) == 0
    assert readerr.log10_probability(0.7, 0.01) == pytest.approx(-1066.27, abs=0.05)


def test_pelgrom_sigma():
    # nfet_01v8 W 2 L 0.3: 3.356e-3 / sqrt(0.6) = 4.3326 mV, times the bin's factor
    # (0.008*8/0.3 + 0.992)(0.035*7/2 + 0.965)(0.001*56/0.6 + 0.999)
    # = 1.205333 x 1.0875 x 1.092333 = 1.431808: 6.2035 mV one device
    assert readerr.nfet_sigma(2.0, 0.3) == pytest.approx(6.2035e-3, rel=1e-4)
    # pfet_01v8 W 1 L 0.3: 5.856e-3 / sqrt(0.3) = 10.692 mV, no geometry factor
    assert readerr.pfet_sigma(1.0, 0.3) == pytest.approx(10.692e-3, rel=1e-4)


def test_latch_pairs_by_nets():
    """The latch pairs are found by their nets, as the drawn tile's extraction names its devices
    in its own order; fingers of one half are taken together."""
    text = """.subckt colslice bl0 blb0 sa_pin vdd vddp vss
X0 doutb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 foot sab sa vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3
X2 sa sab foot vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3
X3 sab sa foot vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3
X4 foot sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 vddp sab sa vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
X6 sab sa vddp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
X7 sa pch_b sab vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends colslice
"""
    n, p = readerr.latch_pairs(text)
    assert [(d.g, d.params["w"], d.params["l"]) for d in n] == [("sab", 3.5, 0.3), ("sa", 3.5, 0.3)]
    assert [(d.g, d.params["w"], d.params["l"]) for d in p] == [("sab", 1.5, 0.2), ("sa", 1.5, 0.2)]


def test_latch_pairs_missing_half():
    text = """.subckt colslice sa sab foot vss
X1 foot sab sa vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3
.ends colslice
"""
    with pytest.raises(readerr.decks.SimulationError):
        readerr.latch_pairs(text)
