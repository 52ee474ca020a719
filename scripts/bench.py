#!/usr/bin/env python3
"""Run one of Papavol's ngspice decks at one corner, as a designer does between sign-off runs.

    python3 scripts/bench.py gains --corner ss [--temp -40] [--vdd 1.62] [--seed 3]

The deck (benches/NAME.sp, or a path) is a plain ngspice deck that instantiates the cells by name and
feeds them from {vdd}. This script puts the kit's models for the corner (fets; poly resistors and
capacitors typical, high or low as the specification's corner table says), `.temp`, `.param vdd`,
the leaf cells' netlists (build/netlist, made by `make netlist`) and the kit's sky130_fd_sc_hd SPICE
around it, runs ngspice in build/bench/NAME-CORNER/, and prints every "name = number" line.
A seed turns on mismatch (one sample). It exits non-zero when ngspice fails or prints no figure.
Sign-off itself is `signoff run signoff/papavol.toml`, which builds its own decks.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech/combined"
SC_HD = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The specification's corner table: process, VDD, temperature, poly R and caps.
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss": ("ss", 1.62, -40, "high"),
    "ff": ("ff", 1.98, 85, "low"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\"?)([^\"\s]+)(\"?)(.*)$", re.I)


def header(corner, temp, vdd, seed):
    proc, cvdd, ctemp, rc = CORNERS[corner]
    temp = ctemp if temp is None else temp
    vdd = cvdd if vdd is None else vdd
    mm = 1 if seed is not None else 0
    lines = [f"* corner {corner}: fets {proc}, poly R and caps {rc}, {vdd} V, {temp} C, "
             + (f"mismatch seed {seed}" if mm else "no mismatch"),
             f".param MC_MM_SWITCH={mm}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{proc}", f"parameters_res_{rc}", f"parameters_cap_{rc}", "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{f}.spice")
    # the kit's discrete models: special cells of the standard-cell library, fixed-width resistors
    rs = {"nom": "typical", "high": "high", "low": "low"}[rc]
    lines += [f".include {COMBINED}/corners/{proc}.spice",
              f".include {COMBINED}/corners/{proc}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{rs}__cap_{rs}.spice",
              f".include {COMBINED}/rescap/res_{rs}__cap_{rs}__lin.spice"]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param temp_c={temp}", ".option num_threads=1"]
    if mm:
        lines.append(f".option seed={seed}")
    return lines, temp, vdd


def absolutise(text, base):
    out = []
    for line in text.splitlines():
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(3)):
            line = f"{m.group(1)}{(base / m.group(3)).resolve()}{m.group(5)}"
        out.append(line)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--seed", type=int, help="mismatch on, with this seed")
    ap.add_argument("--netlists", default=str(ROOT / "build/netlist"))
    ap.add_argument("--tag", default="", help="suffix of the run folder")
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="a .param placed after the deck's own, which it overrides")
    ap.add_argument("--quiet", action="store_true", help="print figures only")
    a = ap.parse_args()

    deck = Path(a.bench)
    if not deck.exists():
        deck = ROOT / "benches" / f"{a.bench}.sp"
    if not deck.exists():
        sys.exit(f"bench: no deck {a.bench}")
    cells = sorted(Path(a.netlists).glob("papavol_*.spice"))
    if not cells:
        sys.exit(f"bench: no leaf netlists in {a.netlists} (run make netlist)")
    hdr, temp, vdd = header(a.corner, a.temp, a.vdd, a.seed)
    body = deck.read_text().splitlines()
    run_dir = ROOT / "build/bench" / f"{deck.stem}-{a.corner}{a.tag}{'' if a.seed is None else f'-s{a.seed}'}"
    run_dir.mkdir(parents=True, exist_ok=True)
    text = [body[0]] + hdr + [f".include {c}" for c in cells] + [f".include {SC_HD}"]
    text += absolutise("\n".join(body[1:]), deck.parent.resolve())
    if a.param:
        end = max(i for i, l in enumerate(text) if l.strip().lower() == ".end")
        text[end:end] = [f".param {p}" for p in a.param]
    (run_dir / "run.sp").write_text("\n".join(text) + "\n")
    # the kit's ngspice start-up settings (HSPICE compatibility for the sky130 models), as sign-off uses
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                        "set numdgt=10\nset ngbehavior=hsa\n")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "run.log").write_text(log)
    figures = [(m.group(1), m.group(2)) for m in map(FIGURE.match, log.splitlines()) if m]
    errors = [l for l in log.splitlines() if re.match(r"\s*(error|fatal)", l, re.I) or re.search(r"\berror:", l, re.I)]
    if not a.quiet:
        print(f"# {deck.name} at {a.corner} ({vdd} V, {temp} C){'' if a.seed is None else f', seed {a.seed}'}:"
              f" {run_dir.relative_to(ROOT)}")
    for line in log.splitlines():
        if line.startswith("| "):       # a deck's own table lines
            print(line)
    for name, value in figures:
        print(f"{name} = {value}")
    if proc.returncode != 0 or errors or not figures:
        for l in errors[:10]:
            print(f"bench: {l}", file=sys.stderr)
        sys.exit(f"bench: {deck.name} at {a.corner} failed (exit {proc.returncode}, "
                 f"{len(figures)} figures); log: {run_dir / 'run.log'}")


if __name__ == "__main__":
    main()
