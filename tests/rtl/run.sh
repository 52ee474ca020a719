#!/usr/bin/env bash
# Papavol's RTL bench as a figure: compiles and runs tests/rtl/tb_papavol_logic.sv with Icarus
# Verilog and prints "rtl_checks = N" and "rtl_failures = N". Exits non-zero when the bench does not
# build, does not run, or prints no closing line (a bench that cannot run is never a pass).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/rtl}
mkdir -p "$out"
kit=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/verilog   # the clock-gate cells' models
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/tb" "$root/tests/rtl/tb_papavol_logic.sv" \
    "$root/rtl/papavol_tapdec.sv" "$root/rtl/papavol_ctrl.sv" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"
vvp -n "$out/tb" > "$out/tb.log" 2>&1 || { cat "$out/tb.log"; exit 1; }
cat "$out/tb.log"
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/tb.log" | tail -n 1) || { echo "rtl: no closing line" >&2; exit 1; }
p=${line%% passed*}; f=${line#*passed, }; f=${f%% failed}
echo "rtl_checks = $((p + f))"
echo "rtl_failures = $f"
