from pathlib import Path

import pytest

from measure.stress import instances, netlist_text, subcircuit, traces_needed, worst_stress
from measure.table import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = [0.0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 3e-9]


def placed():
    ports, devices = subcircuit((CASES / "stress_cells.spice").read_text(), "input_switch")
    return ports, devices, instances((CASES / "stress_deck.sp").read_text(), "input_switch", ports)


def flat_table(overrides, time=TIME, during=(2, 3)):
    """vdd at 1.2 V and every other trace at 0.6 V; a given trace takes its level at the points
    `during` of the time list."""
    _, devices, where = placed()
    table = {"time": list(time)}
    for name in traces_needed(devices, where):
        rest = 1.2 if name == "v(vdd_ip)" else 0.6
        level = overrides.get(name, rest)
        table[name] = [level if index in during else rest for index in range(len(time))]
    return table


def test_reads_devices_and_instances():
    ports, devices, where = placed()
    assert ports == ["vin", "bot[1]", "bot[0]", "track", "vdd", "vss"]
    assert [(name, pins) for name, _, pins in devices] == [
        ("xm1", ["track_b", "track", "vdd", "vdd"]), ("xm2", ["bot[1]", "gate", "vin", "base"]),
        ("xc1", ["boost", "base"]), ("xd1", ["base", "vdd", "vss"])]
    assert where["xinputn"]["vss"] == "0" and where["xinputn"]["bot[0]"] == "botn0"
    assert "v(xinputp.gate)" in traces_needed(devices, where) and "v(0)" not in traces_needed(devices, where)


def test_known_gate_stress_in_either_instance_and_sign():
    _, devices, where = placed()
    for name in ("v(xinputp.gate)", "v(xinputn.gate)"):
        for level in (2.67, -1.47):
            value, instance, device, _ = worst_stress(flat_table({name: level}), devices, where)
            assert value == pytest.approx(2.07)
            assert (instance, device) == (name[2:9], "xm2")


def test_terminal_at_ground_counts():
    _, devices, where = placed()
    table = flat_table({"v(xinputp.base)": 1.2})
    # base to vss across the isolation box, held for 1 ns
    assert worst_stress(table, devices, where)[:3] == (pytest.approx(1.2), "xinputp", "xd1")


def test_unequal_stresses_pick_the_larger_in_both_orders():
    _, devices, where = placed()
    one = flat_table({"v(xinputp.boost)": 1.9, "v(xinputn.boost)": 1.7})
    other = flat_table({"v(xinputp.boost)": 1.7, "v(xinputn.boost)": 1.9})
    assert worst_stress(one, devices, where)[:3] == (pytest.approx(1.3), "xinputp", "xc1")
    assert worst_stress(other, devices, where)[:3] == (pytest.approx(1.3), "xinputn", "xc1")


def test_edge_spike_counts_as_a_peak_but_not_as_held_stress():
    _, devices, where = placed()
    # boost 1.9 V above base for 50 ps, then 1.5 V for 1 ns
    time = [0.0, 1e-9, 1.001e-9, 1.05e-9, 1.051e-9, 2.05e-9, 2.051e-9, 3e-9]
    table = flat_table({}, time)
    table["v(xinputp.boost)"] = [0.6, 0.6, 2.5, 2.5, 2.1, 2.1, 0.6, 0.6]
    assert worst_stress(table, devices, where, held=0, margin=0)[0] == pytest.approx(1.9)
    assert worst_stress(table, devices, where)[0] == pytest.approx(1.5, abs=0.01)
    # held 150 ps, the 1.9 V counts
    table["time"] = [0.0, 1e-9, 1.001e-9, 1.15e-9, 1.151e-9, 2.15e-9, 2.151e-9, 3e-9]
    assert worst_stress(table, devices, where)[0] == pytest.approx(1.9, abs=1e-3)


def test_small_excursion_beyond_a_rail_is_taken_at_the_rail():
    _, devices, where = placed()
    # track_b 10 mV below vss for 1 ns: track_b to vdd is the supply, not 1.21 V
    assert worst_stress(flat_table({"v(xinputp.track_b)": -0.01}), devices, where)[0] == pytest.approx(1.2)
    assert worst_stress(flat_table({"v(xinputp.track_b)": -0.01}), devices, where, margin=0)[0] == pytest.approx(1.21)
    # 50 mV below counts in full
    assert worst_stress(flat_table({"v(xinputp.track_b)": -0.05}), devices, where)[0] == pytest.approx(1.25)


def test_boosted_node_counts_above_vdd_while_taken_at_vss_below_it():
    _, devices, where = placed()
    # gate 5 mV below vss at points 2 and 3, and 2 V above vin at point 4 and 5
    table = flat_table({"v(xinputp.gate)": -0.005})
    table["v(xinputp.gate)"][4] = table["v(xinputp.gate)"][5] = 2.6
    table["time"] = [0.0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 3e-9]
    value, instance, device, pins = worst_stress(table, devices, where)
    assert value == pytest.approx(2.0) and device == "xm2"
    table["v(xinputp.gate)"][4] = table["v(xinputp.gate)"][5] = 0.6
    assert worst_stress(table, devices, where)[0] == pytest.approx(1.2)


def test_boosted_node_near_vdd_between_its_phases_is_taken_at_vdd():
    _, devices, where = placed()
    # boost 0.1 mV above vdd over base 0.05 mV below vss at points 2 and 3, as a bootstrap
    # capacitor charged to vdd, and 0.5 V above vdd at points 4 and 5
    table = flat_table({"v(xinputp.boost)": 1.2001, "v(xinputp.base)": -0.00005})
    table["v(xinputp.boost)"][4] = table["v(xinputp.boost)"][5] = 1.7
    table["v(xinputp.base)"][4] = table["v(xinputp.base)"][5] = 0.6
    assert worst_stress(table, devices, where)[0] == pytest.approx(1.2)
    assert worst_stress(table, devices, where, margin=0)[0] == pytest.approx(1.20015)
    # 30 mV beyond vdd between the phases counts in full
    table["v(xinputp.boost)"][2] = table["v(xinputp.boost)"][3] = 1.23
    assert worst_stress(table, devices, where)[0] == pytest.approx(1.23, abs=1e-4)


def test_included_netlist_is_read(tmp_path):
    ports, devices = subcircuit(netlist_text(CASES / "stress_include.spice"), "input_switch")
    assert ports == placed()[0] and len(devices) == 4
    (tmp_path / "cells.spice").write_text('.include "missing.spice"\n')
    with pytest.raises(MeasurementError, match="no such file"):
        netlist_text(tmp_path / "cells.spice")


def test_wire_load_is_not_a_device():
    _, devices, _ = placed()
    assert "xc2" not in [name for name, _, _ in devices]


def test_missing_trace_subcircuit_or_instance_fails():
    _, devices, where = placed()
    table = flat_table({})
    del table["v(xinputn.boost)"]
    with pytest.raises(MeasurementError, match="no trace"):
        worst_stress(table, devices, where)
    backwards = flat_table({})
    backwards["time"] = backwards["time"][::-1]
    with pytest.raises(MeasurementError, match="does not rise"):
        worst_stress(backwards, devices, where)
    with pytest.raises(MeasurementError, match="no subcircuit"):
        subcircuit((CASES / "stress_cells.spice").read_text(), "bias")
    with pytest.raises(MeasurementError, match="no instance"):
        instances("title\nr1 a b 1k\n.end\n", "input_switch", ["a"])
    with pytest.raises(MeasurementError, match="nets for"):
        instances("title\nxinputp a b input_switch\n.end\n", "input_switch", ["a", "b", "c"])
