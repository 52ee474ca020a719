#!/usr/bin/env python3
"""Generates xschem/papavol_bias.sch and xschem/papavol_bias.sym (Papavol bias generator).

Run from anywhere: python3 scripts/gen_papavol_bias.py
Every device is placed on a grid and every pin gets a net label (lab_pin), so the
schematic has no drawn wires; beside each device a text gives the reason for its size.
Parallel copies are xschem vector instances (M[7:0]), which netlist as separate devices.
"""
import os

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELL = "papavol_bias"
PORTS = [("PD", "in"), ("IBN", "out"), ("IBP", "out"), ("BOK", "out"), ("VDD", "inout"), ("VSS", "inout")]

# ---- sizes (um) -------------------------------------------------------------------------
NU_W, NU_L = 8, 2        # NMOS unit (nfet_01v8_lvt): 0.5 uA at tt
PU_W, PU_L = 8, 2        # PMOS unit (pfet_01v8): 0.5 uA at tt
K = 8                    # beta-multiplier ratio (MN2 units / MN1 units)
KR = 4                   # units in the detectors' reduced replica of MN2: trip well under the settled current, robust to mismatch
MST_L = 8                # start-up pull-down length (4: IBN peaked at 19x after PD fell; 8: 11x)
NSD = 8                  # MN1 units in the start-up sense device MSD
NSU = 3                  # series 0.42/8 pfet_01v8_lvt units in the S pull-up
RU_W, RU_L = 2.85, 40    # res_high_po unit, about 5.4 kOhm at tt
NR = 30                  # units in series (R ~ 163 kOhm at tt)
NO_W, NO_L = 4, 8        # IBP mirror unit (nfet_01v8): long L for output resistance (DIBL)
NOUT = 8                 # output mirror ratio: 8 x 0.5 uA = 4 uA
LOG_NW, LOG_NL = 0.42, 0.15   # logic NMOS (nfet_01v8: 0.003 nA/um off at ff)
LOG_PW, LOG_PL = 0.42, 0.5    # logic PMOS (pfet_01v8 L 0.5: 0.0006 nA/um off at ff)


def nmos(name, d, g, s, w, l, why, model="nfet_01v8_lvt", b="VSS"):
    return dict(kind="nmos", name=name, model=model, pins=dict(D=d, G=g, S=s, B=b), W=w, L=l, why=why)


def pmos(name, d, g, s, w, l, why, model="pfet_01v8", b="VDD"):
    return dict(kind="pmos", name=name, model=model, pins=dict(D=d, G=g, S=s, B=b), W=w, L=l, why=why)


def res(name, p, m, w, l, why):
    return dict(kind="res", name=name, model="res_high_po", pins=dict(P=p, M=m, B="VSS"), W=w, L=l, why=why)


def vec(name, n):
    return f"{name}[{n-1}:0]" if n > 1 else name


def devices():
    d = []
    # --- beta multiplier core ---
    d.append(nmos("MN1", "VN", "VN", "VSS", NU_W, NU_L,
                  f"W/L {NU_W}/{NU_L} lvt, 1 unit: diode of the beta multiplier, 0.5 uA (weak/moderate inversion); L {NU_L}: matching, 0.02 nA/um off"))
    d.append(nmos(vec("MN2", K), "VP", "VN", "VS", NU_W, NU_L,
                  f"{K} units of MN1: K = {K}, dVgs = I*R sets I ~ n*VT*ln(K)/R, so gm tracks 1/R"))
    prev = "VS"
    for i in range(NR):
        nxt = "VSS" if i == NR - 1 else f"VR{i+1}"
        d.append(res(f"R{i}", prev, nxt, RU_W, RU_L,
                     f"res_high_po W {RU_W} L {RU_L}, unit {i+1} of {NR} in series: R sets I = 0.5 uA at tt") if i in (0, NR - 1) else
                 res(f"R{i}", prev, nxt, RU_W, RU_L, "same unit"))
        prev = nxt
    d.append(pmos("MP3", "VP", "VP", "VDD", PU_W, PU_L,
                  f"W/L {PU_W}/{PU_L} pfet_01v8, 1 unit: PMOS diode of the multiplier, 0.5 uA; standard device for PD leakage, L {PU_L} for output resistance"))
    d.append(pmos("MP4", "VN", "VP", "VDD", PU_W, PU_L, "1 unit: mirrors MN2's current into MN1"))
    # --- outputs ---
    d.append(pmos(vec("MP10", NOUT), "IBN", "VP", "VDD", PU_W, PU_L,
                  f"{NOUT} units: IBN = {NOUT} x 0.5 = 4 uA sourced; L {PU_L}: output compliance +-0.15 V within 2%"))
    d.append(pmos("MP5", "VNB", "VP", "VDD", PU_W, PU_L, "1 unit: copy of the multiplier current (0.5 uA) for the IBP mirror"))
    d.append(nmos("MN5", "VNB", "VNB", "VSS", NO_W, NO_L, f"W/L {NO_W}/{NO_L} nfet_01v8, 1 unit: diode for the IBP mirror, fed by MP5 so that IBP follows the PMOS (MN2) current like IBN", model="nfet_01v8"))
    d.append(nmos(vec("MN10", NOUT), "IBP", "VNB", "VSS", NO_W, NO_L,
                  f"{NOUT} units of MN5: IBP = 4 uA sunk; L {NO_L}: DIBL low enough for +-0.15 V compliance within 2%; standard nfet: less DIBL than lvt, 0.003 nA/um off in PD", model="nfet_01v8"))
    # --- start-up: a latch S/Q. S high (not started) -> MST pulls VP down. Once the reference runs,
    # MSD (gate VN) pulls S low and MPQ (a copy of the reference current) pulls Q high, which turns the
    # S pull-up MSU off: the latch flips to S low / Q high and holds there with no static current
    # (MSU off, MQN off, MSD and MPQ with zero Vds). PD presets S high and Q low; at power-up MCS
    # couples S to VDD and MCQ holds Q at VSS, so the latch starts in 'not started'.
    d.append(nmos("MST", "VP", "ST", "VSS", 0.42, MST_L,
                  f"W/L 0.42/{MST_L} nfet_01v8: start-up, pulls VP down while ST = S and not PD; L {MST_L} keeps the injection (and the output overshoot after PD falls) small; off in PD and once started", model="nfet_01v8"))
    d.append(nmos(vec("MSD", NSD), "S", "VN", "VSS", NU_W, NU_L,
                  f"{NSD} MN1 units (lvt {NU_W}/{NU_L}): {NSD} x 0.5 uA at the settled VN, several times the MSU pull-up at every corner, so S falls once the reference runs; zero Vds afterwards"))
    for k in range(NSU):
        d.append(pmos(f"MSU{k+1}", "S" if k == NSU - 1 else f"SU{k+1}", "Q", "VDD" if k == 0 else f"SU{k}", 0.42, 8,
                      f"W/L 0.42/8 pfet_01v8_lvt, {NSU} in series (L {8*NSU} in all): weak pull-up of S (about 1 uA at ff, estimate; under MSD's {NSD} x 0.5 uA) while Q is low; lvt so that it already pulls S up at VDD ~ 0.6 V at ss, -40 C (a pfet_01v8 stays off below ~1.3 V there and the latch started undefined); off (gate Q = VDD) once started, and in PD it has zero Vds (S held high): no leakage path" if k == 0 else f"series unit {k+1} of {NSU} of the S pull-up", model="pfet_01v8_lvt"))
    d.append(pmos("MPQ", "Q", "VP", "VDD", 2, PU_L,
                  f"W/L 2/{PU_L} pfet_01v8 (a quarter of an MP3 unit, ~0.12 uA): pulls Q high once the reference runs and holds it there with zero Vds; no current with VP at VDD (reference off or PD)"))
    d.append(nmos("MQN", "Q", "S", "VSS", 0.42, 1,
                  "W/L 0.42/1 nfet_01v8_lvt: holds Q low while S is high (uA against MPQ's ~0.12 uA copy of the start-up injection), latch feedback; lvt so that it holds Q low from low VDD in a slow ramp (MPQ's leakage raised Q with nfet_01v8); off once S is low, L 1: 0.02 nA/um", model="nfet_01v8_lvt"))
    d.append(nmos("MCS", "S", "VDD", "S", 4, 4,
                  "W/L 4/4 nfet_01v8 as a capacitor (~0.13 pF) from VDD to S: S follows VDD up at power-up, so the latch starts in 'not started' (S high)", model="nfet_01v8"))
    d.append(nmos("MCQ", "VSS", "Q", "VSS", 8, 8,
                  "W/L 8/8 nfet_01v8 as a capacitor (~0.5 pF) from Q to VSS: several times the MSU gates' coupling to VDD, so Q stays low while VDD ramps and MSU pulls S high at power-up", model="nfet_01v8"))
    d.append(nmos("MQP", "Q", "PD", "VSS", 0.42, 0.15, "0.42/0.15 nfet_01v8: PD pulls Q low (latch preset to 'not started')", model="nfet_01v8"))
    d.append(pmos("MSP5", "S", "PDB", "VDD", 0.42, 0.5, "0.42/0.5 pfet_01v8: PD pulls S high (latch preset); no current, MSD is off with VN at VSS"))
    # --- BOK detectors ---
    d.append(nmos(vec("MNR", KR), "VA", "VN", "VSR", NU_W, NU_L,
                  f"{KR} units (MN2 has {K}) on the same R: reduced replica fr(VN) of MN2's current, equal to f1(VN) (MN1) well under the settled current (weak inversion: ln4/ln8 = 67%): the detectors say 'the reference runs', with margin for mismatch (5 units, fr = 0.90 when settled, failed to trip in 2 of 6 mismatch draws at ss; 6 units never tripped). The 80% condition comes from the headroom check H (slow ramps) and the MPX/MCX delay (fast starts)"))
    prev = "VSR"
    for i in range(NR):
        nxt = "VSS" if i == NR - 1 else f"VQ{i+1}"
        d.append(res(f"RQ{i}", prev, nxt, RU_W, RU_L,
                     f"res_high_po W {RU_W} L {RU_L}: {NR} units = R, as under MN2") if i == 0 else
                 res(f"RQ{i}", prev, nxt, RU_W, RU_L, "same unit"))
        prev = nxt
    d.append(pmos("MPA", "VA", "VA", "VDD", PU_W, PU_L, f"W/L {PU_W}/{PU_L} pfet_01v8_lvt: diode taking the replica current fr(VN) (~0.4 uA); lvt (lower Vsg than MP3) keeps the replica saturated at a VDD where MN2 is already in triode, so C1/C2 catch a headroom-limited reference; PD paths through it cross an off nfet lvt L 2 or nfet_01v8", model="pfet_01v8_lvt"))
    d.append(pmos("MPB", "C1", "VA", "VDD", PU_W, PU_L, "lvt, 1 unit of MPA: pulls C1 up with fr(VN)", model="pfet_01v8_lvt"))
    d.append(nmos("MNB", "C1", "VN", "VSS", NU_W, NU_L,
                  "1 MN1 unit: pulls C1 down with f1(VN); C1 low once f1 > fr, i.e. the reference runs at well over half its settled current (unit devices only: same bins)"))
    d.append(pmos("MPC", "C2", "VA", "VDD", PU_W, PU_L, "lvt, 1 unit of MPA: pulls C2 up with fr(VN)", model="pfet_01v8_lvt"))
    d.append(nmos("MNC", "C2", "VNB", "VSS", NO_W, NO_L, "1 MN5 unit: pulls C2 down with the IBP-path current; C2 low once IBP's mirror carries more than fr(VN) (below settled with margin): checks the slow VNB node and MN2 out of triode at low VDD", model="nfet_01v8"))
    # --- hysteresis: once BOK is high, a quarter unit more pulls C1 and C2 down (trip at 1.25 x fr) ---
    d.append(nmos("MNBH", "C1H", "VN", "VSS", NU_W / 4, NU_L,
                  f"W/L {NU_W/4}/{NU_L} lvt, a quarter of an MN1 unit: with BOK high it adds 0.25 f1(VN) to MNB, so C1 sits firmly low (about 0.05 V) in the settled state: no mid-rail NOR input (with 5 replica units and no hysteresis C1/C2 sat at 0.4 to 0.55 V and the NOR drew about 1 uA at ff)"))
    d.append(nmos("MNBS", "C1", "BOK", "C1H", 0.42, 0.15, "0.42/0.15 nfet_01v8: hysteresis switch, on while BOK is high; off in PD (BOK low)", model="nfet_01v8"))
    d.append(nmos("MNCH", "C2H", "VNB", "VSS", NO_W / 2, NO_L * 2,
                  f"W/L {NO_W/2}/{NO_L*2} nfet_01v8 = a quarter of MN5's W/L: adds 0.25 of the IBP-path copy to MNC while BOK is high", model="nfet_01v8"))
    d.append(nmos("MNCS", "C2", "BOK", "C2H", 0.42, 0.15, "0.42/0.15 nfet_01v8: hysteresis switch, on while BOK is high", model="nfet_01v8"))
    # --- headroom check: H high while MN2's drain VP is low (MN2 in triode: supply too low for the core) ---
    d.append(pmos("MPH", "H", "VP", "VDD", 0.42, 8,
                  "W/L 0.42/8 pfet_01v8: 1/76 of an MP3 unit (~7 nA at tt, estimate): pulls H up; zero in PD (VP at VDD)"))
    d.append(nmos(vec("MNH", 2), "H", "VP", "VSS", NU_W, NU_L,
                  f"2 MN1 units (lvt {NU_W}/{NU_L}) with their gates at VP: sink more than I/76 once VP > VN - n*VT*ln(152) (0.14 to 0.2 V below VN), i.e. MN2's drain well above its source: in 100 us ramps BOK rises at 1.35 V tt, 1.56 V ss, 1.17 V ff (bias_startup). With 1 unit and I/32 the 100 us ramp at ss tripped at 1.59 V, 31 mV under 1.62 V; in PD on (VP at VDD), H low"))
    # --- power-down switches ---
    d.append(pmos("MSP1", "VP", "PDB", "VDD", 0.42, 0.5, "W/L 0.42/0.5 pfet_01v8: PD pulls VP to VDD (PMOS mirrors off); L 0.5: 0.0006 nA/um off"))
    d.append(pmos("MSP3", "VA", "PDB", "VDD", 0.42, 0.5, "0.42/0.5: PD pulls VA to VDD"))
    d.append(nmos("MSN1", "VN", "PD", "VSS", 0.42, 0.15, "0.42/0.15 nfet_01v8: PD pulls VN to VSS", model="nfet_01v8"))
    d.append(nmos("MSN2", "VNB", "PD", "VSS", 0.42, 0.15, "0.42/0.15 nfet_01v8: PD pulls VNB to VSS (IBP off)", model="nfet_01v8"))
    d.append(pmos("MSP2", "C1", "PDB", "VDD", 0.42, 0.5, "0.42/0.5: PD pulls C1 high"))
    d.append(pmos("MSP4", "C2", "PDB", "VDD", 0.42, 0.5, "0.42/0.5: PD pulls C2 high"))
    # --- logic (minimum width; PMOS L 0.5 for PD leakage) ---
    def inv(nm, a, y, why):
        d.append(pmos(nm + "P", y, a, "VDD", LOG_PW, LOG_PL, why))
        d.append(nmos(nm + "N", y, a, "VSS", LOG_NW, LOG_NL, "logic NMOS 0.42/0.15", model="nfet_01v8"))
    def nor(nm, ins, y, why, top="VDD"):
        for k, a in enumerate(ins):
            mid = y if k == len(ins) - 1 else f"{nm}_{k}"
            d.append(pmos(f"{nm}P{k}", mid, a, top, LOG_PW, LOG_PL, why if k == 0 else "NOR series PMOS"))
            top = mid
        for k, a in enumerate(ins):
            d.append(nmos(f"{nm}N{k}", y, a, "VSS", LOG_NW, LOG_NL, "NOR parallel NMOS", model="nfet_01v8"))
    inv("MI0", "PD", "PDB", "inverter PD -> PDB, PMOS 0.42/0.5 (L 0.5: PD leakage)")
    inv("MI1", "S", "SN", "inverter S -> SN")
    inv("MI2", "SN", "S2", "inverter SN -> S2 (clean S)")
    nor("MG", ["SN", "PD"], "ST", "NOR(SN,PD) -> ST = S and not PD")
    d.append(pmos("MPX", "XT", "VP", "VDD", 2, PU_L,
                  f"W/L 2/{PU_L} pfet_01v8, a quarter of an MP3 unit (~0.12 uA at tt, estimate): current source feeding the NOR5 pull-up, so X rises only while the reference current flows (no rise at all with VP at VDD: reference off, PD, low VDD) and slowly (MCX): BOK rises 0.4 to 0.7 us after PD falls (bias_startup, tt/ss/ff), after the currents have passed 80%; zero current once X is high or the NOR is off"))
    d.append(nmos("MCX", "VSS", "X", "VSS", 4, 4,
                  "W/L 4/4 nfet_01v8 as a capacitor (~0.13 pF) on X: with MPX's current, X rises in a few hundred ns (the delay of BOK after the detectors pass); the NOR NMOS discharge it in ns", model="nfet_01v8"))
    nor("MH", ["S2", "C1", "C2", "H", "PD"], "X", "NOR5(S2,C1,C2,H,PD) -> X: ok when started, both detectors low, headroom ok, not PD; PMOS 0.42/0.5 in series under the MPX current source", top="XT")
    inv("MI3", "X", "XB", "inverter X -> XB")
    inv("MO", "XB", "BOK", "BOK output inverter, drives one sky130_fd_sc_hd input (~2 fF)")
    return d


SYM = {"nmos": "sky130_fd_pr/{model}.sym", "pmos": "sky130_fd_pr/{model}.sym", "res": "sky130_fd_pr/res_high_po.sym"}
PINPOS = {"nmos": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
          "pmos": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
          "res": dict(P=(0, -30), M=(0, 30), B=(-20, 0))}


def attrs(dv):
    if dv["kind"] == "res":
        return f"name={dv['name']} W={dv['W']} L={dv['L']} model=res_high_po spiceprefix=X mult=1"
    w, l = dv["W"], dv["L"]
    return (f"name={dv['name']} W={w} L={l} nf=1 mult=1 "
            f"ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            f"as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model={dv['model']} spiceprefix=X")


def write_sch(devs):
    out = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {papavol_bias: self-biased beta-multiplier current reference with start-up, power-down and BOK. "
               "GENERATED by scripts/gen_papavol_bias.py - edit the script, not this file.} 0 -200 0 0 0.4 0.4 {}")
    lab = 0
    for i, (p, dirn) in enumerate(PORTS):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[dirn]
        out.append(f"C {{devices/{sym}.sym}} {i * 150} -100 0 0 {{name=p{i} lab={p}}}")
    cols = 4
    for k, dv in enumerate(devs):
        x = 200 + (k % cols) * 900
        y = 100 + (k // cols) * 200
        sym = SYM[dv["kind"]].format(model=dv["model"])
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs(dv)}}}")
        for pin, net in dv["pins"].items():
            px, py = PINPOS[dv["kind"]][pin]
            lab += 1
            flip = 1 if px < 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x+px} {y+py} 0 {flip} {{name=l{lab} sig_type=std_logic lab={net}}}")
        out.append(f"T {{{dv['name']}: {dv['why']}}} {x+90} {y-20} 0 0 0.15 0.15 {{}}")
    with open(os.path.join(ROOT, "xschem", CELL + ".sch"), "w") as f:
        f.write("\n".join(out) + "\n")


def write_sym():
    n = len(PORTS)
    out = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}",
           f"B 4 -80 -{n*10+10} 80 {n*10+10} {{}}"]
    for i, (p, dirn) in enumerate(PORTS):
        y = -n * 10 + i * 20 + 10
        if dirn == "in":
            out.append(f"B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={p} dir=in}}")
            out.append(f"L 4 -100 {y} -80 {y} {{}}")
            out.append(f"T {{{p}}} -75 {y-6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"B 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={p} dir={dirn}}}")
            out.append(f"L 4 80 {y} 100 {y} {{}}")
            out.append(f"T {{{p}}} 75 {y-6} 0 1 0.2 0.2 {{}}")
    out.append("T {@symname} 0 -" + str(n * 10 + 30) + " 0 0 0.25 0.25 {hcenter=true}")
    out.append("T {@name} 0 " + str(n * 10 + 15) + " 0 0 0.2 0.2 {hcenter=true}")
    with open(os.path.join(ROOT, "xschem", CELL + ".sym"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    devs = devices()
    write_sch(devs)
    write_sym()
    print(f"wrote xschem/{CELL}.sch ({len(devs)} device entries) and xschem/{CELL}.sym")
