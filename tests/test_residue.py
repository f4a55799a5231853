import pytest

from measure.residue import (range_levels, SETTLING_LEVELS, check_levels, reference_drift,
                             residue_figures, settling_error)
from measure.table import MeasurementError


def test_right_decisions_leave_no_decision_error():
    figures = residue_figures([30.0, -29.0, 31.0, -30.5])
    assert figures["peak_mv"] == pytest.approx(31.0)
    assert figures["decision_error_mv"] == 0


def test_wrong_decision_shows_in_both_signs():
    for residues in ([30.0, -270.0, 29.0], [-30.0, 270.0, 29.0]):
        figures = residue_figures(residues)
        assert figures["peak_mv"] == pytest.approx(270.0)
        assert figures["decision_error_mv"] == pytest.approx(30.0)


def test_settling_error_picks_the_worst_either_way():
    assert settling_error([100.0, -120.0], [100.5, -118.0]) == pytest.approx(2.0)
    assert settling_error([-118.0, 100.5], [-120.0, 100.0]) == pytest.approx(2.0)


def test_empty_or_unequal_input_fails():
    with pytest.raises(MeasurementError):
        residue_figures([])
    with pytest.raises(MeasurementError):
        settling_error([1.0, 2.0], [1.0])


def test_levels_read_as_programmed_pass():
    check_levels(list(range_levels(0.03)), range_levels(0.03))
    check_levels([level + 0.0004 for level in SETTLING_LEVELS], SETTLING_LEVELS)


def test_repeated_conversion_fails():
    # a failed read repeats the previous conversion's level and residue
    read = list(range_levels(0.03))
    read[7] = read[6]
    with pytest.raises(MeasurementError, match="conversion 7"):
        check_levels(read, range_levels(0.03))
    with pytest.raises(MeasurementError, match="15 conversions"):
        check_levels(range_levels(0.03)[:15], range_levels(0.03))


def test_swapped_levels_fail():
    read = list(SETTLING_LEVELS)
    read[0], read[1] = read[1], read[0]
    with pytest.raises(MeasurementError, match="conversion 0"):
        check_levels(read, SETTLING_LEVELS)


def test_final_reference_passes_with_its_drift():
    assert reference_drift([100.0, -120.0], [100.05, -120.1]) == pytest.approx(0.1)
    assert reference_drift([-120.0, 100.0], [-120.1, 100.05]) == pytest.approx(0.1)


def test_reference_that_still_moves_fails():
    # 1.5 mV over the second half of amplify, as a slow tail at ff_hot would leave
    with pytest.raises(MeasurementError, match="not final"):
        reference_drift([100.0, -120.0], [100.0, -121.5])
    with pytest.raises(MeasurementError, match="not final"):
        reference_drift([-120.0, 100.0], [-120.0, 99.85])
    with pytest.raises(MeasurementError):
        reference_drift([1.0], [])


def test_range_levels_straddle_the_fourth_thresholds():
    assert range_levels(0.03)[:4] == pytest.approx([-0.555, -0.495, -0.405, -0.345])
    assert range_levels(0.03)[-2:] == pytest.approx([0.495, 0.555])
    assert range_levels(0.003)[8:10] == pytest.approx([0.072, 0.078])


def test_range_margin_outside_half_a_step_fails():
    for margin in (0, -0.003, 0.04):
        with pytest.raises(MeasurementError):
            range_levels(margin)
