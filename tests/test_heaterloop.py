"""The heater loop bench's break."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bench  # noqa: E402
import heaterloop  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def heater_text():
    return (ROOT / "ip/heater.spice").read_text()


def device(lines, name):
    return next(line.split() for line in lines if line.startswith(name + " "))


def test_break_moves_both_mirror_gates_and_only_those():
    lines = heaterloop.broken_netlist(heater_text()).splitlines()
    assert device(lines, "XMPR")[2] == "gate_mirror"
    assert device(lines, "XMPO")[2] == "gate_mirror"
    assert device(lines, "XMP2")[1] == "gate"
    assert device(lines, "XMPU")[1] == "gate"


def test_break_sources_sit_inside_the_heater_with_driver_side_first():
    lines = heaterloop.broken_netlist(heater_text()).splitlines()
    end = lines.index(".ends heater")
    assert lines[end - 2].split()[:3] == ["Vi", "gate", "gate_mirror"]
    assert lines[end - 1].split()[:3] == ["Ii", "0", "gate"]


def test_break_leaves_other_subcircuits_alone():
    other = ".subckt other A B\nXMX A gate B B sg13_hv_pmos w=1u l=1u\n.ends other\n"
    broken = heaterloop.broken_netlist(other + heater_text())
    assert "XMX A gate B B sg13_hv_pmos w=1u l=1u\n" in broken


def test_break_fails_without_the_output_pmos():
    text = "\n".join(line for line in heater_text().splitlines() if not line.startswith("XMPO "))
    with pytest.raises(bench.BenchError):
        heaterloop.broken_netlist(text)


def test_break_fails_without_a_heater():
    with pytest.raises(bench.BenchError):
        heaterloop.broken_netlist(".subckt other A B\n.ends other\n")
