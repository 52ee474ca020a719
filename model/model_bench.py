"""Papavol model bench: block benches at the corner, the model's fit, and the transistor reference."""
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
    "model_ref": "benches/gains.sp",        # the transistor reference: the gains bench itself
}
# the sign-off runs' ngspice settings (the kit's compatibility mode)
KITCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimError(Exception):
    """A simulation that failed or printed no usable result."""


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimError(f"${name} is not set: run this through `signoff sim` (a command bench)")
    return value


def deck_text(path, header, netlist):
    """The deck with the corner's header and the cells after its title; relative includes made absolute."""
    with open(os.path.join(ROOT, path)) as fh:
        lines = fh.read().splitlines()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    base = os.path.dirname(os.path.join(ROOT, path))
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1].strip('"')):
            line = f'.include "{os.path.normpath(os.path.join(base, words[1].strip(chr(34))))}"'
        out.append(line)
    return "\n".join(out) + "\n"


def included(path, seen=None):
    """The file and every file it includes, recursively (relative to the including file)."""
    seen = [] if seen is None else seen
    path = os.path.normpath(path)
    if path in seen or not os.path.isfile(path):
        return seen
    seen.append(path)
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                inc = words[1].strip('"')
                included(inc if os.path.isabs(inc) else os.path.join(os.path.dirname(path), inc), seen)
    return seen


def kit_cells(deck, workdir):
    """The kit's standard cells that the deck's logic uses, copied from the kit's SPICE library."""
    names = set()
    for path in included(deck):
        with open(path) as fh:
            names |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", fh.read()))
    if not names:
        return None
    blocks, keep = [], False
    with open(KITCELLS) as fh:
        for line in fh:
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1:
                keep = words[1] in names
                if keep:
                    names.discard(words[1])
            if keep:
                blocks.append(line)
            if words[:1] == [".ends"]:
                keep = False
    names = {n for n in names if not any(f".subckt {n} " in b for b in blocks)}
    if names:
        raise SimError(f"kit cells not found in {KITCELLS}: {sorted(names)}")
    out = os.path.join(workdir, "kitcells.spice")
    with open(out, "w") as fh:
        fh.write("* the kit's standard cells used by the deck\n" + "".join(blocks))
    return out


def run_deck(name, workdir, header, netlist, expect):
    """Runs one deck in workdir; returns its figures. Fails on an ngspice error or a missing figure."""
    sp = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(sp, "w") as fh:
        fh.write(deck_text(DECKS[name], header, netlist))
    cells = kit_cells(sp, workdir)
    if cells:
        with open(sp) as fh:
            lines = fh.read().splitlines()
        lines.insert(3, f'.include "{cells}"')
        with open(sp, "w") as fh:
            fh.write("\n".join(lines) + "\n")
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", sp], cwd=workdir, stdout=fh, stderr=subprocess.STDOUT).returncode
    with open(log) as fh:
        text = fh.read()
    errors = [ln for ln in text.splitlines() if ln.lstrip().lower().startswith("error")]
    if rc != 0 or errors:
        raise SimError(f"{name}: ngspice exit {rc}; {errors[0] if errors else 'see ' + log}")
    figs = pm.parse_figures(text)
    for e in expect:
        pm.number(figs, e, f"{name} ({log})")
    print(f"# {name}: {time.time() - t0:.1f} s", file=sys.stderr)
    return figs


def main():
    t0 = time.time()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = env("SIGNOFF_DIR")
    corner = {"name": os.environ.get("SIGNOFF_CORNER", ""), "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "vdd": float(env("SIGNOFF_VDD")), "temp": float(env("SIGNOFF_TEMP")),
              "seed": os.environ.get("SIGNOFF_SEED", "")}
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)

    # the feedback network of each code
    fs = run_deck("model_string", workdir, header, netlist,
                  [f"{n}{k}" for k in range(pm.CODES) for n in ("rin", "rf", "yin_re", "yin_im", "yf_re", "yf_im")])
    m = {"corner": corner, "rs_ohm": 100.0, "string": pm.fit_string(fs)}   # rs: the gains bench's source

    # the amplifier: open loop, offset, noise
    fa = run_deck("model_amp", workdir, header, netlist, ["vos_in_uv", "out_cm_mv", "amp_done"])
    ac = pm.table_file(os.path.join(workdir, "amp_ac.txt"), 3, "amplifier bench")
    nz = pm.table_file(os.path.join(workdir, "amp_noise.txt"), 2, "amplifier bench")
    amp = pm.fit_open_loop(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    amp.update({"vos_in_uv": pm.number(fa, "vos_in_uv", "model_amp"),
                "out_cm_mv": pm.number(fa, "out_cm_mv", "model_amp"),
                "noise_f_hz": nz[:, 0].tolist(), "noise_en_v": nz[:, 1].tolist()})
    m["amp"] = amp

    # distortion: the closed loop's 1 kHz record
    run_deck("model_thd", workdir, header, netlist, ["thd_done"])
    rec = pm.table_file(os.path.join(workdir, "thd_record.txt"), 2, "THD bench")
    h = pm.record_harmonics(rec[:-1, 0], rec[:-1, 1])
    m["distortion"] = pm.fit_distortion(h, m)
    pm.check_params(m)

    # the transistor reference: the gains bench on papavol_core
    fr = run_deck("model_ref", workdir, header, netlist, [f"g{k}" for k in range(pm.CODES)])
    ref_g = [pm.number(fr, f"g{k}", "model_ref") for k in range(pm.CODES)]
    m["reference"] = {"gains_db": ref_g, "step_error_db": pm.number(fr, "step_error_db", "model_ref")}

    fg = pm.figures(m)
    agree = pm.step_agreement(fg["step_err_db"], pm.step_errors(ref_g))
    with open(os.path.join(workdir, "model_params.json"), "w") as fh:
        json.dump(m, fh, indent=1)
    with open(os.path.join(workdir, "model_table.md"), "w") as fh:
        fh.write("\n".join(pm.table(m, ref_g)) + "\n")

    out = {"step_agree_db": agree, "step_err_max_db": fg["step_err_max_db"], "thd_db": fg["thd_db"],
           "ref_step_err_db": pm.worst(pm.step_errors(ref_g)), "noise_uvrms": fg["noise_uvrms"],
           "offset_mv": fg["offset_mv"], "loop_gain_1k_db": fg["loop_gain_1k_db"],
           "a0_db": 20 * np.log10(amp["a0"]), "pole1_hz": amp["poles_hz"][0], "pole2_hz": amp["poles_hz"][1],
           "olfit_err_db": amp["fit_err_db"], "record_thd_db": m["distortion"]["record_thd_db"]}
    for k, g in enumerate(fg["gains_db"]):
        out[f"g{k}"] = g
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    print(f"# model bench at {corner['name']}: {time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, pm.ModelInputError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
