# Layout notes (papavol_amp)

Design failures met while drawing papavol_amp with `layout/papavol_amp.tcl`, each with its cause and fix.

## Magic DRC: mcon spacing in the resistor heads (2026-12-23)
- Run: `make layout`, then Magic `drc check` in drc(full) on build/layout/papavol_amp.gds: 80 of mcon.2.
- Cause: the ladder was given L = 30 with 40 units, so each unit was 0.59 um long and the heads of
  neighbouring units overlapped; their mcon columns overlapped with different phases. (A metal1 bridge painted
  over a contact area also splits it: metals are now painted before the contacts in every procedure.)
- Fix: L in the table is a resistor's whole length (the ladder is 1200 um in 40 units of 30).

## Magic DRC: local interconnect at the tap-ring corners (2026-12-23)
- Run: as above, 240 of li.5 (li overlap of a contact < 0.08 um in one direction), at the ring corners.
- Cause: the ring's li was exactly as wide as its contacts, so the corner contact had no overlap either way.
- Fix: li 0.33 wide over the 0.17 contacts.

## Magic DRC: metal1 notch at a resistor head's via (2026-12-23)
- Run: as above, met1.2 at a 2.85 um head.
- Cause: the via pad above the head's metal1 left a 0.135 um gap beside the 0.23 um strap.
- Fix: the via sits 0.3 um beyond the head.

## Magic DRC: zero-width diffusion in half-micron units (2026-12-23)
- Run: Magic drc(full) on the first build of the topology's table (wt-amp 4b25b84): diff/tap.1, li.1, poly.4
  and li.6 at the CMFB loads MCN1/MCN2 (W 1 in two units).
- Cause: the finger width was computed as W/(units x fingers) in Tcl integer arithmetic: 1/2 = 0.
- Fix: double() in the finger width and in a resistor unit's length.

## Coupling between a net's two halves (2026-12-23)
- Run: `signoff extract signoff/papavol_amp.toml papavol_amp`, wiring capacitors summed by net pair:
  FT_P-FT_N 108 fF, B_P-B_N 109 fF, A_P-A_N 98 fF, VIP-VIN 67 fF.
- Cause: tracks were in name order, so each P net ran beside its N twin over the whole channel.
- Fix: the even places of the name order first, then the odd ones, so twins sit half a channel apart; the
  couplings above fell under the five largest of each net (FT_P's largest is now OUTP, 94 fF, the MIM's own).

## Notes on the extraction
- Magic counts metal4 over metal3 across a MIM capacitor's whole area (84 aF/um2): about 94 fF beside each
  33 x 33 um capacitor and 63 fF beside each Cf, in parallel with the MIM device itself (about 4%).
- A res_high_po cut into units carries a contact head at each end of each unit (about 0.7 kOhm each at
  W 0.35): RCM_P/N, RF and the ladder are about 5% above their schematic values, RRP about 3% (the
  ladder's taps and the CM sense stay symmetric).
- gm against input common mode, extracted against schematic (wt-amp 91fc099, its gm bench, tt,
  2026-12-23): gm(VDD/2) 81-83 uS against 92 uS (the bench reads gm through Cc, and the wiring adds to
  Cc), and the largest deviation 16.0% against 13.9%: the p-pair end rose by about 2 points (1.160
  against 1.139 at 1.40 V) and the n-pair end fell by 1.4 points.
- The same on wt-amp a2ccebb (`signoff run signoff/papavol_amp.toml` and `signoff sim
  signoff/papavol_amp.toml gm --corner C --schematic`, 2026-12-23): gm_dev_pct extracted 14.80 / 18.22 /
  14.69 % at tt / ss / ff against 13.83 / 18.15 / 14.25 % on the schematic; gm_mid_us 85.2 / 105.7 / 77.1
  against 93.1 / 118.4 / 84.7.
- The same on wt-amp 9436d50 (sizes only; same commands, 2026-12-23 05:41 UTC): gm_dev_pct extracted
  15.23 / 15.78 / 14.86 % at tt / ss / ff against 14.15 / 15.00 / 14.26 % on the schematic; gm_mid_us
  85.1 / 102.0 / 77.2 against 92.8 / 113.1 / 84.7.
- Wiring capacitance of that extraction (`signoff run signoff/papavol_amp.toml`, pex): 6184 fF in all, of
  which VSS 2049 and VDD 1479; VIP 233, VIN 207, OUTP 449, OUTN 458, FT_P/N 351/353, FB_P/N 287/268,
  A_P/N 220/193, B_P/N 248/228, CMC 132, TN 289, TP 255 fF (each net's sum over its wiring capacitors).

