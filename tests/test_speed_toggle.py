import math

import pytest

from measure.speed_toggle import BITS, SPEED, TRACK, VALID, conversions, summary
from measure.table import MeasurementError


def waveform(records, vdd=1.2):
    """A table with one sampling instant for each (speed, valid, code) record."""
    table = {name: [] for name in [TRACK, SPEED, VALID] + BITS}
    for speed, valid, code in records:
        for track in (vdd, 0.0):
            table[TRACK].append(track)
            table[SPEED].append(vdd * speed)
            table[VALID].append(vdd * valid)
            for bit, name in enumerate(BITS):
                table[name].append(vdd * ((code >> (9 - bit)) & 1))
    return table


def run(speed, blank, valid, code=617):
    return [(speed, 0, 0)] * blank + [(speed, 1, code)] * valid


def test_codes_read_at_each_sampling_instant():
    records = [(1, 1, 617), (1, 0, 5), (0, 1, 1023), (0, 1, 512)]
    assert conversions(waveform(records)) == [(True, True, 617), (True, False, 5), (False, True, 1023), (False, True, 512)]


def test_clean_toggle():
    rows = run(1, 16, 8) + run(0, 16, 7) + run(1, 16, 6)
    figures = summary(rows, 617)
    assert figures["speed_phases"] == 3
    assert figures["fewest_blanked_conversions"] == 16
    assert figures["longest_return_conversions"] == 16
    assert figures["fewest_valid_conversions"] == 6
    assert figures["wrong_codes"] == 0
    assert figures["worst_code_error_lsb"] == 0


def test_valid_kept_after_speed_change_then_blanked():
    rows = run(1, 16, 8) + [(0, 1, 617)] * 2 + run(0, 16, 4)
    figures = summary(rows, 617)
    assert figures["longest_return_conversions"] == 18
    assert figures["fewest_blanked_conversions"] == 16


def test_missing_blanking_is_seen():
    rows = run(1, 16, 8) + run(0, 0, 20)
    assert summary(rows, 617)["fewest_blanked_conversions"] == 0


def test_wrong_code_either_side():
    for wrong in (615, 619):
        rows = run(1, 16, 4) + [(1, 1, wrong)] + run(1, 0, 3)
        figures = summary(rows, 617)
        assert figures["wrong_codes"] == 1
        assert figures["worst_code_error_lsb"] == 2


def test_one_lsb_is_not_wrong():
    figures = summary(run(1, 16, 3) + [(1, 1, 616)], 617)
    assert figures["wrong_codes"] == 0
    assert figures["worst_code_error_lsb"] == 1


def test_valid_drop_moves_the_return():
    rows = run(1, 16, 4) + [(1, 0, 0)] + [(1, 1, 617)] * 3
    assert summary(rows, 617)["longest_return_conversions"] == 21


def test_never_valid():
    figures = summary(run(1, 30, 0), 617)
    assert figures["fewest_valid_conversions"] == 0
    assert math.isnan(figures["worst_code_error_lsb"])


def test_no_sampling_instant_fails():
    table = waveform([(1, 1, 617)])
    table[TRACK] = [1.2] * len(table[TRACK])
    with pytest.raises(MeasurementError):
        conversions(table)


def test_missing_file_fails(tmp_path):
    from measure.speed_toggle import main

    with pytest.raises(MeasurementError):
        main(617, tmp_path)
