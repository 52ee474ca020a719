#!/usr/bin/env bash
# Papavol leaf-cell netlist
set -euo pipefail
cell=${1:?usage: scripts/netlist.sh CELL [OUTDIR] (writes OUTDIR/CELL.spice, default build/netlist)}
root=$(cd "$(dirname "$0")/.." && pwd)
out=${2:-$root/build/netlist}
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
export PDK_ROOT PDK
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
sch="$root/xschem/$cell.sch"
[ -f "$sch" ] || { echo "netlist: no schematic $sch" >&2; exit 1; }
rm -f "$out/$cell.spice"

# Netlist one cell at a time: xschem runs started together can exit 1 with no netlist.
(cd "$root/xschem" && xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" \
   --tcl 'set top_subckt 1; set undo_type memory' -o "$out" "$sch") >"$out/$cell.log" 2>&1 || true

# Use the simulation netlist, not the LVS one, whose device lines drop the junction areas (ad, as, pd,
# ps). xschem comments out its top level's .subckt and .ends, so they are restored here.
[ -f "$out/$cell.spice" ] && sed -i -e "s/^\*\*\.subckt $cell /.subckt $cell /" -e 's/^\*\*\.ends$/.ends/' "$out/$cell.spice"

# check the result
if ! grep -q "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
  echo "netlist: xschem wrote no .subckt $cell (log: $out/$cell.log)" >&2; cat "$out/$cell.log" >&2; exit 1
fi
if grep -qi 'error' "$out/$cell.log"; then
  echo "netlist: xschem reported an error for $cell:" >&2; cat "$out/$cell.log" >&2; exit 1
fi
echo "netlist: $out/$cell.spice"
