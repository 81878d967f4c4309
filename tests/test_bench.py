"""The benches' netlist heating, code pins and log readings."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def core_text():
    return (ROOT / "ip/core.spice").read_text()


def test_heating_reaches_pair_and_ptat_resistors_only():
    heated = bench.heated_netlist(core_text()).splitlines()
    q1 = [line for line in heated if line.startswith("XQ1_")]
    q2 = [line for line in heated if line.startswith("XQ2_")]
    heaters = [line for line in heated if line.startswith("XH")]
    switches = [line for line in heated if line.startswith("XS")]
    assert len(q1) == 4 and all(line.endswith("dtemp={core_rise+map_q1}") for line in q1)
    assert len(q2) == 32 and all(line.endswith("dtemp={core_rise+map_q2}") for line in q2)
    assert heaters and not any("core_rise" in line for line in heaters + switches)


def test_heating_names_the_schematic_resistors_in_chain_order():
    # the walk from E2 meets XR1_1 first and the trim segment XRS1 last
    heated = bench.heated_netlist(core_text()).splitlines()
    resistors = [line for line in heated if line.startswith(("XR1_", "XR2_", "XRS"))]
    assert len(resistors) == 89
    for line in resistors:
        name = line.split()[0].lower()
        assert line.endswith(f"trise={{core_rise+map_{name}}}"), line


EXTRACTED = """.subckt core C1 C2 VB VSS VSSH HC TAP1
X1 VSS VSS VSS rppd l=11u w=2u b=0
X2 C1 VB e VSS npn13g2 nx=1
X3 HC HC net_2 VSS npn13g2 nx=1
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 t1 TAP1 VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends core
"""


def extracted_core():
    # 36 pair units and the 89 PTAT resistors under Magic's numbered names, R1 written backwards
    lines = EXTRACTED.splitlines()
    units = [f"X{100 + k} {'C1' if k < 3 else 'C2'} VB e{'' if k < 3 else '2'} VSS npn13g2 nx=1"
             for k in range(35)]
    r1_nets = ["e2"] + [f"a{k}" for k in range(1, 18)] + ["e"]
    r2_nets = ["e"] + [f"b{k}" for k in range(1, 71)] + ["VSS"]
    r1 = [f"X{300 - k} {r1_nets[k + 1]} {r1_nets[k]} VSS rppd l=11u w=2u b=0" for k in range(18)]
    r2 = [f"X{400 + k} {r2_nets[k]} {r2_nets[k + 1]} VSS rppd l=11u w=2u b=0" for k in range(71)]
    return "\n".join(lines[:-1] + units + r1 + r2 + lines[-1:]) + "\n"


def test_heating_finds_the_extracted_devices_by_their_nets():
    heated = bench.heated_netlist(extracted_core()).splitlines()
    by_name = {line.split()[0]: line for line in heated if line.startswith("X")}
    assert "core_rise" not in by_name["X1"]
    assert by_name["X2"].endswith("selft=0 dtemp={core_rise+map_q1}")
    assert by_name["X110"].endswith("selft=0 dtemp={core_rise+map_q2}")
    assert by_name["X3"].endswith("selft=0") and "core_rise" not in by_name["X3"]
    assert "core_rise" not in by_name["X5"] and "selft" not in by_name["X5"]
    assert sum("dtemp={core_rise+map_q1}" in line for line in heated) == 4
    assert sum("dtemp={core_rise+map_q2}" in line for line in heated) == 32
    assert by_name["X300"].endswith("trise={core_rise+map_xr1_1}")
    assert by_name["X283"].endswith("trise={core_rise+map_xr1_18}")
    assert by_name["X400"].endswith("trise={core_rise+map_xr2_1}")
    assert by_name["X456"].endswith("trise={core_rise+map_xrs15}")
    assert by_name["X470"].endswith("trise={core_rise+map_xrs1}")


def test_heating_leaves_out_the_shorted_dummies():
    heated = bench.heated_netlist(extracted_core())
    assert "* shorted dummy left out: X4 VSS VSS VSS VSS npn13g2 nx=1" in heated.splitlines()
    assert "\nX4 " not in heated


def test_heating_keeps_a_transistor_with_two_nets():
    text = extracted_core().replace("X4 VSS VSS VSS VSS npn13g2", "X4 VSS VB VSS VSS npn13g2")
    heated = bench.heated_netlist(text).splitlines()
    assert "X4 VSS VB VSS VSS npn13g2 nx=1 selft=0" in heated


def test_heating_fails_with_a_resistor_short():
    text = extracted_core().replace("X401 b1 b2 VSS rppd", "X401 VSS VSS VSS rppd")
    with pytest.raises(bench.BenchError):
        bench.heated_netlist(text)


def test_heating_fails_with_a_branch_in_the_chain():
    text = extracted_core().replace(".ends core", "X999 b5 b9 VSS rppd l=11u w=2u b=0\n.ends core")
    with pytest.raises(bench.BenchError):
        bench.heated_netlist(text)


def test_heating_fails_with_a_resistor_left_over():
    text = extracted_core().replace(".ends core", "X999 q1 q2 VSS rppd l=11u w=2u b=0\n.ends core")
    with pytest.raises(bench.BenchError):
        bench.heated_netlist(text)


def test_map_parameters_default_to_zero_and_take_every_rise():
    zero = bench.map_parameters().splitlines()
    assert len(zero) == 91 and ".param map_q1=0" in zero and ".param map_xrs1=0" in zero
    rises = {name: 0.5 for name in bench.MAP_NAMES} | {"q2": 10.25}
    lines = bench.map_parameters(rises).splitlines()
    assert ".param map_q2=10.25" in lines and ".param map_xr2_7=0.5" in lines


def test_map_parameters_refuse_a_partial_or_unknown_map():
    with pytest.raises(bench.BenchError):
        bench.map_parameters({"q1": 1.0})
    with pytest.raises(bench.BenchError):
        bench.map_parameters({name: 1.0 for name in bench.MAP_NAMES} | {"xq3": 1.0})


def test_heating_outside_the_core_is_left_alone():
    text = ".subckt other A B\nXQ1_1 A B 0 0 npn13G2 Nx=1\n.ends other\n" + core_text()
    heated = bench.heated_netlist(text)
    assert "XQ1_1 A B 0 0 npn13G2 Nx=1\n" in heated


def test_heating_fails_without_the_pair():
    text = "\n".join(line for line in core_text().splitlines() if not line.startswith("XQ2_1 "))
    with pytest.raises(bench.BenchError):
        bench.heated_netlist(text)


@pytest.mark.parametrize("code", [0, 1, 9, 15])
def test_set_code_raises_exactly_one_tap(code):
    lines = bench.set_code(code, heat=1)
    high = [line.split()[1][3:] for line in lines if line.startswith("alter rah") and line.endswith("=1k")]
    assert high == ([] if code == 0 else [str(code)])
    assert "alter rhh resistance=1k" in lines and "alter rhl resistance=1G" in lines


def test_static_code_holds_open_inputs_with_1_gohm():
    # 1 TOhm beside the 1 Ohm supply resistors left each solve's rounding at 30 uV of VREF
    text = (bench.ROOT / "benches/static_code.inc").read_text()
    assert "1T" not in text and text.count("1G") == 32
    assert not any(line.endswith("=1T") for line in bench.set_code(3, heat=0))


def test_trim_deck_reads_supply_power_at_every_code():
    deck = bench.trim_deck("* head\n.param core_rise=0\n", 1, "cold", None)
    for code in range(16):
        assert f'echo "trim_cold_supply_mw{code} = $&supply"' in deck
    assert "let supply = 1e3*v(vdd)*(v(vdds)-v(vdd))" in deck


def test_second_start_deck_reads_code_7_with_its_equilibrium():
    deck = bench.second_start_deck("* head", 1, "cold_again", None)
    assert ".param code=7 heat=1" in deck
    assert "print trim_cold_again_v" in deck and "trim_balancecold_again" in deck


def test_walk_solves_every_code_on_the_way():
    lines = bench.walk(7, 4)
    assert lines.count("op") == 3
    assert "alter rah4 resistance=1k" in lines and "alter rah7 resistance=1k" not in lines


def test_readings_take_prefixed_values_and_refuse_garbage():
    log = "note = 3\nvalue_live = 1.2\nvalue_final    =  1.25e+00\n"
    assert bench.readings(log, "value_") == {"live": 1.2, "final": 1.25}
    for garbled in ("value_live = nan(ind)x\n", "value_live = nan\n", "value_live = 1.2.3\n"):
        with pytest.raises(bench.BenchError):
            bench.readings(garbled, "value_")


def test_series_needs_every_code():
    values = {f"off_v{code}": 1.0 for code in range(15)}
    with pytest.raises(bench.BenchError):
        bench.series(values, "off_v")


def test_equilibrium_check_passes_the_live_loop_and_refuses_slewing_or_latched_ones():
    live = {"balance0": -1.3e-3, "balance15": 1.2e-3, "headroom1_0": 1.05, "headroom2_0": 1.04,
            "headroom1_15": 1.2, "headroom2_15": 1.21}
    bench.balanced(live)
    for key, value in (("balance15", 0.14), ("balance0", -0.14), ("headroom1_0", -0.27), ("headroom2_15", 0.05)):
        with pytest.raises(bench.BenchError):
            bench.balanced({**live, key: value})
    for missing in ({"live": 1.2}, {"balance0": 1e-3}):
        with pytest.raises(bench.BenchError):
            bench.balanced(missing)


# sweep guards

TEMPERATURES = [float(value) for value in bench.TEMPERATURES]
LIVE = [1.2 + 1e-5 * index for index in range(len(TEMPERATURES))]


def test_a_live_sweep_passes():
    assert bench.sweep_fault(TEMPERATURES, LIVE, [1e-3] * 22, [0.9] * 44) is None


@pytest.mark.parametrize("where", [0, 10, 21])
def test_a_jump_anywhere_fails(where):
    volts = list(LIVE)
    volts[where] += 5e-3
    assert "jump" in bench.sweep_fault(TEMPERATURES, volts, [1e-3] * 22, [0.9] * 44)


def test_a_jump_just_inside_the_bound_passes():
    volts = [1.2 + 1.9e-3 * (index % 2) for index in range(22)]
    assert bench.sweep_fault(TEMPERATURES, volts, [1e-3] * 22, [0.9] * 44) is None


@pytest.mark.parametrize("balance", [[25e-3] + [0.0] * 21, [0.0] * 21 + [-25e-3]])
def test_unbalanced_inputs_fail_either_sign_and_end(balance):
    assert bench.sweep_fault(TEMPERATURES, LIVE, balance, [0.9] * 44) is not None


@pytest.mark.parametrize("headroom", [[0.3] + [0.9] * 43, [0.9] * 43 + [0.3]])
def test_pinched_cascodes_fail(headroom):
    assert bench.sweep_fault(TEMPERATURES, LIVE, [0.0] * 22, headroom) is not None


def test_other_temperatures_fail():
    assert bench.sweep_fault(TEMPERATURES[::-1], LIVE, [0.0] * 22, [0.9] * 44) is not None


def test_chain_readings_are_parsed_and_judged():
    lines = []
    for index, volts in enumerate(LIVE):
        lines += [f"chain_v3_{index} = {volts}", f"chain_balance3_{index} = 0.001",
                  f"chain_headroom1_3_{index} = 0.9", f"chain_headroom2_3_{index} = 0.8"]
    assert bench.read_chain("\n".join(lines), [3]) == {3: LIVE}
    with pytest.raises(bench.BenchError):
        bench.read_chain("\n".join(line.replace("0.8", "0.2") for line in lines), [3])
    with pytest.raises(bench.BenchError):
        bench.read_chain("\n".join(lines[4:]), [3])
