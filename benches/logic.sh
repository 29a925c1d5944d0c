#!/usr/bin/env bash
set -uo pipefail
work=${1:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$work"

fail() {
  echo "logic: $*" >&2
  exit 1
}

for bench in olpf_ctrl_tb olpf_ctrl_reset_tb; do
  iverilog -g2012 -o "$work/$bench.vvp" rtl/olpf_ctrl.sv "tests/rtl/$bench.sv" > "$work/$bench.compile.log" 2>&1 \
    || { cat "$work/$bench.compile.log"; fail "compile of $bench failed"; }
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || { tail -n 20 "$work/$bench.log"; fail "run of $bench failed"; }
  grep -E "^FAIL" "$work/$bench.log" | head -n 10
done

# COUNT LINES
self_line=$(grep -E "^olpf_ctrl self-check: [0-9]+ checks, [0-9]+ failures$" "$work/olpf_ctrl_tb.log" | tail -n 1)
[ -n "$self_line" ] || fail "no count line from the self-checking bench"
checks=$(sed -E 's/.*: ([0-9]+) checks.*/\1/' <<< "$self_line")
self_failures=$(sed -E 's/.*, ([0-9]+) failures$/\1/' <<< "$self_line")
[ "$checks" -gt 0 ] || fail "the self-checking bench made no check"

reset_line=$(grep -E "^olpf_ctrl reset test: " "$work/olpf_ctrl_reset_tb.log" | tail -n 1)
if [[ "$reset_line" =~ ^"olpf_ctrl reset test: 1 passed, 0 failed"$ ]]; then
  reset_failures=0
elif [[ "$reset_line" =~ ^"olpf_ctrl reset test: 0 passed, 1 failed ("([0-9]+)" failures)"$ ]]; then
  reset_failures=${BASH_REMATCH[1]}
else
  fail "no count line from the reset test"
fi

echo "$self_line"
echo "$reset_line"
echo "checks = $checks"
echo "failures = $((self_failures + reset_failures))"
