#!/usr/bin/env python3
"""Write a Papavol logic module, as the OpenROAD flow routed it, as a SPICE subcircuit of the kit's
cells, so that benches simulate the logic's transistors with its clock tree, hold repair and wiring.

    python3 scripts/logic_spice.py papavol_ctrl [OUTDIR]     (default OUTDIR: build/logic)

Reads the flow's routed Verilog and its extracted parasitics (build/flow/TOP/results/sky130hd/TOP/base/
6_final.v and 6_final.spef, made by scripts/flow.sh). Yosys reads the Verilog (scripts/flow_netlist.tcl);
this script writes '.subckt TOP <ports, buses expanded MSB first> VDD VSS', with each kit cell's pins in
the order of its .subckt line in the kit's SPICE library, VPWR/VPB on VDD and VGND/VNB on VSS, an output
left open by the flow on a net of its own, and each net's wiring capacitance from the SPEF (its total,
coupling included) as one capacitor to VSS. The output is generated: never edit it.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|diode)_")


def kit_pin_orders():
    orders = {}
    for line in KIT_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            words = line.split()
            orders[words[1]] = words[2:]
    return orders


def rtl_port_order(top):
    """The module's ports in the order of its header in rtl/ (the netlists do not keep it)."""
    for src in sorted((ROOT / "rtl").glob("*.sv")):
        m = re.search(r"\bmodule\s+%s\s*\((.*?)\);" % re.escape(top), src.read_text(), re.S)
        if m:
            return re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", m.group(1))
    sys.exit(f"logic_spice: no module {top} in rtl/")


def port_names(name, port):
    bits = port["bits"]
    if len(bits) == 1:
        return [(name, bits[0])]
    # Yosys lists bit 0 first; ports are written MSB first, as NAME3 NAME2 ... NAME0.
    return [(f"{name}{i}", b) for i, b in reversed(list(enumerate(bits)))]


def spef_caps(path):
    """{net name as in the Verilog, brackets and dots unescaped: total capacitance in farads}."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit:
        sys.exit(f"logic_spice: no *C_UNIT in {path}")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit.group(2).upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)\n\s*\n", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(ref, ref).replace("\\", "")] = float(total) * scale
    return caps


def read_routed(top, stem, tool="logic_spice"):
    """The flow's routed module as Yosys reads it (written to STEM.json), all modules, and its SPEF."""
    base = ROOT / "build/flow" / top / "results/sky130hd" / top / "base"
    routed, spef = base / "6_final.v", base / "6_final.spef"
    for f in (routed, spef):
        if not f.is_file():
            sys.exit(f"{tool}: {f} is missing: run the flow first (make flow)")
    env = dict(os.environ, TOP=top, OUT=str(stem), ROUTED=str(routed), TMPDIR="/tmp")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("PDK", "sky130A")
    run = subprocess.run(["yosys", "-q", "-c", "scripts/flow_netlist.tcl"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        sys.exit(f"{tool}: yosys could not read {routed}")
    modules = json.loads(Path(f"{stem}.json").read_text())["modules"]
    return modules[top], modules, spef


def main():
    top = sys.argv[1]
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/logic"
    out.mkdir(parents=True, exist_ok=True)
    stem = out / top
    module, modules, spef = read_routed(top, stem)
    orders = kit_pin_orders()

    net = {}          # bit id -> net name
    verilog = {}      # bit id -> the Verilog's net name, as the SPEF names it
    ports = []
    order = rtl_port_order(top)
    if sorted(order) != sorted(module["ports"]):
        sys.exit(f"logic_spice: the routed {top} has ports {sorted(module['ports'])}, the RTL {sorted(order)}")
    for name, port in sorted(module["ports"].items(), key=lambda kv: order.index(kv[0])):
        for pname, bit in port_names(name, port):
            if isinstance(bit, str):
                sys.exit(f"logic_spice: port {pname} of {top} is a constant {bit}")
            if bit in net:
                sys.exit(f"logic_spice: ports {net[bit]} and {pname} of {top} are one net")
            net[bit] = pname
            ports.append(pname)
    for name, info in module["netnames"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for i, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            vname = f"{name}[{offset + i}]" if len(bits) > 1 else name
            verilog.setdefault(bit, vname)
            if bit not in net:
                net[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", vname)

    def node(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if isinstance(bit, str):
            sys.exit(f"logic_spice: undefined bit {bit!r} in {top}")
        return net[bit]

    lines = [f"* {top}: generated by scripts/logic_spice.py from the flow's routed netlist and its "
             f"parasitics (build/flow, sky130_fd_sc_hd). Do not edit.",
             f".subckt {top} {' '.join(ports)} VDD VSS"]
    cells = 0
    for cname, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if PHYSICAL.match(ctype):
            continue
        if ctype not in orders:
            sys.exit(f"logic_spice: {ctype} is not a cell of {KIT_SPICE}")
        pins = []
        for pin in orders[ctype]:
            if pin in RAILS:
                pins.append(RAILS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if modules.get(ctype, {}).get("ports", {}).get(pin, {}).get("direction") != "output":
                    sys.exit(f"logic_spice: input {pin} of {cname} ({ctype}) is not connected")
                pins.append(f"n_open_{cells}_{pin}")      # an output the flow left open
            elif len(bits) != 1:
                sys.exit(f"logic_spice: pin {pin} of {cname} ({ctype}) is not one bit")
            else:
                pins.append(node(bits[0]))
        lines.append(f"x{cells} {' '.join(pins)} {ctype}")
        cells += 1

    # wiring capacitance of each net, from the flow's extraction
    caps = spef_caps(spef)
    known = {v: b for b, v in verilog.items()}
    wired = 0
    for vname, c in sorted(caps.items()):
        if vname not in known:
            sys.exit(f"logic_spice: the SPEF names a net {vname} that the routed netlist does not have")
        if c > 0:
            lines.append(f"cw{wired} {net[known[vname]]} VSS {c:.4g}")
            wired += 1
    lines.append(f".ends {top}")
    Path(f"{stem}.spice").write_text("\n".join(lines) + "\n")
    total = sum(caps.values())
    print(f"logic_spice: {stem}.spice ({cells} cells, {wired} wire capacitances, {total * 1e15:.1f} fF in all)")


if __name__ == "__main__":
    main()
