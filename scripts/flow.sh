#!/usr/bin/env bash
# Papavol logic flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
designs=(papavol_ctrl papavol_tapdec)
mkdir -p "$work"

# The stamp is made again only when both flows, their figures and the gate-level benches succeed.
rm -f "$work/flow.stamp"

# run both designs side by side, each from an emptied work folder
pids=()
for design in "${designs[@]}"; do
    rm -rf "${work:?}/$design" "$work/$design.log"
    echo "flow: $design (log: build/flow/$design.log)"
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" DESIGN_NAME="$design" WORK_HOME="$work/$design" \
        NUM_CORES=1 > "$work/$design.log" 2>&1 &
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

# print slack and violations from the flow's reports
python3 "$root/scripts/flow_figures.py" "$work" "${designs[@]}"

# rerun the RTL benches on the routed netlists with the kit's cell models
bash "$root/tests/rtl/run.sh" --gates > "$work/gates.log" 2>&1 || { cat "$work/gates.log" >&2; exit 1; }
grep -E '^gate_[a-z_]+ = [0-9]+$' "$work/gates.log"
touch "$work/flow.stamp"
