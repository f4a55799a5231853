import pytest

from measure.ramp_plot import code_errors
from measure.start import LSB_V
from measure.table import MeasurementError

LEVELS = [(code - 511.5) * LSB_V for code in (100, 300, 500, 700, 900)]


def test_exact_codes_have_no_error():
    from_ideal, from_line = code_errors(LEVELS, [100, 300, 500, 700, 900])
    assert from_ideal == [0] * 5
    assert max(abs(error) for error in from_line) == pytest.approx(0, abs=1e-9)


def test_one_code_off_shows_with_its_sign():
    from_ideal, _ = code_errors(LEVELS, [100, 300, 502, 700, 899])
    assert from_ideal == [0, 0, 2, 0, -1]


def test_offset_converter_is_off_the_ideal_but_on_its_line():
    from_ideal, from_line = code_errors(LEVELS, [code + 3 for code in (100, 300, 500, 700, 900)])
    assert from_ideal == [3] * 5
    assert max(abs(error) for error in from_line) == pytest.approx(0, abs=1e-9)


def test_half_gain_converter_is_far_from_ideal():
    from_ideal, _ = code_errors(LEVELS, [512 + (code - 512) // 2 for code in (100, 300, 500, 700, 900)])
    assert max(from_ideal) == 206 and min(from_ideal) == -194


def test_too_few_codes_fail():
    with pytest.raises(MeasurementError):
        code_errors(LEVELS[:2], [100, 300])
