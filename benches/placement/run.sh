#!/usr/bin/env bash
# Macro placement and supply check in OpenROAD
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/placement}
lefs=${PLACEMENT_LEF_DIR:-$root/build/layout}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

if [ $# -eq 0 ]; then
    echo "usage: $0 MACRO..." >&2
    exit 2
fi

# Check every input before the first run
files=("$FLOW_HOME/platforms/sky130hd/pdn.tcl")
for macro in "$@"; do
    files+=("$lefs/$macro.lef")
done
for file in "${files[@]}"; do
    if [ ! -f "$file" ]; then
        echo "error: $file is missing"
        exit 1
    fi
done

total=0
for macro in "$@"; do
    dir=$work/$macro
    log=$dir/openroad.log

    # Write the one-instance top in a clean folder
    rm -rf "$dir"
    mkdir -p "$dir"
    printf 'module %s_placement ();\n  %s u_adc ();\nendmodule\n' "$macro" "$macro" > "$dir/top.v"

    # Run OpenROAD, printing its progress and the supply warnings
    start=$EPOCHREALTIME
    status=0
    PLACEMENT_MACRO=$macro PLACEMENT_LEF=$lefs/$macro.lef PLACEMENT_DIR=$dir \
        openroad -exit -no_init -no_splash "$root/benches/placement/placement.tcl" < /dev/null 2>&1 \
        | tee "$log" | awk '/^placement: |PDN-000[67]|PSM-0039/{print; fflush()}' || status=${PIPESTATUS[0]}

    # Name the script's own error, else the message behind OpenROAD's fatal one
    if [ "$status" -ne 0 ]; then
        reason=$(sed -n 's/^error: //p' "$log" | head -1)
        if [ -z "$reason" ]; then
            reason=$(grep '^Error: ' "$log" | tail -1 || true)
            id=$(grep -oE '[A-Z]+-[0-9]{4}$' <<< "$reason" || true)
            if [ -n "$id" ]; then
                reason=$(grep "^\[ERROR $id\] " "$log" | tail -1 || echo "$reason")
            fi
        fi
        echo "error: OpenROAD failed on $macro with status $status: ${reason:-no message}, see $log"
        exit 1
    fi
    seconds=$(awk -v start="$start" -v end="$EPOCHREALTIME" 'BEGIN {printf "%.1f", end - start}')
    echo "placement: $macro: OpenROAD took $seconds s"

    # Read the verdict and pdngen's blocked pin warnings
    count=$(sed -n "s/^unconnected_supply_nets_$macro = \([0-2]\)\$/\1/p" "$log")
    if [ -z "$count" ]; then
        echo "error: OpenROAD gave no supply verdict on $macro, see $log"
        exit 1
    fi
    blocked=$(grep -c '^\[WARNING PDN-000[67]\] ' "$log" || true)
    echo "unconnected_supply_nets_$macro = $count"
    echo "blocked_supply_pins_$macro = $blocked"
    total=$((total + count))
done

echo "unconnected_supply_nets = $total"
