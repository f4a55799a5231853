import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.loop import loop_figures
from measure.table import MeasurementError, read_table


def main(table_path, png_path):
    table = read_table(table_path, ["frequency", "loop_db", "loop_phase"])
    frequency, gain, phase = table["frequency"], table["loop_db"], table["loop_phase"]
    figures = loop_figures(frequency, gain, phase)
    unity, margin = figures["crossover_mhz"] * 1e6, figures["phase_margin_deg"]
    print(f"crossover {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg")

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100)
    gain_axis.set_title("stage-1 op-amp loop at tt, 10 MS/s (extracted op-amp and bias)", fontsize=9)
    gain_axis.semilogx(frequency, gain)
    gain_axis.axhline(0, color="0.6", linewidth=0.6)
    gain_axis.axvline(unity, color="0.6", linewidth=0.6, linestyle="--")
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.semilogx(frequency, phase)
    phase_axis.axvline(unity, color="0.6", linewidth=0.6, linestyle="--")
    phase_axis.text(0.03, 0.08, f"crossover {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg",
                    transform=phase_axis.transAxes, fontsize=8)
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path, metadata={"Software": "measure.loop_plot from the opamp_loop bench at tt"})


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasurementError, IndexError) as error:
        print(f"loop plot failed: {error}", file=sys.stderr)
        sys.exit(1)
