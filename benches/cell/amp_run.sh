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
# runner-style decks (no models or netlists of their own) go through scripts/bench.py
if [ "$deck" = amp_optable ]; then exec python3 scripts/bench.py benches/cell/$deck.sp --corner "$corner"; fi
tmp=$(mktemp /tmp/amp_run.XXXXXX.sp)
if [ "$deck" = amp_offset ]; then
  sumsq=0; n=0
  for seed in 11 12 13 14 15 16 17 18; do
    sed -e "s#/tmp/papavol_corners/tt.spice#/tmp/papavol_corners/$corner.spice#" -e "s/^.options seed=.*/.options seed=$seed/" benches/cell/$deck.sp > $tmp
    v=$(ngspice -b $tmp 2>&1 | grep "^vos_in_mv" | awk '{print $3}')
    echo "seed $seed: vos_in_mv = $v"
    sumsq=$(python3 -c "print($sumsq + ($v)**2)"); n=$((n+1))
  done
  python3 -c "import math; print('vos_in_rms_mv = %.4g' % math.sqrt($sumsq/$n))"
  rm -f $tmp; exit 0
fi
sed "s#/tmp/papavol_corners/tt.spice#/tmp/papavol_corners/$corner.spice#" benches/cell/$deck.sp > $tmp
ngspice -b $tmp 2>&1
rm -f $tmp
