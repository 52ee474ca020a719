#!/usr/bin/env python3
"""Papavol logic in mixed mode: the routed interior in Icarus, the pin cells in SPICE.

    python3 scripts/logic_cosim.py papavol_ctrl [OUTDIR]     (default OUTDIR: build/logic)
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_spice import PDK, PHYSICAL, RAILS, ROOT, kit_pin_orders, port_names, read_routed, \
    rtl_port_order, spef_caps

KIT_VERILOG = PDK / "libs.ref/sky130_fd_sc_hd/verilog"
BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf)_\d+$")

# pins in power-down, where every bench starts; the pins not named are low
RESET_PINS = {"papavol_ctrl": {"PD": 1}}

# Bridges. One threshold at VDD/2, since an adc_bridge gives X while a slow edge lies between two, and
# Verilog takes 0 to X as a rising edge. Icarus runs zero-delay models, so the bridges carry the
# interior's time: 0.1 ns into Icarus, 1 ns out of it and 0.2 ns edges into the output buffers. At tt
# the outputs then trail the routed logic as transistors by 0.5 to 0.7 ns (benches/logic_guard.sp).
BRIDGES = """\
.model {top}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=0.1n fall_delay=0.1n
.model {top}_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/{vvp}"] delay=1n
.model {top}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=0.2n t_fall=0.2n
.model {top}_out_inverted dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise=0.2n t_fall=0.2n"""


def say(text):
    print(f"logic_cosim: {text}", flush=True)


def main():
    top = sys.argv[1]
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/logic"
    out.mkdir(parents=True, exist_ok=True)
    stem = out / f"{top}_cosim"
    module, modules, spef = read_routed(top, stem, "logic_cosim")
    orders = kit_pin_orders()

    def direction(ctype, pin):
        return modules.get(ctype, {}).get("ports", {}).get(pin, {}).get("direction")

    def pin_cap(ctype, pin):
        return float(modules[ctype]["netnames"][pin]["attributes"].get("capacitance", 0)) * 1e-12

    # name every bit: ports as in logic_spice.py, inner nets after the routed netlist
    order = rtl_port_order(top)
    if sorted(order) != sorted(module["ports"]):
        sys.exit(f"logic_cosim: the routed {top} has ports {sorted(module['ports'])}, the RTL {sorted(order)}")
    net, verilog, ports, inputs, outputs = {}, {}, [], set(), set()
    for name, port in sorted(module["ports"].items(), key=lambda kv: order.index(kv[0])):
        for pname, bit in port_names(name, port):
            if not isinstance(bit, int) or bit in net:
                sys.exit(f"logic_cosim: port {pname} of {top} is a constant or shares a net")
            net[bit] = pname
            ports.append(pname)
            (inputs if port["direction"] == "input" else outputs).add(bit)
    for name, info in module["netnames"].items():
        for i, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                vname = f"{name}[{info.get('offset', 0) + i}]" if len(info["bits"]) > 1 else name
                verilog.setdefault(bit, vname)
                net.setdefault(bit, "n_" + re.sub(r"[^A-Za-z0-9_]", "_", vname))
    if len(set(net.values())) != len(net):
        sys.exit(f"logic_cosim: two nets of {top} take one name")

    # sort the cells: buffers on a pin stay transistors, the rest runs in Icarus
    cells = {name: cell for name, cell in sorted(module["cells"].items()) if not PHYSICAL.match(cell["type"])}
    pins = {}
    for name, cell in cells.items():
        pins[name] = {pin: bits[0] for pin, bits in cell["connections"].items() if len(bits) == 1}
        if len(pins[name]) != len(cell["connections"]):
            sys.exit(f"logic_cosim: a pin of {name} is not one bit")
    boundary = set()
    for name, cell in cells.items():
        ins = [b for p, b in pins[name].items() if direction(cell["type"], p) == "input"]
        outs = [b for p, b in pins[name].items() if direction(cell["type"], p) == "output"]
        if set(ins) & inputs or set(outs) & outputs:
            if not BUFFER.match(cell["type"]):
                sys.exit(f"logic_cosim: {name} ({cell['type']}) sits on a pin of {top} and is no buffer")
            boundary.add(name)
    interior = [name for name in cells if name not in boundary]

    # nets that cross between SPICE and Icarus
    read_inside, driven_inside = {}, set()
    for name in interior:
        ctype = cells[name]["type"]
        for pin, bit in pins[name].items():
            if direction(ctype, pin) == "input":
                read_inside.setdefault(bit, []).append((ctype, pin))
            else:
                driven_inside.add(bit)
    if inputs & set(read_inside):
        sys.exit(f"logic_cosim: a pin of {top} reaches a cell other than a pin buffer")
    entering = {}      # input pin -> the nets of its buffers that Icarus reads
    leaving = {}       # output pin -> the net that Icarus drives into its buffer
    for name in sorted(boundary):
        a, x = (pins[name][pin] for pin in ("A", "X"))
        if a in inputs and x in read_inside:
            entering.setdefault(net[a], []).append(x)
        if x in outputs:
            if a not in driven_inside:
                sys.exit(f"logic_cosim: output {net[x]} of {top} is not driven from the interior")
            leaving[net[x]] = a
    enter = [pin for pin in ports if pin in entering]
    leave = [pin for pin in ports if pin in leaving]
    if not enter or not leave:
        sys.exit(f"logic_cosim: {top} has no interior between its pin buffers")

    # One bridge a pin: the zero-delay interior keeps its order of events only if every branch of a pin
    # (CLK feeds the clock tree and the synchroniser's delay chain) enters Icarus at one time. Bridged
    # apart, a few ps between the two buffers let the gate enable change before the gate's latch closes.
    bridged = {pin: sorted(entering[pin], key=lambda b: (-len(read_inside[b]), net[b]))[0] for pin in enter}

    def vnode(bit):
        return {"0": "1'b0", "1": "1'b1"}.get(bit, net.get(bit)) if not isinstance(bit, int) else net[bit]

    # interior
    lines = [f"// {top}: its routed netlist less the pin buffers, generated by scripts/logic_cosim.py",
             "`timescale 1ns / 1ps",
             f"module {top}_interior ("]
    crossing = [b for pin in enter for b in entering[pin]] + [leaving[pin] for pin in leave]
    lines.append(",\n".join([f"    input  wire {net[b]}" for pin in enter for b in entering[pin]]
                            + [f"    output wire {net[leaving[pin]]}" for pin in leave]))
    lines.append(");")
    wires = sorted({net[b] for name in interior for b in pins[name].values() if isinstance(b, int)}
                   - {net[b] for b in crossing})
    lines += [f"    wire {w};" for w in wires]
    for name in interior:
        ctype = cells[name]["type"]
        conns = ", ".join(f".{pin}({vnode(bit)})" for pin, bit in pins[name].items())
        lines.append(f"    {ctype} c_{re.sub(r'[^A-Za-z0-9_]', '_', name)} ({conns});")
    lines += ["endmodule", ""]
    interior_text = "\n".join(lines)

    def connections(outs):
        conns = [f"        .{net[b]}(din[{len(enter) - 1 - i}])" for i, pin in enumerate(enter) for b in entering[pin]]
        conns += [f"        .{net[leaving[pin]]}({outs[i]})" for i, pin in enumerate(leave)]
        return ",\n".join(conns)

    def compile_to(vfile, vvp, text, module):
        vfile.write_text(text)
        run = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-s", module, "-o", str(vvp), str(vfile),
                              str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")],
                             capture_output=True, text=True)
        if run.returncode != 0:
            sys.stderr.write(run.stdout + run.stderr)
            sys.exit(f"logic_cosim: iverilog could not compile {vfile}")

    # the outputs in reset, from Icarus
    levels = "".join(str(RESET_PINS.get(top, {}).get(pin, 0)) for pin in enter)
    probe = [interior_text, "module probe;",
             f"    reg [{len(enter) - 1}:0] din = {len(enter)}'b{levels};",
             f"    wire [{len(leave) - 1}:0] q;",
             f"    {top}_interior interior (",
             connections([f"q[{len(leave) - 1 - i}]" for i in range(len(leave))]), "    );",
             '    initial #1 $display("reset %b", q);', "endmodule", ""]
    compile_to(Path(f"{stem}_probe.v"), Path(f"{stem}_probe.vvp"), "\n".join(probe), "probe")
    run = subprocess.run(["vvp", "-n", f"{stem}_probe.vvp"], capture_output=True, text=True)
    for scratch in (f"{stem}_probe.v", f"{stem}_probe.vvp"):
        Path(scratch).unlink()
    found = re.search(r"^reset ([01]+)$", run.stdout, re.M)
    if run.returncode != 0 or not found or len(found.group(1)) != len(leave):
        sys.exit(f"logic_cosim: the outputs of {top} in reset are not all 0 or 1: {run.stdout.strip()}")
    high = {pin for pin, level in zip(leave, found.group(1)) if level == "1"}
    say(f"in reset ({', '.join(f'{pin}={RESET_PINS.get(top, {}).get(pin, 0)}' for pin in enter)}): "
        + " ".join(f"{pin}={int(pin in high)}" for pin in leave))

    # The operating point is solved before Icarus's first output arrives, while d_cosim holds every output
    # at 0. Outputs that are 1 in reset cross inverted, so that the operating point sees the reset state.
    lines = [interior_text,
             "// the interior's crossings as one vector each way, most significant bit first in SPICE;",
             f"// in: {' '.join(enter)}; out: {' '.join(('~' if pin in high else '') + pin for pin in leave)}",
             f"module {top}_cosim (",
             f"    input  wire [{len(enter) - 1}:0] din,",
             f"    output wire [{len(leave) - 1}:0] dout",
             ");",
             f"    wire [{len(leave) - 1}:0] q;",
             f"    assign dout = q ^ {len(leave)}'b{''.join(str(int(pin in high)) for pin in leave)};",
             f"    {top}_interior interior (",
             connections([f"q[{len(leave) - 1 - i}]" for i in range(len(leave))]), "    );", "endmodule", ""]
    vfile, vvp = Path(f"{stem}.v"), out / f"{top}.vvp"
    compile_to(vfile, vvp, "\n".join(lines), f"{top}_cosim")
    say(f"{vvp} ({len(interior)} cells in Icarus; in {' '.join(enter)}; out {' '.join(leave)})")

    # pin buffers as the kit's transistors, the bridges and Icarus between them
    try:
        vvp_name = vvp.resolve().relative_to(ROOT)
    except ValueError:
        sys.exit(f"logic_cosim: {vvp} lies outside the project, so a deck cannot name it through $ROOT")
    spice = [f"* {top}_cosim: {top} with its interior in Icarus (d_cosim) and the kit's cells at its pins;",
             "* generated by scripts/logic_cosim.py from the flow's routed netlist and its parasitics. Do not edit.",
             f".subckt {top}_cosim {' '.join(ports)} VDD VSS",
             BRIDGES.format(top=top, vvp=vvp_name)]
    for index, name in enumerate(sorted(boundary)):
        ctype = cells[name]["type"]
        nodes = [RAILS[pin] if pin in RAILS else net[pins[name][pin]] for pin in orders[ctype]]
        spice.append(f"x{index} {' '.join(nodes)} {ctype}")
    digital_in = [f"d_{pin}" for pin in enter]
    digital_out = [f"d_{pin}" for pin in leave]
    spice += [f"abridge_in [{' '.join(net[bridged[pin]] for pin in enter)}] [{' '.join(digital_in)}] {top}_in",
              f"aicarus [{' '.join(digital_in)}] [{' '.join(digital_out)}] {top}_icarus"]
    for model, chosen in (("out", [pin for pin in leave if pin not in high]), ("out_inverted", [pin for pin in leave if pin in high])):
        if chosen:
            spice.append(f"abridge_{model} [{' '.join(f'd_{pin}' for pin in chosen)}] "
                         f"[{' '.join(net[leaving[pin]] for pin in chosen)}] {top}_{model}")

    # wiring from the SPEF on the nets in SPICE; the Icarus cells' pins load the nets they read
    analog = {b for name in boundary for b in pins[name].values() if isinstance(b, int)}
    caps = spef_caps(spef)
    known = {v: b for b, v in verilog.items()}
    for vname in caps:
        if vname not in known:
            sys.exit(f"logic_cosim: the SPEF names a net {vname} that the routed netlist does not have")
    loads = 0
    for bit in sorted(analog, key=net.get):
        c = caps.get(verilog[bit], 0.0) + sum(pin_cap(ctype, pin) for ctype, pin in read_inside.get(bit, []))
        if c > 0:
            spice.append(f"cw{loads} {net[bit]} VSS {c:.4g}")
            loads += 1
    spice.append(f".ends {top}_cosim")
    sfile = Path(f"{stem}.spice")
    sfile.write_text("\n".join(spice) + "\n")
    say(f"{sfile} ({len(boundary)} pin cells, {loads} net loads)")


if __name__ == "__main__":
    main()
