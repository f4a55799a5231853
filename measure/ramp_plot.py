import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.linefit import fit_error, ramp_codes
from measure.table import MeasurementError, read_table


def main(codes_path, png_path):
    table = read_table(codes_path, ["level", "dout", "valid"])
    levels, codes = ramp_codes(table, 16)
    lsb = 1.2 / 1024
    ideal = [min(1023, max(0, int(level // lsb) + 512)) for level in levels]
    print("level_mV  ideal  code")
    for level, expected, code in zip(levels, ideal, codes):
        print(f"{level * 1e3:8.2f}  {expected:5d}  {code:5.0f}")
    print(f"fit error {fit_error(levels, codes):.2f} LSB")

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot([level * 1e3 for level in levels], ideal, color="0.7", label="ideal")
    axis.plot([level * 1e3 for level in levels], codes, "o", markersize=4, label="converter")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("output code")
    axis.legend(loc="upper left")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasurementError, IndexError) as error:
        print(f"ramp plot failed: {error}", file=sys.stderr)
        sys.exit(1)
