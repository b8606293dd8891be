#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh       Self-checking Icarus bench of the logic and model
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Designed model parameters
PYTHONPATH=$root python3 -m delta_tune.model "$work/designed.params"

# dt_model's DAC sums the whole current array, which Icarus flags on every build.
iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-array -o "$work/logic_tb.vvp" \
    "$root/benches/logic_tb.sv" \
    "$root/model/dt_model.sv" "$root/model/dt_dac_model.sv" "$root/model/dt_biquad_model.sv" \
    "$root/rtl/dt_logic.sv" "$root/rtl/dt_modulator.sv" "$root/rtl/dt_thermometer.sv"
vvp -n "$work/logic_tb.vvp" "+params=$work/designed.params" | tee "$work/logic_tb.log"

# A bench that stopped early prints fewer than both figures.
test "$(grep -cE '^(failures|unknown_outputs) = [0-9]+$' "$work/logic_tb.log")" -eq 2
