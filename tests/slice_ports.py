#!/usr/bin/env python3
"""Every port of the slice must be a port of the logic's top, a bench clock, bias or supply, or a pad."""
import re
import sys

BENCH = {
    "ck", "ckb", "ckq", "ck2", "ck4",      # clocks
    "ibias_comparator", "ibias_dqs",       # bias currents
    "vdd", "vss",                          # supplies
}
PADS = {"dq", "dqs"}


def fail(message):
    print(f"slice_ports: {message}", file=sys.stderr)
    sys.exit(2)


def slice_ports(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == "slice":
            return [t.lower() for t in tokens[2:] if "=" not in t]
    fail(f"no .subckt slice with ports in {path}")


def logic_ports(path, module="sucal_top"):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(r"\bmodule\s+" + module + r"\s*(#\s*\((.*?)\))?\s*\((.*?)\);", text, re.S)
    if not match:
        fail(f"no module {module} with a port list in {path}")
    parameters = {}
    for name, value in re.findall(r"parameter\s+(?:int\s+)?(\w+)\s*=\s*(\d+)", match.group(2) or ""):
        parameters[name] = int(value)

    def number(expression):
        words = re.sub(r"[A-Za-z_]\w*", lambda m: str(parameters.get(m.group(0), "x")), expression)
        if not re.fullmatch(r"[\d\s+\-*/()]+", words):
            fail(f"cannot evaluate the range bound '{expression}' in {path}")
        return int(eval(words))

    ports = {}
    for declaration in match.group(3).split(","):
        found = re.fullmatch(r"\s*(input|output|inout)\s+logic\s*(?:\[([^:\]]+):([^\]]+)\])?\s*(\w+)\s*",
                             declaration)
        if not found:
            fail(f"cannot read the port declaration '{declaration.strip()}' in {path}")
        direction, high, low, name = found.groups()
        width = 1 if high is None else number(high) - number(low) + 1
        ports[name.lower()] = (direction, width)
    if not ports:
        fail(f"module {module} in {path} has no ports")
    return ports


def main():
    if len(sys.argv) != 3:
        fail("usage: slice_ports.py SLICE_NETLIST LOGIC_TOP")
    ports = slice_ports(sys.argv[1])
    logic = logic_ports(sys.argv[2])

    errors, taken, counts = [], {}, {"logic": 0, "bench": 0, "pad": 0}
    for port in ports:
        if port in BENCH:
            counts["bench"] += 1
            continue
        if port in PADS:
            counts["pad"] += 1
            continue
        bit = None
        if port in logic:
            name = port
        else:
            split = re.fullmatch(r"(\w*?)(\d+)", port)
            name, bit = (split.group(1), int(split.group(2))) if split else (port, None)
        if name not in logic:
            errors.append(f"{port} is neither a port of the logic's top nor a listed bench clock, bias, supply or pad")
            continue
        direction, width = logic[name]
        if (bit is None and width != 1) or (bit is not None and bit >= width):
            errors.append(f"{port} does not fit {name}, which has {width} bits at the slice's DQ count")
            continue
        key = (name, bit or 0)
        if key in taken:
            errors.append(f"{port} and {taken[key]} both take bit {bit or 0} of {name}")
            continue
        taken[key] = port
        counts["logic"] += 1

    for error in errors:
        print(error)
    print(f"slice ports {len(ports)}: {counts['logic']} of the logic's top, {counts['bench']} bench, {counts['pad']} pads")
    print(f"slice_port_errors = {len(errors)}")
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
