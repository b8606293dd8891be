#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh       Self-checking Icarus bench of the modulator logic
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/logic_tb.vvp" \
    "$root/benches/logic_tb.sv" \
    "$root/rtl/dt_logic.sv" "$root/rtl/dt_modulator.sv" "$root/rtl/dt_thermometer.sv"
vvp -n "$work/logic_tb.vvp" | tee "$work/logic_tb.log"

# A bench that stopped early prints fewer than both figures.
test "$(grep -cE '^(failures|unknown_outputs) = [0-9]+$' "$work/logic_tb.log")" -eq 2
