import pytest

from measure.startup import settle_time, startup_figures
from measure.table import MeasurementError, read_table


def ramp_run(settle_at, final=10e-6):
    time = [i * 0.1e-6 for i in range(201)]
    supply = [min(1.2, 1.2 * t / 10e-6) for t in time]
    ibias = [final if t >= settle_at else 0.0 for t in time]
    return {"time": time, "supply": supply, "ibias": ibias}


def zero_run(settle_at, final=10e-6):
    time = [i * 0.1e-6 for i in range(201)]
    return {"time": time, "ibias": [final if t >= settle_at else 0.0 for t in time]}


def test_settle_time_known_step():
    time = [0, 1, 2, 3, 4]
    assert settle_time(time, [0, 0.5, 0.97, 1.0, 1.0], 1.0, 0.05) == 2
    assert settle_time(time, [0, 0.5, 1.2, 1.0, 1.0], 1.0, 0.05) == 3


def test_settle_time_takes_the_last_exit_from_the_band():
    # the trace enters the band at 1, leaves it at 2 and settles at 3
    assert settle_time([0, 1, 2, 3, 4], [0, 0.97, 0.5, 1, 1], 1, 0.05) == 3
    assert settle_time([0, 1, 2, 3, 4], [0, 1.03, 1.5, 1, 1], 1, 0.05) == 3


def test_settle_time_never():
    assert settle_time([0, 1, 2], [0, 0, 0.5], 1.0, 0.05) is None


def test_startup_counts_from_ninety_percent_of_supply():
    figures = startup_figures(ramp_run(11e-6), zero_run(2e-6), 1.2)
    # supply reaches 90% at 9 us, so the ramp run takes 2 us, the zero-current run 2 us
    assert figures["startup_us"] == pytest.approx(2.0, abs=0.11)
    assert figures["bias_ua"] == pytest.approx(10.0)


def test_startup_takes_the_worse_run_in_both_orders():
    slow_ramp = startup_figures(ramp_run(13e-6), zero_run(1e-6), 1.2)
    slow_zero = startup_figures(ramp_run(9.5e-6), zero_run(4e-6), 1.2)
    assert slow_ramp["startup_us"] == pytest.approx(4.0, abs=0.11)
    assert slow_zero["startup_us"] == pytest.approx(4.0, abs=0.11)


def test_bias_takes_the_lower_current_in_both_orders():
    low_zero = startup_figures(ramp_run(9e-6, 10e-6), zero_run(1e-6, 9.8e-6), 1.2)
    low_ramp = startup_figures(ramp_run(9e-6, 9.8e-6), zero_run(1e-6, 10e-6), 1.2)
    assert low_zero["bias_ua"] == pytest.approx(9.8)
    assert low_ramp["bias_ua"] == pytest.approx(9.8)


def test_dead_start_reports_the_whole_run():
    figures = startup_figures(ramp_run(9e-6), zero_run(1.0), 1.2)
    assert figures["startup_us"] == pytest.approx(20.0)
    assert figures["bias_ua"] == pytest.approx(0.0)


def test_supply_that_never_rises_fails():
    run = ramp_run(9e-6)
    run["supply"] = [0.5] * len(run["time"])
    with pytest.raises(MeasurementError):
        startup_figures(run, zero_run(1e-6), 1.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "startup.txt", ["time"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time ramp_ibias\n0 1e-6\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "ramp_ibias"])
    path.write_text("time ramp_ibias\n0 1e-6 3\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "ramp_ibias"])
    path.write_text("time other\n0 1e-6\n")
    with pytest.raises(MeasurementError, match="no column"):
        read_table(path, ["time", "ramp_ibias"])
