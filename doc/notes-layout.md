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
