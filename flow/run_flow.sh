#!/usr/bin/env bash
# The stock OpenROAD flow (sky130hd) on ISEMO's test-mode control, and its sign-off figures:
#   violations    routing DRC errors + antenna violations (the flow's own count and a fresh
#                 check_antennas on the routed database)
#   slack_slow_ns worst of setup and hold slack at the slow Liberty corner (ss, 100 C, 1.60 V)
#   slack_fast_ns the same at the fast corner (ff, -40 C, 1.95 V), both with a 5% derate
# The run folder is $SIGNOFF_DIR/flow (or build/flow by hand). A flow or STA that fails, or a
# figure that is not found, exits non-zero.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build}/flow"
rm -rf "$work" && mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ISEMO_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
results="$work/results/sky130hd/isemo_tmctl/base"
route_json="$work/logs/sky130hd/isemo_tmctl/base/5_2_route.json"
drc=$(python3 -c "import json,sys; d=json.load(open(sys.argv[1])); print(int(d['detailedroute__route__drc_errors']) + int(d['detailedroute__antenna__violating__nets']))" "$route_json")
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
worst() { python3 -c "import sys; print(min(float(x) for x in sys.argv[1:]))" "$@"; }
declare -A slack
antenna=0
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
  name=${corner%%:*}
  LIB="$lib/${corner#*:}.lib" RESULTS="$results" SDC="$root/flow/isemo_tmctl.sdc" \
    openroad -exit -no_init "$root/flow/sta_corner.tcl" > "sta_$name.log" 2>&1 || { cat "sta_$name.log"; exit 1; }
  grep -q '^paths_max = [1-9]' "sta_$name.log" && grep -q '^paths_min = [1-9]' "sta_$name.log" \
    || { echo "no constrained path at the $name corner" >&2; exit 1; }
  setup=$(sed -n 's/^worst slack max //p' "sta_$name.log")
  hold=$(sed -n 's/^worst slack min //p' "sta_$name.log")
  ant=$(sed -n 's/^antenna_violations = //p' "sta_$name.log")
  [ -n "$setup" ] && [ -n "$hold" ] && [ -n "$ant" ] || { echo "no slack or antenna figure in sta_$name.log" >&2; exit 1; }
  echo "setup_${name}_ns = $setup"
  echo "hold_${name}_ns = $hold"
  slack[$name]=$(worst "$setup" "$hold")
  antenna=$((antenna > ant ? antenna : ant))
done
echo "violations = $((drc + antenna))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
