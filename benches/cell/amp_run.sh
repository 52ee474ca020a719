#!/usr/bin/env bash
# Runs one papavol_amp bench deck at a corner through the project's runner (scripts/bench.py, which
# supplies the kit's models for the corner and every netlist in build/netlist):
#   benches/cell/amp_run.sh amp_gm ss
# amp_offset runs seeds 11..18 (mismatch on) and prints their rms.
set -euo pipefail
deck=$1; corner=${2:-tt}
cd "$(dirname "$0")/../.."
# amp_pm needs a loop-break copy of the netlist: the pair gates on new ports VIPG/VING, so that every
# feedback path (string tap and Cf) returns through the injection point.
if [ "$deck" = amp_pm ]; then
sed -e 's/^\.subckt papavol_amp \(.*\)$/.subckt papavol_amp_brk \1 VIPG VING/' \
    -e 's/^\.ends$/.ends papavol_amp_brk/' \
    -e '/^XMN1 \|^XMP1 /s/ VIP / VIPG /' -e '/^XMN2 \|^XMP2 /s/ VIN / VING /' \
    build/netlist/papavol_amp.spice > build/netlist/papavol_amp_brk.spice
fi
if [ "$deck" = amp_offset ]; then
  vals=()
  for seed in 11 12 13 14 15 16 17 18; do
    v=$(python3 scripts/bench.py benches/cell/amp_offset.sp --corner "$corner" --seed $seed --tag "-s$seed" --quiet | awk '/^vos_in_mv/ {print $3}')
    echo "seed $seed: vos_in_mv = $v"; vals+=("$v")
  done
  python3 -c "import math,sys; v=[float(x) for x in sys.argv[1:]]; print('vos_in_rms_mv = %.4g' % math.sqrt(sum(x*x for x in v)/len(v)))" "${vals[@]}"
  exit 0
fi
exec python3 scripts/bench.py benches/cell/$deck.sp --corner "$corner"
