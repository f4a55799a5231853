import math
import os
import sys

from measure.table import MeasurementError, read_table


def fit_error(levels, codes):
    """Largest distance of a code from the least-squares line through (level, code), in codes."""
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
    return max(abs(code - (mean_code + slope * (level - mean_level))) for level, code in zip(levels, codes))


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
    print(f"fit_error_lsb = {fit_error(levels, codes):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ramp measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
