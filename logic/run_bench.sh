#!/bin/sh
# ==============================================================================
# run_bench.sh   Calibration bench and reset test in Icarus
# ==============================================================================
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

sources="$root/model/converter_model.sv $root/logic/calibration.sv"

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

run() {
    name=$1
    shift
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" $sources "$@" \
            > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "$name: compile failed" >&2
        exit 1
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        echo "$name: simulation failed" >&2
        exit 1
    fi
    grep '^FAIL' "$work/$name.log" >&2
}

run calibration "$root/logic/tb/calibration_source.sv" "$root/logic/tb/calibration_case.sv" \
    "$root/logic/tb/calibration_tb.sv"
run reset "$root/logic/tb/reset_tb.sv"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

status=0
for figure in calibration:cases calibration:failures calibration:clock_edges_after_done \
              calibration:cal_time_ms calibration:cal_time_code0_ms \
              calibration:cal_time_code31_ms calibration:recal_time_ms \
              reset:unknown_outputs; do
    log=$work/${figure%%:*}.log
    name=${figure#*:}
    line=$(grep -E "^$name = -?[0-9.]+$" "$log")
    if [ -z "$line" ]; then
        echo "$name missing from $log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
