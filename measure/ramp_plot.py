import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.linefit import line_fit, ramp_codes
from measure.start import ideal_code
from measure.table import MeasurementError, read_table


def code_errors(levels, codes):
    """Each code less the ideal code of its input, and its distance from the best-fit line, in LSB."""
    ideal = [code - ideal_code(level) for level, code in zip(levels, codes)]
    return ideal, line_fit(levels, codes)[2]


def main(codes_path, png_path):
    table = read_table(codes_path, ["level", "dout", "valid"])
    levels, codes = ramp_codes(table, 16)
    from_ideal, from_line = code_errors(levels, codes)
    print("level_mV  ideal  code")
    for level, code in zip(levels, codes):
        print(f"{level * 1e3:8.2f}  {ideal_code(level):5d}  {code:5.0f}")
    print(f"fit error {max(abs(error) for error in from_line):.2f} LSB")

    millivolts = [level * 1e3 for level in levels]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.axhspan(-1.5, 1.5, color="0.92", label="limit from the line")
    axis.plot(millivolts, from_ideal, "o", markersize=5, label="code less ideal code")
    axis.plot(millivolts, from_line, "x", markersize=5, label="code less best-fit line")
    axis.set_ylim(-2.5, 2.5)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("error (LSB)")
    axis.legend(loc="upper left", fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasurementError, IndexError) as error:
        print(f"ramp plot failed: {error}", file=sys.stderr)
        sys.exit(1)
