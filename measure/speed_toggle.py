import os
import sys
from pathlib import Path

from measure.table import MeasurementError, read_table

TRACK = "v(xconverter.track1)"
SPEED = "v(speed_pin)"
VALID = "v(valid)"
BITS = [f"v(d{bit})" for bit in range(9, -1, -1)]


def conversions(table):
    """Speed, valid and code just before each sampling instant, where track1 falls through half its swing."""
    track = table[TRACK]
    half = max(track) / 2
    if half <= 0:
        raise MeasurementError("track1 never rises")
    rows = []
    for index in range(1, len(track)):
        if track[index - 1] >= half > track[index]:
            before = index - 1
            code = sum(1 << (9 - bit) for bit, name in enumerate(BITS) if table[name][before] > half)
            rows.append((table[SPEED][before] > half, table[VALID][before] > half, code))
    if not rows:
        raise MeasurementError("no sampling instant found")
    return rows


def phases(rows):
    """Split the conversions where the speed pin changes."""
    groups = [[rows[0]]]
    for row in rows[1:]:
        if row[0] != groups[-1][-1][0]:
            groups.append([])
        groups[-1].append(row)
    return groups


def summary(rows, expected):
    """Figures of a speed-toggle run against the code that the DC input must give.

    In each speed phase, valid returns where its last unbroken run of valid conversions starts."""
    groups = phases(rows)
    blanked = []
    returns = []
    lasting = []
    for group in groups:
        valid = [row[1] for row in group]
        blanked.append(valid.count(False))
        trailing = 0
        while trailing < len(valid) and valid[len(valid) - 1 - trailing]:
            trailing += 1
        returns.append(len(valid) - trailing)
        lasting.append(trailing)
    errors = [abs(code - expected) for _, valid, code in rows if valid]
    return {
        "speed_phases": len(groups),
        "fewest_blanked_conversions": min(blanked),
        "longest_return_conversions": max(returns),
        "fewest_valid_conversions": min(lasting),
        "wrong_codes": sum(error > 1 for error in errors),
        "worst_code_error_lsb": max(errors) if errors else float("nan"),
    }


def main(expected, folder):
    columns = [TRACK, SPEED, VALID] + BITS
    table = read_table(Path(folder) / "outputs.txt", columns)
    rows = conversions(table)
    with open(Path(folder) / "conversions.txt", "w") as output:
        output.write("conversion speed valid dout\n")
        for number, (speed, valid, code) in enumerate(rows):
            output.write(f"{number} {int(speed)} {int(valid)} {code}\n")
    for name, value in summary(rows, expected).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(int(sys.argv[1]), os.environ.get("SIGNOFF_DIR", "."))
    except (MeasurementError, IndexError, ValueError) as error:
        print(f"speed toggle: {error}", file=sys.stderr)
        sys.exit(1)
