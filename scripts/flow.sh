#!/usr/bin/env bash
# Papavol logic through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, sky130hd, flow/config.mk):
# papavol_ctrl and papavol_tapdec, each from an emptied work folder build/flow/DESIGN, side by side.
# Then prints the flow's figures from its reports (scripts/flow_figures.py), runs the RTL benches on the
# routed netlists (tests/rtl/run.sh --gates) and leaves build/flow/flow.stamp for make. Exits non-zero
# when a flow fails, a figure cannot be read, or the benches do not build or run.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
designs=(papavol_ctrl papavol_tapdec)
mkdir -p "$work"
rm -f "$work/flow.stamp"      # made again only when both flows and their figures succeed

pids=()
for d in "${designs[@]}"; do
    rm -rf "${work:?}/$d" "$work/$d.log"
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" DESIGN_NAME="$d" WORK_HOME="$work/$d" \
        NUM_CORES=1 > "$work/$d.log" 2>&1 &
    pids+=($!)
done
status=0
for i in "${!designs[@]}"; do
    if ! wait "${pids[$i]}"; then
        tail -n 30 "$work/${designs[$i]}.log" >&2
        echo "flow: ${designs[$i]} failed (log: build/flow/${designs[$i]}.log)" >&2
        status=1
    fi
done
[ "$status" = 0 ] || exit 1
python3 "$root/scripts/flow_figures.py" "$work" "${designs[@]}"
# the RTL benches again on the routed netlists, with the kit's cell models
bash "$root/tests/rtl/run.sh" --gates > "$work/gates.log" 2>&1 || { cat "$work/gates.log" >&2; exit 1; }
grep -E '^gate_[a-z_]+ = [0-9]+$' "$work/gates.log"
touch "$work/flow.stamp"
