import pytest

from measure.linefit import LSB_V, fit_error, ramp_codes, ramp_figures
from measure.table import MeasurementError

# the converter bench's levels: 64k + 4 (5k mod 16) + 2.5 LSB from the bottom of the range
RAMP_CODES = [64 * k + 4 * ((5 * k) % 16) + 2 for k in range(16)]
RAMP_LEVELS = [(code + 0.5 - 512) * LSB_V for code in RAMP_CODES]


def test_straight_line_fits_exactly():
    levels = [0.01 * k for k in range(16)]
    assert fit_error(levels, [100 + 50 * k for k in range(16)]) == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_known_amount():
    levels = list(range(16))
    codes = [64 * k + 32 for k in range(16)]
    codes[5] += 4
    # the fitted line takes 4/16 of the step at the mean level and turns by 4 (5 - 7.5) / spread,
    # so at its own level the point keeps 4 less the sum of both
    error = fit_error(levels, codes)
    mean = 7.5
    spread = sum((k - mean) ** 2 for k in levels)
    shift = 4 / 16 + 4 * (5 - mean) * (5 - mean) / spread
    assert error == pytest.approx(4 - shift)
    assert 3 < error < 4


def test_low_code_counts_as_much_as_a_high_one():
    levels = list(range(16))
    for step in (6, -6):
        codes = [64 * k for k in range(16)]
        codes[3] += step
        assert fit_error(levels, codes) == pytest.approx(6 - 6 / 16 - 6 * 4.5 ** 2 / 340)


def test_worst_of_two_unequal_deviations_in_both_orders():
    levels = list(range(16))
    early = [64 * k for k in range(16)]
    late = list(early)
    early[2] += 6
    early[13] += 2
    late[2] += 2
    late[13] += 6
    # each line is found from the normal equations with both deviations in
    for codes, big, small in ((early, 2, 13), (late, 13, 2)):
        mean_code = sum(codes) / 16
        slope = sum((k - 7.5) * (code - mean_code) for k, code in zip(levels, codes)) / 340
        expected = abs(codes[big] - (mean_code + slope * (big - 7.5)))
        assert fit_error(levels, codes) == pytest.approx(expected)
        assert fit_error(levels, codes) > 5


def test_dead_stage2_shows_against_scattered_levels():
    # stage 2 stuck at 64: codes fall on the stage-1 grid while the levels scatter inside each code
    codes = [64 * k + 32 for k in range(16)]
    assert fit_error(RAMP_LEVELS, codes) > 20


def test_ideal_ramp_has_unit_gain_and_no_offset():
    figures = ramp_figures(RAMP_LEVELS, RAMP_CODES)
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(1)
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-9)


def test_half_gain_and_known_offset():
    half = ramp_figures(RAMP_LEVELS, [512 + (code - 512) / 2 for code in RAMP_CODES])
    assert half["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert half["gain"] == pytest.approx(0.5)
    high = ramp_figures(RAMP_LEVELS, [code + 20 for code in RAMP_CODES])
    low = ramp_figures(RAMP_LEVELS, [code - 20 for code in RAMP_CODES])
    assert high["offset_lsb"] == pytest.approx(20)
    assert low["offset_lsb"] == pytest.approx(-20)


def test_dead_or_inverted_converter_has_no_figures():
    for codes in ([0] * 16, [512] * 16, [1023 - code for code in RAMP_CODES]):
        assert fit_error(RAMP_LEVELS, codes) == pytest.approx(0, abs=1e-9)
        with pytest.raises(MeasurementError, match="do not rise"):
            ramp_figures(RAMP_LEVELS, codes)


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
