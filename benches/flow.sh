#!/usr/bin/env bash
# ============================================================================
# flow.sh              Timing and routing figures of dt_logic
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
mkdir -p "$work"
results=$work/results/ihp-sg13g2/dt_logic/base
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
library=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Stock flow ------------------------------------------------------------------

TIMEFORMAT='%U %S'
if ! { time bash "$root/flow/run.sh" "$work" > "$work/flow.log" 2>&1; } 2> "$work/flow.time"; then
    tail -40 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
read -r user_seconds system_seconds < "$work/flow.time"

# Timing, one corner at a time -----------------------------------------------

cat > "$work/sta.tcl" <<'TCL'
read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design dt_logic
read_spef $env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $env(SDC)

# Endpoints
# An unconstrained pin reads INF, which Tcl takes for a number.
foreach object [concat [all_registers -data_pins] [all_outputs]] {
    foreach side {slack_max slack_min} {
        set value [get_property $object $side]
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "[get_full_name $object] has no $side ($value)"
        }
    }
}

# Parasitics
# The tree's dummy loads drive no net, so they alone may stay unannotated.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+/\S+)$} $line -> pin] && ![string match clkload* $pin]} {
        incr unannotated
    }
}
if {$unannotated} { error "$unannotated drivers have no parasitics" }

# Electrical limits
with_output_to_variable limits {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
set electrical [regexp -all {\(VIOLATED\)} $limits]

puts "setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "electrical $electrical"
puts "complete"
TCL

declare -A setup hold electrical liberty
liberty[slow]=sg13g2_stdcell_slow_1p08V_125C
liberty[fast]=sg13g2_stdcell_fast_1p32V_m40C
number='^-?[0-9]+\.[0-9]+$'

for corner in slow fast; do
    LIBERTY=$library/${liberty[$corner]}.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        sta -no_splash -exit "$work/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -20 "$work/sta_$corner.log" >&2
        echo "flow.sh: OpenSTA failed at the $corner corner" >&2
        exit 1
    }
    grep -qx complete "$work/sta_$corner.log" || { echo "flow.sh: OpenSTA stopped early at $corner" >&2; exit 1; }
    setup[$corner]=$(awk '$1 == "setup" { print $2 }' "$work/sta_$corner.log")
    hold[$corner]=$(awk '$1 == "hold" { print $2 }' "$work/sta_$corner.log")
    electrical[$corner]=$(awk '$1 == "electrical" { print $2 }' "$work/sta_$corner.log")
    for value in "${setup[$corner]}" "${hold[$corner]}"; do
        [[ $value =~ $number ]] || { echo "flow.sh: unparsed slack '$value' at $corner" >&2; exit 1; }
    done
    [[ ${electrical[$corner]} =~ ^[0-9]+$ ]] || { echo "flow.sh: unparsed limit count at $corner" >&2; exit 1; }
done

# Routing ---------------------------------------------------------------------

# The router's last count and its report must agree, because either one alone
# can be left over from an earlier iteration.
route_log=$work/logs/ihp-sg13g2/dt_logic/base/5_2_route.log
drc_report=$work/reports/ihp-sg13g2/dt_logic/base/5_route_drc.rpt
[[ -f $route_log && -f $drc_report ]] || { echo "flow.sh: detailed-route log or report missing" >&2; exit 1; }
drc_logged=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -1)
drc_listed=$(grep -c '^ *violation type:' "$drc_report" || true)
[[ $drc_logged =~ ^[0-9]+$ ]] || { echo "flow.sh: no violation count in $route_log" >&2; exit 1; }
if (( drc_logged != drc_listed )); then
    echo "flow.sh: the router logged $drc_logged violations and listed $drc_listed" >&2
    exit 1
fi

cat > "$work/antenna.tcl" <<'TCL'
read_db $env(RESULTS)/6_final.odb
puts "antenna [check_antennas]"
TCL
RESULTS=$results openroad -no_init -no_splash -exit "$work/antenna.tcl" > "$work/antenna.log" 2>&1 || {
    tail -20 "$work/antenna.log" >&2
    echo "flow.sh: the antenna check failed" >&2
    exit 1
}
antenna=$(awk '$1 == "antenna" { print $2 }' "$work/antenna.log")
[[ $antenna =~ ^[0-9]+$ ]] || { echo "flow.sh: unparsed antenna count '$antenna'" >&2; exit 1; }

# Figures ---------------------------------------------------------------------

echo "# flow: $user_seconds s user and $system_seconds s system CPU time"
for corner in slow fast; do
    echo "# $corner: setup, ${liberty[$corner]}, 6_final.spef, derate 0.95 and 1.05, ${electrical[$corner]} slew, capacitance or fanout violations"
    echo "setup_slack_ns = ${setup[$corner]}"
done
for corner in slow fast; do
    echo "# $corner: hold, ${liberty[$corner]}"
    echo "hold_slack_ns = ${hold[$corner]}"
done
echo "# routing: $drc_logged detailed-route DRC and $antenna antenna violations on 6_final.odb"
echo "route_violations = $(( drc_logged + antenna ))"
