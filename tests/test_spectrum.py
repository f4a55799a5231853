import math
from pathlib import Path

import pytest

from measure.spectrum import folded, harmonics, sample_values
from measure.table import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"


def record(count, cycles, third=0.0, second=0.0, phase=0.3):
    angle = [2 * math.pi * cycles * n / count + phase for n in range(count)]
    return [0.6 * math.sin(a) + third * math.sin(3 * a + 0.7) + second * math.sin(2 * a) for a in angle]


def table(values, period=100e-9, start=222e-9):
    return {"sample": [float(n) for n in range(len(values))],
            "time": [start + n * period for n in range(len(values))], "value": values}


def test_pure_sine_has_no_third_harmonic():
    amplitude, hd3 = harmonics(record(64, 7), 7)
    assert amplitude == pytest.approx(0.6, rel=1e-9)
    assert hd3 < -200


def test_known_third_harmonic_in_both_signs():
    for third in (0.6e-3, -0.6e-3):
        assert harmonics(record(64, 7, third=third), 7)[1] == pytest.approx(-60, abs=0.01)
    assert harmonics(record(64, 7, third=1.2e-3), 7)[1] == pytest.approx(-53.98, abs=0.01)


def test_second_harmonic_is_not_read_as_third():
    assert harmonics(record(64, 7, second=0.06), 7)[1] < -200


def test_third_harmonic_folded_above_half_the_rate():
    assert folded(39, 32) == 7
    assert harmonics(record(32, 13, third=0.6e-3), 13)[1] == pytest.approx(-60, abs=0.01)


def test_record_that_is_not_coherent_or_not_a_sine_fails():
    with pytest.raises(MeasurementError):
        harmonics(record(64, 8), 8)
    with pytest.raises(MeasurementError):
        harmonics([0.0] * 64, 7)
    with pytest.raises(MeasurementError, match="largest"):
        harmonics(record(64, 5), 7)
    with pytest.raises(MeasurementError):
        harmonics(record(64, 7)[:7], 7)


def test_sample_table_checks_count_order_and_spacing():
    values = record(64, 7)
    assert sample_values(table(values), 64) == values
    with pytest.raises(MeasurementError, match="64 expected"):
        sample_values(table(values[:63]), 64)
    repeated = table(values)
    repeated["time"][10] = repeated["time"][9]
    with pytest.raises(MeasurementError, match="evenly"):
        sample_values(repeated, 64)
    shuffled = table(values)
    shuffled["sample"][3], shuffled["sample"][4] = 4.0, 3.0
    with pytest.raises(MeasurementError, match="numbered"):
        sample_values(shuffled, 64)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(CASES / "samples_garbled.txt", ["sample", "time", "value"])
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "samples.txt", ["sample", "time", "value"])
