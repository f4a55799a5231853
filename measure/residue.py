import os
import sys

from measure.table import MeasurementError, read_table

STAGE1_GAIN = 4
HALF_STEP_MV = 37.5
# fourth-decision thresholds of stage 1, in volts; the range levels sit a margin inside codes
# k and k + 1 on either side of each, as stage1_residue programs them
FOURTH_THRESHOLDS = [-0.525, -0.375, -0.225, -0.075, 0.075, 0.225, 0.375, 0.525]
RANGE_MARGIN_V = 0.03
SETTLING_LEVELS = [0.635, -0.635, -0.08, 0.08]
LEVEL_TOLERANCE_V = 1e-3
# a tenth of the 1.2 mV settling limit: a reference that moves more over the slowed amplify
# phase is not final
REFERENCE_DRIFT_MV = 0.12
MEMORY_CONVERSIONS = 4
# levels of each memory deck in reading order: stage2_memory holds one level throughout, and
# converter_memory reads each level after overrange inputs of both signs
MEMORY_LEVELS = {"stage2_memory": [0.295] * 4, "converter_memory": [0.295, 0.295, -0.295, -0.295]}


def range_levels(margin):
    """Input levels of stage1_residue for a margin from the thresholds, in conversion order."""
    if not 0 < margin < 0.0375:
        raise MeasurementError(f"margin {margin} V is not inside half a stage-1 step")
    return [threshold + side * margin for threshold in FOURTH_THRESHOLDS for side in (-1, 1)]


def residue_figures(residues_mv):
    """peak_mv, the largest residue, and decision_error_mv, how far outside its stage-1 interval
    the worst level was placed, referred to the input through the nominal gain."""
    if not residues_mv:
        raise MeasurementError("no residues")
    peak = max(abs(value) for value in residues_mv)
    return {"peak_mv": peak, "decision_error_mv": max(0.0, peak / STAGE1_GAIN - HALF_STEP_MV)}


def check_levels(read, programmed):
    """Fails unless the deck read each programmed level in order, so that a failed read, which
    repeats the last conversion's values, gives no figure."""
    if len(read) != len(programmed):
        raise MeasurementError(f"{len(read)} conversions, {len(programmed)} levels programmed")
    for number, (level, expected) in enumerate(zip(read, programmed)):
        if abs(level - expected) > LEVEL_TOLERANCE_V:
            raise MeasurementError(f"conversion {number} read level {level:.4g} V, {expected:.4g} V programmed")


def reference_drift(final_mv, lowest_mv, highest_mv):
    """Largest span of the slowed residue over its checked part of amplify, which ends at the read;
    fails when the reference is not final or when a read lies outside its own span."""
    if not final_mv or not len(final_mv) == len(lowest_mv) == len(highest_mv):
        raise MeasurementError(f"{len(final_mv)} final residues against {len(lowest_mv)} lowest "
                               f"and {len(highest_mv)} highest")
    for number, (final, lowest, highest) in enumerate(zip(final_mv, lowest_mv, highest_mv)):
        if not lowest <= final <= highest:
            raise MeasurementError(f"conversion {number}: read {final:.4g} mV outside its span "
                                   f"{lowest:.4g} to {highest:.4g} mV")
    drift = max(highest - lowest for lowest, highest in zip(lowest_mv, highest_mv))
    if drift > REFERENCE_DRIFT_MV:
        raise MeasurementError(f"the slowed residue still moves {drift:.3g} mV over amplify, more than "
                               f"{REFERENCE_DRIFT_MV} mV: the reference is not final")
    return drift


def settling_error(fast_mv, slow_mv):
    """Largest difference between residues read at the normal and at the slowed clock."""
    if len(fast_mv) != len(slow_mv) or not fast_mv:
        raise MeasurementError(f"{len(fast_mv)} residues at speed against {len(slow_mv)} slowed")
    return max(abs(fast - slow) for fast, slow in zip(fast_mv, slow_mv))


def memory(levels, residues_mv):
    """Largest difference between the residues of the two conversions of a pair, which convert the
    same level after opposite stage-2 codes; the pairs are conversions 0 and 1, and 2 and 3."""
    if len(levels) != MEMORY_CONVERSIONS or len(residues_mv) != MEMORY_CONVERSIONS:
        raise MeasurementError(f"{len(levels)} levels and {len(residues_mv)} residues, "
                               f"{MEMORY_CONVERSIONS} conversions expected")
    pairs = [(0, 1), (2, 3)]
    for first, second in pairs:
        if abs(levels[first] - levels[second]) > LEVEL_TOLERANCE_V:
            raise MeasurementError(f"conversions {first} and {second} read levels {levels[first]:.4g} "
                                   f"and {levels[second]:.4g} V, not one level")
    return max(abs(residues_mv[first] - residues_mv[second]) for first, second in pairs)


def reference_change(first_levels, check_levels_read, first_mv, check_mv):
    """Largest move of the reference residue between the run under test and a check run whose
    amplify phase lasts twice as long; a final reference does not move."""
    check_levels(first_levels, SETTLING_LEVELS)
    check_levels(check_levels_read, SETTLING_LEVELS)
    if len(first_mv) != len(check_mv):
        raise MeasurementError(f"{len(first_mv)} references against {len(check_mv)} checks")
    return max(abs(first - check) for first, check in zip(first_mv, check_mv))


def main(kind, margin=RANGE_MARGIN_V):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if kind == "range":
        table = read_table(os.path.join(folder, "residues.txt"), ["level", "residue"])
        check_levels(table["level"], range_levels(margin))
        figures = residue_figures([value * 1e3 for value in table["residue"]])
    elif kind == "settling":
        fast = read_table(os.path.join(folder, "fast.txt"), ["level", "residue"])
        slow = read_table(os.path.join(folder, "slow.txt"),
                          ["level", "residue_slow", "residue_lowest", "residue_highest"])
        check_levels(fast["level"], SETTLING_LEVELS)
        check_levels(slow["level"], SETTLING_LEVELS)
        final = [value * 1e3 for value in slow["residue_slow"]]
        drift = reference_drift(final, [value * 1e3 for value in slow["residue_lowest"]],
                                [value * 1e3 for value in slow["residue_highest"]])
        figures = {"error_mv": settling_error([value * 1e3 for value in fast["residue"]], final),
                   "reference_drift_mv": drift}
    elif kind in MEMORY_LEVELS:
        table = read_table(os.path.join(folder, "memory.txt"), ["level", "residue"])
        check_levels(table["level"], MEMORY_LEVELS[kind])
        figures = {"memory_mv": memory(table["level"], [value * 1e3 for value in table["residue"]])}
    elif kind == "reference":
        first = read_table(os.path.join(folder, "first.txt"), ["level", "residue"])
        check = read_table(os.path.join(folder, "check.txt"), ["level", "residue"])
        figures = {"reference_change_mv": reference_change(first["level"], check["level"],
                                                           [value * 1e3 for value in first["residue"]],
                                                           [value * 1e3 for value in check["residue"]])}
    else:
        raise MeasurementError(f"unknown residue figure {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "", float(sys.argv[2]) if len(sys.argv) > 2 else RANGE_MARGIN_V)
    except (MeasurementError, ValueError) as error:
        print(f"residue measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
