#!/usr/bin/env bash
# Papavol RTL benches
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/verilog   # the kit cells' models
if [ "${1:-}" = --gates ]; then
    out=${SIGNOFF_DIR:-$root/build/flow}/gates
    routed=$root/build/flow/%s/results/sky130hd/%s/base/6_final.v
    rtl=("$(printf "$routed" papavol_tapdec papavol_tapdec)" "$(printf "$routed" papavol_ctrl papavol_ctrl)")
    defines=(-DGATES)
    prefix=gate_
else
    out=${SIGNOFF_DIR:-$root/build/rtl}
    rtl=("$root/rtl/papavol_tapdec.sv" "$root/rtl/papavol_ctrl.sv")
    defines=()
    prefix=
fi
rtl+=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
mkdir -p "$out"

fail() { echo "rtl: $*" >&2; exit 1; }

run_bench() {   # name: build and run tests/rtl/NAME.sv, leaving NAME.log
    local name=$1
    rm -f "$out/$name" "$out/$name.log"
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 ${defines[@]+"${defines[@]}"} -o "$out/$name" \
        "$root/tests/rtl/$name.sv" "${rtl[@]}" \
        > "$out/$name.build.log" 2>&1 || { cat "$out/$name.build.log" >&2; fail "$name did not build"; }
    vvp -n "$out/$name" > "$out/$name.log" 2>&1 || { cat "$out/$name.log" >&2; fail "$name did not run"; }
    cat "$out/$name.log"
}

run_bench tb_papavol_logic
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/tb_papavol_logic.log" | tail -n 1) \
    || fail "tb_papavol_logic printed no closing line"
p=${line%% passed*}; f=${line#*passed, }; f=${f%% failed}

run_bench tb_papavol_reset
line=$(grep -E '^[0-9]+ resets checked, [0-9]+ output bits unknown$' "$out/tb_papavol_reset.log" | tail -n 1) \
    || fail "tb_papavol_reset printed no closing line"
rc=${line%% resets*}; ru=${line#*checked, }; ru=${ru%% output*}
[ "$rc" -gt 0 ] || fail "tb_papavol_reset checked no reset"

if [ -n "$prefix" ]; then
    echo "${prefix}checks = $((p + f))"
    echo "${prefix}failures = $f"
else
    echo "rtl_checks = $((p + f))"
    echo "rtl_failures = $f"
fi
echo "${prefix}reset_checks = $rc"
echo "${prefix}reset_unknown_outputs = $ru"
