import json
import os
import subprocess
from pathlib import Path

import pytest

from syltrimref import heating

ROOT = Path(__file__).resolve().parent.parent
POSITIONS = ROOT / "build/layout/core_positions.json"


@pytest.fixture(scope="module")
def drawn():
    # klayout.db lives in the EDA interpreter, not in the one running pytest
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, str(ROOT / "layout/core.py")], check=True, cwd=ROOT)
    return json.loads(POSITIONS.read_text())


def test_every_device_is_placed(drawn):
    names = drawn["devices"]
    assert sum(name.startswith("XQ1_") for name in names) == 4
    assert sum(name.startswith("XQ2_") for name in names) == 32
    assert sum(name.startswith("XS") for name in names) == 15
    assert sum(name.startswith("XHN") for name in names) == 16
    assert sum(name.startswith("XH") and not name.startswith("XHN") for name in names) == 8
    assert len(names) == 164


def test_q1_shares_the_pair_centroid(drawn):
    pitch = drawn["unit_um"]
    q1 = [drawn["devices"][f"XQ1_{k}"] for k in range(1, 5)]
    pair = [place for name, place in drawn["devices"].items() if name.startswith("XQ")]
    for axis in (0, 1):
        assert sum(place[axis] for place in q1) == pytest.approx(0.0, abs=1e-9)
        assert sum(place[axis] for place in pair) == pytest.approx(0.0, abs=1e-9)
        assert sorted(place[axis] / pitch for place in q1) == [-2.5, -0.5, 0.5, 2.5]
    # on both diagonals, so that a source off the axes heats Q1 as it heats Q2
    assert sum(x * y for x, y in q1) == pytest.approx(0.0, abs=1e-9)


def test_heating_balances_the_pair_and_resistors(drawn):
    # 1.5 mW in the heaters, 1.7 mW in the driver at 3.6 V fast
    rises = heating.core_map(POSITIONS, 1.5, 1.7)
    assert abs(rises["pair_difference_mk"]) < 10
    assert abs(rises["resistor_difference_k"]) < 0.3
    # the heaters alone must also give the pair its 15 K
    assert 14 < rises["q2_k"] < 30


def test_steering_balances_the_pair(drawn):
    _, _, groups = heating.read_steering_positions(POSITIONS)
    assert len(groups["near"]) == 16 and all(name.startswith("XHN") for name in groups["near"])
    result = heating.steering_map(POSITIONS, ROOT / "layout/floorplan.json")
    assert abs(result["imbalance_percent"]) < 0.05
    assert abs(result["spread_percent"]) < 0.1


def test_garbled_positions_are_refused(tmp_path):
    broken = tmp_path / "positions.json"
    broken.write_text('{"unit_um": 9, "devices": {"XQ1_1": [0, 0]}}')
    with pytest.raises(ValueError):
        heating.core_map(broken, 1.5, 1.7)
