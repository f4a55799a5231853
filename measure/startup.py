import os
import sys

from measure.table import MeasurementError, read_table


def settle_time(time, value, target, tolerance):
    """First time after which value stays within tolerance (a fraction) of target; None if it never does."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError("start-up trace needs equal time and value lists of two points or more")
    if target == 0:
        raise MeasurementError("start-up target is zero")
    band = tolerance * abs(target)
    if abs(value[-1] - target) > band:
        return None
    for index in range(len(time) - 1, -1, -1):
        if abs(value[index] - target) > band:
            return time[index + 1]
    return time[0]


def startup_figures(ramp, zero_start, supply_final):
    """startup_us and bias_ua from the supply-ramp run and the zero-current run.

    Each run is a dict of lists: time, ibias (A) and, for the ramp, supply (V). Both runs settle to
    the current that the working generator reaches, the larger of their last values, so a run that
    never starts never enters the band and reports its whole length."""
    target = max(ramp["ibias"][-1], zero_start["ibias"][-1])
    supply_ready = next((t for t, v in zip(ramp["time"], ramp["supply"]) if v >= 0.9 * supply_final), None)
    if supply_ready is None:
        raise MeasurementError("the supply ramp never reaches 90% of the supply")
    times = []
    for run, start in [(ramp, supply_ready), (zero_start, zero_start["time"][0])]:
        settled = settle_time(run["time"], run["ibias"], target, 0.05)
        if settled is None:
            settled = run["time"][-1]
        times.append(max(0.0, settled - start))
    return {"startup_us": max(times) * 1e6, "bias_ua": min(ramp["ibias"][-1], zero_start["ibias"][-1]) * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = ["time", "ramp_supply", "ramp_ibias", "zero_ibias"]
    table = read_table(os.path.join(folder, "startup.txt"), columns)
    ramp = {"time": table["time"], "supply": table["ramp_supply"], "ibias": table["ramp_ibias"]}
    zero_start = {"time": table["time"], "ibias": table["zero_ibias"]}
    figures = startup_figures(ramp, zero_start, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"start-up measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
