import cmath
import math
import os
import sys

from measure.table import MeasurementError, read_table


def bin_amplitude(values, index):
    """Amplitude of the sine at DFT bin `index` of a coherent record."""
    count = len(values)
    total = sum(value * cmath.exp(-2j * math.pi * index * n / count) for n, value in enumerate(values))
    return 2 * abs(total) / count


def folded(index, count):
    """Bin where a harmonic at `index` cycles lands in a record of `count` samples."""
    index %= count
    return count - index if index > count // 2 else index


def harmonics(values, cycles):
    """Fundamental amplitude and third harmonic in dBc of a coherently sampled sine of `cycles`
    cycles in the record. Fails unless the cycles and the record are coprime and the fundamental
    is the largest tone, so that a garbled or dead record gives no figure."""
    count = len(values)
    if count < 8:
        raise MeasurementError(f"{count} samples, 8 or more needed")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a sample is not a finite number")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a coherent record")
    mean = sum(values) / count
    centred = [value - mean for value in values]
    amplitudes = {index: bin_amplitude(centred, index) for index in range(1, count // 2 + 1)}
    fundamental = amplitudes[cycles]
    if fundamental <= 0 or max(amplitudes.values()) > fundamental:
        raise MeasurementError(f"bin {cycles} is not the largest tone of the record")
    third = amplitudes[folded(3 * cycles, count)]
    # a pure sine leaves rounding error alone in the bin; 300 dB down stands for none
    return fundamental, 20 * math.log10(max(third / fundamental, 1e-15))


def sample_values(table, count, period_tolerance=0.01):
    """Values of a table of numbered samples at evenly spaced instants, in order."""
    numbers, times, values = table["sample"], table["time"], table["value"]
    if len(values) != count:
        raise MeasurementError(f"{len(values)} samples, {count} expected")
    if numbers != [float(n) for n in range(count)]:
        raise MeasurementError("samples are not numbered 0 to N-1 in order")
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    period = (times[-1] - times[0]) / (count - 1)
    if period <= 0 or any(abs(step - period) > period_tolerance * period for step in steps):
        raise MeasurementError("sampling instants are not evenly spaced")
    return values


def main(count, cycles):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "samples.txt"), ["sample", "time", "value"])
    fundamental, hd3 = harmonics(sample_values(table, count), cycles)
    print(f"amplitude_v = {fundamental:.5g}")
    print(f"hd3_dbc = {hd3:.4g}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise MeasurementError("usage: measure.spectrum SAMPLES CYCLES")
        main(int(sys.argv[1]), int(sys.argv[2]))
    except (MeasurementError, ValueError) as error:
        print(f"spectrum measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
