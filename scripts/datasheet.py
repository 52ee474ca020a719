#!/usr/bin/env python3
"""Papavol datasheet: doc/datasheet.md and its plots, from a sign-off run and the datasheet's curves.

    python3 scripts/datasheet.py [--curves build/datasheet]

Reads build/signoff/papavol/ and build/signoff/papavol_amp/ (values.csv and report.json of the last
`signoff run` of each configuration), the limits of signoff/papavol.limits.toml, signoff/papavol.toml
and signoff/papavol_amp.limits.toml, the curve runs under --curves (`make datasheet` makes them with
`signoff sim ... bode gm wake --corner tt`) and the model's long records (doc/longfft.md, written by
`make longfft`). Any of them missing stops the script: a datasheet is never written from
part of its inputs.
"""
import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CODES = [f"{k:04b}" for k in range(9)]

PINS = [
    ("INP, INN", "analog in", "differential source; input resistance 200 kOhm (0 dB) to about 376 kOhm (-24 dB) per side"),
    ("OUTP, OUTN", "analog out", "differential output, common mode VDD/2; load 10 kOhm || 20 pF between them, 20 pF each to VSS"),
    ("VDD, VSS", "supply", "1.62 to 1.98 V"),
    ("PD", "digital in", "1 = power-down (asynchronous): outputs shorted, bias off"),
    ("CLK", "digital in", "1 MHz sequencer clock; edges of 1 to 10 ns"),
    ("VOCTL3..0", "digital in", "gain code: 0000 = 0 dB .. 1000 = -24 dB in 3 dB steps; 1001 and the unused codes 1010..1111 mute; sampled twice on CLK and applied when both samples agree"),
]


def fail(msg):
    sys.exit(f"datasheet: {msg}")


def read_toml(path, seen=None):
    """A configuration with its includes, as a list of [[spec]] tables."""
    seen = seen or set()
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads((ROOT / path).read_text())
    specs = []
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        specs += read_toml(p, seen)
    return specs + data.get("spec", [])


def read_run(name, runs):
    run = runs / name
    report, values = run / "report.json", run / "spec/values.csv"
    for f in (report, values):
        if not f.is_file():
            fail(f"{f} is missing: run `signoff run signoff/{name}.toml` first")
    rep = json.loads(report.read_text())
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    rows = {}
    with values.open() as fh:
        for r in csv.DictReader(fh):
            try:
                v = float(r["value"])
            except ValueError:
                fail(f"{values}: value {r['value']!r} of row {r['row']} is not a number")
            rows.setdefault(r["row"], []).append((r["where"], v, r["unit"], r["netlist"]))
    return rep, when, rows


def source_word(netlists):
    # signoff's labels: "schematic" where the macro's decks ran with papavol_amp extracted and the other
    # cells from their schematics; "configured" for a cell's or command's own configured netlist
    words = {"layout": "extracted", "schematic": "amplifier extracted, other cells schematic",
             "configured": "configured netlist (schematic or command)", "command": "command"}
    return ", ".join(sorted({words.get(n, n) for n in netlists}))


def commit():
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return rev.stdout.strip() + (" with uncommitted changes" if dirty else "") if rev.returncode == 0 else "unknown"


def row_table(specs, rows, runname):
    out = ["| row | what | min | typ (tt) | max | limit | unit | where run | netlist |",
           "|---|---|---|---|---|---|---|---|---|"]
    for s in specs:
        vals = rows.get(s["name"])
        lim = (f"at least {s['min']}" if "min" in s else "") + (f"at most {s['max']}" if "max" in s else "")
        if not vals:
            out.append(f"| {s['name']} | {s.get('about', '')} | | | | {lim} | {s.get('unit', '')} | not in {runname} | |")
            continue
        nums = [v for _, v, _, _ in vals]
        typ = [v for w, v, _, _ in vals if w == "tt"]
        where = sorted({w.split()[0] for w, _, _, _ in vals})
        out.append("| {} | {} | {:.4g} | {} | {:.4g} | {} | {} | {} ({} values) | {} |".format(
            s["name"], s.get("about", ""), min(nums), f"{typ[0]:.4g}" if typ else "", max(nums), lim,
            vals[0][2], ", ".join(where), len(nums), source_word({n for *_, n in vals})))
    return out


def read_wrdata(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing: run `make datasheet` (it makes the curve runs)")
    cols = [list(map(float, ln.split())) for ln in path.read_text().splitlines() if ln.strip()]
    return list(zip(*cols))


def plots(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figs = []
    # gain against frequency, every code
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for k in range(9):
        f, g = read_wrdata(curves / f"spec/bode/tt/bode_{k}")[:2]
        ax.semilogx(f, g, lw=1, label=CODES[k])
    ax.set(xlabel="frequency, Hz", ylabel="gain, dB", title="Gain of every code (tt, papavol_core)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=3)
    figs.append(("datasheet_gain.png", fig, "gain against frequency, every code, tt: the curve run of `make datasheet` (`signoff sim tests/cases/design_runs.toml bode gm wake --corner tt,ss,ff --samples 0`)"))

    # gm against input common mode, extracted core
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("tt", "ss", "ff"):
        log = curves / f"spec/gm/{corner}/run.log"
        if not log.is_file():
            fail(f"no gm run at {corner} under {curves}")
        pts = re.findall(r"^vcm=(\S+) gm_uS=(\S+) ratio=(\S+)", log.read_text(), re.M)
        if not pts:
            fail(f"{log}: no gm lines")
        ax.plot([float(a) for a, _, _ in pts], [float(b) for _, b, _ in pts], marker=".", label=corner)
    ax.set(xlabel="input common mode, V", ylabel="gm, uS", title="Input-stage gm (extracted papavol_amp)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    figs.append(("datasheet_gm.png", fig, "gm against input common mode on the extracted core, tt, ss and ff: the same curve run"))

    # wake-up waveform
    t, vd, vc, mute, short = read_wrdata(curves / "spec/wake/tt/wake_wave.txt")[:5]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    us = [x * 1e6 for x in t]
    ax.plot(us, vd, lw=1, label="OUTP - OUTN")
    ax.plot(us, vc, lw=1, label="output common mode")
    ax.plot(us, [m / 1.8 * 0.2 - 0.3 for m in mute], lw=0.8, label="MUTE (scaled)")
    ax.plot(us, [s / 1.8 * 0.2 - 0.6 for s in short], lw=0.8, label="SHORT (scaled)")
    ax.set(xlabel="time, us (PD released at 5 us)", ylabel="V", title="Wake-up, code 0000, 0.5 V DC input (tt)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6)
    figs.append(("datasheet_wake.png", fig, "wake-up waveform, tt: the same curve run"))

    # harmonics against code, from the model's long records (doc/longfft.md, tt section)
    lf = DOC / "longfft.md"
    if not lf.is_file():
        fail("doc/longfft.md is missing: run `make longfft` first")
    sec = re.search(r"^## tt .*?(?=^## |\Z)", lf.read_text(), re.M | re.S)
    if not sec:
        fail("doc/longfft.md has no tt section")
    table = [ln.strip().strip("|").split("|") for ln in sec.group(0).splitlines() if ln.startswith("|")]
    head = [c.strip() for c in table[0]]
    hcols = [i for i, c in enumerate(head) if re.fullmatch(r"H\d+, dB", c)]
    rows_h = [[c.strip() for c in r] for r in table[2:]]
    if not hcols or len(rows_h) != 9:
        fail("doc/longfft.md: the tt table has no harmonic columns or not nine codes")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for i in hcols:
        ax.plot([r[0] for r in rows_h], [float(r[i]) for r in rows_h], marker=".", label=head[i].split(",")[0])
    ax.set(xlabel="code", ylabel="dB below the fundamental", title="Harmonics at 1 kHz against code (model, tt)")
    ax.tick_params(axis="x", labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=4)
    figs.append(("datasheet_harmonics.png", fig, "harmonics against code: the model's long records (doc/longfft.md, `make longfft`), tt"))
    return figs, plt


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--curves", default="build/datasheet")
    ap.add_argument("--runs", default="build/signoff", help="the folder that holds the sign-off runs")
    ap.add_argument("--run-note", default="", help="what the runs were (for example: .ci/run on a clean clone of commit X)")
    args = ap.parse_args()
    curves = ROOT / args.curves

    runs = ROOT / args.runs
    rep, when, rows = read_run("papavol", runs)
    rep_amp, when_amp, rows_amp = read_run("papavol_amp", runs)
    specs = read_toml("signoff/papavol.toml")
    specs_amp = [s for s in read_toml("signoff/papavol_amp.toml")]
    pending = (ROOT / "signoff/pending").read_text().splitlines()

    figs, plt = plots(curves)
    for name, fig, _ in figs:
        fig.tight_layout()
        fig.savefig(DOC / name)
        plt.close(fig)

    note = f", {args.run_note}" if args.run_note else ""
    run1 = f"`signoff run signoff/papavol.toml` of {when:%Y-%m-%d %H:%M} UTC{note}; verdict {rep['verdict']}"
    run2 = f"`signoff run signoff/papavol_amp.toml` of {when_amp:%Y-%m-%d %H:%M} UTC{note}; verdict {rep_amp['verdict']}"
    L = ["# Papavol datasheet", "",
         f"Generated by scripts/datasheet.py (`make datasheet`) on commit {commit()}: do not edit by hand.",
         "",
         "Papavol is a fully differential analog volume-control amplifier, a SKY130 hard macro ahead of a",
         "class-D modulator: nine gains from 0 to -24 dB in 3 dB steps, mute, power-down with a sequenced,",
         "click-free wake-up; 1.62 to 1.98 V, -40 to 85 C.", "",
         "## Pins", "", "| pin | kind | use |", "|---|---|---|"]
    L += [f"| {a} | {b} | {c} |" for a, b, c in PINS]
    L += ["", "## Conditions", "",
          "Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, R and C high), ff (1.98 V, 85 C, R and C low), as",
          "sign-off defines them. Source: 100 Ohm per side at VDD/2 common mode unless a row says otherwise.",
          "Load: 10 kOhm || 20 pF between the outputs and 20 pF from each to VSS (THD: the specification's",
          "10 kOhm || 20 pF). CLK 1 MHz through a kit buffer. 'min' and 'max' run over corners and mismatch",
          "samples; 'typ' is tt without mismatch. 'netlist' says whether the figure comes from schematics",
          "(papavol_amp extracted from its layout unless the row says schematic), the extracted block alone,",
          "or a command (the model, the logic's benches and flow).", "",
          f"## Rows of the macro ({run1})", ""]
    L += row_table(specs, rows, "that run")
    L += ["", f"## Rows of the drawn amplifier alone ({run2})", ""]
    L += row_table(specs_amp, rows_amp, "that run")
    L += ["", "## Open items", "",
          "The rows and items still open (signoff/pending at generation), each with its reason:", ""]
    L += [f"- `{ln.split(None, 1)[0]}`: {ln.split(None, 1)[1] if ' ' in ln else ''}" for ln in pending if ln.strip()]
    L += ["", "## Curves", ""]
    for name, _, what in figs:
        L += [f"![{name}]({name})", "", what + f" (curve runs under {args.curves}, made by `make datasheet`).", ""]
    L += ["![papavol_amp layout](papavol_amp_layout.png)", "",
          "The drawn amplifier (layout/papavol_amp.tcl, `make layout`).", "",
          "Long records of every code through the model: [longfft.md](longfft.md)."]
    (DOC / "datasheet.md").write_text("\n".join(L) + "\n")
    print(f"datasheet: wrote doc/datasheet.md and {len(figs)} plots")


if __name__ == "__main__":
    main()
