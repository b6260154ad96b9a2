"""Tests of tools/vret_grid.py: V_ret and DRV from a hold-SNM grid run's values.csv and log."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import vret_grid as vg  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "vret_grid.py"


def write_run(out, m3s, sigma=10.0, nominal_offset=35.0, samples=50, log_sigma=None):
    """A run folder as signoff sim leaves it: m3s[(corner, temp)] = mean - 3 sigma per supply."""
    spec = Path(out) / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    csv_lines = ["row,where,value,unit,netlist"]
    log_lines = []
    for (corner, temp), values in m3s.items():
        for vdd, lo in zip(vg.SUPPLIES, values):
            where = f"temp={temp:.1f} vdd={vdd:g}"
            hi = lo + 6 * sigma
            mean = lo + 3 * sigma
            stat = f"{corner} {where}, 3sigma of {samples} samples"
            csv_lines += [f'{vg.ROW},"{stat}",{lo!r},mV,layout', f'{vg.ROW},"{stat}",{hi!r},mV,layout',
                          f"{vg.NOMINAL},{corner} {where},{mean + nominal_offset - 30:.3f},mV,layout"]
            s = sigma if log_sigma is None else log_sigma
            log_lines.append(f"hold_snm {corner} {where} mismatch: hsnm_q0_mv=1..2(sigma 1), "
                             f"hsnm_q1_mv=1..2(sigma 1), hsnm_mv={mean - 2 * sigma:.3f}.."
                             f"{mean + 2 * sigma:.3f}(sigma {s:.4g})")
    (spec / "values.csv").write_text("\n".join(csv_lines) + "\n")
    log_lines += ["# command: signoff sim test", "# commit: abc1234", "# wall_s: 12"]
    Path(f"{out}.log").write_text("\n".join(log_lines) + "\n")


@pytest.fixture
def small(monkeypatch):
    monkeypatch.setattr(vg, "CORNERS", ["tt"])
    monkeypatch.setattr(vg, "SUPPLIES", [0.3, 0.35, 0.4, 0.45])


def load(out):
    spread, meta = vg.read_log(f"{out}.log")
    return vg.grid(vg.read_values(Path(out) / "spec" / "values.csv"), spread), meta


def test_known_grid_gives_v_ret_and_interpolated_drv(tmp_path, small):
    write_run(tmp_path / "r", {("tt", -40.0): [-10.0, 20.0, 70.0, 90.0],
                               ("tt", 85.0): [-30.0, -5.0, 65.0, 80.0]})
    table, meta = load(tmp_path / "r")
    assert table[("tt", -40.0, 0.35)]["mean"] == pytest.approx(50.0)
    assert table[("tt", -40.0, 0.35)]["sigma"] == pytest.approx(10.0)
    assert vg.vret(table) == 0.4
    assert vg.drv(table, "tt", -40.0) == pytest.approx(0.3 + 0.05 * 10 / 30)
    assert vg.drv(table, "tt", 85.0) == pytest.approx(0.35 + 0.05 * 5 / 70)
    assert meta["wall_s"] == "12"


def test_drv_takes_the_highest_crossing_and_v_ret_the_unbroken_top(tmp_path, small):
    # below the DRV mean - 3 sigma need not be monotonic; a pass under a failure is no V_ret
    write_run(tmp_path / "r", {("tt", -40.0): [-40.0, -60.0, 30.0, 61.0],
                               ("tt", 85.0): [70.0, 65.0, 59.0, 80.0]})
    table, _ = load(tmp_path / "r")
    assert vg.drv(table, "tt", -40.0) == pytest.approx(0.35 + 0.05 * 60 / 90)
    assert vg.vret(table) == 0.45


def test_unbracketed_grid_fails(tmp_path, small):
    write_run(tmp_path / "a", {("tt", -40.0): [5.0, 20.0, 70.0, 90.0],
                               ("tt", 85.0): [-30.0, -5.0, 65.0, 80.0]})
    table, _ = load(tmp_path / "a")
    with pytest.raises(ValueError):
        vg.drv(table, "tt", -40.0)          # never below 0: DRV under the grid
    write_run(tmp_path / "b", {("tt", -40.0): [-10.0, 20.0, 50.0, 59.0],
                               ("tt", 85.0): [-30.0, -5.0, 65.0, 80.0]})
    table, _ = load(tmp_path / "b")
    with pytest.raises(ValueError):
        vg.vret(table)                      # the top misses the limit


def test_missing_condition_fails(tmp_path, small):
    write_run(tmp_path / "r", {("tt", -40.0): [-10.0, 20.0, 70.0, 90.0]})   # 85 C absent
    spread, _ = vg.read_log(f"{tmp_path / 'r'}.log")
    with pytest.raises(ValueError):
        vg.grid(vg.read_values(tmp_path / "r" / "spec" / "values.csv"), spread)


def test_garbled_value_or_sigma_disagreement_fails(tmp_path, small):
    m3s = {("tt", -40.0): [-10.0, 20.0, 70.0, 90.0], ("tt", 85.0): [-30.0, -5.0, 65.0, 80.0]}
    write_run(tmp_path / "r", m3s)
    path = tmp_path / "r" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-10.0,", "-1O.0,", 1))
    with pytest.raises(ValueError):
        vg.read_values(path)
    write_run(tmp_path / "s", m3s, log_sigma=20.0)      # the printed sigma twice values.csv's
    with pytest.raises(ValueError):
        load(tmp_path / "s")
    write_run(tmp_path / "t", m3s, samples=5)
    with pytest.raises(ValueError):
        load(tmp_path / "t")


def test_script_writes_the_table_and_fails_without_values(tmp_path):
    # the full grid with a made-up margin: m3s = 1000 * (vdd - drv) for drv 0.30 V (tt) or 0.40 V
    m3s = {(c, t): [round(1000 * (v - (0.40 if c == "sf_hot" else 0.30)), 3) for v in vg.SUPPLIES]
           for c in vg.CORNERS for t in vg.TEMPS}
    write_run(tmp_path / "r", m3s)
    doc = tmp_path / "vret.md"
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "r"), str(doc)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "v_ret = 0.50" in done.stdout            # sf_hot: 0.45 V gives 50, 0.50 V gives 100
    assert "drv_sf_hot_m40 = 0.400" in done.stdout and "drv_tt_85 = 0.300" in done.stdout
    text = doc.read_text()
    assert "**V_ret = 0.50 V**" in text and "signoff sim test" in text and "abc1234" in text
    (tmp_path / "r" / "spec" / "values.csv").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "r"), str(doc)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "v_ret" not in done.stdout
