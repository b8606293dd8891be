#!/usr/bin/env bash
# ============================================================================
# run.sh               Stock OpenROAD flow of dt_logic
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:?usage: flow/run.sh OUTDIR}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Fresh work area
# Make rebuilds on file dates alone, so a changed setting would leave old
# stages in place. Every run starts from an empty work area.
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# Flow
# Make runs from the work area because some steps write to their own
# working folder.
export TMPDIR=/tmp
cd "$out"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" \
    NUM_CORES=2

# Results
results=$out/results/ihp-sg13g2/dt_logic/base
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
    if [[ ! -s $results/$file ]]; then
        echo "run.sh: $results/$file is missing" >&2
        exit 1
    fi
done
