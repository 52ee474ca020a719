"""Papavol long records through the model"""
import argparse
import datetime
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import papavol_model as pm  # noqa: E402

FS = 96e3                # sample rate
N = 2 ** 20              # record length: 10.9 s
BIN0 = 10923             # fundamental's bin: 1000.03 Hz, whole periods (coherent, no window)
V_SRC = 1.0              # source peak, differential: 2 Vpp, the THD bench's level at every code
SEED = 20261223          # noise draws: SEED + 100 * corner index + code
HMAX = 9


def record(m, code, rng):
    """Fundamental, the model's harmonics and its output noise (seeded Gaussian shaped by the .noise density)."""
    n = np.arange(N)
    f0 = BIN0 * FS / N
    v = V_SRC * abs(pm.gain(m, code))
    x = v * np.cos(2 * np.pi * f0 * n / FS)
    for k, a in enumerate(pm.harmonics(m, code, v), start=2):
        x += a * np.cos(2 * np.pi * k * f0 * n / FS)
    f = np.arange(N // 2 + 1) * FS / N
    s = np.zeros_like(f)
    s[1:] = pm.noise_out_density(m, code, f[1:]) ** 2
    spec = np.sqrt(N * FS * s / 2) * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / np.sqrt(2)
    spec[0] = 0
    spec[-1] = spec[-1].real
    return x + np.fft.irfft(spec, N)


def analyse(x):
    """Mean-square power per bin; THD (2..9), THD+N and noise over 20 Hz to 20 kHz."""
    p = 2 * np.abs(np.fft.rfft(x)) ** 2 / N ** 2
    f = np.arange(len(p)) * FS / N
    p1 = p[BIN0]
    harm = [p[k * BIN0] for k in range(2, HMAX + 1)]
    band = (f >= 20) & (f <= 20e3)
    band[BIN0] = False
    noise = band.copy()
    for k in range(2, HMAX + 1):
        noise[k * BIN0] = False
    return {"h_db": [10 * np.log10(h / p1) for h in harm],
            "thd_db": 10 * np.log10(sum(harm) / p1),
            "thdn_db": 10 * np.log10(p[band].sum() / p1),
            "noise_uvrms": 1e6 * np.sqrt(p[noise].sum()),
            "fund_vpp": 2 * np.sqrt(2 * p1)}


def corner_section(i, folder):
    """Markdown of one corner's records, or of its failure."""
    name = os.path.basename(os.path.normpath(folder))
    try:
        m = pm.load_params(os.path.join(folder, "model_params.json"))
    except pm.ModelInputError as err:
        tail = ""
        log = os.path.join(folder, "command.log")
        if os.path.isfile(log):
            with open(log) as fh:
                tail = "".join(fh.readlines()[-5:]).strip()
        return [f"## {name}: failed", "", f"No model for this corner: {err}.",
                *(["", "Last lines of its command log:", "", "```", tail, "```"] if tail else [])], False
    c, amp, dist = m["corner"], m["amp"], m["distortion"]
    rng = np.random.default_rng(SEED + 100 * i)
    lines = [f"## {c['name']} ({c['process']}, {c['vdd']} V, {c['temp']:g} C)", "",
             f"Model: A0 {20 * np.log10(amp['a0']):.2f} dB, poles "
             + ", ".join(f"{p:.4g} Hz" for p in amp["poles_hz"])
             + f"; amplifier noise {1e9 * float(pm.noise_density(1e3, amp)):.1f} nV/rtHz at 1 kHz; distortion "
             f"b2..b7 = " + ", ".join(f"{b:.4g}" for b in dist["b"])
             + f", fitted to the transistors' record at code 0000 (THD {dist['record_thd_db']:.2f} dB, harmonics 2..9).",
             "", "| code | gain, dB | out, Vpp | THD, dB | THD+N, dB | noise, uVrms | model THD, dB | model noise, uVrms | "
             + " | ".join(f"H{k}, dB" for k in range(2, HMAX + 1)) + " |",
             "|" + "---|" * (8 + HMAX - 1)]
    g = pm.gains_db(m)
    for code in range(pm.CODES):
        r = analyse(record(m, code, rng))
        v = V_SRC * abs(pm.gain(m, code))
        lines.append(f"| {code:04b} | {g[code]:.4f} | {r['fund_vpp']:.3f} | {r['thd_db']:.1f} | {r['thdn_db']:.1f} | "
                     f"{r['noise_uvrms']:.2f} | {pm.thd_db(m, code, v):.1f} | {pm.noise_uvrms(m, code):.2f} | "
                     + " | ".join(f"{h:.1f}" for h in r["h_db"]) + " |")
    return lines, True


def git_commit():
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
        return rev + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", required=True)
    ap.add_argument("--command", required=True, help="the signoff sim command that ran the model bench")
    ap.add_argument("--started", required=True)
    ap.add_argument("--sim-exit", type=int, required=True)
    ap.add_argument("folders", nargs="+", help="the model bench's run folder of each corner")
    a = ap.parse_args()
    ended = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Papavol long records through the model", "",
             "Generated by `make longfft` (model/longfft.py): do not edit by hand.", "",
             f"- Run: `{a.command}`, started {a.started}, records written {ended}, commit {git_commit()}; "
             f"the sign-off command exited {a.sim_exit}.",
             "- The model bench fits the model at each corner from its block benches (benches/model/), on the "
             "extracted papavol_amp, no mismatch.",
             f"- Record: {N} samples at {FS / 1e3:g} kHz ({N / FS:.1f} s), fundamental {BIN0 * FS / N:.2f} Hz in whole "
             "periods (no window), the THD bench's source at every code (2 Vpp differential, 100 Ohm per side); harmonics 2..7 of the model's distortion "
             "polynomial, each divided by the loop's 1 + T at its frequency; output noise from the .noise "
             f"densities (amplifier and strings), a seeded Gaussian draw (seed {SEED} + 100 x corner + code).",
             "- THD: harmonics 2..9 over the fundamental. THD+N: everything in 20 Hz to 20 kHz but the "
             "fundamental's bin. Noise: the same without the harmonics' bins. 'model' columns: the model's "
             "closed forms, without a record.",
             "- The distortion polynomial is fitted at one level (code 0000, 2 Vpp out); under it the model's THD is "
             "optimistic: at tt the transistors gave -102.5 dB at code 0001 and -106.4 dB at code 0010 with this "
             "source, where the model says -104.0 and -109.4 dB (Papavol design notes, section 'The model'). Where the record's THD lies "
             "above the model's, it is the record's noise in the harmonics' bins.", ""]
    ok = True
    for i, folder in enumerate(a.folders):
        sec, good = corner_section(i, folder)
        ok &= good
        lines += sec + [""]
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write("\n".join(lines))
    print(f"longfft: wrote {a.out}" + ("" if ok else " (with failed corners)"))
    return 0 if ok and a.sim_exit == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
