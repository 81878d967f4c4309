"""The startup bench's errors against the live values."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import startup  # noqa: E402
from bench import BenchError  # noqa: E402

LIVE = {"live7": 1.2, "live0": 1.25, "live15": 1.15, "live15_27": 1.15, "live15_36": 1.16}
READINGS = {"at_50us": 1.206, "final": 1.2, "late_at_50us": 1.188, "hotplug_at_50us": 1.25,
            "step_up_at_50us": 1.16, "step_down_at_50us": 1.15, "brownout_at_50us": 1.15,
            "high_start_at_50us": 1.15}


def test_error_is_distance_in_percent():
    assert startup.error_pct(1.212, 1.2) == pytest.approx(1.0)
    assert startup.error_pct(1.188, 1.2) == pytest.approx(1.0)


def test_error_refuses_missing_or_garbled_values():
    for value, live in ((float("nan"), 1.2), (1.2, 0.0), (1.2, float("inf"))):
        with pytest.raises(BenchError):
            startup.error_pct(value, live)


def test_each_case_uses_its_own_code_and_supply():
    figures = startup.errors(READINGS, LIVE)
    assert figures["error_pct"] == pytest.approx(0.5)
    assert figures["late_error_pct"] == pytest.approx(1.0)
    assert figures["hotplug_error_pct"] == pytest.approx(0.0)
    assert figures["step_error_pct"] == pytest.approx(0.0)


def test_steps_report_the_worse_edge_in_either_order():
    up = dict(READINGS, step_up_at_50us=1.16 * 1.02)
    down = dict(READINGS, step_down_at_50us=1.15 * 1.03)
    assert startup.errors(up, LIVE)["step_error_pct"] == pytest.approx(2.0)
    assert startup.errors(down, LIVE)["step_error_pct"] == pytest.approx(3.0)


def test_missing_reading_fails():
    readings = dict(READINGS)
    del readings["brownout_at_50us"]
    with pytest.raises(BenchError):
        startup.errors(readings, LIVE)


def test_decks_read_each_case_fifty_microseconds_after_its_event():
    decks = startup.cases("* head\n")
    assert set(decks) == {"together", "late", "hotplug", "steps", "brownout", "high_start"}
    assert "from=4.9e-05 to=5e-05" in decks["hotplug"]
    assert "pwl(0 0 100n {vdd})" in decks["hotplug"]
    assert "40.1u 3.6" in decks["steps"] and "from=8.9e-05 to=9e-05" in decks["steps"]
    assert "from=0.000139 to=0.00014" in decks["steps"]
    assert "30.1u 1.5" in decks["brownout"] and "40.1u 2.7" in decks["brownout"]
    assert "VHOLD hold 0 dc 2.0" in decks["high_start"] and " uic" not in decks["high_start"]
    assert "1.1u 0)" in decks["high_start"] and "from=5.01e-05 to=5.11e-05" in decks["high_start"]
