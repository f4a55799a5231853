import shutil
from pathlib import Path

import pytest

from measure import residue
from measure.residue import (range_levels, SETTLING_LEVELS, check_levels, memory, reference_change,
                             reference_drift, residue_figures, settling_error)
from measure.table import MeasurementError

CASES = Path(__file__).parent / "cases" / "settling"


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


def test_final_reference_passes_with_its_widest_span():
    # final, lowest and highest of each conversion; the second spans 0.1 mV
    final, lowest, highest = [100.0, -120.0], [99.98, -120.08], [100.01, -119.98]
    assert reference_drift(final, lowest, highest) == pytest.approx(0.1)
    assert reference_drift(final[::-1], lowest[::-1], highest[::-1]) == pytest.approx(0.1)


def test_reference_that_still_moves_fails():
    # 1.5 mV over amplify, as a slow tail at ff_hot would leave
    with pytest.raises(MeasurementError, match="not final"):
        reference_drift([100.0, -120.0], [99.99, -121.5], [100.0, -120.0])
    with pytest.raises(MeasurementError, match="not final"):
        reference_drift([-120.0, 100.0], [-120.0, 99.85], [-120.0, 100.0])


def test_read_outside_its_span_fails():
    # a span taken over the wrong window, or lowest and highest swapped
    with pytest.raises(MeasurementError, match="conversion 1"):
        reference_drift([100.0, -120.0], [99.99, -120.02], [100.01, -120.01])
    with pytest.raises(MeasurementError, match="conversion 0"):
        reference_drift([100.0], [100.01], [99.99])
    with pytest.raises(MeasurementError):
        reference_drift([1.0], [], [1.0])


def settling_folder(tmp_path, slow="slow.txt"):
    shutil.copy(CASES / "fast.txt", tmp_path / "fast.txt")
    shutil.copy(CASES / slow, tmp_path / "slow.txt")
    return tmp_path


def test_settling_figures_from_the_deck_tables(tmp_path, monkeypatch, capsys):
    # the second level reads 1.765 mV short of its reference; the first spans 0.065 mV
    monkeypatch.setenv("SIGNOFF_DIR", str(settling_folder(tmp_path)))
    residue.main("settling")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_mv"]) == pytest.approx(1.765, abs=1e-6)
    assert float(printed["reference_drift_mv"]) == pytest.approx(0.065, abs=1e-6)


def test_settling_tables_missing_or_garbled_fail(tmp_path, monkeypatch):
    folder = settling_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    (folder / "slow.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        residue.main("settling")
    # the reference of a deck that checked only the second half of amplify
    settling_folder(tmp_path, "slow_half.txt")
    with pytest.raises(MeasurementError, match="no column residue_lowest"):
        residue.main("settling")
    settling_folder(tmp_path)
    (folder / "fast.txt").write_text((CASES / "fast.txt").read_text().replace("0.128461", "-nan"))
    with pytest.raises(MeasurementError, match="residue is nan"):
        residue.main("settling")
    (folder / "fast.txt").write_text("\n".join((CASES / "fast.txt").read_text().splitlines()[:-1]))
    with pytest.raises(MeasurementError, match="3 conversions"):
        residue.main("settling")


def test_memory_picks_the_wider_pair_either_way():
    # residues in mV of one level after the top and the bottom stage-2 code, twice
    levels = [0.295, 0.295, -0.295, -0.295]
    assert memory(levels, [128.70, 128.64, -128.60, -128.45]) == pytest.approx(0.15)
    assert memory(levels, [128.64, 128.70, -128.45, -128.60]) == pytest.approx(0.15)
    assert memory(levels, [128.45, 128.60, -128.64, -128.70]) == pytest.approx(0.15)


def test_memory_of_unlike_levels_or_a_short_table_fails():
    with pytest.raises(MeasurementError, match="conversions 2 and 3"):
        memory([0.295, 0.295, -0.295, 0.295], [128.7, 128.6, -128.6, 128.6])
    with pytest.raises(MeasurementError, match="4 conversions expected"):
        memory([0.295, 0.295, -0.295], [128.7, 128.6, -128.6])


def memory_folder(tmp_path, levels, residues):
    rows = [f"{level} {value}" for level, value in zip(levels, residues)]
    (tmp_path / "memory.txt").write_text("\n".join(["level residue"] + rows) + "\n")
    return tmp_path


def printed_memory(capsys):
    return float(dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())["memory_mv"])


def test_memory_figure_from_each_deck(tmp_path, monkeypatch, capsys):
    # residues in volts as the decks write them; the second pair differs by 0.9 mV
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    memory_folder(tmp_path, [0.295, 0.295, -0.295, -0.295], [0.12902, 0.12881, -0.12819, -0.12909])
    residue.main("converter_memory")
    assert printed_memory(capsys) == pytest.approx(0.9, abs=1e-6)
    memory_folder(tmp_path, [0.295] * 4, [0.12871, 0.12864, 0.12869, 0.12871])
    residue.main("stage2_memory")
    assert printed_memory(capsys) == pytest.approx(0.07, abs=1e-6)


def test_memory_of_the_wrong_deck_or_a_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    memory_folder(tmp_path, [0.295, 0.295, -0.295, -0.295], [0.129, 0.128, -0.128, -0.129])
    with pytest.raises(MeasurementError, match="conversion 2"):
        residue.main("stage2_memory")
    # a failed read repeats the previous conversion, which would give no difference
    memory_folder(tmp_path, [0.295, 0.295, 0.295, 0.295], [0.129, 0.128, 0.128, 0.128])
    with pytest.raises(MeasurementError, match="conversion 2"):
        residue.main("converter_memory")
    memory_folder(tmp_path, [0.295, 0.295, -0.295, -0.295], [0.129, "nan", -0.128, -0.129])
    with pytest.raises(MeasurementError, match="residue is nan"):
        residue.main("converter_memory")
    (tmp_path / "memory.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        residue.main("converter_memory")
    with pytest.raises(MeasurementError, match="unknown residue figure memory"):
        residue.main("memory")


def test_reference_change_picks_the_largest_move_either_way():
    # references in mV under test and with amplify twice as long, as a leak before amplify leaves
    first = [288.14, -288.46, 129.30, -129.45]
    check = [288.78, -289.10, 129.58, -129.74]
    assert reference_change(SETTLING_LEVELS, SETTLING_LEVELS, first, check) == pytest.approx(0.64)
    assert reference_change(SETTLING_LEVELS, SETTLING_LEVELS, check, first) == pytest.approx(0.64)


def test_reference_change_of_misread_runs_fails():
    values = [1.0] * 4
    with pytest.raises(MeasurementError, match="conversion 0"):
        reference_change(SETTLING_LEVELS[::-1], SETTLING_LEVELS, values, values)
    with pytest.raises(MeasurementError, match="3 conversions"):
        reference_change(SETTLING_LEVELS, SETTLING_LEVELS[:3], values, values[:3])


def test_range_levels_straddle_the_fourth_thresholds():
    assert range_levels(0.03)[:4] == pytest.approx([-0.555, -0.495, -0.405, -0.345])
    assert range_levels(0.03)[-2:] == pytest.approx([0.495, 0.555])
    assert range_levels(0.003)[8:10] == pytest.approx([0.072, 0.078])


def test_range_margin_outside_half_a_step_fails():
    for margin in (0, -0.003, 0.04):
        with pytest.raises(MeasurementError):
            range_levels(margin)
