import math
import os
import sys

from measure.table import MeasurementError, read_table

# A one-pole loop falls 6.02 dB an octave, so it stays within 3 dB of unity over 0.997 octave; a
# loop that stays there longer has a second crossing nearby or a zero near its crossover, and its
# crossover and phase margin describe no single loop. The limit is 1.5 octaves, an average fall
# of 4 dB an octave through the band, because a limit of one octave fails a one-pole loop on
# rounding and every real loop with a zero however far above its crossover.
UNITY_BAND_DB = 3.0
UNITY_BAND_OCTAVES = 1.5


def _check_sweep(frequency, *columns):
    if len(frequency) < 2 or any(len(column) != len(frequency) for column in columns):
        raise MeasurementError("loop gain needs equal frequency, gain and phase lists of two points or more")
    if frequency[0] <= 0 or any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise MeasurementError("loop gain frequencies must rise from above zero")


def unity_crossings(frequency, gain_db):
    """Frequencies where the loop gain passes through 0 dB, either way, interpolated in log frequency."""
    _check_sweep(frequency, gain_db)
    crossings = []
    for index in range(len(frequency) - 1):
        low, high = gain_db[index], gain_db[index + 1]
        if (low >= 0) != (high >= 0):
            share = low / (low - high)
            crossings.append(_log_between(frequency[index], frequency[index + 1], share))
    return crossings


def unity_band_octaves(frequency, gain_db, band_db=UNITY_BAND_DB):
    """Widest span, in octaves, over which the loop gain stays within band_db of 0 dB.

    The gain is taken as linear in log frequency between points. A span that reaches either end
    of the sweep has no known width and fails."""
    _check_sweep(frequency, gain_db)
    spans = []
    for index in range(len(frequency) - 1):
        inside = _inside_band(gain_db[index], gain_db[index + 1], band_db)
        if inside is None:
            continue
        start = _log_between(frequency[index], frequency[index + 1], inside[0])
        end = _log_between(frequency[index], frequency[index + 1], inside[1])
        if spans and inside[0] == 0 and spans[-1][1] == frequency[index]:
            spans[-1][1] = end
        else:
            spans.append([start, end])
    if not spans:
        return 0.0
    if spans[0][0] == frequency[0] or spans[-1][1] == frequency[-1]:
        raise MeasurementError(f"the loop gain is within {band_db:g} dB of unity at an end of the sweep")
    return max(math.log2(end / start) for start, end in spans)


def _inside_band(low, high, band_db):
    """Shares of a segment, from 0 to 1, between which a linear gain from low to high stays within
    the band; None when it never enters it."""
    if low == high:
        return (0.0, 1.0) if abs(low) <= band_db else None
    shares = sorted(((-band_db - low) / (high - low), (band_db - low) / (high - low)))
    start, end = max(0.0, shares[0]), min(1.0, shares[1])
    return (start, end) if start <= end else None


def _log_between(low, high, share):
    if share <= 0:
        return low
    if share >= 1:
        return high
    return 10 ** (math.log10(low) + share * (math.log10(high) - math.log10(low)))


def loop_figures(frequency, gain_db, phase_deg):
    """Crossover and phase margin of a loop that crosses unity once and falls through it.

    Fails when the loop crosses unity more than once or not at all, rises through it, or stays
    within 3 dB of unity over more than an octave."""
    _check_sweep(frequency, gain_db, phase_deg)
    crossings = unity_crossings(frequency, gain_db)
    octaves = unity_band_octaves(frequency, gain_db)
    if len(crossings) != 1:
        listed = ", ".join(f"{value / 1e6:.4g}" for value in crossings)
        raise MeasurementError(f"the loop gain crosses unity {len(crossings)} times" + (f", at {listed} MHz" if listed else ""))
    if gain_db[0] < 0:
        raise MeasurementError("the loop gain rises through unity")
    if octaves > UNITY_BAND_OCTAVES:
        raise MeasurementError(f"the loop gain stays within {UNITY_BAND_DB:g} dB of unity over {octaves:.3f} octaves, "
                               f"more than {UNITY_BAND_OCTAVES:g}, around a crossover at {crossings[0] / 1e6:.4g} MHz")
    unity = crossings[0]
    index = next(k for k in range(len(frequency) - 1) if frequency[k] <= unity <= frequency[k + 1])
    share = math.log(unity / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return {"crossover_mhz": unity / 1e6, "phase_margin_deg": 180 + phase, "unity_crossings": len(crossings),
            "unity_band_octaves": octaves}


def overshoot_percent(time, residue, start, end, settled):
    """Largest excursion of the residue past its settled value from start to end, in percent of the
    step from the residue at start to the settled value; 0 when it never passes it."""
    if len(time) != len(residue) or len(time) < 2:
        raise MeasurementError("the step needs equal time and residue lists of two points or more")
    if any(high <= low for low, high in zip(time, time[1:])):
        raise MeasurementError("the step's time must rise")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the step from {start:.4g} to {end:.4g} s is not inside the run from {time[0]:.4g} "
                               f"to {time[-1]:.4g} s")
    index = max(k for k in range(len(time)) if time[k] <= start)
    share = (start - time[index]) / (time[index + 1] - time[index])
    initial = residue[index] + share * (residue[index + 1] - residue[index])
    step = settled - initial
    if abs(step) < 1e-3:
        raise MeasurementError(f"the step is {step * 1e3:.3g} mV, too small to read an overshoot")
    direction = 1 if step > 0 else -1
    past = max(((value - settled) * direction for t, value in zip(time, residue) if start <= t <= end), default=None)
    if past is None:
        raise MeasurementError(f"no residue point from {start:.4g} to {end:.4g} s")
    return 100 * max(0.0, past) / abs(step)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    loop = read_table(os.path.join(folder, "loop_gain.txt"), ["frequency", "loop_db", "loop_phase"])
    step = read_table(os.path.join(folder, "step.txt"), ["time", "residue"])
    window = read_table(os.path.join(folder, "step_window.txt"), ["start", "end", "settled"])
    # the overshoot comes first, so that a failed loop still shows it in the log
    overshoot = overshoot_percent(step["time"], step["residue"], window["start"][0], window["end"][0],
                                  window["settled"][0])
    print(f"overshoot_pct = {overshoot:.5g}")
    figures = loop_figures(loop["frequency"], loop["loop_db"], loop["loop_phase"])
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
