import os
import sys

import numpy

from measure.table import MeasurementError, read_table

GROUND = {"0", "gnd"}
# A voltage counts as stress where it lasts this long: logic edges couple spikes of 20 to 60 ps
# beyond the rails into the nodes they pass, while a boosted node holds its voltage for a phase.
HELD_S = 100e-12
GRID_S = 5e-12
# A node no further than this below vss, or above vdd, is taken at that rail. Coupling and leakage
# hold nodes a few mV beyond the rails, which at ff_hot, where vdd is the 1.32 V limit itself, no
# circuit can avoid. A node further beyond a rail counts in full.
RAIL_MARGIN_V = 0.02
# wire loads of the schematic, not devices: they leave the block when it is drawn
NOT_DEVICES = {"cparasitic"}


def netlist_text(path, depth=4):
    """A netlist file with its .include files written in, each found beside the file that names it."""
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    lines = []
    with open(path) as stream:
        for line in stream.read().splitlines():
            words = line.split(maxsplit=1)
            if words and words[0].lower() == ".include":
                if depth == 0 or len(words) < 2:
                    raise MeasurementError(f"{path}: cannot follow '{line}'")
                named = os.path.join(os.path.dirname(path), words[1].strip().strip("\"'"))
                lines.append(netlist_text(named, depth - 1))
            else:
                lines.append(line)
    return "\n".join(lines)


def subcircuit(text, name):
    """Ports and devices of one .subckt: (ports, [(device, model, pins)]), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword[0] in "xmcrd":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if keyword[0] == "x":
                model, pins = nodes[-1], nodes[:-1]
            elif keyword[0] == "m":
                model, pins = nodes[4], nodes[:4]
            else:
                model, pins = keyword[0], nodes[:2]
            if model not in NOT_DEVICES:
                devices.append((words[0].lower(), model, pins))
    if ports is None:
        raise MeasurementError(f"no subcircuit {name}")
    if not devices:
        raise MeasurementError(f"subcircuit {name} has no devices")
    return ports, devices


def instances(deck, name, ports):
    """{instance: {port: net}} for the top-level instances of the subcircuit in a deck."""
    found = {}
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if len(words) >= 2 and words[0].startswith("x") and words[-1] == name.lower():
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise MeasurementError(f"{words[0]} has {len(nets)} nets for {len(ports)} ports")
            found[words[0]] = dict(zip(ports, nets))
    if not found:
        raise MeasurementError(f"no instance of {name} in the deck")
    return found


def traces_needed(devices, placed):
    """Names of the voltage traces that the devices' terminals need, ground aside."""
    names = {column(instance, connections, pin) for instance, connections in placed.items()
             for _, _, pins in devices for pin in pins}
    return sorted(name for name in names if name is not None)


def column(instance, connections, node):
    net = connections.get(node)
    if net is None:
        return f"v({instance}.{node})"
    return None if net in GROUND else f"v({net})"


def held_maximum(time, difference, held):
    """Largest value that the difference keeps for at least `held` seconds, on a uniform grid."""
    if held <= 0:
        return float(numpy.max(numpy.abs(difference)))
    grid = numpy.arange(time[0], time[-1], GRID_S)
    steps = int(round(held / GRID_S)) + 1
    if len(grid) < steps:
        raise MeasurementError("the trace is shorter than the holding time")
    resampled = numpy.abs(numpy.interp(grid, time, difference))
    windows = numpy.lib.stride_tricks.sliding_window_view(resampled, steps)
    return float(windows.min(axis=1).max())


def at_rails(time, trace, supply, held=HELD_S, margin=RAIL_MARGIN_V):
    """The trace taken at vss, and at vdd, wherever it lies no further than `margin` beyond it.

    The clip is point by point, so a boosted node that sits a leakage offset above vdd between its
    boosted phases is taken at vdd there, and its boosted phases count in full."""
    trace = numpy.where((trace < 0.0) & (trace >= -margin), 0.0, trace)
    return numpy.where((trace > supply) & (trace <= supply + margin), supply, trace)


def worst_stress(table, devices, placed, held=HELD_S, margin=RAIL_MARGIN_V):
    """(volts, instance, device, pin pair) with the largest voltage held for `held` seconds between
    two terminals of any device in any instance, logic nodes taken at their rails."""
    time = numpy.array(table["time"])
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("the time column does not rise")
    worst = None
    for instance, connections in placed.items():
        supply_name = column(instance, connections, "vdd")
        if supply_name not in table:
            raise MeasurementError(f"no supply trace {supply_name} for {instance}")
        supply = numpy.array(table[supply_name])
        for device, _, pins in devices:
            traces = []
            for pin in pins:
                name = column(instance, connections, pin)
                if name is not None and name not in table:
                    raise MeasurementError(f"no trace {name} for {instance}.{device}")
                trace = numpy.array(table[name]) if name else numpy.zeros(len(time))
                traces.append((pin, at_rails(time, trace, supply, held, margin) if margin > 0 else trace))
            for first in range(len(traces)):
                for second in range(first + 1, len(traces)):
                    (pin_a, trace_a), (pin_b, trace_b) = traces[first], traces[second]
                    value = held_maximum(time, trace_a - trace_b, held)
                    if worst is None or value > worst[0]:
                        worst = (value, instance, device, f"{pin_a}-{pin_b}")
    return worst


def main(deck_path, cell):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    ports, devices = subcircuit(netlist_text(os.path.join(folder, "cells.spice")), cell)
    if not os.path.isfile(deck_path):
        raise MeasurementError(f"{deck_path}: no such file")
    with open(deck_path) as stream:
        placed = instances(stream.read(), cell, ports)
    supplies = [column(instance, connections, "vdd") for instance, connections in placed.items()]
    names = sorted(set(traces_needed(devices, placed) + supplies))
    table = read_table(os.path.join(folder, "stress.txt"), ["time"] + names)
    peak = worst_stress(table, devices, placed, held=0, margin=0)
    value, instance, device, pins = worst_stress(table, devices, placed)
    print(f"worst held: {instance}.{device} between {pins}; worst peak: {peak[1]}.{peak[2]} between {peak[3]}",
          file=sys.stderr)
    print(f"stress_max_v = {value:.5g}")
    print(f"stress_peak_v = {peak[0]:.5g}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise MeasurementError("usage: measure.stress DECK CELL")
        main(sys.argv[1], sys.argv[2])
    except (MeasurementError, OSError) as error:
        print(f"stress measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
