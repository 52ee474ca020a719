"""Papavol model bench"""
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import papavol_model as pm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {
    "model_string": "benches/model/model_string.sp",
    "model_amp": "benches/model/model_amp.sp",
    "model_thd": "benches/model/model_thd.sp",
    "model_ref": "benches/gains.sp",
}
KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")


class SimError(Exception):
    """A simulation that failed or printed no usable result."""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimError(f"${name} is not set: run this through `signoff sim` (a command bench)")
    return value


def include_path(line, base):
    """The file of an .include line, made absolute against base; None for any other line."""
    words = line.split()
    if len(words) != 2 or words[0].lower() != ".include":
        return None
    path = words[1].strip('"')
    return os.path.normpath(path if os.path.isabs(path) else os.path.join(base, path))


def included_files(path, seen=None):
    """The file and every file that it includes, recursively."""
    seen = [] if seen is None else seen
    path = os.path.normpath(path)
    if path in seen or not os.path.isfile(path):
        return seen
    seen.append(path)
    with open(path) as handle:
        for line in handle:
            other = include_path(line, os.path.dirname(path))
            if other:
                included_files(other, seen)
    return seen


def check_kit_cells(deck, netlist):
    """Stops when the deck uses a kit cell that the sign-off netlist does not define."""
    used, defined = set(), set()
    for path in included_files(deck):
        with open(path) as handle:
            text = handle.read()
        used |= {name for name in KIT_CELL.findall(text) if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)}
    for path in included_files(netlist):
        with open(path) as handle:
            defined |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read()))
    missing = sorted(used - defined)
    if missing:
        raise SimError(f"{os.path.basename(deck)} uses kit cells that $SIGNOFF_NETLIST does not hold "
                       f"(name them in the model bench's cell list): {', '.join(missing)}")


def deck_text(path, header, netlist):
    """The deck with the corner's header and the cells after its title, its own includes made absolute."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    base = os.path.dirname(os.path.join(ROOT, path))
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        other = include_path(line, base)
        out.append(f'.include "{other}"' if other else line)
    return "\n".join(out) + "\n"


def write_decks(folder, header, netlist):
    """Every deck in the run folder, each checked for kit cells before any simulation starts."""
    for name, path in DECKS.items():
        deck = os.path.join(folder, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(path, header, netlist))
        check_kit_cells(deck, netlist)


def run_deck(name, folder, expected):
    """Runs one deck in the run folder and returns its figures; an ngspice error or a missing figure stops it."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    started = time.time()
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if code != 0 or errors:
        raise SimError(f"{name}: ngspice exit {code}; {errors[0] if errors else 'see ' + log}")

    figures = pm.parse_figures(text)
    for figure in expected:
        pm.number(figures, figure, f"{name} ({log})")
    print(f"# {name}: {time.time() - started:.1f} s", file=sys.stderr)
    return figures


def main():
    started = time.time()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    corner = {"name": os.environ.get("SIGNOFF_CORNER", ""), "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "vdd": float(environment("SIGNOFF_VDD")), "temp": float(environment("SIGNOFF_TEMP")),
              "seed": os.environ.get("SIGNOFF_SEED", "")}
    write_decks(folder, header, netlist)

    # feedback network of each code, with the gains bench's 100 Ohm source
    string_figures = run_deck("model_string", folder,
                              [f"{name}{code}" for code in range(pm.CODES)
                               for name in ("rin", "rf", "yin_re", "yin_im", "yf_re", "yf_im")])
    model = {"corner": corner, "rs_ohm": 100.0, "string": pm.fit_string(string_figures)}

    # amplifier open loop, offset and noise
    amp_figures = run_deck("model_amp", folder, ["vos_in_uv", "out_cm_mv", "amp_done"])
    response = pm.table_file(os.path.join(folder, "amp_ac.txt"), 3, "amplifier bench")
    noise = pm.table_file(os.path.join(folder, "amp_noise.txt"), 2, "amplifier bench")
    amp = pm.fit_open_loop(response[:, 0], response[:, 1] + 1j * response[:, 2])
    amp.update({"vos_in_uv": pm.number(amp_figures, "vos_in_uv", "model_amp"),
                "out_cm_mv": pm.number(amp_figures, "out_cm_mv", "model_amp"),
                "noise_f_hz": noise[:, 0].tolist(), "noise_en_v": noise[:, 1].tolist()})
    model["amp"] = amp

    # distortion from the closed loop's 1 kHz record
    run_deck("model_thd", folder, ["thd_done"])
    record = pm.table_file(os.path.join(folder, "thd_record.txt"), 2, "THD bench")
    harmonics = pm.record_harmonics(record[:-1, 0], record[:-1, 1])
    model["distortion"] = pm.fit_distortion(harmonics, model)
    pm.check_params(model)

    # transistor reference: the gains bench on papavol_core
    reference_figures = run_deck("model_ref", folder, [f"g{code}" for code in range(pm.CODES)])
    reference_gains = [pm.number(reference_figures, f"g{code}", "model_ref") for code in range(pm.CODES)]
    model["reference"] = {"gains_db": reference_gains,
                          "step_error_db": pm.number(reference_figures, "step_error_db", "model_ref")}

    # figures and tables
    model_figures = pm.figures(model)
    agreement = pm.step_agreement(model_figures["step_err_db"], pm.step_errors(reference_gains))
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(model, handle, indent=1)
    with open(os.path.join(folder, "model_table.md"), "w") as handle:
        handle.write("\n".join(pm.table(model, reference_gains)) + "\n")

    printed = {"step_agree_db": agreement, "step_err_max_db": model_figures["step_err_max_db"],
               "thd_db": model_figures["thd_db"], "ref_step_err_db": pm.worst(pm.step_errors(reference_gains)),
               "noise_uvrms": model_figures["noise_uvrms"], "offset_mv": model_figures["offset_mv"],
               "loop_gain_1k_db": model_figures["loop_gain_1k_db"], "a0_db": 20 * np.log10(amp["a0"]),
               "pole1_hz": amp["poles_hz"][0], "pole2_hz": amp["poles_hz"][1], "olfit_err_db": amp["fit_err_db"],
               "record_thd_db": model["distortion"]["record_thd_db"]}
    for code, gain in enumerate(model_figures["gains_db"]):
        printed[f"g{code}"] = gain
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"# model bench at {corner['name']}: {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, pm.ModelInputError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
