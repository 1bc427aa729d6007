#!/usr/bin/env bash
# the controller through the stock OpenROAD flow, once for each mode, and its figures
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must name the flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
variants=(fast low_power)

# one core for each mode, both modes at once
pids=()
for variant in "${variants[@]}"; do
    for folder in logs objects reports results; do
        rm -rf "$work/$folder/sky130hd/hl_ctrl/$variant"
    done
    mkdir -p "$work"
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_VARIANT="$variant" \
        WORK_HOME="$work" HL_ROOT="$root" NUM_CORES=1 finish > "$work/flow_$variant.log" 2>&1 &
    pids+=($!)
done

failed=0
for index in "${!variants[@]}"; do
    if ! wait "${pids[$index]}"; then
        echo "flow: the ${variants[$index]} mode failed; the end of $work/flow_${variants[$index]}.log:" >&2
        tail -n 20 "$work/flow_${variants[$index]}.log" >&2
        failed=1
    fi
done
if [ "$failed" -ne 0 ]; then
    exit 1
fi

python3 "$root/flow/report.py" "$work" "$root/rtl/hl_ctrl.sv" "${variants[@]}"
