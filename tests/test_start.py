import pytest

from measure.start import LSB_V, ideal_code, start_figures
from measure.table import MeasurementError, read_table

CASES = "tests/cases/start"


def table(level, codes):
    return {"level": [level] * len(codes), "dout": list(codes)}


def test_ideal_code_known_points():
    assert ideal_code(0.0) == 512
    assert ideal_code(-0.5 * LSB_V) == 511
    assert ideal_code(0.127) == 620
    assert ideal_code(-0.127) == 403
    assert ideal_code(0.7) == 1023
    assert ideal_code(-0.7) == 0


def test_exact_codes_give_zero():
    figures = start_figures(read_table(f"{CASES}/codes.txt", ["conversion", "level", "dout"]), 3)
    assert figures["code_error_lsb"] == 0
    assert figures["level_mv"] == pytest.approx(127)


def test_worst_code_in_either_order_and_sign():
    assert start_figures(table(0.127, [620, 618, 621]), 3)["code_error_lsb"] == 2
    assert start_figures(table(0.127, [620, 621, 618]), 3)["code_error_lsb"] == 2
    assert start_figures(table(0.127, [620, 622, 619]), 3)["signed_error_lsb"] == 2
    assert start_figures(table(0.127, [620, 618, 621]), 3)["signed_error_lsb"] == -2


def test_first_conversion_printed_apart():
    figures = start_figures(table(0.127, [617, 620, 620]), 3)
    assert figures["first_code_error_lsb"] == 3
    assert figures["code_error_lsb"] == 0


def test_inverted_or_dead_converter_fails_by_far():
    # an inverted converter gives the code of the opposite input, a dead one mid-scale
    assert start_figures(table(0.127, [403] * 3), 3)["code_error_lsb"] == 217
    assert start_figures(table(0.3, [512] * 3), 3)["code_error_lsb"] == 256


def test_missing_conversion_fails():
    with pytest.raises(MeasurementError):
        start_figures(table(0.127, [620, 620]), 3)


def test_moving_input_fails():
    with pytest.raises(MeasurementError):
        start_figures({"level": [0.1, 0.1, 0.2], "dout": [597, 597, 682]}, 3)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("conversion level dout\n0 0.127 nan\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["conversion", "level", "dout"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "missing.txt", ["conversion", "level", "dout"])
