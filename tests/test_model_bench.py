"""The model bench's readings: fit sweeps, heater rise and the trim on the model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bench  # noqa: E402
import model as model_bench  # noqa: E402

UP = [22.5, 32.5, 42.5, 52.5, 62.5, 72.5, 82.5]
DOWN = [22.5, 12.5, 2.5, -7.5, -17.5]


def write_sweep(path, temperatures, volts, balance=1e-3, headroom=0.9):
    rows = [f"{t} {v} {t} {balance} {t} {headroom} {t} {headroom}" for t, v in zip(temperatures, volts)]
    path.write_text("\n".join(rows) + "\n")


def write_fit(folder, jump_code=None):
    for code in range(bench.CODES):
        def volts(temperatures):
            return [1.25 - 7e-3 * code - 1e-6 * (t - 22.5) ** 2 for t in temperatures]
        up = volts(UP)
        if code == jump_code:
            up[3] += 10e-3
        write_sweep(folder / f"fit_up_{code}.txt", UP, up)
        write_sweep(folder / f"fit_down_{code}.txt", DOWN, volts(DOWN))


def test_fit_sweeps_are_read_in_temperature_order(tmp_path):
    write_fit(tmp_path)
    table, faults = model_bench.read_fit(tmp_path)
    assert not faults and sorted(table) == list(range(16))
    assert table[3][0] == pytest.approx(1.25 - 21e-3 - 1e-6 * 40 ** 2)
    assert table[3][4] == pytest.approx(1.25 - 21e-3)
    assert table[3][-1] == pytest.approx(1.25 - 21e-3 - 1e-6 * 60 ** 2)


def test_a_jump_leaves_the_code_out(tmp_path):
    write_fit(tmp_path, jump_code=5)
    table, faults = model_bench.read_fit(tmp_path)
    assert list(faults) == [5] and 5 not in table and len(table) == 15


def test_a_missing_or_misplaced_sweep_fails(tmp_path):
    write_fit(tmp_path)
    (tmp_path / "fit_down_9.txt").unlink()
    with pytest.raises(ValueError):
        model_bench.read_fit(tmp_path)
    write_fit(tmp_path)
    write_sweep(tmp_path / "fit_up_2.txt", [25 + 10 * k for k in range(7)], [1.2] * 7)
    with pytest.raises(bench.BenchError):
        model_bench.read_fit(tmp_path)


def write_raw(path, hc, vssh):
    path.write_text("\n".join(["Title: settle", "No. Variables: 3", "No. Points: 1", "Variables:",
                               "\t0\ttime\ttime", "\t1\tv(xip.xbgr.hc)\tvoltage", "\t2\tv(vssh)\tvoltage",
                               "Values:", " 0\t9.9e-05", f"\t{hc}", f"\t{vssh}", ""]))


def test_heater_rise_from_the_settled_power(tmp_path):
    # 0.9 mA through the 1 Ohm VSSH return at 1.7 V: 1.53 mW, 15.3 K
    write_raw(tmp_path / "settle.raw", 1.7009, 0.9e-3)
    rise, power = model_bench.heater_rise(tmp_path, "settle")
    assert power == pytest.approx(1.53, rel=1e-6)
    assert rise == pytest.approx(15.3, rel=1e-6)


def test_a_dead_heater_or_missing_run_fails(tmp_path):
    write_raw(tmp_path / "settle.raw", 0.2, 1e-6)
    with pytest.raises(bench.BenchError):
        model_bench.heater_rise(tmp_path, "settle")
    with pytest.raises(bench.BenchError):
        model_bench.heater_rise(tmp_path, "absent")


def ladder(code_flat, heating_v):
    """Sixteen codes 7 mV apart; code_flat has no slope, and heating follows the slope."""
    temperatures = [float(t) for t in range(-20, 90, 5)]
    slopes = [20e-6 * (code_flat - code) for code in range(16)]
    off = np.array([[1.25 - 7e-3 * code + slope * (t - 25) - 4e-7 * (t - 32.5) ** 2 for t in temperatures]
                    for code, slope in zip(range(16), slopes)])
    on = off + np.array([[heating_v * slope / 20e-6] for slope in slopes])
    return temperatures, off, on


@pytest.mark.parametrize("flat", [4, 11])
def test_trim_on_the_model_picks_the_flat_code(flat):
    temperatures, off, on = ladder(flat, 300e-6)
    code, best, vref, tempco, best_tempco = model_bench.trimmed(temperatures, off, on)
    assert code == best == flat
    assert vref == pytest.approx(off[flat, temperatures.index(25.0)])
    assert tempco == pytest.approx(best_tempco)
