import math

import pytest

from measure.decision import CLOCK, crossing, decision_time, delays
from measure.table import MeasurementError

NS = 1e-9


def run(output_edges, clock_edges=(1.0, 7.0), stop=12.0, supply=1.2):
    """A clock rising at clock_edges and an output stepping between 0 and the supply at each of
    output_edges (ns), sampled every 0.01 ns."""
    time = [index * 0.01 * NS for index in range(int(stop / 0.01) + 1)]
    clock = [supply if any(edge <= moment / NS < edge + 3 for edge in clock_edges) else 0.0 for moment in time]
    output = [supply * (sum(moment / NS >= edge for edge in output_edges) % 2) for moment in time]
    return {"time": time, CLOCK: clock, "v(cmp1)": output, "v(cmp2)": output, "v(vdd)": [supply] * len(time)}


def test_crossing_either_direction_after_start():
    time, values = [0, 1, 2, 3], [0, 1, 0, 1]
    assert crossing(time, values, 0.5, 0, True) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, 0.5, True) == pytest.approx(2.5)
    assert crossing(time, values, 0.5, 0, False) == pytest.approx(1.5)
    assert crossing(time, values, 0.5, 3, True) is None


def test_second_edge_known_delay():
    # the first decision sets the output at 1.8 ns, the second clears it 0.9 ns after its clock
    assert decision_time(run([1.8, 7.9]), "v(cmp1)", 2) / NS == pytest.approx(0.9, abs=0.02)
    assert decision_time(run([1.8, 7.9]), "v(cmp1)", 1) / NS == pytest.approx(0.8, abs=0.02)


def test_output_that_keeps_its_state_never_decides():
    assert math.isinf(decision_time(run([1.8]), "v(cmp1)", 2))


def test_missing_clock_edge_fails():
    with pytest.raises(MeasurementError):
        decision_time(run([1.8], clock_edges=(1.0,)), "v(cmp1)", 2)


def write_runs(folder, delays_ns):
    lines = ["index level sign"]
    for index, (level, sign, delay) in enumerate(delays_ns):
        lines.append(f"{index} {level} {sign}")
        table = run([1.8, 7.0 + delay])
        names = ["time", CLOCK, "v(cmp1)", "v(cmp2)", "v(vdd)"]
        rows = [" ".join(names)] + [" ".join(f"{table[name][row]:.6e}" for name in names)
                                    for row in range(len(table["time"]))]
        (folder / f"decision_{index}").write_text("\n".join(rows) + "\n")
    (folder / "decisions.txt").write_text("\n".join(lines) + "\n")


def test_worst_sign_in_either_order(tmp_path):
    write_runs(tmp_path, [(0.001, 1, 0.6), (0.001, -1, 1.4)])
    assert delays(tmp_path)[("stage1", 0.001)] == pytest.approx(1.4, abs=0.02)
    write_runs(tmp_path, [(0.001, 1, 1.4), (0.001, -1, 0.6)])
    assert delays(tmp_path)[("stage2", 0.001)] == pytest.approx(1.4, abs=0.02)


def test_level_without_both_signs_fails(tmp_path):
    write_runs(tmp_path, [(0.001, 1, 0.6), (0.001, 1, 0.7)])
    with pytest.raises(MeasurementError):
        delays(tmp_path)


def test_missing_run_file_fails(tmp_path):
    write_runs(tmp_path, [(0.001, 1, 0.6), (0.001, -1, 0.7)])
    (tmp_path / "decision_1").unlink()
    with pytest.raises(MeasurementError):
        delays(tmp_path)
