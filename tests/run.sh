#!/usr/bin/env bash
# Papavol's test command (the README's `make test`, which CI runs): the logic's RTL bench, then the
# sign-off run of signoff/papavol.toml, whose verdict is its last line. Prints the pending list and a
# closing "N passed, N failed" line; exits non-zero if anything failed. SIGNOFF OPEN (everything that
# fails is on signoff/pending) passes this command; only SIGNOFF PASS is signed off.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
mkdir -p build/rtl

echo "== RTL bench of papavol_tapdec and papavol_ctrl (Icarus Verilog)"
if iverilog -g2012 -o build/rtl/tb tests/rtl/tb_papavol_logic.sv rtl/papavol_tapdec.sv rtl/papavol_ctrl.sv \
   && vvp -n build/rtl/tb | tee build/rtl/tb.log; then
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/rtl/tb.log | tail -n 1)
    if [[ $line =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]] && [ "${BASH_REMATCH[2]}" = 0 ] && [ "${BASH_REMATCH[1]}" -gt 0 ]; then
        echo "PASS rtl bench ($line)"; passed=$((passed + 1))
    else
        echo "FAIL rtl bench (${line:-no closing line})"; failed=$((failed + 1))
    fi
else
    echo "FAIL rtl bench (did not build or run)"; failed=$((failed + 1))
fi

echo "== signoff/pending"
cat signoff/pending
echo "== signoff run signoff/papavol.toml"
signoff run signoff/papavol.toml 2>&1 | tee build/signoff.log
verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' build/signoff.log | tail -n 1)
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "PASS signoff ($verdict)"; passed=$((passed + 1)) ;;
    *) echo "FAIL signoff (${verdict:-no verdict})"; failed=$((failed + 1)) ;;
esac

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
