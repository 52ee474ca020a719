#!/usr/bin/env python3
"""Papavol datasheet"""
import argparse
import csv
import datetime
import json
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CODES = [f"{code:04b}" for code in range(9)]
CORNERS = ("tt", "ss", "ff")
CURVE_COMMAND = "signoff sim tests/cases/design_runs.toml bode gm wake --corner tt,ss,ff --samples 0 --out {}"

PINS = [
    ("INP, INN", "analog in", "differential source; input resistance 200 kOhm (0 dB) to about 376 kOhm (-24 dB) per side"),
    ("OUTP, OUTN", "analog out", "differential output, common mode VDD/2; load 10 kOhm || 20 pF between them, 20 pF each to VSS"),
    ("VDD, VSS", "supply", "1.62 to 1.98 V"),
    ("PD", "digital in", "1 = power-down (asynchronous): outputs shorted, bias off"),
    ("CLK", "digital in", "1 MHz sequencer clock, edges of 1 to 10 ns"),
    ("VOCTL3..0", "digital in", "gain code, 0000 = 0 dB to 1000 = -24 dB in 3 dB steps; 1001 and the unused codes "
     "1010 to 1111 mute; sampled twice on CLK and applied when both samples agree"),
]
NETLISTS = {"layout": "extracted", "schematic": "papavol_amp extracted, other cells from schematics",
            "configured": "configured netlists"}
LOGIC = {frozenset({"papavol_ctrl_cosim"}): "gate-level Icarus (mixed mode)",
         frozenset({"papavol_ctrl"}): "transistors",
         frozenset({"papavol_ctrl", "papavol_ctrl_cosim"}): "transistors beside gate-level Icarus",
         frozenset(): "no sequencer"}


def fail(message):
    sys.exit(f"datasheet: {message}")


def show(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_config(path, seen=None):
    """Rows, benches and corners of a configuration and its includes; each row knows the file that holds it."""
    seen = set() if seen is None else seen
    if path in seen:
        return [], {}, []
    seen.add(path)
    if not (ROOT / path).is_file():
        fail(f"{path} is missing")
    data = tomllib.loads((ROOT / path).read_text())
    rows, benches, corners = [], {}, []
    includes = data.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches, more_corners = read_config(other, seen)
        rows += more_rows
        benches |= more_benches
        corners += more_corners
    rows += [dict(row, file=path) for row in data.get("spec", [])]
    benches |= {bench["name"]: bench for bench in data.get("bench", [])}
    corners += data.get("corner", [])
    return rows, benches, corners


def read_values(folder):
    """spec/values.csv of a run: {row: [(where, value, unit, netlist)]}."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{show(path)} is missing")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except ValueError:
                fail(f"{path}: value {line['value']!r} of row {line['row']} is not a number")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return values


class Run:
    def __init__(self, key, config, folder, command, signoff):
        self.key, self.config, self.folder, self.command, self.signoff = key, config, folder, command, signoff
        self.rows, self.benches, self.corners = read_config(config)
        self.values = read_values(folder)
        if signoff:
            report = folder / "report.json"
            if not report.is_file():
                fail(f"{show(report)} is missing: run `{command}` first")
            self.verdict = json.loads(report.read_text()).get("verdict", "none")
            stamp = report.stat().st_mtime
        else:
            self.verdict = "design run, not a sign-off"
            stamp = (folder / "spec" / "values.csv").stat().st_mtime
        self.finished = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
        self.typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"][:1] or ["tt"]


def included_text(path, seen=None):
    """A deck and every file that it includes, as one text with continuation lines joined."""
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return ""
    seen.add(path)
    text = path.read_text(errors="replace")
    for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text):
        other = Path(name) if Path(name).is_absolute() else path.parent / name
        text += "\n" + included_text(other.resolve(), seen)
    return text.replace("\n+", " ")


def logic_mode(run, bench):
    """How the bench simulates the sequencer, read from the decks that the run ran."""
    decks = sorted((run.folder / "spec" / bench).glob("*/*.sp"))
    if decks:
        text = included_text(decks[0])
    elif "deck" in run.benches.get(bench, {}):
        text = included_text(ROOT / run.benches[bench]["deck"])
    else:
        return ""
    found = set(re.findall(r"(?im)^x\S*\s.*\s(papavol_ctrl(?:_cosim)?)\s*$", text))
    return LOGIC[frozenset(found)]


def expected_corners(run, row):
    if not run.signoff:
        return sorted({where.split()[0] for values in run.values.values() for where, *_ in values})
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return run.typical
    return [corner["name"] for corner in run.corners]


def judge(run, row, values):
    """met or missed: every value within the limit, and a value at every corner and sample the row asks for."""
    if "statistic" in row:
        fail(f"row {row['name']} is judged by a statistic, which this script does not compute")
    if not values:
        return "missed (no value)"
    seen = {}
    for where, _, _, _ in values:
        seen[where.split()[0]] = seen.get(where.split()[0], 0) + 1
    absent = [corner for corner in expected_corners(run, row) if corner not in seen]
    if absent:
        return f"missed (no value at {', '.join(absent)})"
    samples = row.get("samples", 0)
    short = [f"{seen[corner]} of {samples} samples at {corner}" for corner in seen if seen[corner] < samples]
    if short:
        return f"missed ({', '.join(short)})"
    numbers = [value for _, value, _, _ in values]
    within = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                 for value in numbers)
    return "met" if within else "missed"


def typical(run, row, values):
    """The typical corner without mismatch; a row judged only in samples gives the median of its typical samples."""
    name = run.typical[0]
    nominal = [value for where, value, _, _ in values if where == name]
    if nominal:
        return f"{nominal[0]:.4g}"
    at_points = [value for where, value, _, _ in values if where.split()[0] == name and "sample" not in where]
    if at_points:
        worst = max(at_points) if "max" in row else min(at_points)
        return f"{worst:.4g}"
    samples = [value for where, value, _, _ in values if where.split()[0] == name]
    if samples:
        return f"{statistics.median(samples):.4g} (median of {len(samples)})"
    return ""


def row_kind(row):
    if row["file"].endswith(".limits.toml"):
        return "specification, stretch" if row.get("stretch") else "specification"
    return "project, stretch" if row.get("stretch") else "project"


def limit(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return " and ".join(words)


def row_table(run, rows):
    lines = ["| row | what | kind | min | typ | max | limit | unit | status | run | logic | netlist |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        values = run.values.get(row["name"], [])
        numbers = [value for _, value, _, _ in values]
        low, high = (f"{min(numbers):.4g}", f"{max(numbers):.4g}") if numbers else ("", "")
        bench = row["figure"].split(".")[0]
        netlist = ", ".join(sorted({NETLISTS.get(n, n) for *_, n in values}))
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {row['name']} | {about} | {row_kind(row)} | {low} | {typical(run, row, values)} | {high} | "
                     f"{limit(row)} | {row.get('unit', '')} | {judge(run, row, values)} | {run.key} | "
                     f"{logic_mode(run, bench)} | {netlist} |")
    return lines


def read_curve(path):
    if not path.is_file():
        fail(f"{show(path)} is missing: run `make datasheet`, which makes the curve run")
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        fail(f"{show(path)} holds no curve")
    return list(zip(*rows))


def longfft_section(corner):
    path = DOC / "longfft.md"
    if not path.is_file():
        fail("doc/longfft.md is missing: run `make longfft` first")
    text = path.read_text()
    if re.search(rf"^## {corner}: failed", text, re.M):
        fail(f"doc/longfft.md: the {corner} corner failed")
    section = re.search(rf"^## {corner} \(.*?(?=^## |\Z)", text, re.M | re.S)
    if not section:
        fail(f"doc/longfft.md has no {corner} section")
    return section.group(0)


def plots(curves):
    try:
        import matplotlib
    except ImportError:
        fail("matplotlib is needed for the plots (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = []

    # gain against frequency, every code
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(9):
        frequency, gain = read_curve(curves / f"spec/bode/tt/bode_{code}")[:2]
        axes.semilogx(frequency, gain, lw=1, label=CODES[code])
    axes.set(xlabel="frequency, Hz", ylabel="gain, dB", title="Gain of every code (tt, papavol_core)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, ncol=3)
    figures.append(("datasheet_gain.png", figure, "Gain against frequency of every code at tt (curve run)."))

    # gm against input common mode on the extracted core
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        log = curves / f"spec/gm/{corner}/run.log"
        if not log.is_file():
            fail(f"no gm run at {corner} under {show(curves)}")
        points = re.findall(r"^vcm=(\S+) gm_uS=(\S+) ratio=(\S+)", log.read_text(), re.M)
        if not points:
            fail(f"{show(log)} holds no gm points")
        axes.plot([float(a) for a, _, _ in points], [float(b) for _, b, _ in points], marker=".", label=corner)
    axes.set(xlabel="input common mode, V", ylabel="gm, uS", title="Input-stage gm (extracted papavol_amp)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figures.append(("datasheet_gm.png", figure,
                    "Input-stage gm against input common mode on the extracted core at tt, ss and ff (curve run)."))

    # wake-up waveform
    time, differential, common, mute, short = read_curve(curves / "spec/wake/tt/wake_wave.txt")[:5]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    microseconds = [t * 1e6 for t in time]
    axes.plot(microseconds, differential, lw=1, label="OUTP - OUTN")
    axes.plot(microseconds, common, lw=1, label="output common mode")
    axes.plot(microseconds, [m / 1.8 * 0.2 - 0.3 for m in mute], lw=0.8, label="MUTE (scaled)")
    axes.plot(microseconds, [s / 1.8 * 0.2 - 0.6 for s in short], lw=0.8, label="SHORT (scaled)")
    axes.set(xlabel="time, us", ylabel="V", title="Wake-up, code 0000, 0.5 V DC input (tt)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6)
    figures.append(("datasheet_wake.png", figure, "Wake-up at tt after the power-down release (curve run)."))

    # harmonics against code, from the model's long records
    for corner in CORNERS:
        longfft_section(corner)
    table = [line.strip().strip("|").split("|") for line in longfft_section("tt").splitlines() if line.startswith("|")]
    head = [cell.strip() for cell in table[0]]
    columns = [i for i, cell in enumerate(head) if re.fullmatch(r"H\d+, dB", cell)]
    codes = [[cell.strip() for cell in line] for line in table[2:]]
    if not columns or len(codes) != 9:
        fail("doc/longfft.md: the tt table has no harmonic columns or not nine codes")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for i in columns:
        axes.plot([line[0] for line in codes], [float(line[i]) for line in codes], marker=".", label=head[i].split(",")[0])
    axes.set(xlabel="code", ylabel="dB below the fundamental", title="Harmonics at 1 kHz against code (model, tt)")
    axes.tick_params(axis="x", labelsize=7)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6, ncol=4)
    figures.append(("datasheet_harmonics.png", figure,
                    "Harmonics against code at tt from the model's long records ([longfft.md](longfft.md))."))
    return figures, plt


def commit():
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if revision.returncode:
        return "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return revision.stdout.strip() + (" with uncommitted changes" if changed else "")


def longfft_run():
    line = re.search(r"^- Run: (.*)$", (DOC / "longfft.md").read_text(), re.M)
    if not line:
        fail("doc/longfft.md names no run")
    return line.group(1).rstrip(".")


def main():
    parser = argparse.ArgumentParser(description="doc/datasheet.md and its plots, from the last sign-off runs, "
                                     "the curve run and the model's long records.")
    parser.add_argument("--curves", default="build/datasheet", help="the curve run's folder (make datasheet)")
    parser.add_argument("--runs", default="build/signoff", help="the folder that holds the sign-off runs")
    parser.add_argument("--design", action="append", default=[], metavar="CONFIG=FOLDER",
                        help="a design run outside CI (signoff sim CONFIG ... --out FOLDER) whose own rows are added")
    parser.add_argument("--out", default="doc", help="the folder for datasheet.md and its plots")
    parser.add_argument("--run-note", default="", help="what the sign-off runs were, for example a CI run's commit")
    args = parser.parse_args()
    curves, runs, out = ROOT / args.curves, ROOT / args.runs, ROOT / args.out
    note = f" ({args.run_note})" if args.run_note else ""

    # read the runs
    print("datasheet: reading the sign-off runs")
    macro = Run("S1", "signoff/papavol.toml", runs / "papavol", "signoff run signoff/papavol.toml", True)
    amp = Run("S2", "signoff/papavol_amp.toml", runs / "papavol_amp", "signoff run signoff/papavol_amp.toml", True)
    design = []
    for number, entry in enumerate(args.design, start=1):
        config, _, folder = entry.partition("=")
        if not folder:
            fail(f"--design {entry}: give CONFIG=FOLDER")
        run = Run(f"D{number}", config, ROOT / folder, f"signoff sim {config} ... --out {folder}", False)
        run.rows = [row for row in run.rows if row["file"] == config]
        design.append(run)

    # make the plots
    print("datasheet: plotting the curve run and the long records")
    figures, plt = plots(curves)
    for name, figure, _ in figures:
        figure.tight_layout()
        figure.savefig(out / name)
        plt.close(figure)
    pending = (ROOT / "signoff/pending").read_text().splitlines() if (ROOT / "signoff/pending").is_file() else []

    # write the datasheet
    lines = ["# Papavol datasheet", "",
             f"Generated by scripts/datasheet.py (`make datasheet`) on commit {commit()}. Do not edit it by hand.", "",
             "Papavol is a fully differential analog volume-control amplifier, a SKY130 hard macro ahead of a",
             "class-D modulator. It gives nine gains from 0 to -24 dB in 3 dB steps and mute, and has a power-down",
             "pin with a sequenced, click-free wake-up. It runs from 1.62 to 1.98 V over -40 to 85 C.", "",
             "## Pins", "", "| pin | kind | use |", "|---|---|---|"]
    lines += [f"| {pin} | {kind} | {use} |" for pin, kind, use in PINS]
    lines += ["", "## Conditions", "",
              "The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, R and C high) and ff (1.98 V, 85 C, R and C",
              "low). Unless a row says otherwise, the source has 100 Ohm per side at a common mode of VDD/2, and the",
              "load is 10 kOhm || 20 pF between the outputs with 20 pF from each to VSS (THD uses the",
              "specification's 10 kOhm || 20 pF alone). CLK runs at 1 MHz through a kit buffer.", "",
              "You can read each row as follows. Min and max run over every corner and mismatch sample of the row,",
              "and typ is tt without mismatch (for a row judged only in mismatch samples, the median of its tt",
              "samples). A row is met when every value lies within its limit and every corner and sample that it",
              "asks for gave a value. The logic column says how the bench simulates the sequencer papavol_ctrl: as",
              "gate-level Icarus with the kit's cells at its pins as transistors (mixed mode), or wholly as",
              "transistors. It is blank for the benches that run no SPICE deck (the RTL benches and the flow).", "",
              "Two rows hold only under their benches' conditions. The logic's kit cells are simulated from the",
              "kit's cell netlists, which carry none of the cells' internal capacitance, so ipd understates the",
              "current of the clock tree, which keeps switching in power-down while CLK runs. gm_flatness is",
              "measured with ideal 4 uA bias currents; in the macro papavol_bias sets them, and they are lower at",
              "ss, so the spread of gm over the common mode is wider there.", "",
              "## Runs", "", "| run | command | finished | verdict |", "|---|---|---|---|"]
    for run in (macro, amp, *design):
        lines.append(f"| {run.key} | `{run.command}`{note if run in (macro, amp) else ''} | "
                     f"{run.finished:%Y-%m-%d %H:%M} UTC | {run.verdict} |")
    curve_values = curves / "spec" / "values.csv"
    curve_time = datetime.datetime.fromtimestamp(curve_values.stat().st_mtime, datetime.timezone.utc) \
        if curve_values.is_file() else None
    lines += [f"| C | `{CURVE_COMMAND.format(args.curves)}` (curves only) | "
              f"{f'{curve_time:%Y-%m-%d %H:%M} UTC' if curve_time else ''} | |",
              f"| L | {longfft_run()} (curves only) | | |", ""]
    lines += ["## Rows of the macro", ""] + row_table(macro, macro.rows)
    lines += ["", "## Rows of the drawn amplifier", ""] + row_table(amp, amp.rows)
    for run in design:
        lines += ["", f"## Rows of design run {run.key}", ""] + row_table(run, run.rows)
    lines += ["", "## Open items", "", "These rows and items were open on signoff/pending when this datasheet was made.", ""]
    lines += [f"- `{line.split(None, 1)[0]}`: {line.split(None, 1)[1] if ' ' in line.strip() else ''}"
              for line in pending if line.strip()] or ["- none"]
    lines += ["", "## Curves", ""]
    for name, _, what in figures:
        lines += [f"![{name}]({name})", "", what, ""]
    lines += ["![papavol_amp layout](papavol_amp_layout.png)", "",
              "The drawn amplifier, from layout/papavol_amp.tcl (`make layout`)."]
    (out / "datasheet.md").write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {args.out}/datasheet.md and {len(figures)} plots")


if __name__ == "__main__":
    main()
