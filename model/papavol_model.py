"""Papavol behavioural model"""
import json
import math
import sys

import numpy as np

CODES = 9                # codes 0000..1000
STEP_DB = 3.0            # nominal step between neighbouring codes
F0 = 1e3                 # signal frequency of the gain and THD rows
KB = 1.380649e-23        # Boltzmann constant, J/K
DIST_ORDER = 7           # distortion polynomial v^2 .. v^7
NOISE_BAND = (20.0, 20e3)


class ModelInputError(Exception):
    """A missing, garbled or impossible input to the model."""


# ---- inputs ----

def number(figures, name, where):
    """One finite number from a dict of figures."""
    if name not in figures:
        raise ModelInputError(f"{where}: figure '{name}' is missing")
    try:
        x = float(figures[name])
    except (TypeError, ValueError):
        raise ModelInputError(f"{where}: figure '{name}' is not a number: {figures[name]!r}") from None
    if not math.isfinite(x):
        raise ModelInputError(f"{where}: figure '{name}' is not finite: {figures[name]!r}")
    return x


def parse_figures(text):
    """'name = number' lines of an ngspice log (echo or print) as a dict of strings."""
    figures = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            figures[parts[0].strip()] = parts[1].strip()
    return figures


def table_file(path, columns, where):
    """A wrdata file as an array of `columns` columns, at least two rows, finite."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ModelInputError(f"{where}: cannot read {path}: {err}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ModelInputError(f"{where}: {path} has shape {data.shape}, expected N x {columns}")
    if not np.all(np.isfinite(data)):
        raise ModelInputError(f"{where}: {path} holds a value that is not finite")
    return data


# ---- the feedback network: string and tap selector ----

def fit_string(figures):
    """Each code's input and feedback impedances from the string bench (model_string.sp)."""
    where = "string bench"
    s = {"rin_ohm": [], "rf_ohm": [], "zin_ohm": [], "zf_ohm": []}
    for k in range(CODES):
        rin = number(figures, f"rin{k}", where)
        rf = number(figures, f"rf{k}", where)
        yin = complex(number(figures, f"yin_re{k}", where), number(figures, f"yin_im{k}", where))
        yf = complex(number(figures, f"yf_re{k}", where), number(figures, f"yf_im{k}", where))
        if rin <= 0 or rf <= 0 or yin.real <= 0 or yf.real <= 0:
            raise ModelInputError(f"{where}: code {k} has a resistance or admittance that is not positive")
        zin, zf = 1 / yin, 1 / yf
        s["rin_ohm"].append(rin)
        s["rf_ohm"].append(rf)
        s["zin_ohm"].append([zin.real, zin.imag])
        s["zf_ohm"].append([zf.real, zf.imag])
    return s


# ---- the amplifier ----

def open_loop(f, amp):
    """A(f) = A0 / prod(1 + j f / p_i): differential open-loop gain."""
    f = np.asarray(f, dtype=float)
    a = amp["a0"] * np.ones_like(f, dtype=complex)
    for p in amp["poles_hz"]:
        a = a / (1 + 1j * f / p)
    return a


def fit_open_loop(f, a, f_max=1e6, poles=2):
    """A0 and poles fitted to A(f) up to f_max by Gauss-Newton on log A (magnitude and phase)."""
    f = np.asarray(f, dtype=float)
    a = np.asarray(a, dtype=complex)
    sel = f <= f_max
    if sel.sum() < 2 * (poles + 1) or np.any(a[sel] == 0):
        raise ModelInputError("amplifier bench: too few AC points to fit the open-loop gain")
    fs, la = f[sel], np.log(a[sel])
    # start: A0 from the lowest point, p1 where |A| has fallen by 3 dB, others at 10 MHz
    a0 = abs(a[sel][0])
    below = np.nonzero(np.abs(a[sel]) < a0 / math.sqrt(2))[0]
    p1 = fs[below[0]] if len(below) else fs[-1]
    x = np.log([a0, p1] + [1e7 * 3 ** i for i in range(poles - 1)])

    def resid(x):
        m = -np.log(1 + 1j * fs[:, None] / np.exp(x[1:])[None, :]).sum(axis=1) + x[0]
        r = m - la
        return np.concatenate([r.real, r.imag])

    for _ in range(50):
        r = resid(x)
        jac = np.empty((len(r), len(x)))
        for j in range(len(x)):
            dx = np.zeros(len(x))
            dx[j] = 1e-7
            jac[:, j] = (resid(x + dx) - r) / 1e-7
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        x = x + step
        if np.max(np.abs(step)) < 1e-10:
            break
    amp = {"a0": float(np.exp(x[0])), "poles_hz": sorted(float(p) for p in np.exp(x[1:]))}
    err = open_loop(fs, amp) / a[sel]
    band = (fs >= 100) & (fs <= 20e3)
    amp["fit_err_db"] = float(np.max(np.abs(20 * np.log10(np.abs(err[band])))))
    amp["fit_err_deg"] = float(np.max(np.abs(np.degrees(np.angle(err[band])))))
    return amp


def noise_density(f, amp):
    """Input-referred amplifier noise e_n(f), V/sqrt(Hz), log-log between the bench's points."""
    fn = np.asarray(amp["noise_f_hz"], dtype=float)
    en = np.asarray(amp["noise_en_v"], dtype=float)
    return np.exp(np.interp(np.log(f), np.log(fn), np.log(en)))


# ---- closed loop ----

def network(m, code):
    """Input and feedback impedances of a code at 1 kHz, the source resistance in series with the input."""
    s = m["string"]
    zin = complex(*s["zin_ohm"][code]) + m["rs_ohm"]
    zf = complex(*s["zf_ohm"][code])
    return zin, zf


def loop_gain(m, code, f):
    """T = A(f) * beta, beta = Zin / (Zin + Zf) (the network's 1 kHz impedances)."""
    zin, zf = network(m, code)
    return open_loop(f, m["amp"]) * zin / (zin + zf)


def gain(m, code, f=F0):
    """G = Zf / Zin * 1 / (1 + 1 / (A beta)): differential gain, magnitude of the inverting side's."""
    zin, zf = network(m, code)
    return zf / zin / (1 + 1 / loop_gain(m, code, f))


def gains_db(m):
    return [float(20 * np.log10(abs(gain(m, k)))) for k in range(CODES)]


def step_errors(g_db):
    """Signed step errors G_k - G_(k+1) - 3 dB, k = 0..7."""
    if len(g_db) != CODES:
        raise ModelInputError(f"step errors: {len(g_db)} gains given, expected {CODES}")
    return [g_db[k] - g_db[k + 1] - STEP_DB for k in range(CODES - 1)]


def worst(values):
    """Largest magnitude of a list (the value, not its index)."""
    if not values:
        raise ModelInputError("worst: no values")
    return max(abs(v) for v in values)


def step_agreement(model_err, ref_err):
    """Largest |model step error - transistor step error| over the steps."""
    if len(model_err) != len(ref_err):
        raise ModelInputError(f"step agreement: {len(model_err)} model steps against {len(ref_err)} reference steps")
    return worst([a - b for a, b in zip(model_err, ref_err)])


# ---- offset and noise ----

def offset_out_mv(m, code=0):
    """Output offset = input-referred offset * noise gain (1 + Rf / Rin)."""
    s = m["string"]
    return abs(m["amp"]["vos_in_uv"]) * 1e-3 * (1 + s["rf_ohm"][code] / s["rin_ohm"][code])


def noise_out_density(m, code, f):
    """Differential output noise density, V/sqrt(Hz): e_n * (1 + Rf/Rin), and each side's string,
    4kT Rf (1 + Rf/Rin) (Rin's noise through the gain Rf/Rin, Rf's own). Source noise excluded."""
    s = m["string"]
    rin, rf = s["rin_ohm"][code], s["rf_ohm"][code]
    ng = 1 + rf / rin
    kt4 = 4 * KB * (m["corner"]["temp"] + 273.15)
    amp = (noise_density(f, m["amp"]) * ng) ** 2
    string = 2 * kt4 * rf * ng
    return np.sqrt(amp + string)


def noise_uvrms(m, code=0, band=NOISE_BAND):
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    s = noise_out_density(m, code, f) ** 2
    return float(1e6 * math.sqrt(np.trapezoid(s, f)))


# ---- distortion ----

def cos_power(n, k):
    """Amplitude of cos(k x) in cos(x)^n."""
    if k > n or (n - k) % 2:
        return 0.0
    c = math.comb(n, (n - k) // 2) / 2 ** (n - 1)
    return c / 2 if k == 0 else c


def record_harmonics(t, v, f0=F0, kmax=9):
    """Phasors of harmonics 1..kmax over a record of whole periods, each referred to the fundamental's
    phase (harmonic k of a memoryless curvature has phase 0 or 180 degrees)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    periods = (t[-1] - t[0] + (t[1] - t[0])) * f0
    if len(t) < 64 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ModelInputError(f"distortion: the record holds {periods:.4f} periods, not a whole number")
    th = 2 * np.pi * f0 * (t - t[0])
    c = np.array([2 * np.mean(v * np.exp(-1j * k * th)) for k in range(1, kmax + 1)])
    if abs(c[0]) == 0:
        raise ModelInputError("distortion: the record has no fundamental")
    ph = np.angle(c[0])
    return c * np.exp(-1j * np.arange(1, kmax + 1) * ph)


def fit_distortion(h, m, code=0):
    """Output-referred open-loop curvature p(v) = b2 v^2 + ... + b7 v^7 from the closed-loop harmonics h
    (h[0] the fundamental): the loop divides harmonic k by |1 + T(k f0)|, so p's harmonic k at the
    record's level is |h_k| |1 + T(k f0)|, signed as the in-phase part of h_k."""
    v1 = abs(h[0])
    d = {}
    for k in range(2, DIST_ORDER + 1):
        t = loop_gain(m, code, k * F0)
        sign = -1.0 if h[k - 1].real < 0 else 1.0
        d[k] = sign * abs(h[k - 1]) * abs(1 + t)
    # triangular: harmonic k comes from v^n with n >= k, n - k even
    b = {}
    for n in range(DIST_ORDER, 1, -1):
        rest = sum(b[j] * v1 ** j * cos_power(j, n) for j in range(n + 1, DIST_ORDER + 1))
        b[n] = (d[n] - rest) / (v1 ** n * cos_power(n, n))
    thd_rec = 10 * np.log10(np.sum(np.abs(h[1:]) ** 2)) - 20 * np.log10(v1)
    return {"v_fit": float(v1), "b": [float(b[n]) for n in range(2, DIST_ORDER + 1)],
            "record_thd_db": float(thd_rec),
            "record_h_db": [float(20 * np.log10(max(abs(x), 1e-300) / v1)) for x in h[1:]]}


def harmonics(m, code=0, v_peak=1.0):
    """Amplitudes of harmonics 2..7 at the output for a fundamental of v_peak (differential)."""
    b = m["distortion"]["b"]
    out = []
    for k in range(2, DIST_ORDER + 1):
        dk = sum(b[n - 2] * v_peak ** n * cos_power(n, k) for n in range(2, DIST_ORDER + 1))
        out.append(abs(dk) / abs(1 + loop_gain(m, code, k * F0)))
    return out


def thd_db(m, code=0, v_peak=1.0):
    h = np.array(harmonics(m, code, v_peak))
    return float(10 * np.log10(max(np.sum(h ** 2), 1e-300)) - 20 * np.log10(v_peak))


# ---- the model as a whole ----

def check_params(m):
    """The parameter set has every part the model reads."""
    try:
        for key in ("corner", "rs_ohm", "string", "amp", "distortion"):
            if key not in m:
                raise ModelInputError(f"parameters: '{key}' is missing")
        float(m["corner"]["temp"])
        for key in ("rin_ohm", "rf_ohm", "zin_ohm", "zf_ohm"):
            if len(m["string"][key]) != CODES:
                raise ModelInputError(f"parameters: string '{key}' has {len(m['string'][key])} codes, expected {CODES}")
        for key in ("a0", "poles_hz", "vos_in_uv", "noise_f_hz", "noise_en_v"):
            if key not in m["amp"]:
                raise ModelInputError(f"parameters: amp '{key}' is missing")
        if m["amp"]["a0"] <= 0 or any(p <= 0 for p in m["amp"]["poles_hz"]):
            raise ModelInputError("parameters: the open-loop gain and its poles must be positive")
        if len(m["distortion"]["b"]) != DIST_ORDER - 1:
            raise ModelInputError(f"parameters: distortion 'b' needs {DIST_ORDER - 1} coefficients")
        vals = [m["rs_ohm"], m["amp"]["a0"], m["amp"]["vos_in_uv"], *m["amp"]["poles_hz"], *m["distortion"]["b"],
                *m["amp"]["noise_en_v"], *m["string"]["rin_ohm"], *m["string"]["rf_ohm"]]
        if not all(math.isfinite(float(v)) for v in vals):
            raise ModelInputError("parameters: a value is not finite")
    except (KeyError, TypeError, ValueError) as err:
        raise ModelInputError(f"parameters: missing or garbled entry ({err!r})") from None
    return m


def load_params(path):
    try:
        with open(path) as fh:
            m = json.load(fh)
    except OSError as err:
        raise ModelInputError(f"cannot read {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise ModelInputError(f"{path} is not valid JSON: {err}") from None
    if not isinstance(m, dict):
        raise ModelInputError(f"{path}: parameters must be a JSON object")
    return check_params(m)


def figures(m):
    """The model's own figures."""
    g = gains_db(m)
    se = step_errors(g)
    return {"gains_db": g, "step_err_db": se, "step_err_max_db": worst(se),
            "offset_mv": offset_out_mv(m, 0), "noise_uvrms": noise_uvrms(m, 0),
            "thd_db": thd_db(m, 0, 1.0),
            "loop_gain_1k_db": float(20 * np.log10(abs(loop_gain(m, 0, F0))))}


def table(m, ref_g_db=None):
    """The model's table as Markdown lines: gain and step error per code, offset, noise, THD."""
    fg = figures(m)
    c = m["corner"]
    amp = m["amp"]
    lines = [f"Papavol model at {c.get('name', '?')} ({c.get('process', '?')}, {c.get('vdd', '?')} V, {c['temp']} C)", ""]
    head = "| code | gain, dB | step to next, dB | step error, dB | noise, uVrms | THD at 2 Vpp out, dB |"
    sep = "|---|---|---|---|---|---|"
    if ref_g_db is not None:
        rse = step_errors(ref_g_db)
        head += " transistors: gain, dB | transistors: step error, dB |"
        sep += "---|---|"
    lines += [head, sep]
    for k in range(CODES):
        code = format(k, "04b")
        step = f"{fg['gains_db'][k] - fg['gains_db'][k + 1]:.4f}" if k < CODES - 1 else ""
        err = f"{fg['step_err_db'][k]:+.4f}" if k < CODES - 1 else ""
        row = f"| {code} | {fg['gains_db'][k]:.4f} | {step} | {err} | {noise_uvrms(m, k):.2f} | {thd_db(m, k, 1.0):.1f} |"
        if ref_g_db is not None:
            rerr = f"{rse[k]:+.4f}" if k < CODES - 1 else ""
            row += f" {ref_g_db[k]:.4f} | {rerr} |"
        lines.append(row)
    lines += ["",
              f"- step error, largest: {fg['step_err_max_db']:.4f} dB",
              f"- open loop: A0 {20 * math.log10(amp['a0']):.2f} dB, poles "
              + ", ".join(f"{p:.4g} Hz" for p in amp["poles_hz"])
              + f"; loop gain at 1 kHz, code 0000: {fg['loop_gain_1k_db']:.2f} dB",
              f"- offset at code 0000: {fg['offset_mv']:.4g} mV (input-referred {amp['vos_in_uv']:.4g} uV)",
              f"- noise at code 0000, 20 Hz to 20 kHz: {fg['noise_uvrms']:.2f} uVrms (amplifier "
              f"{1e9 * float(noise_density(1e3, amp)):.1f} nV/rtHz at 1 kHz)",
              f"- THD at code 0000, 2 Vpp out: {fg['thd_db']:.2f} dB; distortion polynomial b2..b7 = "
              + ", ".join(f"{b:.4g}" for b in m["distortion"]["b"]) + " (V^1-n)"]
    if ref_g_db is not None:
        lines.append(f"- agreement with the transistors, largest step-error difference: "
                     f"{step_agreement(fg['step_err_db'], rse):.5f} dB")
    return lines


def main(argv):
    if len(argv) != 3 or argv[1] != "table":
        print("usage: papavol_model.py table PARAMS.json", file=sys.stderr)
        return 2
    try:
        m = load_params(argv[2])
        ref = m.get("reference", {}).get("gains_db")
        print("\n".join(table(m, ref)))
    except ModelInputError as err:
        print(f"papavol_model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
