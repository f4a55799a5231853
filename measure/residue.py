import os
import sys

from measure.table import MeasurementError, read_table

STAGE1_GAIN = 4
HALF_STEP_MV = 37.5
# fourth-decision thresholds of stage 1, in volts; the range levels sit a margin inside codes
# k and k + 1 on either side of each, as stage1_residue programs them
FOURTH_THRESHOLDS = [-0.525, -0.375, -0.225, -0.075, 0.075, 0.225, 0.375, 0.525]
RANGE_MARGIN_V = 0.03
SETTLING_LEVELS = [0.635, -0.635, 0.08, -0.08, 0.295, -0.295]
LEVEL_TOLERANCE_V = 1e-3
# a tenth of the 1.2 mV settling limit: a reference that moves more is not final
REFERENCE_DRIFT_MV = 0.12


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


def reference_drift(final_mv, half_mv):
    """Largest move of the slowed residue over the second half of its amplify phase; fails when
    the reference is not final."""
    if len(final_mv) != len(half_mv) or not final_mv:
        raise MeasurementError(f"{len(final_mv)} final residues against {len(half_mv)} halfway")
    drift = max(abs(final - half) for final, half in zip(final_mv, half_mv))
    if drift > REFERENCE_DRIFT_MV:
        raise MeasurementError(f"the slowed residue still moves {drift:.3g} mV in the second half of "
                               f"amplify, more than {REFERENCE_DRIFT_MV} mV: the reference is not final")
    return drift


def settling_error(fast_mv, slow_mv):
    """Largest difference between residues read at the normal and at the slowed clock."""
    if len(fast_mv) != len(slow_mv) or not fast_mv:
        raise MeasurementError(f"{len(fast_mv)} residues at speed against {len(slow_mv)} slowed")
    return max(abs(fast - slow) for fast, slow in zip(fast_mv, slow_mv))


def main(kind, margin=RANGE_MARGIN_V):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if kind == "range":
        table = read_table(os.path.join(folder, "residues.txt"), ["level", "residue"])
        check_levels(table["level"], range_levels(margin))
        figures = residue_figures([value * 1e3 for value in table["residue"]])
    elif kind == "settling":
        fast = read_table(os.path.join(folder, "fast.txt"), ["level", "residue"])
        slow = read_table(os.path.join(folder, "slow.txt"), ["level", "residue_slow", "residue_half"])
        check_levels(fast["level"], SETTLING_LEVELS)
        check_levels(slow["level"], SETTLING_LEVELS)
        final = [value * 1e3 for value in slow["residue_slow"]]
        drift = reference_drift(final, [value * 1e3 for value in slow["residue_half"]])
        figures = {"error_mv": settling_error([value * 1e3 for value in fast["residue"]], final),
                   "reference_drift_mv": drift}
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
