#!/usr/bin/env bash
# Runs the project's own tests and ends with a count line.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0

record() {
  if [ "$2" -eq 0 ]; then
    passed=$((passed + 1))
    echo "PASS $1"
  else
    failed=$((failed + 1))
    echo "FAIL $1"
  fi
}

# RTL RESET TEST
# The bench prints its own count line; the test passes only on '1 passed, 0 failed'.
if iverilog -g2012 -o build/tests/olpf_ctrl_reset_tb.vvp rtl/olpf_ctrl.sv tests/rtl/olpf_ctrl_reset_tb.sv; then
  vvp -n build/tests/olpf_ctrl_reset_tb.vvp | tee build/tests/olpf_ctrl_reset_tb.log
  grep -q "^olpf_ctrl reset test: 1 passed, 0 failed" build/tests/olpf_ctrl_reset_tb.log
  record olpf_ctrl_reset "$?"
else
  record olpf_ctrl_reset 1
fi

# PYTHON TESTS
python3 -m unittest discover -s tests -p "test_*.py"
record python_unittest "$?"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
