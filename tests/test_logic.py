"""The logic bench's output parsing, readings and procedure check."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Testbench output

def test_good_outputs_parse():
    sequence, messages = logic.parse_output(case("logic_sequence_good.log"), ("failures", "model_best_code"))
    assert sequence == {"failures": 0, "model_best_code": 7}
    assert messages == []

    reset, _ = logic.parse_output(case("logic_reset_good.log"), ("failures", "unknown_outputs"))
    assert reset == {"failures": 0, "unknown_outputs": 0}


def test_failures_are_counted_with_their_messages():
    sequence, messages = logic.parse_output(case("logic_sequence_heat_late.log"),
                                            ("failures", "model_best_code"))
    assert sequence["failures"] == 2
    assert len(messages) == 2 and all("step 16" in line for line in messages)


@pytest.mark.parametrize("name, names", [
    ("logic_reset_garbled.log", ("failures", "unknown_outputs")),
    ("logic_reset_stray_line.log", ("failures", "unknown_outputs")),
    ("logic_sequence_truncated.log", ("failures", "model_best_code")),
    ("logic_lockin_garbled.log", ("failures", "halves")),
    ("logic_lockin_truncated.log", ("failures", "halves")),
])
def test_bad_outputs_fail(name, names):
    with pytest.raises(logic.BenchError):
        logic.parse_output(case(name), names)


def test_missing_output_fails():
    with pytest.raises(logic.BenchError, match="no failures"):
        logic.parse_output("", ("failures",))


def test_repeated_or_unexpected_figure_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_output("failures = 0\nfailures = 0\n", ("failures",))
    with pytest.raises(logic.BenchError, match="unexpected"):
        logic.parse_output("failures = 0\nfaults = 1\n", ("failures",))


# Lock-in runs

def test_lockin_output_parses():
    figures, messages = logic.parse_output(case("logic_lockin_good.log"), ("failures", "halves"))
    assert figures == {"failures": 0, "halves": 212}
    assert messages == []


def test_lockin_misses_are_counted_with_their_messages():
    figures, messages = logic.parse_output(case("logic_lockin_warmup_order.log"), ("failures", "halves"))
    assert figures == {"failures": 2, "halves": 132}
    assert [line.split(",")[0] for line in messages] == ["FAIL: warm-up half 2", "FAIL: warm-up half 3"]


def test_lockin_halves():
    assert logic.lockin_halves({"PeriodCycles": 6, "PairsPerCode": 3, "WarmupPairs": 5}) == 212
    assert logic.lockin_halves({"PeriodCycles": 2, "PairsPerCode": 2, "WarmupPairs": 1}) == 132
    assert logic.lockin_halves({"PeriodCycles": 1000, "PairsPerCode": 250, "WarmupPairs": 2000}) == 24000


@pytest.mark.parametrize("halves, failed", [(212, 0), (211, 1), (213, 1), (132, 1)])
def test_lockin_check_counts_the_halves(halves, failed):
    settings = {"PeriodCycles": 6, "PairsPerCode": 3, "WarmupPairs": 5, "ClockNs": 1000}
    count_failed, message = logic.lockin_check({"failures": 0, "halves": halves}, settings)
    assert count_failed == failed
    assert (message is None) == (failed == 0)
    if message:
        assert f"checked {halves} half periods, expected 212" in message


def test_odd_period_is_refused(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog not found"
    done = subprocess.run(["iverilog", "-g2012", "-s", "trimseq", "-Ptrimseq.PeriodCycles=7",
                           "-o", str(tmp_path / "odd.vvp"), str(ROOT / "rtl" / "trimseq.sv")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "even PeriodCycles" in done.stdout + done.stderr


# Readings

def test_good_readings():
    readings = logic.read_readings(CASES / "logic_readings_good.txt")
    assert len(readings) == 32
    assert readings[7] == pytest.approx(1.2000005, abs=1e-6)
    assert readings[0] - readings[1] == pytest.approx(7.0e-3, abs=1e-6)


@pytest.mark.parametrize("name", [
    "logic_readings_short.txt",
    "logic_readings_garbled.txt",
    "logic_readings_step_skipped.txt",
    "logic_readings_missing.txt",
])
def test_bad_readings_fail(name):
    with pytest.raises(logic.BenchError):
        logic.read_readings(CASES / name)


# Procedure against the model

def test_procedure_meets_model_best_code():
    readings = logic.read_readings(CASES / "logic_readings_good.txt")
    assert logic.procedure_check(readings, 7) == (0, 7, None)


def test_procedure_code_off_by_one_is_a_failure():
    readings = logic.read_readings(CASES / "logic_readings_good.txt")
    failures, code, message = logic.procedure_check(readings, 8)
    assert (failures, code) == (1, 7)
    assert "code 7" in message


def test_heater_one_step_late_is_refused():
    readings = logic.read_readings(CASES / "logic_readings_heat_late.txt")
    failures, code, message = logic.procedure_check(readings, 7)
    assert (failures, code) == (1, None)
    assert "refused" in message


# Whole bench

def test_bench_passes_on_the_sequencer(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog not found"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert "procedure_code = 7" in lines
    assert "lockin_halves = 344" in lines
