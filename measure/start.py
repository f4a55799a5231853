import math
import os
import sys

from measure.table import MeasurementError, read_table

LSB_V = 1.2 / 1024
FULL_SCALE_CODE = 1023


def ideal_code(level):
    """Code of a differential input in volts: code c covers (c - 512) to (c - 511) LSB."""
    if not math.isfinite(level):
        raise MeasurementError(f"level {level} is not a number")
    return min(FULL_SCALE_CODE, max(0, math.floor(level / LSB_V) + 512))


def start_figures(table, conversions):
    """code_error_lsb, the largest distance of the codes after the first from the ideal code of
    their input; first_code_error_lsb, that of the first conversion, which valid blanks; and the
    input in mV."""
    levels, codes = table["level"], table["dout"]
    if len(codes) != conversions or conversions < 2:
        raise MeasurementError(f"{len(codes)} conversions read, {conversions} expected")
    if max(levels) - min(levels) > LSB_V / 10:
        raise MeasurementError("the input moved during the run")
    errors = [code - ideal_code(level) for level, code in zip(levels, codes)]
    worst = max(errors[1:], key=abs)
    return {"code_error_lsb": abs(worst), "signed_error_lsb": worst, "first_code_error_lsb": abs(errors[0]),
            "level_mv": 1e3 * levels[0]}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "codes.txt"), ["conversion", "level", "dout"])
    for conversion, level, code in zip(table["conversion"], table["level"], table["dout"]):
        print(f"conversion {conversion:.0f}  level {level * 1e3:8.2f} mV  code {code:5.0f}"
              f"  ideal {ideal_code(level)}", file=sys.stderr)
    for name, value in start_figures(table, 3).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"start measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
