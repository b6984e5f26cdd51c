#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh   Calibration logic through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export PROJECT_ROOT=$root
export CALIBRATION_SOURCE=${CALIBRATION_SOURCE:-$root/logic/calibration.sv}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow under $FLOW_HOME"
[ -f "$CALIBRATION_SOURCE" ] || fail "no source at $CALIBRATION_SOURCE"

# ------------------------------------------------------------------------------
# Flow through routing and final report
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Tracks on the cells' grid
{
    for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
        echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
    done
    echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > make_tracks.tcl

cat > fastroute.tcl <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "flow failed, log in $work/flow.log"
fi

results=$work/results/ihp-sg13g2/calibration/base
logs=$work/logs/ihp-sg13g2/calibration/base

# ------------------------------------------------------------------------------
# Final timing and antenna check
# ------------------------------------------------------------------------------

# The routed design is timed again from the committed SDC, so the derate and
# the clock groups are exactly those written there, at both corners.
cat > final_timing.tcl <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow \$::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast \$::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $root/flow/calibration.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
foreach corner {slow fast} {
    puts "\$corner setup [sta::worst_slack -max -corner \$corner] hold [sta::worst_slack -min -corner \$corner]"
}

# An unconstrained design reads an infinite slack
foreach {name check} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack \$check]
    if {\$slack > 1e6} { error "\$name: no constrained path" }
    puts "\$name = [format %.4f \$slack]"
}
puts "antenna_nets = [check_antennas]"
TCL

export PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
openroad -no_init -exit final_timing.tcl > final_timing.log 2>&1 \
    || fail "sign-off timing failed, log in $work/final_timing.log"

# ------------------------------------------------------------------------------
# Power during calibration
# ------------------------------------------------------------------------------

# Typical library (1.20 V, 25 C), clk at 8 MHz through the open gate and the
# spikes at the 1 MHz of the 1 uA reference. rst_n and recal hold still, and
# the rest of the logic has OpenSTA's default activity.
cat > power.tcl <<TCL
read_db $results/6_final.odb
read_liberty \$::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
create_clock -name clk      -period 125  [get_ports clk]
create_clock -name spike_tx -period 1000 [get_ports spike_tx]
create_clock -name spike_rx -period 1000 [get_ports spike_rx]
set_clock_groups -asynchronous -group clk -group spike_tx -group spike_rx
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_power_activity -input_ports {rst_n recal} -activity 0
report_power
TCL

openroad -no_init -exit power.tcl > power.log 2>&1 \
    || fail "power report failed, log in $work/power.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

number='-?[0-9]+(\.[0-9]+)?'

figure() {
    local value
    value=$(sed -nE "s/^$1 = ($number)\$/\1/p" final_timing.log | tail -n 1)
    [ -n "$value" ] || fail "$1 not found in $work/final_timing.log"
    echo "$value"
}

setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
antenna=$(figure antenna_nets)

# A count that is missing or not a whole number stops the script
count() {
    local value
    value=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' \
            "$1" "$2" 2>/dev/null) || fail "no $2 in $1"
    [[ $value =~ ^[0-9]+$ ]] || fail "$2 in $1 reads '$value'"
    echo "$value"
}

drc=$(count "$logs/5_2_route.json" detailedroute__route__drc_errors)

# Max slew, capacitance and fanout of the routed design, from the finish report
slew=$(count "$logs/6_report.json" finish__timing__drv__max_slew)
cap=$(count "$logs/6_report.json" finish__timing__drv__max_cap)
fanout=$(count "$logs/6_report.json" finish__timing__drv__max_fanout)

# Total row of report_power: internal, switching, leakage and total in W
power=$(awk '$1 == "Total" && NF == 6 { print $5 }' power.log)
[[ $power =~ ^[0-9.]+e[-+][0-9]+$ ]] || fail "no total power in $work/power.log"
power_uw=$(python3 -c 'import sys; print(f"{float(sys.argv[1]) * 1e6:.2f}")' "$power")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drv_max_slew = $slew"
echo "drv_max_cap = $cap"
echo "drv_max_fanout = $fanout"
echo "violations = $((drc + antenna + slew + cap + fanout))"
echo "logic_power_uw = $power_uw"
