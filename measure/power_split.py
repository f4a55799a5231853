import fnmatch
import os
import re
import sys
from pathlib import Path

import numpy

from measure.table import MeasurementError

SUPPLY_NODE = "vdd_ip"
SUPPLY_SOURCE = "vsupply"
REFERENCES = {"vrefp": "vrefp_source", "vrefn": "vrefn_source", "vcm": "vcm_source"}
# the converter's instances, by path in the flattened netlist, in the order of the table
BLOCKS = [
    ("input_switch", ["xconverter.xstage1.xinputp.*", "xconverter.xstage1.xinputn.*"]),
    ("stage1_dac", ["xconverter.xstage1.xdac.*"]),
    ("stage1_comparator", ["xconverter.xstage1.xcomparator.*"]),
    ("stage1_opamp", ["xconverter.xstage1.xopamp.*"]),
    ("bias", ["xconverter.xstage1.xbias.*"]),
    ("stage2_dac", ["xconverter.xdac2.*"]),
    ("stage2_comparator", ["xconverter.xcomparator2.*"]),
    ("output_buffers", ["xconverter.xcontrol.xdrive_*", "xconverter.xcontrol.xpark_*"]),
]
CONVERTER = "xconverter."
MOS_TYPES = {"nsg13_lv_nmos": "nmos", "nsg13_lv_pmos": "pmos"}
MOS_TERMINALS = ["d", "g", "s", "b"]
# ngspice cuts longer lines of a listing, which could hide a node
LISTING_WIDTH = 4100
LISTING_LINE = re.compile(r"\s*\d+\s*:\s*(\S+)\s*(.*)")
DEVICE_OUTPUT = re.compile(r"[iv]\((@.*)\)")
TOLERANCE_PCT = 1.0
# the deck's average and the one taken here from the same samples differ only by rounding
INTEGRATION_TOLERANCE = 1e-4


def block_of(path):
    for block, patterns in BLOCKS:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return block
    return None


def supply_terminals(listing_text, supply=SUPPLY_NODE):
    """[(block, element, kind, terminals)] for every element of the converter with a terminal on
    the supply node. kind is 'nmos', 'pmos' or the element letter; terminals are pin names for a
    transistor and node positions (1, 2) for a capacitor or resistor."""
    found = []
    for number, line in enumerate(listing_text.splitlines(), start=1):
        match = LISTING_LINE.fullmatch(line)
        if not match:
            continue
        element, rest = match.groups()
        if element.startswith((".", "*")):
            continue
        if len(line) >= LISTING_WIDTH:
            raise MeasurementError(f"listing line {number} ({element}) may be cut short")
        words = [word for word in rest.split() if "=" not in word]
        if supply not in words:
            continue
        letter, _, path = element.partition(".")
        if not path.startswith(CONVERTER):
            continue
        block = block_of(path)
        if block is None:
            raise MeasurementError(f"{element} draws from {supply} but belongs to no block")
        device = path.rsplit(".", 1)[-1]
        if letter == "n" and device in MOS_TYPES:
            pins = [pin for pin, node in zip(MOS_TERMINALS, words[:4]) if node == supply]
            kind = MOS_TYPES[device]
        elif letter in ("c", "r"):
            pins = [position for position, node in enumerate(words[:2], start=1) if node == supply]
            kind = letter
        else:
            raise MeasurementError(f"{element} draws from {supply}, and its current cannot be saved")
        if not pins:
            raise MeasurementError(f"{element} names {supply} in a place that is no terminal")
        found.append((block, element, kind, pins))
    if not found:
        raise MeasurementError(f"no element of the converter is on {supply}")
    missing = [block for block, _ in BLOCKS if block not in {entry[0] for entry in found}]
    if missing:
        raise MeasurementError(f"no element on {supply} in {', '.join(missing)}")
    return found


def terminal_vectors(terminals):
    """Vectors that ngspice must save to give the currents of the terminals."""
    names = []
    for _, element, kind, pins in terminals:
        if kind in ("nmos", "pmos"):
            if "d" in pins or "s" in pins:
                names += [f"@{element}[ise]", f"@{element}[ide]", f"@{element}[sdint]"]
            if "g" in pins:
                names.append(f"@{element}[ige]")
            if "b" in pins:
                names.append(f"@{element}[ibe]")
        else:
            names.append(f"@{element}[i]")
    return names


def terminal_current(vectors, element, kind, pins):
    """Current into the device through its terminals on the supply node, in amperes.

    The kit's PSP model gives only its static terminal currents (no charge current), in the
    polarity of an NMOS, and swaps its source and drain outputs while the drain lies on the
    source side (sdint = -1). The charge that flows through a terminal comes back by the end of a
    window whose two ends are the same instant of identical conversions."""
    def vector(parameter):
        name = f"@{element}[{parameter}]"
        if name not in vectors:
            raise MeasurementError(f"no vector {name}")
        return vectors[name]

    if kind in ("c", "r"):
        return vector("i") * (1.0 if pins == [1] else -1.0 if pins == [2] else 0.0)
    polarity = 1.0 if kind == "nmos" else -1.0
    total = 0.0
    if "d" in pins or "s" in pins:
        forward = (1.0 + vector("sdint")) / 2
        if numpy.any((forward != 0.0) & (forward != 1.0)):
            raise MeasurementError(f"@{element}[sdint] is not +1 or -1")
        source, drain = vector("ise"), vector("ide")
        if "s" in pins:
            total = total + forward * source + (1.0 - forward) * drain
        if "d" in pins:
            total = total + forward * drain + (1.0 - forward) * source
    if "g" in pins:
        total = total + vector("ige")
    if "b" in pins:
        total = total + vector("ibe")
    return polarity * total


def window_average(time, values, start, end):
    """Average of a sampled signal from start to end, by the trapezoidal rule, with the signal
    taken linearly between samples."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("the time samples do not rise")
    if not end > start:
        raise MeasurementError(f"the window ends at {end:g} s, before it starts at {start:g} s")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(f"the window {start:g} to {end:g} s is not inside the run, "
                               f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    points = numpy.concatenate([[start], time[inside], [end]])
    samples = numpy.concatenate([[numpy.interp(start, time, values)], values[inside],
                                 [numpy.interp(end, time, values)]])
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2 / (end - start))


def read_raw(path):
    """{name: values} of an ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise MeasurementError(f"{path}: cannot read the variable line '{line}'")
            # ngspice writes a device's output as i(@...) or v(@...) by its unit
            wrapped = DEVICE_OUTPUT.fullmatch(words[1])
            names.append(wrapped.group(1) if wrapped else words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: complex vectors")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None
    if count != len(names) or count == 0:
        raise MeasurementError(f"{path}: {len(names)} variables named, {count} counted")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a finite number")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_window(path):
    """(start, end, supply power) that the deck wrote: its window and its own average."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasurementError(f"{path}: not three numbers") from None
    if len(values) != 3:
        raise MeasurementError(f"{path}: {len(values)} numbers, three expected")
    return tuple(values)


def vector_of(vectors, names):
    for name in names:
        if name in vectors:
            return vectors[name]
    raise MeasurementError(f"no vector {' or '.join(names)}")


def split(vectors, terminals, start, end, supply=SUPPLY_NODE):
    """Average supply power of each block, the converter's supply power and the references'
    currents and power over the window, in watts and amperes."""
    time = vectors.get("time")
    if time is None:
        raise MeasurementError("no time vector")
    voltage = vector_of(vectors, [f"v({supply})", supply])
    blocks = {block: 0.0 for block, _ in BLOCKS}
    for block, element, kind, pins in terminals:
        current = terminal_current(vectors, element, kind, pins)
        blocks[block] += window_average(time, voltage * current, start, end)
    drawn = -vector_of(vectors, [f"i({SUPPLY_SOURCE})", f"{SUPPLY_SOURCE}#branch"])
    references = {}
    for name, source in REFERENCES.items():
        current = -vector_of(vectors, [f"i({source})", f"{source}#branch"])
        level = vector_of(vectors, [f"v({name}_s)", f"{name}_s"])
        references[name] = (window_average(time, current, start, end),
                            window_average(time, level * current, start, end))
    return blocks, window_average(time, voltage * drawn, start, end), references


def figures(blocks, supply_power, deck_supply_power, references):
    """The printed figures: µW for the blocks, mW for the supply, % for the sum's error."""
    if supply_power <= 0:
        raise MeasurementError(f"the supply delivers {supply_power:g} W")
    if abs(supply_power - deck_supply_power) > INTEGRATION_TOLERANCE * supply_power:
        raise MeasurementError(f"the supply power here, {supply_power:.6g} W, is not the deck's "
                               f"{deck_supply_power:.6g} W")
    result = {f"{block}_uw": power * 1e6 for block, power in blocks.items()}
    block_sum = sum(blocks.values())
    result["block_sum_uw"] = block_sum * 1e6
    result["supply_power_uw"] = supply_power * 1e6
    result["sum_error_pct"] = abs(block_sum - supply_power) / supply_power * 100
    for name, (current, _) in references.items():
        result[f"{name}_ua"] = current * 1e6
    result["reference_power_uw"] = sum(power for _, power in references.values()) * 1e6
    return result


def main(folder):
    folder = Path(folder)
    listing = folder / "flattened.txt"
    if not listing.is_file():
        raise MeasurementError(f"{listing}: no such file")
    terminals = supply_terminals(listing.read_text(errors="replace"))
    start, end, deck_supply_power = read_window(folder / "window.txt")
    blocks, supply_power, references = split(read_raw(folder / "supply.raw"), terminals, start, end)
    result = figures(blocks, supply_power, deck_supply_power, references)
    counts = {block: sum(1 for entry in terminals if entry[0] == block) for block, _ in BLOCKS}
    for block, _ in BLOCKS:
        print(f"{block:18s} {counts[block]:4d} elements on the supply {result[block + '_uw']:9.3f} uW",
              file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    if result["sum_error_pct"] > TOLERANCE_PCT:
        raise MeasurementError(f"the blocks add up to {result['block_sum_uw']:.4g} uW against "
                               f"{result['supply_power_uw']:.4g} uW from the supply")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "vectors":
            listing = Path(sys.argv[2])
            if not listing.is_file():
                raise MeasurementError(f"{listing}: no such file")
            names = terminal_vectors(supply_terminals(listing.read_text(errors="replace")))
            Path(sys.argv[3]).write_text("\n".join(names) + "\n")
        elif len(sys.argv) == 1:
            main(os.environ.get("SIGNOFF_DIR", "."))
        else:
            raise MeasurementError("usage: measure.power_split [vectors LISTING OUTPUT]")
    except (MeasurementError, OSError) as error:
        print(f"power split failed: {error}", file=sys.stderr)
        sys.exit(1)
