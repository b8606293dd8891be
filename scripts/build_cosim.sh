#!/usr/bin/env bash
# ============================================================================
# build_cosim.sh       Compile the RTL for ngspice d_cosim
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/cosim
vlnggen=${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}

die() {
    echo "build_cosim: $*" >&2
    exit 1
}

for tool in verilator ngspice; do
    command -v "$tool" >/dev/null || die "$tool not found on PATH"
done
[[ -f $vlnggen ]] || die "vlnggen not found at $vlnggen"

rtl=(
    "$root/rtl/dt_logic_cosim.sv"
    "$root/rtl/dt_logic.sv"
    "$root/rtl/dt_modulator.sv"
    "$root/rtl/dt_thermometer.sv"
)
for source in "${rtl[@]}"; do
    [[ -f $source ]] || die "missing $source"
done

rm -rf "$out"
mkdir -p "$out/verilator"

# ----------------------------------------------------------------------------
# Logic, Verilator through vlnggen
# ----------------------------------------------------------------------------

# Lint first, because vlnggen exits with status 0 even when Verilator fails.
verilator --lint-only -Wall --top-module dt_logic_cosim "${rtl[@]}" \
    || die "Verilator lint failed"

# vlnggen names its output after the first argument ending in .v and falls
# back to ".so" for .sv sources, so the library is renamed afterwards.
(
    cd "$out/verilator"
    ngspice "$vlnggen" -- --top-module dt_logic_cosim "${rtl[@]}" \
        </dev/null >vlnggen.log 2>&1
) || die "vlnggen failed, see $out/verilator/vlnggen.log"
if grep -q '%Error' "$out/verilator/vlnggen.log"; then
    die "Verilator reported errors, see $out/verilator/vlnggen.log"
fi
[[ -f $out/verilator/.so ]] \
    || die "vlnggen made no library, see $out/verilator/vlnggen.log"
grep -qx 'VL_DATA(,din,18,0)' "$out/verilator/_obj_dir/inputs.h" \
    || die "unexpected input ports in $out/verilator/_obj_dir/inputs.h"
grep -qx 'VL_DATA(,dout,30,0)' "$out/verilator/_obj_dir/outputs.h" \
    || die "unexpected output ports in $out/verilator/_obj_dir/outputs.h"
mv "$out/verilator/.so" "$out/dt_logic_cosim.so"

echo "build_cosim: wrote $out/dt_logic_cosim.so"
