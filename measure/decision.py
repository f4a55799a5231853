import math
import os
import sys

from measure.table import MeasurementError, read_table

CLOCK = "v(clock_source)"
OUTPUTS = {"stage1": "v(cmp1)", "stage2": "v(cmp2)"}


def crossing(time, values, level, start, rising):
    """First time after start at which values cross level in the given direction, or None."""
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if moment > start:
                return moment
    return None


def decision_time(table, output, edge):
    """Time from the clock's edge-th rising crossing of half the supply to the output's change of
    state after it, or inf when the output does not change before the run ends."""
    time, clock = table["time"], table[CLOCK]
    half = max(table["v(vdd)"]) / 2
    if half <= 0:
        raise MeasurementError("no supply")
    clock_edge = 0
    for _ in range(edge):
        clock_edge = crossing(time, clock, half, clock_edge, True)
        if clock_edge is None:
            raise MeasurementError(f"the clock has fewer than {edge} rising edges")
    values = table[output]
    before = values[max(index for index, moment in enumerate(time) if moment <= clock_edge)]
    changed = crossing(time, values, half, clock_edge, before < half)
    return math.inf if changed is None else changed - clock_edge


def delays(folder):
    """Worst decision time in ns of each comparator at each input level, over both signs."""
    index = read_table(os.path.join(folder, "decisions.txt"), ["index", "level", "sign"])
    for level in set(index["level"]):
        signs = sorted(sign for other, sign in zip(index["level"], index["sign"]) if other == level)
        if signs != [-1.0, 1.0]:
            raise MeasurementError(f"level {level} needs one run of each sign, has {signs}")
    worst = {}
    for number, level in zip(index["index"], index["level"]):
        table = read_table(os.path.join(folder, f"decision_{number:.0f}"),
                           ["time", CLOCK, "v(vdd)"] + list(OUTPUTS.values()))
        for name, output in OUTPUTS.items():
            delay = 1e9 * decision_time(table, output, 2)
            key = (name, level)
            worst[key] = max(worst.get(key, -math.inf), delay)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = delays(folder)
    for (name, level), delay in sorted(worst.items()):
        print(f"{name} {level * 1e3:9.4f} mV  {delay:6.3f} ns", file=sys.stderr)
    for name in OUTPUTS:
        delay = worst.get((name, 1e-3))
        if delay is None:
            raise MeasurementError(f"no run of {name} at 1 mV")
        if not math.isfinite(delay):
            raise MeasurementError(f"{name} did not change state at 1 mV")
        print(f"{name}_delay_1mv_ns = {delay:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"decision measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
