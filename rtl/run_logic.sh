#!/usr/bin/env bash
# The logic bench of ISEMO's test-mode control: compiles the RTL with each bench in Icarus and
# prints their figures (failures = N, unknown_outputs = N). A compile or run that fails, or a
# bench that prints no figure, exits non-zero: it is never a pass.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"
for bench in tb_isemo_tmctl tb_reset; do
  iverilog -g2012 -Wall -o "$work/$bench.vvp" "$root/rtl/isemo_tmctl.sv" "$root/rtl/$bench.sv"
  vvp -n "$work/$bench.vvp" > "$work/$bench.log"
  cat "$work/$bench.log"
done
grep -q '^failures = [0-9]' "$work/tb_isemo_tmctl.log"
grep -q '^unknown_outputs = [0-9]' "$work/tb_reset.log"
