import sys

JUNCTIONS = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text and text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_transistor(line):
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[1:6]):
        raise ValueError(f"transistor line without four nets and a model: {line}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"transistor parameter without a value: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l") + JUNCTIONS:
        if key not in parameters:
            raise ValueError(f"transistor line without {key}: {line}")
        number(parameters[key])
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "parameters": parameters}


def is_transistor(line):
    words = line.split()
    return (len(words) > 5 and words[0][0] in "xXmM"
            and ("_nmos" in words[5] or "_pmos" in words[5]))


def oriented(device, drain):
    """The device's parameters as seen with `drain` as its drain."""
    parameters = dict(device["parameters"])
    if device["drain"] != drain:
        for first, second in (("ad", "as"), ("pd", "ps")):
            parameters[first], parameters[second] = parameters[second], parameters[first]
    return parameters


def merge(lines):
    """Magic writes each finger as its own transistor. Fingers with the same nets (drain and
    source in either order), model and sizes, junction areas and perimeters included, become one
    device with m, which the kit's model multiplies exactly. They are not merged into ng, since
    the model gives a device of several fingers about a tenth less gate and drain capacitance
    than the same fingers drawn apart. Capacitors and every other line pass unchanged."""
    output, groups = [], {}
    for line in join_continuations(lines):
        if not is_transistor(line):
            output.append(("line", line))
            continue
        device = parse_transistor(line)
        drain = min(device["drain"], device["source"])
        parameters = oriented(device, drain)
        multiplier = parameters.pop("m", "1")
        sizes = tuple(sorted((key, number(value) if key in ("w", "l") + JUNCTIONS else value)
                             for key, value in parameters.items()))
        key = (device["model"], device["gate"], device["bulk"], drain,
               max(device["drain"], device["source"]), sizes)
        if key not in groups:
            groups[key] = {"device": device, "drain": drain, "parameters": parameters, "count": 0}
            output.append(("group", key))
        groups[key]["count"] += int(number(multiplier))
    merged = []
    for kind, item in output:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        device, drain = group["device"], group["drain"]
        source = device["source"] if device["drain"] == drain else device["drain"]
        text = " ".join(f"{key}={value}" for key, value in group["parameters"].items())
        merged.append(f"{device['name']} {drain} {device['gate']} {source} {device['bulk']} "
                      f"{device['model']} {text} m={group['count']}")
    return merged


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m layout.merge_fingers EXTRACTED.spice MERGED.spice")
    with open(arguments[0]) as extracted:
        lines = extracted.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{arguments[0]}: no subcircuit")
    merged = merge(lines)
    with open(arguments[1], "w") as out:
        out.write(f"* written by layout/merge_fingers.py from {arguments[0]}\n")
        out.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
