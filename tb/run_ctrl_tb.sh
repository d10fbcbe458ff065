#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$run"

iverilog -g2012 -s niakeep_ctrl_tb -o "$run/niakeep_ctrl_tb.vvp" \
  "$root/tb/niakeep_ctrl_tb.sv" "$root/rtl/niakeep_ctrl.sv"
vvp -n "$run/niakeep_ctrl_tb.vvp" > "$run/niakeep_ctrl_tb.log"

# A run that stops before its summary prints no figures and fails.
grep -E '^FAIL' "$run/niakeep_ctrl_tb.log" || true
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$run/niakeep_ctrl_tb.log" > "$run/figures.txt" || true
if [[ $(wc -l < "$run/figures.txt") -ne 2 ]]; then
  echo "niakeep_ctrl_tb: no summary, see $run/niakeep_ctrl_tb.log"
  exit 1
fi
cat "$run/figures.txt"
