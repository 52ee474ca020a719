#!/usr/bin/env python3
"""Layout size table against the schematic"""
import re
import sys
from pathlib import Path

KINDS = {
    "n": "sky130_fd_pr__nfet_01v8",
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "p": "sky130_fd_pr__pfet_01v8",
    "plvt": "sky130_fd_pr__pfet_01v8_lvt",
    "res": "sky130_fd_pr__res_high_po",
    "cap": "sky130_fd_pr__cap_mim_m3_1",
}
TERMINALS = {"res": 2, "cap": 2}


def tcl_block(text, name):
    """The body of `set NAME { ... }` in the layout script."""
    start = re.search(r"^set %s \{" % name, text, re.M)
    if not start:
        sys.exit(f"layout_sizes: the layout script has no 'set {name}' table")
    depth, i = 1, start.end()
    while depth:
        if i >= len(text):
            sys.exit(f"layout_sizes: the '{name}' table is not closed")
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[start.end():i - 1]


def layout_devices(path):
    """{name: (kind, W, L, nets)} from the size table, resistors split at their taps."""
    text = Path(path).read_text()
    devices = {}
    for number, line in enumerate(tcl_block(text, "sizes").splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) < 8 or words[1] not in KINDS:
            sys.exit(f"layout_sizes: size table line {number} not understood: {line.strip()}")
        name, kind = words[0], words[1]
        nets = words[6:]
        if len(nets) != TERMINALS.get(kind, 4):
            sys.exit(f"layout_sizes: {name} has {len(nets)} nets in the size table")
        devices[name] = (kind, float(words[2]), float(words[3]), nets)

    # resistors whose inner ends are schematic nets: one device a segment, as the schematic has them
    for name, inner in re.findall(r"(\w+)\s*\{([^}]*)\}", tcl_block(text, "taps")):
        if name not in devices:
            sys.exit(f"layout_sizes: the taps table names {name}, which has no size line")
        pairs = re.findall(r"(\d+)\s+(\S+)", inner)
        kind, width, length, (end_a, end_b) = devices.pop(name)
        units = layout_units(text, name)
        cuts = [0] + [int(unit) for unit, _ in pairs] + [units]
        nodes = [end_a] + [net for _, net in pairs] + [end_b]
        for segment in range(len(cuts) - 1):
            devices[f"{name}{segment}"] = (kind, width, length * (cuts[segment + 1] - cuts[segment]) / units,
                                          [nodes[segment], nodes[segment + 1]])
    return devices


def layout_units(text, name):
    for line in tcl_block(text, "sizes").splitlines():
        words = line.split()
        if words and words[0] == name:
            return int(words[4])
    sys.exit(f"layout_sizes: no size line for {name}")


def schematic_devices(path):
    """{name: (kind, W, L, nets)} from the xschem netlist of the cell."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    models = {model: kind for kind, model in KINDS.items()}
    devices = {}
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        model = next((word for word in words if word in models), None)
        if model is None:
            sys.exit(f"layout_sizes: {words[0]} is not a device the layout script draws")
        kind = models[model]
        nets = words[1:words.index(model)]
        if kind == "res":
            nets = nets[:2]           # the body terminal is not drawn as a net
        params = dict(re.findall(r"\b(W|L)=([0-9.eE+-]+)", line))
        devices[words[0][1:]] = (kind, float(params["W"]), float(params["L"]), nets)
    return devices


def merge_series(schematic, drawn):
    """Series resistors joined by a net that the layout does not name, as one; renamed as drawn."""
    named = {net for _, _, _, nets in drawn.values() for net in nets}
    while True:
        users = {}
        for name, (kind, _, _, nets) in schematic.items():
            for net in set(nets):
                users.setdefault(net, []).append(name)
        inner = next((net for net, names in users.items() if net not in named and len(names) == 2
                      and all(schematic[name][0] == "res" for name in names)
                      and schematic[names[0]][1] == schematic[names[1]][1]), None)
        if inner is None:
            break
        first, second = sorted(users[inner])
        kind, width, length_1, nets_1 = schematic.pop(first)
        _, _, length_2, nets_2 = schematic.pop(second)
        ends = [net for net in nets_1 if net != inner] + [net for net in nets_2 if net != inner]
        schematic[first] = (kind, width, length_1 + length_2, ends)

    # a drawn resistor segment takes the schematic resistor with the same ends
    for name, (kind, _, _, nets) in drawn.items():
        if kind != "res" or name in schematic and sorted(schematic[name][3]) == sorted(nets):
            continue
        match = [other for other, device in schematic.items()
                 if device[0] == "res" and sorted(device[3]) == sorted(nets) and other not in drawn]
        if len(match) == 1:
            schematic[name] = schematic.pop(match[0])
    return schematic


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_sizes.py LAYOUT_SCRIPT NETLIST")
    for path in sys.argv[1:]:
        if not Path(path).is_file():
            sys.exit(f"layout_sizes: {path} is missing")
    drawn = layout_devices(sys.argv[1])
    schematic = merge_series(schematic_devices(sys.argv[2]), drawn)

    # compare device by device
    problems = []
    for name in sorted(set(drawn) | set(schematic)):
        if name not in drawn:
            problems.append(f"{name}: in the schematic, not in the layout script")
        elif name not in schematic:
            problems.append(f"{name}: in the layout script, not in the schematic")
        else:
            kind_d, width_d, length_d, nets_d = drawn[name]
            kind_s, width_s, length_s, nets_s = schematic[name]
            if kind_d != kind_s:
                problems.append(f"{name}: {kind_d} in the layout script, {kind_s} in the schematic")
            if abs(width_d - width_s) > 1e-6 or abs(length_d - length_s) > 1e-6:
                problems.append(f"{name}: W/L {width_d:g}/{length_d:g} in the layout script, "
                                f"{width_s:g}/{length_s:g} in the schematic")
            same = nets_d == nets_s or (kind_d == "res" and nets_d == nets_s[::-1])
            if not same:
                problems.append(f"{name}: nets {' '.join(nets_d)} in the layout script, "
                                f"{' '.join(nets_s)} in the schematic")
    if problems:
        print(f"layout_sizes: {sys.argv[1]} differs from the schematic's netlist {sys.argv[2]}:", file=sys.stderr)
        for problem in problems:
            print("  " + problem, file=sys.stderr)
        print("layout_sizes: edit the size table to match the schematic before drawing", file=sys.stderr)
        sys.exit(1)
    print(f"layout_sizes: {len(drawn)} devices of the layout script match the schematic")


if __name__ == "__main__":
    main()
