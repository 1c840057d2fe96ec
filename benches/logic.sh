#!/usr/bin/env bash
# ============================================================================
# logic.sh
# Self-checking and reset benches of the control in Icarus
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# Compile
iverilog -g2012 -o "$work/control_tb" \
    "$root/rtl/nbm_control.sv" "$root/tb/nbm_control_model.sv" "$root/tb/nbm_control_tb.sv"
iverilog -g2012 -o "$work/reset_tb" \
    "$root/rtl/nbm_control.sv" "$root/tb/nbm_control_reset_tb.sv"

# Run
vvp -n "$work/control_tb" > "$work/control_tb.log"
vvp -n "$work/reset_tb"   > "$work/reset_tb.log"
grep '^FAIL\|^UNKNOWN' "$work/control_tb.log" "$work/reset_tb.log" | head -40 || true

# Figures
# A bench that stops before its summary line has not run, so it fails here.
for pair in "control_tb cases" "control_tb failures" "control_tb overflow_failures" "reset_tb unknown_after_reset"; do
    set -- $pair
    line=$(grep -E "^$2 = [0-9]+$" "$work/$1.log") || { echo "logic: no '$2' line in $1.log" >&2; exit 1; }
    echo "$line"
done
