#!/usr/bin/env python3
"""Held views of the blocks whose inputs stay static through a lane read or write."""
import argparse
import re
import sys

SUPPLIES = {"vdd", "vss", "0"}
SPREAD = 1e-3  # V between the operating points of --vary, above which a net moves
MOS = re.compile(r"_(nmos|pmos)$")


class Element:
    def __init__(self, text):
        self.text = text
        tokens = text.split()
        self.name = tokens[0].lower()
        kind = self.name[0]
        if kind == "x":
            plain = [t for t in tokens[1:] if "=" not in t]
            self.model = plain[-1].lower()
            self.nodes = [t.lower() for t in plain[:-1]]
        elif kind in "rcl":
            self.model = None
            self.nodes = [t.lower() for t in tokens[1:3]]
        else:
            raise SystemExit(f"held.py: element {tokens[0]} is not handled")

    def is_mos(self):
        return self.model is not None and MOS.search(self.model) is not None


class Subckt:
    def __init__(self, name, ports, header):
        self.name = name
        self.ports = ports
        self.header = header  # the .subckt line as written, continuations joined
        self.params = []  # .param lines inside
        self.elements = []


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if " $" in line:
                line = line[: line.index(" $")]
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def read_subckts(paths):
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = line.split()
                ports = [t.lower() for t in tokens[2:] if "=" not in t]
                current = Subckt(tokens[1].lower(), ports, line)
            elif word == ".ends":
                cells[current.name] = current
                current = None
            elif current is not None:
                if word == ".param":
                    current.params.append(line)
                elif not word.startswith("."):
                    current.elements.append(Element(line))
    return cells


# TARGETS
# A target is an instance of a held cell, found at the deck's top level or inside the cells
# that the deck's instances use. Its path is the instance names joined by dots.
class Target:
    def __init__(self, path, element, cell, dynamic, parent):
        self.path = path
        self.element = element
        self.cell = cell
        self.dynamic = dynamic
        self.parent = parent  # the parent's instance path, or "" at the top

    def net_name(self, net):  # the net as an ngspice vector name of the op deck
        return f"{self.path}.{net}"

    def held_name(self):
        return f"{self.cell.name}_held_{self.path.replace('.', '_')}"


def find_targets(top, cells, held):
    targets, parents = [], {}

    def walk(elements, prefix, parent_cell):
        for element in elements:
            if element.name[0] != "x" or element.model not in cells:
                continue
            path = prefix + element.name
            if element.model in held:
                targets.append(Target(path, element, cells[element.model], held[element.model], prefix.rstrip(".")))
                if parent_cell is not None:
                    if "." in prefix.rstrip("."):
                        raise SystemExit(f"held.py: {path} sits more than one level down")
                    parents[prefix.rstrip(".")] = parent_cell
            else:
                walk(cells[element.model].elements, path + ".", cells[element.model])

    walk(top, "", None)
    return targets, parents


def outer_net(targets_parent_map, top_lines, cells, path, net):
    """The op deck's name of net, seen from inside instance path (a port resolves to the net outside)."""
    while True:
        if "." in path:
            parent_path, name = path.rsplit(".", 1)
        else:
            parent_path, name = "", path
        siblings = top_lines if parent_path == "" else targets_parent_map[parent_path].elements
        element = next(e for e in siblings if e.name == name)
        cell = cells[element.model]
        if net not in cell.ports:
            return f"{path}.{net}"
        net = element.nodes[cell.ports.index(net)]
        if parent_path == "":
            return net
        path = parent_path


def cell_nets(cell):
    nets = []
    for element in cell.elements:
        for net in element.nodes:
            if net not in nets:
                nets.append(net)
    return nets


# HOLDING RULE
# The nets that move during the read start at the cell's dynamic port and grow through every
# transistor that is on at the operating point. Every element that touches a moving net is
# kept as it is, so the moving nets keep their own devices, junctions and capacitors. So is
# every transistor whose channel ends on a port, because the leakage of the off gates on the
# ladder taps sets the taps by about 0.2 mV at slow. The static nets of the kept elements (the
# gates) are held by sources at their operating point, and the rest of the cell is left out.
#
# With --vary, the deck's moving inputs are set all low and then all high, one operating point
# each, and every net whose voltage differs between the two by more than SPREAD moves. That
# covers every state only when each held instance has a single moving input, which is checked.
# The static nets of the kept elements are then held as they are, with no joining, because a
# static net joined by an on transistor to a moving one keeps its own driver only if it is held.
def hold(cell, dynamic, voltage, vdd, seeds=None, others=(), leak=False):
    moving = {dynamic} if seeds is None else set(seeds)

    # A transistor whose gate moves joins its channel's ends whenever it is on in either case,
    # so the inner nodes of a stack (up, dn) move with the edges even when their DC does not.
    def conducts(element):
        return any(is_on(element, v, vdd) for v in (voltage, *others))
    changed = True
    while changed:
        changed = False
        for element in cell.elements:
            if not element.is_mos():
                continue
            drain, source = element.nodes[0], element.nodes[2]
            if drain not in moving and source not in moving:
                continue
            if not conducts(element):
                continue
            for net in (drain, source):
                if net not in moving and net not in cell.ports and net not in SUPPLIES:
                    moving.add(net)
                    changed = True
    def on_port(element):
        return element.is_mos() and any(n in cell.ports and n not in SUPPLIES for n in (element.nodes[0], element.nodes[2]))

    # With leak, an off transistor on a port that touches no moving net is left out, and its
    # leakage is put back as DC currents on its channel's nets.
    def leaks(element):
        return leak and on_port(element) and not moving & set(element.nodes) and not is_on(element, voltage, vdd)
    kept = [e for e in cell.elements if (moving & set(e.nodes) or on_port(e)) and not leaks(e)]
    dropped = [e for e in cell.elements if leaks(e)]
    # A net that an on transistor joins to a port or a moving net is not static (a group node of
    # the select follows its on tap), so it is left to its devices rather than held.
    joined = set(moving) | {p for p in cell.ports if p not in SUPPLIES}
    changed = seeds is None
    while changed:
        changed = False
        for element in kept:
            if element.is_mos() and is_on(element, voltage, vdd):
                ends = {element.nodes[0], element.nodes[2]}
                if joined & ends and not ends <= joined:
                    joined |= ends - SUPPLIES
                    changed = True
    held = []
    for element in kept:
        for net in element.nodes:
            if net not in joined and net not in SUPPLIES and net not in held:
                held.append(net)
    reached = set()
    for element in kept:
        if element.is_mos() and is_on(element, voltage, vdd):
            ends = (element.nodes[0], element.nodes[2])
            if seeds is None and moving & set(ends):
                reached |= {n for n in ends if n in cell.ports and n != dynamic and n not in SUPPLIES}
    return kept, held, sorted(reached), dropped


def is_on(element, voltage, vdd):
    gate = element.nodes[1]
    return voltage(gate) > vdd / 2 if element.model.endswith("nmos") else voltage(gate) < vdd / 2


# COMMANDS
def op_deck(args, cells, top, targets, parents):
    # The op deck holds the deck's instances of held cells as they are. A parent cell keeps
    # only its held instances and the siblings that share their static nets (the ladder for
    # the selects, the driver's own inverter of emphasis), so that the run stays small.
    out = []
    written = set()
    for parent_path, parent in parents.items():
        if parent.name in written:
            continue
        written.add(parent.name)
        inside = [t for t in targets if t.parent == parent_path]
        static = set()
        for target in inside:
            static |= {n for n in target.element.nodes if n not in SUPPLIES and n not in parent.ports
                       and n != target.element.nodes[target.cell.ports.index(target.dynamic)]}
        members = [t.element for t in inside]
        members += [e for e in parent.elements if e not in members and e.name[0] == "x"
                    and (e.model in cells or e.is_mos()) and static & set(e.nodes)]
        out.append(f".subckt {parent.name}_op {parent.header.split(None, 2)[2]}")
        out += parent.params
        out += [e.text for e in parent.elements if e in members]
        out.append(f".ends {parent.name}_op")
    for element in top:
        if any(t.path == element.name for t in targets):
            out.append(element.text)
        elif element.name in parents:
            out.append(rename(element.text, element.model, f"{element.model}_op"))
    prints = []
    for target in targets:
        for net in cell_nets(target.cell):
            name = outer_net(parents, top, cells, target.path, net)
            if name not in SUPPLIES and f"print v({name})" not in prints:
                prints.append(f"print v({name})")
    # The values are printed after the last op, because ngspice's notes on gmin stepping
    # would land inside the printed lines.
    vary = args.vary or []
    for net in vary:
        out.append(f"Vvary_{net} {net} 0 0")
    out.append(".control")
    out.append("op")
    if vary:
        out += [f"alter @vvary_{net}[dc] = {args.vdd:g}" for net in vary]
        out.append("op")
    for case in range(2 if vary else 1):
        out.append(f"setplot op{case + 1}")
        out.append(f"echo held_case = {case}")
        out += prints
    out.append(".endc")
    print("\n".join(out))


def rename(text, old, new):
    tokens = text.split()
    for index in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[index]:
            if tokens[index].lower() != old:
                raise SystemExit(f"held.py: {tokens[0]} does not name {old}")
            tokens[index] = new
            return " ".join(tokens)
    raise SystemExit(f"held.py: {tokens[0]} has no cell")


def read_op(path):
    """The voltages of each operating point in the log, case by case."""
    cases = [{}]
    with open(path) as handle:
        for line in handle:
            if re.match(r"^\s*held_case\s*=\s*[1-9]", line):
                cases.append({})
            match = re.match(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                cases[-1][match.group(1).lower()] = float(match.group(2))
    if any(set(case) != set(cases[0]) for case in cases):
        raise SystemExit(f"held.py: the operating points in {path} do not print the same nets")
    return cases


def plans(args, cells, top, targets, parents):
    """Each target's kept, held and dropped elements and its voltages at the operating point."""
    cases = read_op(args.op)
    values = cases[0]
    vdd = args.vdd
    if len(cases) != (2 if args.vary else 1):
        raise SystemExit(f"held.py: {len(cases)} operating points in {args.op}")
    leaky = set(args.leak or [])
    result = []
    for target in targets:
        def voltage(net, target=target):
            if net in SUPPLIES:
                return vdd if net == "vdd" else 0.0
            name = outer_net(parents, top, cells, target.path, net)
            if name in SUPPLIES:
                return vdd if name == "vdd" else 0.0
            if name not in values:
                raise SystemExit(f"held.py: no operating point of {name} in {args.op}")
            return values[name]

        def spread(net, target=target):
            name = outer_net(parents, top, cells, target.path, net)
            if net in SUPPLIES or name in SUPPLIES:
                return 0.0
            return max(case[name] for case in cases) - min(case[name] for case in cases)

        cell = target.cell
        seeds = None
        if args.vary:
            inputs = [p for p in cell.ports if outer_net(parents, top, cells, target.path, p) in args.vary]
            if len(inputs) > 1:
                raise SystemExit(f"held.py: {target.path} has {len(inputs)} moving inputs ({' '.join(inputs)})")
            seeds = {net for net in cell_nets(cell) if spread(net) > SPREAD}
        others = []
        if args.vary:
            def other_voltage(net, target=target):
                name = outer_net(parents, top, cells, target.path, net)
                if net in SUPPLIES or name in SUPPLIES:
                    return voltage(net)
                return cases[1][name]
            others.append(other_voltage)
        kept, held, reached, dropped = hold(cell, target.dynamic, voltage, vdd, seeds, others, cell.name in leaky)
        result.append((target, voltage, seeds, kept, held, reached, dropped))
    return result


def channel_nets(elements):
    nets = []
    for element in elements:
        for net in (element.nodes[0], element.nodes[2]):
            if net not in SUPPLIES and net not in nets:
                nets.append(net)
    return nets


def leak_deck(args, cells, top, targets, parents):
    # The dropped transistors of each target alone, every net held at the operating point, so
    # that each source's current is the leakage that its net delivers to them.
    planned = plans(args, cells, top, targets, parents)
    out = []
    for index, (target, voltage, _, _, _, _, dropped) in enumerate(planned):
        if not dropped:
            continue
        nets = []
        for element in dropped:
            nets += [n for n in element.nodes if n not in nets]
        out.append(f".subckt leak{index} {' '.join(nets)}")
        out += target.cell.params
        out += [e.text for e in dropped]
        out.append(f".ends leak{index}")
        out.append(f"Xleak{index} {' '.join(f'lk{index}_{n}' for n in nets)} leak{index}")
        out += [f"Vlk{index}_{n} lk{index}_{n} 0 {voltage(n):.9g}" for n in nets]
    if not out:
        raise SystemExit("held.py: no transistor leaks in the held views")
    out.append(".control")
    out.append("op")
    for index, (_, _, _, _, _, _, dropped) in enumerate(planned):
        out += [f"print i(vlk{index}_{n})" for n in channel_nets(dropped)]
    out.append(".endc")
    print("\n".join(out))


def read_leak(path):
    currents = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(?:i\()?vlk(\d+)_(\S+?)(?:\)|#branch)\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                currents[(int(match.group(1)), match.group(2).lower())] = float(match.group(3))
    return currents


def views(args, cells, top, targets, parents):
    out = [f"* Held views generated by benches/held.py from the lane's cells and the operating point in {args.op}"]
    summary = []
    currents = read_leak(args.leak_op) if args.leak_op else {}
    for index, (target, voltage, seeds, kept, held, reached, dropped) in enumerate(plans(args, cells, top, targets, parents)):
        cell = target.cell
        ground = "vss" if "vss" in cell.ports else "0"
        out.append(f".subckt {target.held_name()} {cell.header.split(None, 2)[2]}")
        out += cell.params
        out += [e.text for e in kept]
        for net in held:
            out.append(f"Vheld_{net} {net} {ground} {voltage(net):.6g}")
        for net in channel_nets(dropped):
            if (index, net) not in currents:
                raise SystemExit(f"held.py: no leakage current of {target.path}.{net} in {args.leak_op}")
            out.append(f"Ileak_{net} {net} {ground} {-currents[(index, net)]:.6g}")
        out.append(f".ends {target.held_name()}")
        summary.append(f"{target.path} kept {len(kept)} of {len(cell.elements)} held {len(held)}"
                       + (f" leaks {len(dropped)}" if dropped else "")
                       + (f" moving {len(seeds)}" if seeds is not None else
                          f" reaches {' '.join(reached) if reached else 'none'}"))

    for parent_path, parent in parents.items():
        name = f"{parent.name}_held_{parent_path.replace('.', '_')}"
        out.append(f".subckt {name} {parent.header.split(None, 2)[2]}")
        out += parent.params
        for element in parent.elements:
            target = next((t for t in targets if t.path == f"{parent_path}.{element.name}"), None)
            out.append(rename(element.text, element.model, target.held_name()) if target else element.text)
        out.append(f".ends {name}")

    with open(args.instances_out, "w") as handle:
        for element in top:
            target = next((t for t in targets if t.path == element.name), None)
            if target:
                handle.write(rename(element.text, element.model, target.held_name()) + "\n")
            elif element.name in parents:
                handle.write(rename(element.text, element.model,
                                    f"{element.model}_held_{element.name}") + "\n")
            else:
                handle.write(element.text + "\n")
    print("\n".join(out))
    for line in summary:
        print(line, file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["op", "leak", "views"])
    parser.add_argument("--instances", required=True, help="the deck's instance lines")
    parser.add_argument("--cells", nargs="+", required=True, help="netlists that define the cells")
    parser.add_argument("--hold", nargs="+", required=True, help="cell:dynamic_port")
    parser.add_argument("--op", help="log of the op deck")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vary", nargs="+", help="top-level nets that move, set all to 0 and then all to vdd")
    parser.add_argument("--instances-out", help="the instance lines that use the held views")
    parser.add_argument("--leak", nargs="+", help="cells whose off transistors on a port become leakage currents")
    parser.add_argument("--leak-op", help="log of the leak deck")
    args = parser.parse_args()

    cells = read_subckts(args.cells)
    top = [Element(line) for line in logical_lines(args.instances) if not line.startswith(".")]
    held = dict(item.lower().split(":") for item in args.hold)
    for name in held:
        if name not in cells:
            raise SystemExit(f"held.py: no cell {name} in {' '.join(args.cells)}")
    targets, parents = find_targets(top, cells, held)
    if not targets:
        raise SystemExit("held.py: the deck's instances use no held cell")
    if args.vary and args.vdd is None:
        raise SystemExit("held.py --vary needs --vdd")
    if args.command == "op":
        op_deck(args, cells, top, targets, parents)
    elif args.command == "leak":
        if args.op is None or args.vdd is None or not args.leak:
            raise SystemExit("held.py leak needs --op, --vdd and --leak")
        leak_deck(args, cells, top, targets, parents)
    else:
        if args.leak and not args.leak_op:
            raise SystemExit("held.py views with --leak needs --leak-op")
        if args.op is None or args.vdd is None or args.instances_out is None:
            raise SystemExit("held.py views needs --op, --vdd and --instances-out")
        views(args, cells, top, targets, parents)


if __name__ == "__main__":
    main()
