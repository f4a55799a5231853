import pytest

from measure.linefit import fit_error, ramp_codes
from measure.table import MeasurementError


def test_straight_line_fits_exactly():
    levels = [0.01 * k for k in range(16)]
    assert fit_error(levels, [100 + 50 * k for k in range(16)]) == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_known_amount():
    levels = list(range(16))
    codes = [64 * k + 32 for k in range(16)]
    codes[5] += 4
    # the fit moves by 4/16 at the mean and not at all in slope for a point at the mean's side:
    # exact answer from the normal equations
    error = fit_error(levels, codes)
    mean = 7.5
    spread = sum((k - mean) ** 2 for k in levels)
    shift = 4 / 16 + 4 * (5 - mean) * (5 - mean) / spread
    assert error == pytest.approx(4 - shift)
    assert 3 < error < 4


def test_worst_in_both_signs_and_orders():
    levels = list(range(16))
    up = [64 * k for k in range(16)]
    down = list(up)
    up[3] += 6
    up[12] -= 2
    down[3] -= 2
    down[12] += 6
    assert fit_error(levels, up) == pytest.approx(fit_error(levels[::-1], up[::-1]))
    assert fit_error(levels, up) > 5
    assert fit_error(levels, down) > 5


def test_dead_stage2_shows_against_scattered_levels():
    # stage 2 stuck at 64: codes fall on the stage-1 grid while the levels scatter inside each code
    lsb = 1.2 / 1024
    levels = [(64 * k + 4 * ((5 * k) % 16) + 2) * lsb - 0.6 for k in range(16)]
    codes = [64 * k + 32 for k in range(16)]
    assert fit_error(levels, codes) > 20


def test_short_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        fit_error([0, 1], [0, 1])
    with pytest.raises(MeasurementError):
        fit_error([0, 1, 2], [0, 1])
    with pytest.raises(MeasurementError):
        fit_error([0, 1, float("nan")], [0, 1, 2])
    with pytest.raises(MeasurementError):
        fit_error([1, 1, 1], [0, 1, 2])


def test_ramp_codes_start_at_valid():
    table = {"level": [0.1 * k for k in range(20)], "dout": [float(k) for k in range(20)],
             "valid": [0.0] * 3 + [1.0] * 17}
    levels, codes = ramp_codes(table, 16)
    assert codes[0] == 3 and len(codes) == 16


def test_too_few_valid_conversions_fail():
    table = {"level": [0.0] * 20, "dout": [0.0] * 20, "valid": [0.0] * 5 + [1.0] * 15}
    with pytest.raises(MeasurementError, match="15 valid"):
        ramp_codes(table, 16)
