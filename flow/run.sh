#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
default_work=$root/build/flow
[ -n "${SIGNOFF_DIR:-}" ] && default_work=$SIGNOFF_DIR/flow
work=${1:-$default_work}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export OLPF_ROOT=$root
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# STOCK FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; fail "stock flow failed, see $work/flow.log"; }

export RESULTS_DIR=$work/results/sky130hd/olpf_ctrl/base
logs=$work/logs/sky130hd/olpf_ctrl/base
for file in "$RESULTS_DIR/6_final.odb" "$RESULTS_DIR/6_final.sdc" "$RESULTS_DIR/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# DERATED SLACK
# Each Liberty is read alone. Both ff views are checked because the fast corner is hot while
# the cells are fastest cold.
timing_logs=()
for corner in ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95; do
  log=$work/timing_$corner.log
  CORNER_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib openroad -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner failed, see $log"
  timing_logs+=("$log")
done

# SUPPLY CURRENT
log=$work/power.log
CORNER_LIB=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib openroad -no_init -exit "$root/flow/power.tcl" > "$log" 2>&1 \
  || fail "power report failed, see $log"

# FIGURES
python3 "$root/flow/figures.py" "$logs/5_2_route.log" "$log" "${timing_logs[@]}" || fail "figures not read"
