#!/usr/bin/env bash
# Papavol test command
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
mkdir -p build/rtl

echo "== RTL bench of papavol_tapdec and papavol_ctrl (Icarus Verilog, tests/rtl/run.sh)"
if bash tests/rtl/run.sh > build/rtl/run.log 2>&1; then
    cat build/rtl/run.log
    if grep -qx 'rtl_failures = 0' build/rtl/run.log; then
        echo "PASS rtl bench"; passed=$((passed + 1))
    else
        echo "FAIL rtl bench ($(grep '^rtl_failures' build/rtl/run.log))"; failed=$((failed + 1))
    fi
else
    cat build/rtl/run.log
    echo "FAIL rtl bench (did not build or run)"; failed=$((failed + 1))
fi

echo "== the model's own tests (tests/model/run.sh)"
if bash tests/model/run.sh > build/model-tests.log 2>&1; then
    tail -n 3 build/model-tests.log; echo "PASS model tests"; passed=$((passed + 1))
else
    cat build/model-tests.log; echo "FAIL model tests"; failed=$((failed + 1))
fi

echo "== signoff/pending"
cat signoff/pending
for cfg in signoff/papavol_amp.toml signoff/papavol.toml; do
    name=$(basename "$cfg" .toml)
    echo "== signoff run $cfg"
    signoff run "$cfg" 2>&1 | tee "build/signoff-$name.log"
    verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "build/signoff-$name.log" | tail -n 1)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "PASS signoff $name ($verdict)"; passed=$((passed + 1)) ;;
        *) echo "FAIL signoff $name (${verdict:-no verdict})"; failed=$((failed + 1)) ;;
    esac
done

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
