import math
import os
import sys

from measure.table import MeasurementError, read_table


LSB_V = 1.2 / 1024
# a level (c + 0.5 - 512) LSB from zero is the middle of code c's step
MID_SCALE_CODE = 511.5


def line_fit(levels, codes):
    """Least-squares line through (level, code): (slope in codes a volt, code at zero, residuals)."""
    if len(levels) != len(codes):
        raise MeasurementError(f"{len(levels)} levels against {len(codes)} codes")
    if len(levels) < 3:
        raise MeasurementError("a line fit needs three points or more")
    if not all(math.isfinite(value) for value in list(levels) + list(codes)):
        raise MeasurementError("a level or code is not a finite number")
    count = len(levels)
    mean_level = sum(levels) / count
    mean_code = sum(codes) / count
    spread = sum((level - mean_level) ** 2 for level in levels)
    if spread == 0:
        raise MeasurementError("all levels are equal")
    slope = sum((level - mean_level) * (code - mean_code) for level, code in zip(levels, codes)) / spread
    residuals = [code - (mean_code + slope * (level - mean_level)) for level, code in zip(levels, codes)]
    return slope, mean_code - slope * mean_level, residuals


def fit_error(levels, codes):
    """Largest distance of a code from the least-squares line through (level, code), in codes."""
    return max(abs(residual) for residual in line_fit(levels, codes)[2])


def ramp_figures(levels, codes):
    """fit_error_lsb, gain (codes a nominal LSB, 1 when ideal) and offset_lsb (fitted code at zero
    input less the ideal one). A converter whose codes do not rise with the input has no figures."""
    slope, code_at_zero, residuals = line_fit(levels, codes)
    if slope <= 0:
        raise MeasurementError(f"the codes do not rise with the input (slope {slope * LSB_V:.3g} codes a LSB)")
    return {"fit_error_lsb": max(abs(residual) for residual in residuals), "gain": slope * LSB_V,
            "offset_lsb": code_at_zero - MID_SCALE_CODE}


def ramp_codes(table, conversions):
    """Codes of the first `conversions` conversions that the converter marked valid."""
    rows = [(level, code) for level, code, valid in zip(table["level"], table["dout"], table["valid"]) if valid > 0.5]
    if len(rows) < conversions:
        raise MeasurementError(f"{len(rows)} valid conversions, {conversions} needed")
    rows = rows[:conversions]
    return [level for level, _ in rows], [code for _, code in rows]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "codes.txt"), ["level", "dout", "valid"])
    levels, codes = ramp_codes(table, 16)
    for level, code in zip(levels, codes):
        print(f"level {level * 1e3:8.2f} mV  code {code:5.0f}", file=sys.stderr)
    for name, value in ramp_figures(levels, codes).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ramp measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
