#!/usr/bin/env python3
"""Generates xschem/papavol_amp.sch and xschem/papavol_amp.sym (Papavol amplifier cell).

Every device is placed on a grid and wired by net labels (lab_pin) on each of its pins; a text
beside each device gives the reason for its size.  Run: python3 scripts/gen_papavol_amp.py
Port order (docs/interfaces.md): VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS.
"""
import os, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# output folder of the .sch/.sym (default xschem/; a scratch folder for trial sizes)
XDIR = os.environ.get("PAPAVOL_AMP_XDIR", os.path.join(ROOT, "xschem"))
PORTS = [("VIP", "in"), ("VIN", "in"), ("OUTP", "out"), ("OUTN", "out"), ("IBN", "in"),
         ("IBP", "in"), ("PD", "in"), ("SHORT", "in"), ("VDD", "inout"), ("VSS", "inout")]

# ---------------------------------------------------------------- sizes (um) -----------------
P = dict(
    # input pairs (strong/moderate inversion; p pair L 0.5 for headroom at ss)
    WN=40, LN=2, WP=120, LP=0.5, RDEG_L=42, RDEGP_L=0, RDEG_W=2.85,           # RDEG_L>0: source degeneration (res_high_po W 0.35 L)
    WSWP=40, WSWN=40,                               # current-switch devices
    # ladder: NLAD units of res_high_po W 0.35, taps (from VSS) for VRN, VCMREF, VRP
    NLAD=40, LLAD=30, TRN=17, TCM=20, TRP=23,
    # output stage
    WPO=24, LPO=1, WNO=10, LNO=0.5,
    WPAB=24, LPAB=1, WNAB=3.5, LNAB=0.5, QAB=24,        # QAB: output device / class-AB replica size ratio x2 (sets the quiescent current)
    # compensation / feedback capacitors (MIM side, um)
    CCT=36, CCB=36, CF=27,
    # CMFB sense resistors (res_high_po W 0.35 length)
    LRCM=200,
    WSH_N=10, WSH_P=20, WCPD=0.42, LCPD=0.85, WCM=2, LCM=2, WPS=480, CCM=12, WPK=320, WNK=40, LK=2, LCND=2.6, WNS=144, LNS=8, RNS_L=0, RNSD_L=32, ICM=12, LPS=4,
)
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = float(v)

devs = []   # (symbol, name, {pin: net}, {param}, comment)

def fet(kind, name, d, g, s, b, w, l, why):
    sym = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8", "pl": "pfet_01v8_lvt"}[kind]
    devs.append((sym, name, dict(D=d, G=g, S=s, B=b),
                 dict(W=w, L=l, nf=1, mult=1, model=sym, spiceprefix="X"), why))

def res(name, p, m, b, l, why, w=0.35):
    devs.append(("res_high_po", name, dict(P=p, M=m, B=b),
                 dict(W=w, L=l, model="res_high_po", spiceprefix="X", mult=1), why))

def mim(name, a, b, w, l, why):
    devs.append(("cap_mim_m3_1", name, dict(c0=a, c1=b),
                 dict(W=w, L=l, MF=1, model="cap_mim_m3_1", spiceprefix="X"), why))

# ---------------------------------------------------------------- logic ------------------------
fet("p", "MIPD_P", "PDB", "PD", "VDD", "VDD", 1, 0.5, "PD inverter; L 0.5 std pfet: leaks <0.001 nA in PD")
fet("n", "MIPD_N", "PDB", "PD", "VSS", "VSS", 0.5, 0.5, "PD inverter")
fet("p", "MISH_P", "SHB", "SHORT", "VDD", "VDD", 1, 0.5, "local SHORT inverter")
fet("n", "MISH_N", "SHB", "SHORT", "VSS", "VSS", 0.5, 0.5, "local SHORT inverter")
fet("nl", "MSH_N", "OUTP", "SHORT", "OUTN", "VSS", P["WSH_N"], 0.15, "SHORT switch n side: lvt for low Vt at ss, conducts at low CM; no VDD across it")
fet("pl", "MSH_P", "OUTP", "SHB", "OUTN", "VDD", P["WSH_P"], 0.35, "SHORT switch p side: conducts at high CM; <=6k over CM with the n side")

# ---------------------------------------------------------------- bias -------------------------
fet("n", "MNB", "IBN", "IBN", "VSS", "VSS", 6, 2, "IBN diode: 4 uA at Vov ~0.1 V; L 2 for mirror accuracy; unit of all NMOS sources")
fet("n", "MNB_PD", "IBN", "PD", "VSS", "VSS", 1, 0.5, "PD: NMOS bias gate to VSS")
fet("p", "MPB", "IBP", "IBP", "VDD", "VDD", 12, 2, "IBP diode: 4 uA at Vov ~0.15 V; unit of all PMOS sources")
fet("p", "MPB_PD", "IBP", "PDB", "VDD", "VDD", 1, 0.5, "PD: PMOS bias gate to VDD")
# folding-sink bias: own diode with 6x the sinks' degeneration resistance
if P["RNS_L"] > 0:
    fet("p", "MPNSB", "NSB", "IBP", "VDD", "VDD", 12, 2, "4 uA into the folding-sink diode")
    fet("n", "MNSD", "NSB", "NSB", "NSD", "VSS", P["WNS"] / 6, P["LNS"], "folding-sink diode, 1/6 of MNS")
    res("RNSD", "NSD", "VSS", "VSS", P["RNSD_L"], "6x the sink degeneration (1:6 degenerated mirror)")
    fet("n", "MNSB_PD", "NSB", "PD", "VSS", "VSS", 1, 0.5, "PD: folding-sink gate to VSS")
elif P["LNS"] != 2:
    fet("p", "MPNSB", "NSB", "IBP", "VDD", "VDD", 12, 2, "4 uA into the folding-sink diode")
    fet("n", "MNSD", "NSB", "NSB", "VSS", "VSS", P["WNS"] / 6, P["LNS"], "folding-sink diode, 1/6 of MNS at the same L (the sinks are longer than the IBN diode)")
    fet("n", "MNSB_PD", "NSB", "PD", "VSS", "VSS", 1, 0.5, "PD: folding-sink gate to VSS")
# cascode gate biases
fet("n", "MNCPS", "VCP", "IBN", "VSS", "VSS", 3, 2, "2 uA into the VCP diode")
fet("pl", "MCPD", "VCP", "VCP", "VDD", "VDD", P["WCPD"], P["LCPD"], "VCP diode (lvt like MPK) W/L 0.42/%g at low density: folding source Vsd ~0.2 V (its gds sets the gain with the n pair at 4I, R7), p cascode saturated at ff" % P["LCPD"])
fet("p", "MCP_PD", "VCP", "PDB", "VDD", "VDD", 1, 0.5, "PD: VCP to VDD")
fet("p", "MPCNS", "VCN", "IBP", "VDD", "VDD", 6, 2, "2 uA into the VCN diode")
fet("n", "MCND", "VCN", "VCN", "VSS", "VSS", 0.42, P["LCND"], "VCN diode W/L 0.42/%g: folding sink Vds ~0.2-0.3 V, leaves the n cascode ~0.1 V above Vdsat at ff (THD, R7)" % P["LCND"])
fet("n", "MCN_PD", "VCN", "PD", "VSS", "VSS", 1, 0.5, "PD: VCN to VSS")
# ladder: VDD/2 reference and current-switch references
fet("p", "MPLAD", "LT", "PD", "VDD", "VDD", 2, 0.5, "ladder enable: off in PD (std pfet L 0.5, low leakage)")
nl = int(P["NLAD"])
taps = {int(P["TRN"]): "VRN", int(P["TCM"]): "VCMREF", int(P["TRP"]): "VRP"}
for i in range(nl):
    lo = "VSS" if i == 0 else taps.get(i, "LAD%d" % i)
    hi = "LT" if i == nl - 1 else taps.get(i + 1, "LAD%d" % (i + 1))
    res("RLAD%d" % i, hi, lo, "VSS", P["LLAD"], "ladder unit (%d units, ~1.5 uA): VRN/VCMREF/VRP taps track VDD" % nl)

# ---------------------------------------------------------------- input stage ------------------
NS, PS = ("TN", "TP")
if P["RDEG_L"] > 0:
    NS1, NS2, PS1, PS2 = "SN1", "SN2", "SP1", "SP2"
    wd = P["RDEG_W"]
    res("RDN1", "SN1", "TN", "VSS", P["RDEG_L"], "n pair source degeneration ~5 kOhm (gm*Rs ~0.5-0.7: flattens the hand-over bump of the larger pairs); W 2.85 for matching (contact-head mismatch)", wd)
    res("RDN2", "SN2", "TN", "VSS", P["RDEG_L"], "n pair source degeneration", wd)
    res("RDP1", "TP", "SP1", "VSS", P["RDEGP_L"] or P["RDEG_L"], "p pair source degeneration", wd)
    res("RDP2", "TP", "SP2", "VSS", P["RDEGP_L"] or P["RDEG_L"], "p pair source degeneration", wd)
else:
    NS1 = NS2 = "TN"; PS1 = PS2 = "TP"
fet("nl", "MN1", "FT_P", "VIP", NS1, NS1, P["WN"], P["LN"], "n pair W/L %g/%g (deep n-well, body to source TN): area for offset (sigma Vt ~0.7 mV), gm balanced with the p pair for gm flatness" % (P["WN"], P["LN"]))
fet("nl", "MN2", "FT_N", "VIN", NS2, NS2, P["WN"], P["LN"], "n pair, body to source TN (deep n-well)")
fet("pl", "MP1", "FB_P", "VIP", PS1, PS1, P["WP"], P["LP"], "p pair lvt W/L %g/%g: L 0.5 for low Vt at ss (R1); W for offset (pfet lvt Avt 10.9 mV um: sigma Vt ~1.4 mV), body to source TP" % (P["WP"], P["LP"]))
fet("pl", "MP2", "FB_N", "VIN", PS2, PS2, P["WP"], P["LP"], "p pair lvt, body to source TP")
fet("n", "MNT", "TN", "IBN", "VSS", "VSS", 12, 2, "n tail 8 uA (2 units), Vds >= 0.1 V")
fet("p", "MPT", "TP", "IBP", "VDD", "VDD", 24, 2, "p tail 8 uA (2 units)")
fet("pl", "MSWP", "NSW", "VRP", "TP", "TP", P["WSWP"], P["LP"], "current switch: steers the p tail into the 1:3 NMOS mirror above VRP")
fet("n", "MNM0", "NSW", "NSW", "NMS0", "VSS", 12, 2, "1:3 mirror diode (unit)")
fet("n", "MNLIM0", "NMS0", "IBN", "VSS", "VSS", 16, 2, "replica of MNLIM at the same density: the mirror keeps 1:3")
for i in range(3):
    fet("n", "MNM%d" % (i + 1), "TN", "NSW", "NMS", "VSS", 12, 2, "1:3 mirror output unit %d: adds 3I to the n tail" % (i + 1))
fet("n", "MNLIM", "NMS", "IBN", "VSS", "VSS", 48, 2, "limits the added n-tail current to 4I: breaks the two-switch latch (both switches on)")
fet("n", "MNSW_PD", "NSW", "PD", "VSS", "VSS", 1, 0.5, "PD: mirror gate to VSS")
fet("nl", "MSWN", "PSW", "VRN", "TN", "TN", P["WSWN"], P["LN"], "current switch (deep n-well with the n pair): steers the n tail into the 1:3 PMOS mirror below VRN")
fet("p", "MPM0", "PSW", "PSW", "PMS0", "VDD", 24, 2, "1:3 mirror diode (unit)")
fet("p", "MPLIM0", "PMS0", "IBP", "VDD", "VDD", 32, 2, "replica of MPLIM at the same density: the mirror keeps 1:3")
for i in range(3):
    fet("p", "MPM%d" % (i + 1), "TP", "PSW", "PMS", "VDD", 24, 2, "1:3 mirror output unit %d: adds 3I to the p tail" % (i + 1))
fet("p", "MPLIM", "PMS", "IBP", "VDD", "VDD", 96, 2, "limits the added p-tail current to 4I: breaks the two-switch latch")
fet("p", "MPSW_PD", "PSW", "PDB", "VDD", "VDD", 1, 0.5, "PD: mirror gate to VDD")

# ---------------------------------------------------------------- summing + output, per side ---
for s in ("P", "N"):
    out = "OUT" + s
    fet("p", "MPS_" + s, "FT_" + s, "CMC", "VDD", "VDD", P["WPS"], P["LPS"], "folding source 24 uA (2I + cascode), CMFB-controlled: range 0..48 uA; W/L %g/%g: long for offset (Vt-mismatch share ~1/L at fixed W/L; its gm is ~3x the input gm), flicker noise and output resistance" % (P["WPS"], P["LPS"]))
    fet("pl", "MPK_" + s, "A_" + s, "VCP", "FT_" + s, "VDD", P["WPK"], P["LK"], "p cascode lvt W/L %g/%g: low Vsg and Vdsat keep it saturated at ff (A node near VDD, up to 54 uA with the n pair at 4I); L 2: fast enough for the Ahuja compensation path (L 4 cost 30 deg)" % (P["WPK"], P["LK"]))
    if P["RNS_L"] > 0:
        fet("n", "MNS_" + s, "FB_" + s, "NSB", "NS_" + s, "VSS", P["WNS"], P["LNS"], "folding sink 24 uA (6x its degenerated diode MNSD): 2I plus the cascode current (R7)")
        res("RNS_" + s, "NS_" + s, "VSS", "VSS", P["RNS_L"], "folding-sink degeneration ~5 kOhm (gm*R ~2): cuts the sink's flicker noise and Vt-mismatch share by ~3x; W 2.85 for matching", 2.85)
    elif P["LNS"] != 2:
        fet("n", "MNS_" + s, "FB_" + s, "NSB", "VSS", "VSS", P["WNS"], P["LNS"], "folding sink 24 uA (6x its diode MNSD): 2I plus the cascode current (R7); L %g for offset and flicker noise (Vt-mismatch share ~1/L at fixed W/L)" % P["LNS"])
    else:
        fet("n", "MNS_" + s, "FB_" + s, "IBN", "VSS", "VSS", P["WNS"], P["LNS"], "folding sink 24 uA (6 units of the IBN diode): 2I plus the cascode current (R7)")
    fet("n", "MNK_" + s, "B_" + s, "VCN", "FB_" + s, "VSS", P["WNK"], P["LK"], "n cascode W/L %g/%g: output resistance (DC gain); L 2 keeps the Ahuja path fast" % (P["WNK"], P["LK"]))
    fet("pl", "MPAB_" + s, "B_" + s, "VABP", "A_" + s, "A_" + s, P["WPAB"], P["LPAB"], "class-AB control (floating current source) p half; lvt L 1: VDD across it in PD (1.2 nA/um); own n-well, body to source (low Vt for the ss stack)")
    fet("nl", "MNAB_" + s, "A_" + s, "VABN", "B_" + s, "B_" + s, P["WNAB"], P["LNAB"], "class-AB control n half; deep n-well, body to source (low Vt for the ss stack)")
    fet("pl", "MPO_" + s, out, "A_" + s, "VDD", "VDD", P["WPO"], P["LPO"], "output PMOS: lvt L 1 (1.2 nA/um leakage at ff); >150 uA at ss")
    fet("nl", "MNO_" + s, out, "B_" + s, "VSS", "VSS", P["WNO"], P["LNO"], "output NMOS lvt: low Vgs leaves room for the class-AB control at ss; L 0.5 for PD leakage")
    fet("p", "MA_PD_" + s, "A_" + s, "PDB", "VDD", "VDD", 1, 0.5, "PD: output PMOS gate to VDD")
    fet("n", "MB_PD_" + s, "B_" + s, "PD", "VSS", "VSS", 1, 0.5, "PD: output NMOS gate to VSS")
    mim("CCT_" + s, out, "FT_" + s, P["CCT"], P["CCT"], "cascode (Ahuja) compensation into the folding node")
    mim("CCB_" + s, out, "FB_" + s, P["CCB"], P["CCB"], "cascode (Ahuja) compensation into the folding node")
mim("CF_P", "OUTN", "VIP", P["CF"], P["CF"], "Cf OUTN->VIP ~1.5 pF: cancels input+string C at 0 dB; 1/(2 pi 200k Cf) > 300 kHz")
mim("CF_N", "OUTP", "VIN", P["CF"], P["CF"], "Cf OUTP->VIN")

# class-AB bias (translinear loops, shared)
fet("pl", "MPD1", "X1", "X1", "VDD", "VDD", P["WPO"] * 2 / P["QAB"], P["LPO"], "replica of MPO at 2/%g the size: sets the output quiescent current (~27 uA at tt: output-stage gain into 10 kOhm, loop gain at 1 kHz for THD at ff)" % P["QAB"])
fet("pl", "MPD2", "VABP", "VABP", "X1", "X1", P["WPAB"] / 5, P["LPAB"], "replica of MPAB at 1/5 the size")
fet("n", "MABS_N", "VABP", "IBN", "VSS", "VSS", 3, 2, "2 uA bias sink")
fet("p", "MABP_PD", "VABP", "PDB", "VDD", "VDD", 1, 0.5, "PD: VABP to VDD")
fet("nl", "MND1", "Y1", "Y1", "VSS", "VSS", max(0.42, P["WNO"] * 2 / P["QAB"]), P["LNO"], "replica of MNO (lvt) at 2/%g" % P["QAB"])
fet("nl", "MND2", "VABN", "VABN", "Y1", "Y1", max(0.42, P["WNAB"] / 5), P["LNAB"], "replica of MNAB at 1/5")
fet("p", "MABS_P", "VABN", "IBP", "VDD", "VDD", 6, 2, "2 uA bias source")
fet("n", "MABN_PD", "VABN", "PD", "VSS", "VSS", 1, 0.5, "PD: VABN to VSS")

# ---------------------------------------------------------------- CMFB -------------------------
res("RCM_P", "OUTP", "CMS", "VSS", P["LRCM"], "CM sense resistor")
res("RCM_N", "OUTN", "CMS", "VSS", P["LRCM"], "CM sense resistor")
if P["CCM"] > 0:
    mim("CCM_P", "OUTP", "CMS", P["CCM"], P["CCM"], "CM sense feed-forward capacitor: phase lead in the CM loop")
    mim("CCM_N", "OUTN", "CMS", P["CCM"], P["CCM"], "CM sense feed-forward capacitor")
fet("nl", "MCM1", "CMC", "CMS", "TCM", "VSS", P["WCM"], P["LCM"], "CMFB pair (CM sense side); small W/L: low CM-loop gain for stability in mute at ff")
fet("nl", "MCM2", "CMD", "VCMREF", "TCM", "VSS", P["WCM"], P["LCM"], "CMFB pair (VDD/2 reference side)")
fet("n", "MCMT", "TCM", "IBN", "VSS", "VSS", 1.5 * P["ICM"], 2, "CMFB tail %g uA" % P["ICM"])
fet("p", "MCD1", "CMC", "CMC", "VDD", "VDD", P["WPS"] * P["ICM"] / 48, P["LPS"], "CMFB diode; folding sources are 48/ICM = 4x its size: 0..48 uA = +-3I per side around 24 uA")
fet("p", "MCD2", "CMD", "CMD", "VDD", "VDD", P["WPS"] * P["ICM"] / 48, P["LPS"], "CMFB dummy load")
fet("p", "MCMC_PD", "CMC", "PDB", "VDD", "VDD", 1, 0.5, "PD: CMC to VDD")
fet("p", "MCMD_PD", "CMD", "PDB", "VDD", "VDD", 1, 0.5, "PD: CMD to VDD")

# ---------------------------------------------------------------- write ------------------------
PINPOS = {
    "nfet": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pfet": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
    "res": dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    "cap": dict(c0=(0, -30), c1=(0, 30)),
}

def fmt(v):
    if isinstance(v, float):
        return ("%.4f" % v).rstrip("0").rstrip(".")
    return str(v)

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {papavol_amp: GENERATED by scripts/gen_papavol_amp.py -- edit the generator, not this file.\n"
             "Devices are wired by net labels. MIM capacitors: sky130_fd_pr__cap_mim_m3_1.} 0 -300 0 0 0.5 0.5 {}")
for i, (n, d) in enumerate(PORTS):
    sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
    lines.append("C {devices/%s.sym} %d -200 0 0 {name=p%d lab=%s}" % (sym, 100 + 120 * i, i, n))
ncol = 8
for k, (sym, name, pins, par, why) in enumerate(devs):
    x = 200 + (k % ncol) * 600
    y = 100 + (k // ncol) * 300
    pstr = " ".join("%s=%s" % (a, fmt(v)) for a, v in par.items())
    lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s %s}" % (sym, x, y, name, pstr))
    kind = "nfet" if sym.startswith("nfet") else "pfet" if sym.startswith("pfet") else "res" if sym.startswith("res") else "cap"
    for j, (pin, net) in enumerate(pins.items()):
        dx, dy = PINPOS[kind][pin]
        lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d_%d lab=%s}" % (x + dx, y + dy, 1 if dx > 0 else 0, k, j, net))
    lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (why.replace("{", "(").replace("}", ")"), x + 70, y - 40))
open(os.path.join(XDIR, "papavol_amp.sch"), "w").write("\n".join(lines) + "\n")

# symbol: pins in interface order, left (inputs) and right (outputs/supplies)
sl = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
      'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
      "L 4 -120 -130 120 -130 {}", "L 4 -120 130 120 130 {}", "L 4 -120 -130 -120 130 {}", "L 4 120 -130 120 130 {}",
      "T {@symname} -60 -150 0 0 0.3 0.3 {}", "T {@name} 130 -150 0 0 0.2 0.2 {}"]
for i, (n, d) in enumerate(PORTS):
    left = i < 2 or (4 <= i <= 7)
    yy = -110 + 24 * i
    x = -140 if left else 140
    sl.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, yy - 2.5, x + 2.5, yy + 2.5, n, d))
    sl.append("L 4 %d %d %d %d {}" % (x, yy, -120 if left else 120, yy))
    sl.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (n, -115 if left else 115, yy - 6, 0 if left else 1))
open(os.path.join(XDIR, "papavol_amp.sym"), "w").write("\n".join(sl) + "\n")
print("wrote %d devices" % len(devs))
