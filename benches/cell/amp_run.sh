#!/usr/bin/env bash
# Runs one papavol_amp bench deck at a corner: benches/cell/amp_run.sh amp_gm ss  (from /work/main)
# The decks include /tmp/papavol_corners/tt.spice; this swaps in the corner's header.
set -e
deck=$1; corner=${2:-tt}
cd "$(dirname "$0")/../.."
# amp_pm needs a loop-break copy of the netlist: the pair gates on new ports VIPG/VING, so that every
# feedback path (string tap and Cf) returns through the injection point.
if [ "$deck" = amp_pm ]; then
sed -e 's/^\.subckt papavol_amp \(.*\)$/.subckt papavol_amp_brk \1 VIPG VING/' \
    -e '/^XMN1 \|^XMP1 /s/ VIP / VIPG /' -e '/^XMN2 \|^XMP2 /s/ VIN / VING /' \
    build/netlist/papavol_amp.spice > build/netlist/papavol_amp_brk.spice
fi
tmp=$(mktemp /tmp/amp_run.XXXXXX.sp)
sed "s#/tmp/papavol_corners/tt.spice#/tmp/papavol_corners/$corner.spice#" benches/cell/$deck.sp > $tmp
ngspice -b $tmp 2>&1
rm -f $tmp
